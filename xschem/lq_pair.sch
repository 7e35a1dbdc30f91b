v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE PAIR} -160 -220 0 0 0.4 0.4 {}
T {30/0.15 in 10 fingers: 2 mA each at balance gives about 20 mS at ss_hot, three times the tank loss} 60 -120 0 0 0.2 0.2 {}
T {bulk on cs, in its own deep n-well, so neither gate nor drain sees the 2.3 V tank peak against the body} 60 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=30 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=cs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=30 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tank_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tank_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=cs}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=cs}
T {WIRE LOADS} -160 120 0 0 0.3 0.3 {}
T {drain crossover to the tank, estimated} 60 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=Cwp value=8f}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=tank_p}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 100 200 0 0 {name=Cwn value=8f}
C {devices/lab_pin.sym} 100 170 0 0 {name=l11 lab=tank_n}
C {devices/lab_pin.sym} 100 230 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=Cws value=6f}
C {devices/lab_pin.sym} 200 170 0 0 {name=l13 lab=cs}
C {devices/lab_pin.sym} 200 230 0 0 {name=l14 lab=vss}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=tank_n}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=cs}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=vss}
