v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=tank_n}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=trim[3:0]}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=bias_v}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=vss}
T {TRIM UNITS} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CU00P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=tgate00_p}
T {20 fF, ten times the unit gate} 20 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MU00P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l3 lab=drive0}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=drive0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l5 lab=tgate00_p}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l6 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RU00P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l7 lab=trim_bias}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l8 lab=tgate00_p}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CU00N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l10 lab=tank_n}
C {devices/lab_pin.sym} 0 430 0 0 {name=l11 lab=tgate00_n}
T {20 fF, ten times the unit gate} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MU00N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 620 0 0 {name=l12 lab=drive0}
C {devices/lab_pin.sym} 20 680 0 0 {name=l13 lab=drive0}
C {devices/lab_pin.sym} -20 650 0 0 {name=l14 lab=tgate00_n}
C {devices/lab_pin.sym} 20 650 0 0 {name=l15 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RU00N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l16 lab=trim_bias}
C {devices/lab_pin.sym} 200 430 0 0 {name=l17 lab=tgate00_n}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -400 0 0 {name=CU10P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -430 0 0 {name=l19 lab=tank_p}
C {devices/lab_pin.sym} 450 -370 0 0 {name=l20 lab=tgate10_p}
T {20 fF, ten times the unit gate} 470 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -150 0 0 {name=MU10P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l21 lab=drive1}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l22 lab=drive1}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l23 lab=tgate10_p}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l24 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 -400 0 0 {name=RU10P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -430 0 0 {name=l25 lab=trim_bias}
C {devices/lab_pin.sym} 650 -370 0 0 {name=l26 lab=tgate10_p}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l27 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 670 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 400 0 0 {name=CU10N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 370 0 0 {name=l28 lab=tank_n}
C {devices/lab_pin.sym} 450 430 0 0 {name=l29 lab=tgate10_n}
T {20 fF, ten times the unit gate} 470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 650 0 0 {name=MU10N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 620 0 0 {name=l30 lab=drive1}
C {devices/lab_pin.sym} 470 680 0 0 {name=l31 lab=drive1}
C {devices/lab_pin.sym} 430 650 0 0 {name=l32 lab=tgate10_n}
C {devices/lab_pin.sym} 470 650 0 0 {name=l33 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 490 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 400 0 0 {name=RU10N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 370 0 0 {name=l34 lab=trim_bias}
C {devices/lab_pin.sym} 650 430 0 0 {name=l35 lab=tgate10_n}
C {devices/lab_pin.sym} 630 400 0 0 {name=l36 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 670 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CU11P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l37 lab=tank_p}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l38 lab=tgate11_p}
T {20 fF, ten times the unit gate} 920 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MU11P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l39 lab=drive1}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l40 lab=drive1}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l41 lab=tgate11_p}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l42 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=RU11P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l43 lab=trim_bias}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l44 lab=tgate11_p}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l45 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 1120 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CU11N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l46 lab=tank_n}
C {devices/lab_pin.sym} 900 430 0 0 {name=l47 lab=tgate11_n}
T {20 fF, ten times the unit gate} 920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MU11N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 620 0 0 {name=l48 lab=drive1}
C {devices/lab_pin.sym} 920 680 0 0 {name=l49 lab=drive1}
C {devices/lab_pin.sym} 880 650 0 0 {name=l50 lab=tgate11_n}
C {devices/lab_pin.sym} 920 650 0 0 {name=l51 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=RU11N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l52 lab=trim_bias}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l53 lab=tgate11_n}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l54 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 1120 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -400 0 0 {name=CU20P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -430 0 0 {name=l55 lab=tank_p}
C {devices/lab_pin.sym} 1350 -370 0 0 {name=l56 lab=tgate20_p}
T {20 fF, ten times the unit gate} 1370 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -150 0 0 {name=MU20P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 -180 0 0 {name=l57 lab=drive2}
C {devices/lab_pin.sym} 1370 -120 0 0 {name=l58 lab=drive2}
C {devices/lab_pin.sym} 1330 -150 0 0 {name=l59 lab=tgate20_p}
C {devices/lab_pin.sym} 1370 -150 0 0 {name=l60 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 1390 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1550 -400 0 0 {name=RU20P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 -430 0 0 {name=l61 lab=trim_bias}
C {devices/lab_pin.sym} 1550 -370 0 0 {name=l62 lab=tgate20_p}
C {devices/lab_pin.sym} 1530 -400 0 0 {name=l63 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 1570 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 400 0 0 {name=CU20N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 370 0 0 {name=l64 lab=tank_n}
C {devices/lab_pin.sym} 1350 430 0 0 {name=l65 lab=tgate20_n}
T {20 fF, ten times the unit gate} 1370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 650 0 0 {name=MU20N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 620 0 0 {name=l66 lab=drive2}
C {devices/lab_pin.sym} 1370 680 0 0 {name=l67 lab=drive2}
C {devices/lab_pin.sym} 1330 650 0 0 {name=l68 lab=tgate20_n}
C {devices/lab_pin.sym} 1370 650 0 0 {name=l69 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 1390 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1550 400 0 0 {name=RU20N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 370 0 0 {name=l70 lab=trim_bias}
C {devices/lab_pin.sym} 1550 430 0 0 {name=l71 lab=tgate20_n}
C {devices/lab_pin.sym} 1530 400 0 0 {name=l72 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 1570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=CU21P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l73 lab=tank_p}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l74 lab=tgate21_p}
T {20 fF, ten times the unit gate} 1820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MU21P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l75 lab=drive2}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l76 lab=drive2}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l77 lab=tgate21_p}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l78 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 1840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RU21P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l79 lab=trim_bias}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l80 lab=tgate21_p}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l81 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 2020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CU21N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l82 lab=tank_n}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l83 lab=tgate21_n}
T {20 fF, ten times the unit gate} 1820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=MU21N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l84 lab=drive2}
C {devices/lab_pin.sym} 1820 680 0 0 {name=l85 lab=drive2}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l86 lab=tgate21_n}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l87 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 1840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RU21N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l88 lab=trim_bias}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l89 lab=tgate21_n}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l90 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 2020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -400 0 0 {name=CU22P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -430 0 0 {name=l91 lab=tank_p}
C {devices/lab_pin.sym} 2250 -370 0 0 {name=l92 lab=tgate22_p}
T {20 fF, ten times the unit gate} 2270 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -150 0 0 {name=MU22P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 -180 0 0 {name=l93 lab=drive2}
C {devices/lab_pin.sym} 2270 -120 0 0 {name=l94 lab=drive2}
C {devices/lab_pin.sym} 2230 -150 0 0 {name=l95 lab=tgate22_p}
C {devices/lab_pin.sym} 2270 -150 0 0 {name=l96 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 2290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2450 -400 0 0 {name=RU22P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2450 -430 0 0 {name=l97 lab=trim_bias}
C {devices/lab_pin.sym} 2450 -370 0 0 {name=l98 lab=tgate22_p}
C {devices/lab_pin.sym} 2430 -400 0 0 {name=l99 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 2470 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 400 0 0 {name=CU22N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 370 0 0 {name=l100 lab=tank_n}
C {devices/lab_pin.sym} 2250 430 0 0 {name=l101 lab=tgate22_n}
T {20 fF, ten times the unit gate} 2270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 650 0 0 {name=MU22N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 620 0 0 {name=l102 lab=drive2}
C {devices/lab_pin.sym} 2270 680 0 0 {name=l103 lab=drive2}
C {devices/lab_pin.sym} 2230 650 0 0 {name=l104 lab=tgate22_n}
C {devices/lab_pin.sym} 2270 650 0 0 {name=l105 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 2290 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2450 400 0 0 {name=RU22N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2450 370 0 0 {name=l106 lab=trim_bias}
C {devices/lab_pin.sym} 2450 430 0 0 {name=l107 lab=tgate22_n}
C {devices/lab_pin.sym} 2430 400 0 0 {name=l108 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 2470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -400 0 0 {name=CU23P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -430 0 0 {name=l109 lab=tank_p}
C {devices/lab_pin.sym} 2700 -370 0 0 {name=l110 lab=tgate23_p}
T {20 fF, ten times the unit gate} 2720 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -150 0 0 {name=MU23P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -180 0 0 {name=l111 lab=drive2}
C {devices/lab_pin.sym} 2720 -120 0 0 {name=l112 lab=drive2}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l113 lab=tgate23_p}
C {devices/lab_pin.sym} 2720 -150 0 0 {name=l114 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 2740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -400 0 0 {name=RU23P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -430 0 0 {name=l115 lab=trim_bias}
C {devices/lab_pin.sym} 2900 -370 0 0 {name=l116 lab=tgate23_p}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l117 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 2920 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 400 0 0 {name=CU23N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l118 lab=tank_n}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l119 lab=tgate23_n}
T {20 fF, ten times the unit gate} 2720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 650 0 0 {name=MU23N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 620 0 0 {name=l120 lab=drive2}
C {devices/lab_pin.sym} 2720 680 0 0 {name=l121 lab=drive2}
C {devices/lab_pin.sym} 2680 650 0 0 {name=l122 lab=tgate23_n}
C {devices/lab_pin.sym} 2720 650 0 0 {name=l123 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 2740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 400 0 0 {name=RU23N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 370 0 0 {name=l124 lab=trim_bias}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l125 lab=tgate23_n}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l126 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 2920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -400 0 0 {name=CU30P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150 -430 0 0 {name=l127 lab=tank_p}
C {devices/lab_pin.sym} 3150 -370 0 0 {name=l128 lab=tgate30_p}
T {20 fF, ten times the unit gate} 3170 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -150 0 0 {name=MU30P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3170 -180 0 0 {name=l129 lab=drive3}
C {devices/lab_pin.sym} 3170 -120 0 0 {name=l130 lab=drive3}
C {devices/lab_pin.sym} 3130 -150 0 0 {name=l131 lab=tgate30_p}
C {devices/lab_pin.sym} 3170 -150 0 0 {name=l132 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 3190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3350 -400 0 0 {name=RU30P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3350 -430 0 0 {name=l133 lab=trim_bias}
C {devices/lab_pin.sym} 3350 -370 0 0 {name=l134 lab=tgate30_p}
C {devices/lab_pin.sym} 3330 -400 0 0 {name=l135 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 3370 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 400 0 0 {name=CU30N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150 370 0 0 {name=l136 lab=tank_n}
C {devices/lab_pin.sym} 3150 430 0 0 {name=l137 lab=tgate30_n}
T {20 fF, ten times the unit gate} 3170 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 650 0 0 {name=MU30N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3170 620 0 0 {name=l138 lab=drive3}
C {devices/lab_pin.sym} 3170 680 0 0 {name=l139 lab=drive3}
C {devices/lab_pin.sym} 3130 650 0 0 {name=l140 lab=tgate30_n}
C {devices/lab_pin.sym} 3170 650 0 0 {name=l141 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 3190 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3350 400 0 0 {name=RU30N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3350 370 0 0 {name=l142 lab=trim_bias}
C {devices/lab_pin.sym} 3350 430 0 0 {name=l143 lab=tgate30_n}
C {devices/lab_pin.sym} 3330 400 0 0 {name=l144 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 3370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -400 0 0 {name=CU31P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=l145 lab=tank_p}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=l146 lab=tgate31_p}
T {20 fF, ten times the unit gate} 3620 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=MU31P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -180 0 0 {name=l147 lab=drive3}
C {devices/lab_pin.sym} 3620 -120 0 0 {name=l148 lab=drive3}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l149 lab=tgate31_p}
C {devices/lab_pin.sym} 3620 -150 0 0 {name=l150 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 3640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -400 0 0 {name=RU31P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -430 0 0 {name=l151 lab=trim_bias}
C {devices/lab_pin.sym} 3800 -370 0 0 {name=l152 lab=tgate31_p}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l153 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 3820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=CU31N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 370 0 0 {name=l154 lab=tank_n}
C {devices/lab_pin.sym} 3600 430 0 0 {name=l155 lab=tgate31_n}
T {20 fF, ten times the unit gate} 3620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 650 0 0 {name=MU31N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 620 0 0 {name=l156 lab=drive3}
C {devices/lab_pin.sym} 3620 680 0 0 {name=l157 lab=drive3}
C {devices/lab_pin.sym} 3580 650 0 0 {name=l158 lab=tgate31_n}
C {devices/lab_pin.sym} 3620 650 0 0 {name=l159 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 3640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 400 0 0 {name=RU31N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 370 0 0 {name=l160 lab=trim_bias}
C {devices/lab_pin.sym} 3800 430 0 0 {name=l161 lab=tgate31_n}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l162 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 3820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4050 -400 0 0 {name=CU32P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4050 -430 0 0 {name=l163 lab=tank_p}
C {devices/lab_pin.sym} 4050 -370 0 0 {name=l164 lab=tgate32_p}
T {20 fF, ten times the unit gate} 4070 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 -150 0 0 {name=MU32P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4070 -180 0 0 {name=l165 lab=drive3}
C {devices/lab_pin.sym} 4070 -120 0 0 {name=l166 lab=drive3}
C {devices/lab_pin.sym} 4030 -150 0 0 {name=l167 lab=tgate32_p}
C {devices/lab_pin.sym} 4070 -150 0 0 {name=l168 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 4090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4250 -400 0 0 {name=RU32P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4250 -430 0 0 {name=l169 lab=trim_bias}
C {devices/lab_pin.sym} 4250 -370 0 0 {name=l170 lab=tgate32_p}
C {devices/lab_pin.sym} 4230 -400 0 0 {name=l171 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 4270 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4050 400 0 0 {name=CU32N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4050 370 0 0 {name=l172 lab=tank_n}
C {devices/lab_pin.sym} 4050 430 0 0 {name=l173 lab=tgate32_n}
T {20 fF, ten times the unit gate} 4070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 650 0 0 {name=MU32N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4070 620 0 0 {name=l174 lab=drive3}
C {devices/lab_pin.sym} 4070 680 0 0 {name=l175 lab=drive3}
C {devices/lab_pin.sym} 4030 650 0 0 {name=l176 lab=tgate32_n}
C {devices/lab_pin.sym} 4070 650 0 0 {name=l177 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 4090 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4250 400 0 0 {name=RU32N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4250 370 0 0 {name=l178 lab=trim_bias}
C {devices/lab_pin.sym} 4250 430 0 0 {name=l179 lab=tgate32_n}
C {devices/lab_pin.sym} 4230 400 0 0 {name=l180 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 4270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -400 0 0 {name=CU33P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -430 0 0 {name=l181 lab=tank_p}
C {devices/lab_pin.sym} 4500 -370 0 0 {name=l182 lab=tgate33_p}
T {20 fF, ten times the unit gate} 4520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -150 0 0 {name=MU33P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 -180 0 0 {name=l183 lab=drive3}
C {devices/lab_pin.sym} 4520 -120 0 0 {name=l184 lab=drive3}
C {devices/lab_pin.sym} 4480 -150 0 0 {name=l185 lab=tgate33_p}
C {devices/lab_pin.sym} 4520 -150 0 0 {name=l186 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 4540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -400 0 0 {name=RU33P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4700 -430 0 0 {name=l187 lab=trim_bias}
C {devices/lab_pin.sym} 4700 -370 0 0 {name=l188 lab=tgate33_p}
C {devices/lab_pin.sym} 4680 -400 0 0 {name=l189 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 4720 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 400 0 0 {name=CU33N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 370 0 0 {name=l190 lab=tank_n}
C {devices/lab_pin.sym} 4500 430 0 0 {name=l191 lab=tgate33_n}
T {20 fF, ten times the unit gate} 4520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 650 0 0 {name=MU33N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 620 0 0 {name=l192 lab=drive3}
C {devices/lab_pin.sym} 4520 680 0 0 {name=l193 lab=drive3}
C {devices/lab_pin.sym} 4480 650 0 0 {name=l194 lab=tgate33_n}
C {devices/lab_pin.sym} 4520 650 0 0 {name=l195 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 4540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4700 400 0 0 {name=RU33N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4700 370 0 0 {name=l196 lab=trim_bias}
C {devices/lab_pin.sym} 4700 430 0 0 {name=l197 lab=tgate33_n}
C {devices/lab_pin.sym} 4680 400 0 0 {name=l198 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 4720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4950 -400 0 0 {name=CU34P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4950 -430 0 0 {name=l199 lab=tank_p}
C {devices/lab_pin.sym} 4950 -370 0 0 {name=l200 lab=tgate34_p}
T {20 fF, ten times the unit gate} 4970 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 -150 0 0 {name=MU34P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4970 -180 0 0 {name=l201 lab=drive3}
C {devices/lab_pin.sym} 4970 -120 0 0 {name=l202 lab=drive3}
C {devices/lab_pin.sym} 4930 -150 0 0 {name=l203 lab=tgate34_p}
C {devices/lab_pin.sym} 4970 -150 0 0 {name=l204 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 4990 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5150 -400 0 0 {name=RU34P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5150 -430 0 0 {name=l205 lab=trim_bias}
C {devices/lab_pin.sym} 5150 -370 0 0 {name=l206 lab=tgate34_p}
C {devices/lab_pin.sym} 5130 -400 0 0 {name=l207 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 5170 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4950 400 0 0 {name=CU34N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4950 370 0 0 {name=l208 lab=tank_n}
C {devices/lab_pin.sym} 4950 430 0 0 {name=l209 lab=tgate34_n}
T {20 fF, ten times the unit gate} 4970 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 650 0 0 {name=MU34N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4970 620 0 0 {name=l210 lab=drive3}
C {devices/lab_pin.sym} 4970 680 0 0 {name=l211 lab=drive3}
C {devices/lab_pin.sym} 4930 650 0 0 {name=l212 lab=tgate34_n}
C {devices/lab_pin.sym} 4970 650 0 0 {name=l213 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 4990 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5150 400 0 0 {name=RU34N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5150 370 0 0 {name=l214 lab=trim_bias}
C {devices/lab_pin.sym} 5150 430 0 0 {name=l215 lab=tgate34_n}
C {devices/lab_pin.sym} 5130 400 0 0 {name=l216 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 5170 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 -400 0 0 {name=CU35P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 -430 0 0 {name=l217 lab=tank_p}
C {devices/lab_pin.sym} 5400 -370 0 0 {name=l218 lab=tgate35_p}
T {20 fF, ten times the unit gate} 5420 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -150 0 0 {name=MU35P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 -180 0 0 {name=l219 lab=drive3}
C {devices/lab_pin.sym} 5420 -120 0 0 {name=l220 lab=drive3}
C {devices/lab_pin.sym} 5380 -150 0 0 {name=l221 lab=tgate35_p}
C {devices/lab_pin.sym} 5420 -150 0 0 {name=l222 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 5440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5600 -400 0 0 {name=RU35P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 -430 0 0 {name=l223 lab=trim_bias}
C {devices/lab_pin.sym} 5600 -370 0 0 {name=l224 lab=tgate35_p}
C {devices/lab_pin.sym} 5580 -400 0 0 {name=l225 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 5620 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 400 0 0 {name=CU35N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 370 0 0 {name=l226 lab=tank_n}
C {devices/lab_pin.sym} 5400 430 0 0 {name=l227 lab=tgate35_n}
T {20 fF, ten times the unit gate} 5420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 650 0 0 {name=MU35N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 620 0 0 {name=l228 lab=drive3}
C {devices/lab_pin.sym} 5420 680 0 0 {name=l229 lab=drive3}
C {devices/lab_pin.sym} 5380 650 0 0 {name=l230 lab=tgate35_n}
C {devices/lab_pin.sym} 5420 650 0 0 {name=l231 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 5440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5600 400 0 0 {name=RU35N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 370 0 0 {name=l232 lab=trim_bias}
C {devices/lab_pin.sym} 5600 430 0 0 {name=l233 lab=tgate35_n}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l234 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 5620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5850 -400 0 0 {name=CU36P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5850 -430 0 0 {name=l235 lab=tank_p}
C {devices/lab_pin.sym} 5850 -370 0 0 {name=l236 lab=tgate36_p}
T {20 fF, ten times the unit gate} 5870 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5850 -150 0 0 {name=MU36P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5870 -180 0 0 {name=l237 lab=drive3}
C {devices/lab_pin.sym} 5870 -120 0 0 {name=l238 lab=drive3}
C {devices/lab_pin.sym} 5830 -150 0 0 {name=l239 lab=tgate36_p}
C {devices/lab_pin.sym} 5870 -150 0 0 {name=l240 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 5890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6050 -400 0 0 {name=RU36P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6050 -430 0 0 {name=l241 lab=trim_bias}
C {devices/lab_pin.sym} 6050 -370 0 0 {name=l242 lab=tgate36_p}
C {devices/lab_pin.sym} 6030 -400 0 0 {name=l243 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 6070 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5850 400 0 0 {name=CU36N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5850 370 0 0 {name=l244 lab=tank_n}
C {devices/lab_pin.sym} 5850 430 0 0 {name=l245 lab=tgate36_n}
T {20 fF, ten times the unit gate} 5870 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5850 650 0 0 {name=MU36N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5870 620 0 0 {name=l246 lab=drive3}
C {devices/lab_pin.sym} 5870 680 0 0 {name=l247 lab=drive3}
C {devices/lab_pin.sym} 5830 650 0 0 {name=l248 lab=tgate36_n}
C {devices/lab_pin.sym} 5870 650 0 0 {name=l249 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 5890 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6050 400 0 0 {name=RU36N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6050 370 0 0 {name=l250 lab=trim_bias}
C {devices/lab_pin.sym} 6050 430 0 0 {name=l251 lab=tgate36_n}
C {devices/lab_pin.sym} 6030 400 0 0 {name=l252 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 6070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -400 0 0 {name=CU37P model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 -430 0 0 {name=l253 lab=tank_p}
C {devices/lab_pin.sym} 6300 -370 0 0 {name=l254 lab=tgate37_p}
T {20 fF, ten times the unit gate} 6320 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -150 0 0 {name=MU37P L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6320 -180 0 0 {name=l255 lab=drive3}
C {devices/lab_pin.sym} 6320 -120 0 0 {name=l256 lab=drive3}
C {devices/lab_pin.sym} 6280 -150 0 0 {name=l257 lab=tgate37_p}
C {devices/lab_pin.sym} 6320 -150 0 0 {name=l258 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 6340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 -400 0 0 {name=RU37P W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6500 -430 0 0 {name=l259 lab=trim_bias}
C {devices/lab_pin.sym} 6500 -370 0 0 {name=l260 lab=tgate37_p}
C {devices/lab_pin.sym} 6480 -400 0 0 {name=l261 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 6520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 400 0 0 {name=CU37N model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 370 0 0 {name=l262 lab=tank_n}
C {devices/lab_pin.sym} 6300 430 0 0 {name=l263 lab=tgate37_n}
T {20 fF, ten times the unit gate} 6320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 650 0 0 {name=MU37N L=0.44 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6320 620 0 0 {name=l264 lab=drive3}
C {devices/lab_pin.sym} 6320 680 0 0 {name=l265 lab=drive3}
C {devices/lab_pin.sym} 6280 650 0 0 {name=l266 lab=tgate37_n}
C {devices/lab_pin.sym} 6320 650 0 0 {name=l267 lab=vss}
T {unit area sets the 0.93 degree LSB at tt} 6340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 400 0 0 {name=RU37N W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6500 370 0 0 {name=l268 lab=trim_bias}
C {devices/lab_pin.sym} 6500 430 0 0 {name=l269 lab=tgate37_n}
C {devices/lab_pin.sym} 6480 400 0 0 {name=l270 lab=vss}
T {250k bias, 15 units cost 0.9% of tank loss} 6520 440 0 0 0.2 0.2 {}
T {BIT DRIVERS} 0 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l272 lab=drive0}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l273 lab=trim[0]}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l274 lab=vdd}
T {bit driver, static load} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l275 lab=drive0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l277 lab=trim[0]}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l278 lab=vss}
T {bit driver, static load} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1300 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l282 lab=drive1}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l283 lab=trim[1]}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l284 lab=vdd}
T {bit driver, static load} 540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l285 lab=drive1}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l287 lab=trim[1]}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l288 lab=vss}
T {bit driver, static load} 540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l292 lab=drive2}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l293 lab=trim[2]}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l294 lab=vdd}
T {bit driver, static load} 1040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l295 lab=drive2}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l296 lab=vss}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l297 lab=trim[2]}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l298 lab=vss}
T {bit driver, static load} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l302 lab=drive3}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l303 lab=trim[3]}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l304 lab=vdd}
T {bit driver, static load} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l305 lab=drive3}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l307 lab=trim[3]}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l308 lab=vss}
T {bit driver, static load} 1540 1540 0 0 0.2 0.2 {}
T {GATE BIAS} 0 1800 0 0 0.4 0.4 {}
T {a level of its own: on the shared bias_v the trim gates settled with the divider in about 90 ns} 0 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MTB L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l311 lab=trim_bias}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l314 lab=trim_bias}
T {diode in its own well, about 6 kohm at 10 uA} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2000 0 0 {name=RTB W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l316 lab=trim_bias}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l317 lab=vss}
T {sets 10 uA} 320 2040 0 0 0.2 0.2 {}
