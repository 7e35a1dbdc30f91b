v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COUPLING PAIR} -160 -260 0 0 0.4 0.4 {}
T {80/0.15: 2 mA each, gm for a pull-in time constant of 9 ns at tt and 16 ns at ss_hot} -20 -120 0 0 0.2 0.2 {}
T {source-coupled only at the second harmonic, through the MIM below, so the DC split is set by the two tail mirrors and not by the pair threshold mismatch. Each gate follows its own core's cs; the crossed forms settled in phase} -20 -95 0 0 0.2 0.2 {}
T {body on source in deep n-well, so the sources sit high enough for the tails} -20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1d lab=mid_i}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=gate_i}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=src_i}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=src_i}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2d lab=mid_q}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=gate_q}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=src_q}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=src_q}
T {COUPLING TAILS} -160 300 0 0 0.4 0.4 {}
T {one 2 mA tail per half, 20 fingers of 5/0.75 against the 2-finger 200 uA bias diode, matched as the core tails} -20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.75 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=lM5d lab=src_i}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM5g lab=bias_c}
C {devices/lab_pin.sym} 20 430 0 0 {name=lM5s lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=lM5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 L=0.75 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=lM6d lab=src_q}
C {devices/lab_pin.sym} 280 400 0 0 {name=lM6g lab=bias_c}
C {devices/lab_pin.sym} 320 430 0 0 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=lM6b lab=vss}
T {SOURCE COUPLING} 560 300 0 0 0.4 0.4 {}
T {two 2 pF MIMs in antiparallel, so each source sees one top and one bottom plate. 4 pF is 8 ohm at 4.88 GHz, a tenth of 1/gm of each device} 540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=lC3a lab=src_i}
C {devices/lab_pin.sym} 600 430 0 0 {name=lC3b lab=src_q}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=lC4a lab=src_q}
C {devices/lab_pin.sym} 700 430 0 0 {name=lC4b lab=src_i}
T {CASCODES} 560 -260 0 0 0.4 0.4 {}
T {body on source in deep n-well, so no terminal pair sees the 2.05 V cs peak. Gate at 0.89 vdd keeps them saturated: in triode, with the gate at vdd, their threshold mismatch moved the phase of the coupling current by 0.065 deg per sigma. 100/0.15 leaves the pair 0.25 V of drain-source voltage} 540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3d lab=cs_i}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=cascode_gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=mid_i}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=mid_i}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
T {WIRE LOADS} -160 600 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 700 0 0 {name=Cwi value=4f}
C {devices/lab_pin.sym} 0 670 0 0 {name=lCwia lab=gate_i}
C {devices/lab_pin.sym} 0 730 0 0 {name=lCwib lab=vss}
C {devices/capa.sym} 100 700 0 0 {name=Cwq value=4f}
C {devices/lab_pin.sym} 100 670 0 0 {name=lCwqa lab=gate_q}
C {devices/lab_pin.sym} 100 730 0 0 {name=lCwqb lab=vss}
C {devices/capa.sym} 200 700 0 0 {name=Cwmi value=4f}
C {devices/lab_pin.sym} 200 670 0 0 {name=lCwmia lab=mid_i}
C {devices/lab_pin.sym} 200 730 0 0 {name=lCwmib lab=vss}
C {devices/capa.sym} 300 700 0 0 {name=Cwmq value=4f}
C {devices/lab_pin.sym} 300 670 0 0 {name=lCwmqa lab=mid_q}
C {devices/lab_pin.sym} 300 730 0 0 {name=lCwmqb lab=vss}
C {devices/capa.sym} 400 700 0 0 {name=Cwsi value=4f}
C {devices/lab_pin.sym} 400 670 0 0 {name=lCwsia lab=src_i}
C {devices/lab_pin.sym} 400 730 0 0 {name=lCwsib lab=vss}
C {devices/capa.sym} 500 700 0 0 {name=Cwsq value=4f}
C {devices/lab_pin.sym} 500 670 0 0 {name=lCwsqa lab=src_q}
C {devices/lab_pin.sym} 500 730 0 0 {name=lCwsqb lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=Cwgb value=5f}
C {devices/lab_pin.sym} 600 670 0 0 {name=lCwgba lab=gate_bias}
C {devices/lab_pin.sym} 600 730 0 0 {name=lCwgbb lab=vss}
C {devices/capa.sym} 700 700 0 0 {name=Cwcg value=5f}
C {devices/lab_pin.sym} 700 670 0 0 {name=lCwcga lab=cascode_gate}
C {devices/lab_pin.sym} 700 730 0 0 {name=lCwcgb lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=cs_i}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=cs_q}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=bias_c}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=bias_v}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
