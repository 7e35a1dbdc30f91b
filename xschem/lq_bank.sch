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
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 350 -150 0 0 {name=CW00P value=3f}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l15 lab=sw00_p}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l16 lab=vss}
T {estimated wire load} 370 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 350 350 0 0 {name=CW00N value=3f}
C {devices/lab_pin.sym} 350 320 0 0 {name=l17 lab=sw00_n}
C {devices/lab_pin.sym} 350 380 0 0 {name=l18 lab=vss}
T {estimated wire load} 370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=CB10P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l19 lab=tank_p}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l20 lab=sw10_p}
T {band unit, 0.119 pF step at tt} 520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CB10N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l21 lab=tank_n}
C {devices/lab_pin.sym} 500 630 0 0 {name=l22 lab=sw10_n}
T {band unit, 0.119 pF step at tt} 520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MS10 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 850 -150 0 0 {name=CW10P value=3f}
C {devices/lab_pin.sym} 850 -180 0 0 {name=l33 lab=sw10_p}
C {devices/lab_pin.sym} 850 -120 0 0 {name=l34 lab=vss}
T {estimated wire load} 870 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 850 350 0 0 {name=CW10N value=3f}
C {devices/lab_pin.sym} 850 320 0 0 {name=l35 lab=sw10_n}
C {devices/lab_pin.sym} 850 380 0 0 {name=l36 lab=vss}
T {estimated wire load} 870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CB11P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l37 lab=tank_p}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l38 lab=sw11_p}
T {band unit, 0.119 pF step at tt} 1020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CB11N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l39 lab=tank_n}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l40 lab=sw11_n}
T {band unit, 0.119 pF step at tt} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MS11 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 1350 -150 0 0 {name=CW11P value=3f}
C {devices/lab_pin.sym} 1350 -180 0 0 {name=l51 lab=sw11_p}
C {devices/lab_pin.sym} 1350 -120 0 0 {name=l52 lab=vss}
T {estimated wire load} 1370 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 350 0 0 {name=CW11N value=3f}
C {devices/lab_pin.sym} 1350 320 0 0 {name=l53 lab=sw11_n}
C {devices/lab_pin.sym} 1350 380 0 0 {name=l54 lab=vss}
T {estimated wire load} 1370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=CB20P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l55 lab=tank_p}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l56 lab=sw20_p}
T {band unit, 0.119 pF step at tt} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CB20N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l57 lab=tank_n}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l58 lab=sw20_n}
T {band unit, 0.119 pF step at tt} 1520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MS20 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 1850 -150 0 0 {name=CW20P value=3f}
C {devices/lab_pin.sym} 1850 -180 0 0 {name=l69 lab=sw20_p}
C {devices/lab_pin.sym} 1850 -120 0 0 {name=l70 lab=vss}
T {estimated wire load} 1870 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 350 0 0 {name=CW20N value=3f}
C {devices/lab_pin.sym} 1850 320 0 0 {name=l71 lab=sw20_n}
C {devices/lab_pin.sym} 1850 380 0 0 {name=l72 lab=vss}
T {estimated wire load} 1870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=CB21P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l73 lab=tank_p}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l74 lab=sw21_p}
T {band unit, 0.119 pF step at tt} 2020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CB21N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l75 lab=tank_n}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l76 lab=sw21_n}
T {band unit, 0.119 pF step at tt} 2020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MS21 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 2350 -150 0 0 {name=CW21P value=3f}
C {devices/lab_pin.sym} 2350 -180 0 0 {name=l87 lab=sw21_p}
C {devices/lab_pin.sym} 2350 -120 0 0 {name=l88 lab=vss}
T {estimated wire load} 2370 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2350 350 0 0 {name=CW21N value=3f}
C {devices/lab_pin.sym} 2350 320 0 0 {name=l89 lab=sw21_n}
C {devices/lab_pin.sym} 2350 380 0 0 {name=l90 lab=vss}
T {estimated wire load} 2370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -400 0 0 {name=CB22P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -430 0 0 {name=l91 lab=tank_p}
C {devices/lab_pin.sym} 2500 -370 0 0 {name=l92 lab=sw22_p}
T {band unit, 0.119 pF step at tt} 2520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=CB22N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l93 lab=tank_n}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l94 lab=sw22_n}
T {band unit, 0.119 pF step at tt} 2520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MS22 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 2850 -150 0 0 {name=CW22P value=3f}
C {devices/lab_pin.sym} 2850 -180 0 0 {name=l105 lab=sw22_p}
C {devices/lab_pin.sym} 2850 -120 0 0 {name=l106 lab=vss}
T {estimated wire load} 2870 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2850 350 0 0 {name=CW22N value=3f}
C {devices/lab_pin.sym} 2850 320 0 0 {name=l107 lab=sw22_n}
C {devices/lab_pin.sym} 2850 380 0 0 {name=l108 lab=vss}
T {estimated wire load} 2870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=CB23P model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l109 lab=tank_p}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l110 lab=sw23_p}
T {band unit, 0.119 pF step at tt} 3020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=CB23N model=cap_mim_m3_1 W=8.15 L=8.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l111 lab=tank_n}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l112 lab=sw23_n}
T {band unit, 0.119 pF step at tt} 3020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MS23 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 3350 -150 0 0 {name=CW23P value=3f}
C {devices/lab_pin.sym} 3350 -180 0 0 {name=l123 lab=sw23_p}
C {devices/lab_pin.sym} 3350 -120 0 0 {name=l124 lab=vss}
T {estimated wire load} 3370 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3350 350 0 0 {name=CW23N value=3f}
C {devices/lab_pin.sym} 3350 320 0 0 {name=l125 lab=sw23_n}
C {devices/lab_pin.sym} 3350 380 0 0 {name=l126 lab=vss}
T {estimated wire load} 3370 390 0 0 0.2 0.2 {}
T {BIT DRIVERS} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP0A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l128 lab=gate0_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=band[0]}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l130 lab=vdd}
T {minimum inverter, static pin} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN0A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l131 lab=gate0_n}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l133 lab=band[0]}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l134 lab=vss}
T {minimum inverter, static pin} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1200 0 0 {name=MP0B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 1170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 270 1230 0 0 {name=l136 lab=gate0}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l137 lab=gate0_n}
C {devices/lab_pin.sym} 270 1200 0 0 {name=l138 lab=vdd}
T {drives the switch gates of its bit} 290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1400 0 0 {name=MN0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 450 1400 0 0 {name=CWG0 value=10f}
C {devices/lab_pin.sym} 450 1370 0 0 {name=l149 lab=gate0}
C {devices/lab_pin.sym} 450 1430 0 0 {name=l150 lab=vss}
T {estimated wire load} 470 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MP1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l152 lab=gate1_n}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l153 lab=band[1]}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l154 lab=vdd}
T {minimum inverter, static pin} 740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l155 lab=gate1_n}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l157 lab=band[1]}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l158 lab=vss}
T {minimum inverter, static pin} 740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 1200 0 0 {name=MP1B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 1170 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 970 1230 0 0 {name=l160 lab=gate1}
C {devices/lab_pin.sym} 930 1200 0 0 {name=l161 lab=gate1_n}
C {devices/lab_pin.sym} 970 1200 0 0 {name=l162 lab=vdd}
T {drives the switch gates of its bit} 990 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 1400 0 0 {name=MN1B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 1150 1400 0 0 {name=CWG1 value=10f}
C {devices/lab_pin.sym} 1150 1370 0 0 {name=l173 lab=gate1}
C {devices/lab_pin.sym} 1150 1430 0 0 {name=l174 lab=vss}
T {estimated wire load} 1170 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MP2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l176 lab=gate2_n}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l177 lab=band[2]}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l178 lab=vdd}
T {minimum inverter, static pin} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l179 lab=gate2_n}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l181 lab=band[2]}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l182 lab=vss}
T {minimum inverter, static pin} 1440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1200 0 0 {name=MP2B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1670 1170 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1670 1230 0 0 {name=l184 lab=gate2}
C {devices/lab_pin.sym} 1630 1200 0 0 {name=l185 lab=gate2_n}
C {devices/lab_pin.sym} 1670 1200 0 0 {name=l186 lab=vdd}
T {drives the switch gates of its bit} 1690 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1400 0 0 {name=MN2B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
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
C {devices/capa.sym} 1850 1400 0 0 {name=CWG2 value=10f}
C {devices/lab_pin.sym} 1850 1370 0 0 {name=l197 lab=gate2}
C {devices/lab_pin.sym} 1850 1430 0 0 {name=l198 lab=vss}
T {estimated wire load} 1870 1440 0 0 0.2 0.2 {}
T {VARACTORS} 0 2100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2300 0 0 {name=CCP model=cap_mim_m3_1 W=53 L=53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l199 lab=tank_p}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l200 lab=vgate_p}
T {5.65 pF, 6.8x varactor maximum} 20 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MVP L=0.4 W=280 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l201 lab=tune_local}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l202 lab=tune_local}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l203 lab=vgate_p}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l204 lab=vss}
T {280/0.4 varactor, 0.53 pF span at tt} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2300 0 0 {name=RVP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l205 lab=bias_local}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l206 lab=vgate_p}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l207 lab=vss}
T {20k bias: settles in about 130 ns after start-up rectification, about 1% of tank loss} 320 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2300 0 0 {name=CWVP value=10f}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l208 lab=vgate_p}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l209 lab=vss}
T {estimated wire load} 520 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2300 0 0 {name=CCN model=cap_mim_m3_1 W=53 L=53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l210 lab=tank_n}
C {devices/lab_pin.sym} 900 2330 0 0 {name=l211 lab=vgate_n}
T {5.65 pF, 6.8x varactor maximum} 920 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MVN L=0.4 W=280 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l212 lab=tune_local}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l213 lab=tune_local}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l214 lab=vgate_n}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l215 lab=vss}
T {280/0.4 varactor, 0.53 pF span at tt} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2300 0 0 {name=RVN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l216 lab=bias_local}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l217 lab=vgate_n}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l218 lab=vss}
T {20k bias: settles in about 130 ns after start-up rectification, about 1% of tank loss} 1220 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2300 0 0 {name=CWVN value=10f}
C {devices/lab_pin.sym} 1400 2270 0 0 {name=l219 lab=vgate_n}
C {devices/lab_pin.sym} 1400 2330 0 0 {name=l220 lab=vss}
T {estimated wire load} 1420 2340 0 0 0.2 0.2 {}
T {FIXED AND DECOUPLING} 0 3000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=CFP model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l221 lab=tank_p}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l222 lab=vss}
T {fixed, sets 2.44 GHz at code 4 and 0.9 V in the whole circuit} 20 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3200 0 0 {name=CFN model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3170 0 0 {name=l223 lab=tank_n}
C {devices/lab_pin.sym} 400 3230 0 0 {name=l224 lab=vss}
T {fixed, sets 2.44 GHz at code 4 and 0.9 V in the whole circuit} 420 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3200 0 0 {name=CT model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 3170 0 0 {name=l225 lab=tune_local}
C {devices/lab_pin.sym} 800 3230 0 0 {name=l226 lab=vss}
T {3.3 pF, returns the 2f tune current and with RTUNE keeps it off the other tank} 820 3240 0 0 0.2 0.2 {}
T {TANK ISOLATION} 1300 3000 0 0 0.4 0.4 {}
T {about 3 kohm: the shared tune line carried second-harmonic current between the tanks, which pulled them towards phase} 1300 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 3200 0 0 {name=RTUNE W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 3170 0 0 {name=l301 lab=tune}
C {devices/lab_pin.sym} 1300 3230 0 0 {name=l302 lab=tune_local}
C {devices/lab_pin.sym} 1280 3200 0 0 {name=l303 lab=vss}
T {about 20 kohm and 0.8 pF for the same reason on the gate bias} 1500 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3200 0 0 {name=RBIAS W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3170 0 0 {name=l304 lab=bias_v}
C {devices/lab_pin.sym} 1500 3230 0 0 {name=l305 lab=bias_local}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3200 0 0 {name=CBIAS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3170 0 0 {name=l307 lab=bias_local}
C {devices/lab_pin.sym} 1700 3230 0 0 {name=l308 lab=vss}
