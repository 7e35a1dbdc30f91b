v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -160 -260 0 0 0.4 0.4 {}
T {one 4/0.25 finger, the unit of the tail and coupling mirrors} -20 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMrefd lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMrefg lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMrefs lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMrefb lab=vss}
T {ENABLE} 300 -260 0 0 0.4 0.4 {}
T {small inverter, en arrives through 1 kohm} 280 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minvn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMinvnd lab=en_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMinvng lab=en}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMinvns lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMinvnb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=Minvp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 0 {name=lMinvpd lab=en_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=lMinvpg lab=en}
C {devices/lab_pin.sym} 440 -30 0 0 {name=lMinvps lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=lMinvpb lab=vdd}
T {MIRROR GATING} 600 -260 0 0 0.4 0.4 {}
T {pass devices: 2/0.15 keeps the drop under 1 mV at 100 uA} 580 -80 0 0 0.2 0.2 {}
T {pull-downs hold tails and coupling off while en is low} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mpasst L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lMpasstd lab=iref}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMpasstg lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=lMpassts lab=bias_t}
C {devices/lab_pin.sym} 620 0 0 0 {name=lMpasstb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mpdt L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=lMpdtd lab=bias_t}
C {devices/lab_pin.sym} 700 0 0 0 {name=lMpdtg lab=en_b}
C {devices/lab_pin.sym} 740 30 0 0 {name=lMpdts lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=lMpdtb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mpassc L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=lMpasscd lab=iref}
C {devices/lab_pin.sym} 820 0 0 0 {name=lMpasscg lab=en}
C {devices/lab_pin.sym} 860 30 0 0 {name=lMpasscs lab=bias_c}
C {devices/lab_pin.sym} 860 0 0 0 {name=lMpasscb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mpdc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=lMpdcd lab=bias_c}
C {devices/lab_pin.sym} 940 0 0 0 {name=lMpdcg lab=en_b}
C {devices/lab_pin.sym} 980 30 0 0 {name=lMpdcs lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMpdcb lab=vss}
T {VARACTOR GATE BIAS} 1100 -260 0 0 0.4 0.4 {}
T {67k over 119k: bias_v near 1.15 V, so a varactor gate stays under 1.95 V at the ff_cold swing} 1080 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=Rtop W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l2 lab=bias_v}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rbot W=0.35 L=117 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l4 lab=bias_v}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l6 lab=vss}
T {0.8 pF holds bias_v against the second-harmonic ripple of the varactor gates} 1080 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Cdec W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l7 lab=bias_v}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l8 lab=vss}
T {WIRE LOADS} -160 160 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 240 0 0 {name=Cwt value=20f}
C {devices/lab_pin.sym} 0 210 0 0 {name=l9 lab=bias_t}
C {devices/lab_pin.sym} 0 270 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 100 240 0 0 {name=Cwc value=20f}
C {devices/lab_pin.sym} 100 210 0 0 {name=l11 lab=bias_c}
C {devices/lab_pin.sym} 100 270 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 200 240 0 0 {name=Cwr value=10f}
C {devices/lab_pin.sym} 200 210 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} 200 270 0 0 {name=l14 lab=vss}
T {50 fF slows en_b, so the 100 ps enable edge kicks no inverter drain past the supply} 280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 240 0 0 {name=Cenb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 210 0 0 {name=l20 lab=en_b}
C {devices/lab_pin.sym} 300 270 0 0 {name=l21 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=bias_t}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=bias_c}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=bias_v}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=vss}
