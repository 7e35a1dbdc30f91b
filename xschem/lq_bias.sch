v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -160 -260 0 0 0.4 0.4 {}
T {5/0.75 unit, the finger of the tail and coupling mirrors: long enough that a 2 mA source of 20 units matches to 0.2%} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=0.75 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMrefd lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMrefg lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMrefs lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMrefb lab=vss}
T {ENABLE} 300 -260 0 0 0.4 0.4 {}
T {small inverter with a weak 1/1 nfet, en arrives through 1 kohm} 280 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minvn L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
T {CURRENT DOUBLER} -160 400 0 0 0.4 0.4 {}
T {the reference is doubled to 200 uA for each bias line, so 2.5 pF of mirror gates charge in about 10 ns} -20 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mmul L=0.75 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=lMmuld lab=mul_d}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMmulg lab=iref}
C {devices/lab_pin.sym} 20 630 0 0 {name=lMmuls lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=lMmulb lab=vss}
T {series switch opens the doubler while en is low} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Msw L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=lMswd lab=pgate}
C {devices/lab_pin.sym} 280 600 0 0 {name=lMswg lab=en}
C {devices/lab_pin.sym} 320 630 0 0 {name=lMsws lab=mul_d}
C {devices/lab_pin.sym} 320 600 0 0 {name=lMswb lab=vss}
T {pfet mirror 1:1:1 at 200 uA. 80/0.5 holds the diode drop to 1.24 V at ss_cold, so the doubler keeps 0.4 V} 580 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=Mpd L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=lMpdd lab=pgate}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMpdg lab=pgate}
C {devices/lab_pin.sym} 620 570 0 0 {name=lMpds lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=lMpdb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mpt L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 630 0 0 {name=lMptd lab=bias_t}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMptg lab=pgate}
C {devices/lab_pin.sym} 820 570 0 0 {name=lMpts lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=lMptb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=Mpc L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 630 0 0 {name=lMpcd lab=bias_c}
C {devices/lab_pin.sym} 980 600 0 0 {name=lMpcg lab=pgate}
C {devices/lab_pin.sym} 1020 570 0 0 {name=lMpcs lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=lMpcb lab=vdd}
T {pull-up holds the pfet mirror off while en is low} 1180 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mpu L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=lMpud lab=pgate}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMpug lab=en}
C {devices/lab_pin.sym} 1220 570 0 0 {name=lMpus lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=lMpub lab=vdd}
T {BIAS DIODES AND GATING} -160 800 0 0 0.4 0.4 {}
T {two units each at 200 uA, the same density as the 2 mA sources} -20 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mdt L=0.75 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=lMdtd lab=bias_t}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMdtg lab=bias_t}
C {devices/lab_pin.sym} 20 1030 0 0 {name=lMdts lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=lMdtb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mdc L=0.75 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=lMdcd lab=bias_c}
C {devices/lab_pin.sym} 280 1000 0 0 {name=lMdcg lab=bias_c}
C {devices/lab_pin.sym} 320 1030 0 0 {name=lMdcs lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=lMdcb lab=vss}
T {pull-downs hold tails and coupling off while en is low. 4/0.15 keeps the lines within a few mV of vss against the pgate kick} 580 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mpdt L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 0 {name=lMpdtd lab=bias_t}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lMpdtg lab=en_b}
C {devices/lab_pin.sym} 620 1030 0 0 {name=lMpdts lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=lMpdtb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mpdc L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 0 {name=lMpdcd lab=bias_c}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lMpdcg lab=en_b}
C {devices/lab_pin.sym} 820 1030 0 0 {name=lMpdcs lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=lMpdcb lab=vss}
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
T {290 fF and a 1/1 pull-down slow the fall of en_b to about 3 ns, so the pull-downs still hold bias_t and bias_c while pgate falls. Released earlier, the lines float and Cgd of the pfet outputs kicks them 30 mV below vss} 280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 240 0 0 {name=Cenb model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 210 0 0 {name=l20 lab=en_b}
C {devices/lab_pin.sym} 300 270 0 0 {name=l21 lab=vss}
C {devices/capa.sym} 400 240 0 0 {name=Cwp value=10f}
C {devices/lab_pin.sym} 400 210 0 0 {name=lCwpa lab=pgate}
C {devices/lab_pin.sym} 400 270 0 0 {name=lCwpb lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=bias_t}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=bias_c}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=bias_v}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=vss}
