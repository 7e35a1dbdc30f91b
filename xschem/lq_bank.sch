v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=tank_n}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=tune}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=band[2:0]}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=bias_v}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=vss}
T {BAND BANK} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CB00P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=sw00_p}
T {band unit, 0.119 pF step at tt} 20 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CB00N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l3 lab=tank_n}
C {devices/lab_pin.sym} 0 630 0 0 {name=l4 lab=sw00_n}
T {band unit, 0.119 pF step at tt} 20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS00 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=sw00_p}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=sw00_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=gate0}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=RB00P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l9 lab=bias0}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l10 lab=sw00_p}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l11 lab=vss}
T {150k feed, bank Q over 170 at code 0} 220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 350 0 0 {name=RB00N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 320 0 0 {name=l12 lab=bias0}
C {devices/lab_pin.sym} 200 380 0 0 {name=l13 lab=sw00_n}
C {devices/lab_pin.sym} 180 350 0 0 {name=l14 lab=vss}
T {150k feed, bank Q over 170 at code 0} 220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=CB10P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l19 lab=tank_p}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l20 lab=sw10_p}
T {band unit, 0.119 pF step at tt} 520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CB10N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l21 lab=tank_n}
C {devices/lab_pin.sym} 500 630 0 0 {name=l22 lab=sw10_n}
T {band unit, 0.119 pF step at tt} 520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MS10 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 70 0 0 {name=l23 lab=sw10_p}
C {devices/lab_pin.sym} 520 130 0 0 {name=l24 lab=sw10_n}
C {devices/lab_pin.sym} 480 100 0 0 {name=l25 lab=gate1}
C {devices/lab_pin.sym} 520 100 0 0 {name=l26 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -150 0 0 {name=RB10P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l27 lab=bias1}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l28 lab=sw10_p}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l29 lab=vss}
T {150k feed, bank Q over 170 at code 0} 720 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 350 0 0 {name=RB10N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 320 0 0 {name=l30 lab=bias1}
C {devices/lab_pin.sym} 700 380 0 0 {name=l31 lab=sw10_n}
C {devices/lab_pin.sym} 680 350 0 0 {name=l32 lab=vss}
T {150k feed, bank Q over 170 at code 0} 720 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CB11P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l37 lab=tank_p}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l38 lab=sw11_p}
T {band unit, 0.119 pF step at tt} 1020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CB11N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l39 lab=tank_n}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l40 lab=sw11_n}
T {band unit, 0.119 pF step at tt} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MS11 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l41 lab=sw11_p}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l42 lab=sw11_n}
C {devices/lab_pin.sym} 980 100 0 0 {name=l43 lab=gate1}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l44 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -150 0 0 {name=RB11P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l45 lab=bias1}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l46 lab=sw11_p}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l47 lab=vss}
T {150k feed, bank Q over 170 at code 0} 1220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 350 0 0 {name=RB11N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l48 lab=bias1}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l49 lab=sw11_n}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l50 lab=vss}
T {150k feed, bank Q over 170 at code 0} 1220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=CB20P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l55 lab=tank_p}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l56 lab=sw20_p}
T {band unit, 0.119 pF step at tt} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CB20N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l57 lab=tank_n}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l58 lab=sw20_n}
T {band unit, 0.119 pF step at tt} 1520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MS20 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l59 lab=sw20_p}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l60 lab=sw20_n}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l61 lab=gate2}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l62 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -150 0 0 {name=RB20P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l63 lab=bias2}
C {devices/lab_pin.sym} 1700 -120 0 0 {name=l64 lab=sw20_p}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l65 lab=vss}
T {150k feed, bank Q over 170 at code 0} 1720 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 350 0 0 {name=RB20N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l66 lab=bias2}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l67 lab=sw20_n}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l68 lab=vss}
T {150k feed, bank Q over 170 at code 0} 1720 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=CB21P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l73 lab=tank_p}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l74 lab=sw21_p}
T {band unit, 0.119 pF step at tt} 2020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CB21N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l75 lab=tank_n}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l76 lab=sw21_n}
T {band unit, 0.119 pF step at tt} 2020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MS21 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l77 lab=sw21_p}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l78 lab=sw21_n}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l79 lab=gate2}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l80 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -150 0 0 {name=RB21P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -180 0 0 {name=l81 lab=bias2}
C {devices/lab_pin.sym} 2200 -120 0 0 {name=l82 lab=sw21_p}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l83 lab=vss}
T {150k feed, bank Q over 170 at code 0} 2220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 350 0 0 {name=RB21N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 320 0 0 {name=l84 lab=bias2}
C {devices/lab_pin.sym} 2200 380 0 0 {name=l85 lab=sw21_n}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l86 lab=vss}
T {150k feed, bank Q over 170 at code 0} 2220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -400 0 0 {name=CB22P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -430 0 0 {name=l91 lab=tank_p}
C {devices/lab_pin.sym} 2500 -370 0 0 {name=l92 lab=sw22_p}
T {band unit, 0.119 pF step at tt} 2520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=CB22N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l93 lab=tank_n}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l94 lab=sw22_n}
T {band unit, 0.119 pF step at tt} 2520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MS22 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l95 lab=sw22_p}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l96 lab=sw22_n}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l97 lab=gate2}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l98 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 2540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -150 0 0 {name=RB22P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -180 0 0 {name=l99 lab=bias2}
C {devices/lab_pin.sym} 2700 -120 0 0 {name=l100 lab=sw22_p}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l101 lab=vss}
T {150k feed, bank Q over 170 at code 0} 2720 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 350 0 0 {name=RB22N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l102 lab=bias2}
C {devices/lab_pin.sym} 2700 380 0 0 {name=l103 lab=sw22_n}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l104 lab=vss}
T {150k feed, bank Q over 170 at code 0} 2720 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=CB23P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l109 lab=tank_p}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l110 lab=sw23_p}
T {band unit, 0.119 pF step at tt} 3020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=CB23N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l111 lab=tank_n}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l112 lab=sw23_n}
T {band unit, 0.119 pF step at tt} 3020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MS23 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l113 lab=sw23_p}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l114 lab=sw23_n}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l115 lab=gate2}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l116 lab=vss}
T {30 um switch, bank Q 92 at code 7 and 0.2 V} 3040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 -150 0 0 {name=RB23P W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -180 0 0 {name=l117 lab=bias2}
C {devices/lab_pin.sym} 3200 -120 0 0 {name=l118 lab=sw23_p}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l119 lab=vss}
T {150k feed, bank Q over 170 at code 0} 3220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 350 0 0 {name=RB23N W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 320 0 0 {name=l120 lab=bias2}
C {devices/lab_pin.sym} 3200 380 0 0 {name=l121 lab=sw23_n}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l122 lab=vss}
T {150k feed, bank Q over 170 at code 0} 3220 390 0 0 0.2 0.2 {}
T {BIT DRIVERS} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP0A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l128 lab=gate0_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=band[0]}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l130 lab=vdd}
T {minimum inverter, static pin} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN0A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l131 lab=gate0_n}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l133 lab=band[0]}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l134 lab=vss}
T {minimum inverter, static pin} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1200 0 0 {name=MP0B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 1170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 270 1230 0 0 {name=l136 lab=gate0}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l137 lab=gate0_n}
C {devices/lab_pin.sym} 270 1200 0 0 {name=l138 lab=vdd}
T {drives the switch gates of its bit} 290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1400 0 0 {name=MN0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 1370 0 0 {name=l139 lab=gate0}
C {devices/lab_pin.sym} 270 1430 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 230 1400 0 0 {name=l141 lab=gate0_n}
C {devices/lab_pin.sym} 270 1400 0 0 {name=l142 lab=vss}
T {drives the switch gates of its bit} 290 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RD0H W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l143 lab=gate0_n}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l144 lab=bias0}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l145 lab=vss}
T {100k divider, 9 uA per off bit} 20 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 1700 0 0 {name=RD0L W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 1670 0 0 {name=l146 lab=bias0}
C {devices/lab_pin.sym} 250 1730 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 230 1700 0 0 {name=l148 lab=vss}
T {100k divider, 9 uA per off bit} 270 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MP1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l152 lab=gate1_n}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l153 lab=band[1]}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l154 lab=vdd}
T {minimum inverter, static pin} 740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l155 lab=gate1_n}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l157 lab=band[1]}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l158 lab=vss}
T {minimum inverter, static pin} 740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 1200 0 0 {name=MP1B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 1170 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 970 1230 0 0 {name=l160 lab=gate1}
C {devices/lab_pin.sym} 930 1200 0 0 {name=l161 lab=gate1_n}
C {devices/lab_pin.sym} 970 1200 0 0 {name=l162 lab=vdd}
T {drives the switch gates of its bit} 990 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 1400 0 0 {name=MN1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 1370 0 0 {name=l163 lab=gate1}
C {devices/lab_pin.sym} 970 1430 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 930 1400 0 0 {name=l165 lab=gate1_n}
C {devices/lab_pin.sym} 970 1400 0 0 {name=l166 lab=vss}
T {drives the switch gates of its bit} 990 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1700 0 0 {name=RD1H W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l167 lab=gate1_n}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l168 lab=bias1}
C {devices/lab_pin.sym} 680 1700 0 0 {name=l169 lab=vss}
T {100k divider, 9 uA per off bit} 720 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 1700 0 0 {name=RD1L W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 1670 0 0 {name=l170 lab=bias1}
C {devices/lab_pin.sym} 950 1730 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 930 1700 0 0 {name=l172 lab=vss}
T {100k divider, 9 uA per off bit} 970 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MP2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l176 lab=gate2_n}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l177 lab=band[2]}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l178 lab=vdd}
T {minimum inverter, static pin} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l179 lab=gate2_n}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l181 lab=band[2]}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l182 lab=vss}
T {minimum inverter, static pin} 1440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1200 0 0 {name=MP2B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1670 1170 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1670 1230 0 0 {name=l184 lab=gate2}
C {devices/lab_pin.sym} 1630 1200 0 0 {name=l185 lab=gate2_n}
C {devices/lab_pin.sym} 1670 1200 0 0 {name=l186 lab=vdd}
T {drives the switch gates of its bit} 1690 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1400 0 0 {name=MN2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1670 1370 0 0 {name=l187 lab=gate2}
C {devices/lab_pin.sym} 1670 1430 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1630 1400 0 0 {name=l189 lab=gate2_n}
C {devices/lab_pin.sym} 1670 1400 0 0 {name=l190 lab=vss}
T {drives the switch gates of its bit} 1690 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1700 0 0 {name=RD2H W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l191 lab=gate2_n}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l192 lab=bias2}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l193 lab=vss}
T {100k divider, 9 uA per off bit} 1420 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1650 1700 0 0 {name=RD2L W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 1670 0 0 {name=l194 lab=bias2}
C {devices/lab_pin.sym} 1650 1730 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1630 1700 0 0 {name=l196 lab=vss}
T {100k divider, 9 uA per off bit} 1670 1740 0 0 0.2 0.2 {}
T {VARACTORS} 0 2100 0 0 0.4 0.4 {}
T {three groups with their C-V steps spread over the tune range, so the large-signal capacitance moves little with swing} 0 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2300 0 0 {name=CCAP model=cap_mim_m3_1 W=16.75 L=16.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l199 lab=tank_p}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l200 lab=vgate_ap}
T {about 6x the varactor maximum, as before the split} 20 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MVAP L=0.4 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l201 lab=tune_local}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l202 lab=tune_local}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l203 lab=vgate_ap}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l204 lab=vss}
T {gate at bias_low: C-V step below 0.3 V tune} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2300 0 0 {name=RVAP W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l205 lab=bias_low}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l206 lab=vgate_ap}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l207 lab=vss}
T {20 ns on this gate, about 5% of tank loss for the bank} 320 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2300 0 0 {name=CCAN model=cap_mim_m3_1 W=16.75 L=16.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l210 lab=tank_n}
C {devices/lab_pin.sym} 900 2330 0 0 {name=l211 lab=vgate_an}
T {about 6x the varactor maximum, as before the split} 920 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MVAN L=0.4 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad=4.35 pd=31.74
as=5.8 ps=42.32
nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l212 lab=tune_local}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l213 lab=tune_local}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l214 lab=vgate_an}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l215 lab=vss}
T {gate at bias_low: C-V step below 0.3 V tune} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2300 0 0 {name=RVAN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l216 lab=bias_low}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l217 lab=vgate_an}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l218 lab=vss}
T {20 ns on this gate, about 5% of tank loss for the bank} 1220 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2300 0 0 {name=CCBP model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l221 lab=tank_p}
C {devices/lab_pin.sym} 1800 2330 0 0 {name=l222 lab=vgate_bp}
T {four 20.5 um units, about 6x the varactor maximum} 1820 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MVBP L=0.4 W=168 nf=34 mult=1 model=nfet_01v8 spiceprefix=X
ad=24.36 pd=177.86
as=25.7929 ps=188.322
nrd=0.00172619 nrs=0.00172619 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=l223 lab=tune_local}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=l224 lab=tune_local}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l225 lab=vgate_bp}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=l226 lab=vss}
T {gate at bias_local: step near 0.7 V tune} 1840 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2300 0 0 {name=RVBP W=0.35 L=4.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l227 lab=bias_local}
C {devices/lab_pin.sym} 2100 2330 0 0 {name=l228 lab=vgate_bp}
C {devices/lab_pin.sym} 2080 2300 0 0 {name=l229 lab=vss}
T {20 ns on this gate, about 5% of tank loss for the bank} 2120 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2300 0 0 {name=CCBN model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2270 0 0 {name=l232 lab=tank_n}
C {devices/lab_pin.sym} 2700 2330 0 0 {name=l233 lab=vgate_bn}
T {four 20.5 um units, about 6x the varactor maximum} 2720 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2600 0 0 {name=MVBN L=0.4 W=168 nf=34 mult=1 model=nfet_01v8 spiceprefix=X
ad=24.36 pd=177.86
as=25.7929 ps=188.322
nrd=0.00172619 nrs=0.00172619 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 2570 0 0 {name=l234 lab=tune_local}
C {devices/lab_pin.sym} 2720 2630 0 0 {name=l235 lab=tune_local}
C {devices/lab_pin.sym} 2680 2600 0 0 {name=l236 lab=vgate_bn}
C {devices/lab_pin.sym} 2720 2600 0 0 {name=l237 lab=vss}
T {gate at bias_local: step near 0.7 V tune} 2740 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 2300 0 0 {name=RVBN W=0.35 L=4.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 2270 0 0 {name=l238 lab=bias_local}
C {devices/lab_pin.sym} 3000 2330 0 0 {name=l239 lab=vgate_bn}
C {devices/lab_pin.sym} 2980 2300 0 0 {name=l240 lab=vss}
T {20 ns on this gate, about 5% of tank loss for the bank} 3020 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 2300 0 0 {name=CCCP model=cap_mim_m3_1 W=20.5 L=20.5 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 3600 2270 0 0 {name=l243 lab=tank_p}
C {devices/lab_pin.sym} 3600 2330 0 0 {name=l244 lab=vgate_cp}
T {three 20.5 um units, about 6x the varactor maximum} 3620 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2600 0 0 {name=MVCP L=0.4 W=126 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad=19.0008 pd=138.58
as=19.0008 ps=138.58
nrd=0.00230159 nrs=0.00230159 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 2570 0 0 {name=l245 lab=tune_low}
C {devices/lab_pin.sym} 3620 2630 0 0 {name=l246 lab=tune_low}
C {devices/lab_pin.sym} 3580 2600 0 0 {name=l247 lab=vgate_cp}
C {devices/lab_pin.sym} 3620 2600 0 0 {name=l248 lab=vss}
T {source and drain on tune_low: step near 1.4 V tune} 3640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 2300 0 0 {name=RVCP W=0.35 L=6.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 2270 0 0 {name=l249 lab=bias_local}
C {devices/lab_pin.sym} 3900 2330 0 0 {name=l250 lab=vgate_cp}
C {devices/lab_pin.sym} 3880 2300 0 0 {name=l251 lab=vss}
T {20 ns on this gate, about 5% of tank loss for the bank} 3920 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2300 0 0 {name=CCCN model=cap_mim_m3_1 W=20.5 L=20.5 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 4500 2270 0 0 {name=l254 lab=tank_n}
C {devices/lab_pin.sym} 4500 2330 0 0 {name=l255 lab=vgate_cn}
T {three 20.5 um units, about 6x the varactor maximum} 4520 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 2600 0 0 {name=MVCN L=0.4 W=126 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad=19.0008 pd=138.58
as=19.0008 ps=138.58
nrd=0.00230159 nrs=0.00230159 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 2570 0 0 {name=l256 lab=tune_low}
C {devices/lab_pin.sym} 4520 2630 0 0 {name=l257 lab=tune_low}
C {devices/lab_pin.sym} 4480 2600 0 0 {name=l258 lab=vgate_cn}
C {devices/lab_pin.sym} 4520 2600 0 0 {name=l259 lab=vss}
T {source and drain on tune_low: step near 1.4 V tune} 4540 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 2300 0 0 {name=RVCN W=0.35 L=6.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 2270 0 0 {name=l260 lab=bias_local}
C {devices/lab_pin.sym} 4800 2330 0 0 {name=l261 lab=vgate_cn}
C {devices/lab_pin.sym} 4780 2300 0 0 {name=l262 lab=vss}
T {20 ns on this gate, about 5% of tank loss for the bank} 4820 2340 0 0 0.2 0.2 {}
T {GATE BIAS} 0 3000 0 0 0.4 0.4 {}
T {low-impedance levels of this bank, so the common mode of its gates settles with them} 0 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MBN L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 pd=21.16
as=4.35 ps=31.74
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l266 lab=bias_low}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l267 lab=bias_local}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l268 lab=vss}
T {one nfet Vgs below bias_local, for group a} 40 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 3200 0 0 {name=RBN W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3170 0 0 {name=l269 lab=bias_low}
C {devices/lab_pin.sym} 300 3230 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l271 lab=vss}
T {sets about 20 uA} 320 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3200 0 0 {name=MBP L=0.5 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad=11.6 pd=84.64
as=13.05 ps=95.22
nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l272 lab=bias_local}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l273 lab=vss}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l275 lab=bias_local}
T {diode in its own well: one pfet Vgs tracks the varactor threshold} 640 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 3200 0 0 {name=RBP W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3170 0 0 {name=l276 lab=vdd}
C {devices/lab_pin.sym} 900 3230 0 0 {name=l277 lab=bias_local}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l278 lab=vss}
T {sets about 210 uA} 920 3240 0 0 0.2 0.2 {}
T {TUNE} 0 3600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MTN L=0.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 pd=42.32
as=7.25 ps=52.9
nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l284 lab=tune_low}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l285 lab=tune_local}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l286 lab=vss}
T {tune_low sits one Vgs below tune} 40 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 3800 0 0 {name=RTN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3770 0 0 {name=l287 lab=tune_low}
C {devices/lab_pin.sym} 300 3830 0 0 {name=l288 lab=vss}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l289 lab=vss}
T {discharges tune_low within 10 ns on a step down} 320 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3800 0 0 {name=CTL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 3770 0 0 {name=l290 lab=tune_low}
C {devices/lab_pin.sym} 500 3830 0 0 {name=l291 lab=vss}
T {returns the 2f current of group c} 520 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3800 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 3770 0 0 {name=l292 lab=tune_local}
C {devices/lab_pin.sym} 800 3830 0 0 {name=l293 lab=vss}
T {3.3 pF in four 20 um units, returns the 2f tune current and with RTUNE keeps it off the other tank} 820 3840 0 0 0.2 0.2 {}
T {about 3 kohm: the shared tune line carried second-harmonic current between the tanks, which pulled them towards phase} 1100 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 3800 0 0 {name=RTUNE W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 3770 0 0 {name=l294 lab=tune}
C {devices/lab_pin.sym} 1100 3830 0 0 {name=l295 lab=tune_local}
C {devices/lab_pin.sym} 1080 3800 0 0 {name=l296 lab=vss}
T {tank isolation} 1120 3840 0 0 0.2 0.2 {}
T {FIXED} 0 4200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4400 0 0 {name=CFP model=cap_mim_m3_1 W=22.55 L=22.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l297 lab=tank_p}
C {devices/lab_pin.sym} 0 4430 0 0 {name=l298 lab=vss}
T {fixed 22.55 um square, sets 2.44 GHz at code 4 and 0.9 V in the whole circuit (bank bench, extracted, tt: 1218 fF differential)} 20 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4400 0 0 {name=CFN model=cap_mim_m3_1 W=22.55 L=22.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 4370 0 0 {name=l299 lab=tank_n}
C {devices/lab_pin.sym} 400 4430 0 0 {name=l300 lab=vss}
T {fixed 22.55 um square, sets 2.44 GHz at code 4 and 0.9 V in the whole circuit (bank bench, extracted, tt: 1218 fF differential)} 420 4440 0 0 0.2 0.2 {}
