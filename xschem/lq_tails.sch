v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL SOURCES} -160 -260 0 0 0.4 0.4 {}
T {8 fingers of 5/0.75 against the 2-finger 200 uA bias diode: 0.8 mA, so 2.8 mA per core with the coupling pair. The tail sets the tank swing, which must stay below the range where the superharmonic coupling collapses. At the top of the band (code 0, 1.6 V tune) at ff_cold the cores swing 1.04 V differential peak with a pull-in time constant of 4.9 ns. At 1.2 mA they swing 1.13 V and take 10.5 ns, and at 1.6 mA (1.22 V) they had not settled 600 ns after enable (make swing_ceiling). At tt the pull-in time constant is 3.4 ns at band 4 and 0.9 V tune} -20 -120 0 0 0.2 0.2 {}
T {L of 0.75 for I against Q matching. Both tails drawn as one common-centroid ABBA row of 5 um fingers with a dummy at each end} -20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.75 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM1d lab=tail_i}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=bias_t}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM1s lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.75 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lM2d lab=tail_q}
C {devices/lab_pin.sym} 280 0 0 0 {name=lM2g lab=bias_t}
C {devices/lab_pin.sym} 320 30 0 0 {name=lM2s lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=lM2b lab=vss}
T {CASCODES} 560 -260 0 0 0.4 0.4 {}
T {20/0.15 in 4 fingers of 5 um, scaled with the tail so its current density stays as before. Body on source in its own deep n-well: cs rises to 2.05 V at the tank peaks, more than a tail may see} 540 -120 0 0 0.2 0.2 {}
T {gate at five sixths of vdd, not vdd: before enable the tail drain floats up to the gate less a threshold, and the enable edge of bias_t kicks it 0.3 V higher through Cgd} 540 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lM3d lab=cs_i}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM3g lab=cascode_gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=lM3s lab=tail_i}
C {devices/lab_pin.sym} 620 0 0 0 {name=lM3b lab=tail_i}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=lM4d lab=cs_q}
C {devices/lab_pin.sym} 880 0 0 0 {name=lM4g lab=cascode_gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=lM4s lab=tail_q}
C {devices/lab_pin.sym} 920 0 0 0 {name=lM4b lab=tail_q}
T {CASCODE GATE} 1160 -260 0 0 0.4 0.4 {}
T {30k over 150k, 10 uA: 1.5 V at tt, and the tail drain still sits 0.46 V up at ss_cold} 1140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=lR1a lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=lR1b lab=cascode_gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lR1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=lR2a lab=cascode_gate}
C {devices/lab_pin.sym} 1300 30 0 0 {name=lR2b lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lR2c lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=lC1a lab=cascode_gate}
C {devices/lab_pin.sym} 1400 30 0 0 {name=lC1b lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=cs_i}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=cs_q}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=bias_t}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
