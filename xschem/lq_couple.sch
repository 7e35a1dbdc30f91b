v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COUPLING PAIR} -160 -260 0 0 0.4 0.4 {}
T {80/0.15: 2 mA each, gm for a pull-in time constant of 9 ns at tt and 16 ns at ss_hot} -20 -120 0 0 0.2 0.2 {}
T {source-coupled only at the second harmonic, through the MIM below, so the DC split is set by the two tail mirrors and not by the pair threshold mismatch. Each gate follows its own core's cs; the crossed forms settled in phase} -20 -95 0 0 0.2 0.2 {}
T {body on vss, since the cascodes hold mid to about 1.6 V even with the tails off and cs at 2.05 V. Body effect lowers src_i and src_q by about 60 mV against a body on source, to 0.41 V at tt and 0.30 V at ss_cold (operating point with cs at 0.97 V, schematic). Drawn as two eight-finger units, src on the inner strips that neighbouring fingers share, and the junction sizes are those of the drawn strips} -20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad=16.1 pd=106.44
as=13.2 ps=85.28
nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1d lab=mid_i}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=gate_i}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=src_i}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad=16.1 pd=106.44
as=13.2 ps=85.28
nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2d lab=mid_q}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=gate_q}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=src_q}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vss}
T {COUPLING TAILS} -160 300 0 0 0.4 0.4 {}
T {one 2 mA tail per half, 20 fingers of 5/0.75 against the 2-finger 200 uA bias diode, matched as the core tails. Two ten-finger units each, with src on the shared inner strips} -20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.75 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad=14.5 pd=105.8
as=17.4 ps=126.96
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=lM5d lab=src_i}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM5g lab=bias_c}
C {devices/lab_pin.sym} 20 430 0 0 {name=lM5s lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=lM5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 L=0.75 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad=14.5 pd=105.8
as=17.4 ps=126.96
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=lM6d lab=src_q}
C {devices/lab_pin.sym} 280 400 0 0 {name=lM6g lab=bias_c}
C {devices/lab_pin.sym} 320 430 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=lM6b lab=vss}
T {SOURCE COUPLING} 560 300 0 0 0.4 0.4 {}
T {two 2 pF MIMs in antiparallel, so each source sees one top and one bottom plate. 4 pF is 8 ohm at 4.88 GHz, a tenth of 1/gm of each device. Each is four 16 um units, since the kit draws at most 30 um a side} 540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=lC3a lab=src_i}
C {devices/lab_pin.sym} 600 430 0 0 {name=lC3b lab=src_q}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=lC4a lab=src_q}
C {devices/lab_pin.sym} 700 430 0 0 {name=lC4b lab=src_i}
T {CASCODES} 560 -260 0 0 0.4 0.4 {}
T {body on its own source, in a p-well inside a deep n-well on vdd. cs reaches about 2.05 V at the ff_cold tank peaks (Design failures, Tail and coupling devices above 1.95 V), and a body on vss put all of it across the drain junction, over the 1.95 V stress limit. Gate at 0.89 vdd keeps them saturated: in triode, with the gate at vdd, their threshold mismatch moved the phase of the coupling current by 0.065 deg per sigma. Without body effect mid sits 80 mV higher, 0.74 V at tt with cs at 0.97 V, which leaves the cascode 0.23 V of drain-source voltage against a vdsat of 0.12 V and the pair 0.32 V (operating point, schematic). One twenty-finger cell each, mid on the shared inner strips} 540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad=17.95 pd=117.18
as=16.5 ps=106.6
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3d lab=cs_i}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=cascode_gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=mid_i}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=mid_i}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad=17.95 pd=117.18
as=16.5 ps=106.6
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4d lab=cs_q}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=cascode_gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=mid_q}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=mid_q}
T {BLOCKING AND GATE BIAS} 1160 -260 0 0 0.4 0.4 {}
T {0.6 pF blocking caps, four times the gate} 1140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=cs_i}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=gate_i}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l11 lab=cs_q}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l12 lab=gate_q}
T {about 10 kohm from gate_bias, which sits at three quarters of vdd so each source stays 0.34 V or more above vss at ss_cold, enough for its tail. From bias_v the sources sat at 0.21 V there} 1140 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R1 W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l13 lab=gate_bias}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l14 lab=gate_i}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=R2 W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l16 lab=gate_bias}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l17 lab=gate_q}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l18 lab=vss}
T {3.3k, 4.0k and 20.6k from the supply, 65 uA: cascode_gate at 1.6 V and gate_bias at 1.33 V. The gates fall about 0.4 V when cs drops at enable. With 100k in all they took about 100 ns to recover at ss_cold, and start-up there was 16 ns longer} 1540 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R3 W=0.35 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=lR3a lab=vdd}
C {devices/lab_pin.sym} 1600 330 0 0 {name=lR3b lab=cascode_gate}
C {devices/lab_pin.sym} 1580 300 0 0 {name=lR3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R5 W=0.35 L=3.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=lR5a lab=cascode_gate}
C {devices/lab_pin.sym} 1600 530 0 0 {name=lR5b lab=gate_bias}
C {devices/lab_pin.sym} 1580 500 0 0 {name=lR5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=R4 W=0.35 L=19.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=lR4a lab=gate_bias}
C {devices/lab_pin.sym} 1700 330 0 0 {name=lR4b lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=lR4c lab=vss}
T {0.8 pF on each tap against the second-harmonic ripple} 1540 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=lC5a lab=gate_bias}
C {devices/lab_pin.sym} 1800 330 0 0 {name=lC5b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 0 {name=lC6a lab=cascode_gate}
C {devices/lab_pin.sym} 1900 330 0 0 {name=lC6b lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=cs_i}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=cs_q}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=bias_c}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=bias_v}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
