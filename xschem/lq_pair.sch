v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE PAIR} -160 -220 0 0 0.4 0.4 {}
T {120/0.15 in 20 fingers of 6 um, drawn ABBA with M2. The core draws 2.8 mA (0.8 mA tail and 2 mA coupling share), 1.4 mA a device at balance, and 120 um gives 16.3 mS at ss, 1.7 V, 85 C (the kit's ss models, schematic), three times the 5.4 mS that cancels the tank loss. 80 um gave 14.6 mS at 3 mA} 60 -120 0 0 0.2 0.2 {}
T {bulk on cs, in a p-well of its own inside a deep n-well, so neither gate nor drain sees the 2.3 V tank peak against the body} 60 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=120 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=cs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=120 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tank_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tank_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=cs}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=cs}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=tank_n}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=cs}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
T {vdd only biases the deep n-well, vss only the substrate ring around it} 60 -70 0 0 0.2 0.2 {}
