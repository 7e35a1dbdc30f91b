v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
T {40 fF, passes 0.32 of the tank swing, tank sees 27 fF (29 fF at ss_hot)} -170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=R1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
T {300 kohm, keeps the tank load above 14 kohm at 2.44 GHz} -170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {gate area sets the stage-1 share of pair delay spread, no wider for tank load} 250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half of M1, trip point near mid-rail} 250 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M3 L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {threshold offset here led the pair delay spread at 5 um; wider lets stage 1 kick stage2 past 1.95 V at ff_cold} 650 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {above half of M3 for even duty at ss_cold, one finger for drain area on stage2} 650 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.54 Vpp into 150 fF at ss_hot, 1.46 Vpp at ss_cold, 2.56 GHz} 1050 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half of M5, out peaks at 1.940 V at ff_cold, a Miller kick from stage 2} 1050 30 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 600 0 0 {name=C2 m=1 value=4f}
T {estimated wire load, MIM bottom plate included} -170 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 600 0 0 {name=C3 m=1 value=2f}
T {estimated wire load} 230 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 600 0 0 {name=C4 m=1 value=3f}
T {estimated wire load} 630 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=bias}
C {devices/lab_pin.sym} -200 270 0 0 {name=l3 lab=stage1}
C {devices/lab_pin.sym} -200 330 0 0 {name=l4 lab=bias}
C {devices/lab_pin.sym} -220 300 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=stage1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l8 lab=bias}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 70 0 0 {name=l10 lab=stage1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l12 lab=bias}
C {devices/lab_pin.sym} 220 100 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l15 lab=stage2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 lab=stage1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 70 0 0 {name=l18 lab=stage2}
C {devices/lab_pin.sym} 620 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l20 lab=stage1}
C {devices/lab_pin.sym} 620 100 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l24 lab=stage2}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 980 100 0 0 {name=l28 lab=stage2}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} -200 570 0 0 {name=l30 lab=bias}
C {devices/lab_pin.sym} -200 630 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 200 570 0 0 {name=l32 lab=stage1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 600 570 0 0 {name=l34 lab=stage2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l35 lab=vss}
