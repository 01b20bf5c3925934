v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=slow}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=fast}
C {opin.sym} -400 -240 0 0 {name=p5 lab=rise}
C {opin.sym} -400 -200 0 0 {name=p6 lab=fall}
T {rising edges: cross-coupled NAND2} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=slow}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=xr}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -360 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l5 lab=yr}
C {lab_pin.sym} 180 -390 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -330 0 1 {name=l7 lab=xr}
C {lab_pin.sym} 180 -360 0 1 {name=l8 lab=vdd}
T {input devices light for the ring nodes; the cross-coupled pull-ups also feed the filter, so they are wide} 220 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l9 lab=slow}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=xr}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=xn}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l13 lab=yr}
C {lab_pin.sym} 20 -170 0 1 {name=l14 lab=xn}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -360 0 0 {name=l17 lab=fast}
C {lab_pin.sym} 520 -390 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=yr}
C {lab_pin.sym} 520 -360 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -360 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -360 0 0 {name=l21 lab=xr}
C {lab_pin.sym} 680 -390 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 680 -330 0 1 {name=l23 lab=yr}
C {lab_pin.sym} 680 -360 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -240 0 0 {name=l25 lab=fast}
C {lab_pin.sym} 520 -270 0 1 {name=l26 lab=yr}
C {lab_pin.sym} 520 -210 0 1 {name=l27 lab=yn}
C {lab_pin.sym} 520 -240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l29 lab=xr}
C {lab_pin.sym} 520 -170 0 1 {name=l30 lab=yn}
C {lab_pin.sym} 520 -110 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -140 0 1 {name=l32 lab=vss}
T {metastability filters, the slow side a dummy so xr and yr see equal loads} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l33 lab=yr}
C {lab_pin.sym} 20 10 0 1 {name=l34 lab=xr}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=rise}
C {lab_pin.sym} 20 40 0 1 {name=l36 lab=vdd}
T {conducts only once yr is a threshold below xr} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l37 lab=yr}
C {lab_pin.sym} 20 110 0 1 {name=l38 lab=rise}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l41 lab=xr}
C {lab_pin.sym} 520 10 0 1 {name=l42 lab=yr}
C {lab_pin.sym} 520 70 0 1 {name=l43 lab=rise_slow}
C {lab_pin.sym} 520 40 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 140 0 0 {name=l45 lab=xr}
C {lab_pin.sym} 520 110 0 1 {name=l46 lab=rise_slow}
C {lab_pin.sym} 520 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 520 140 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l113 lab=slow}
C {lab_pin.sym} 1020 -670 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1020 -610 0 1 {name=l115 lab=slow_b}
C {lab_pin.sym} 1020 -640 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -640 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -640 0 0 {name=l117 lab=slow}
C {lab_pin.sym} 1180 -670 0 1 {name=l118 lab=slow_b}
C {lab_pin.sym} 1180 -610 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1180 -640 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -640 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -640 0 0 {name=l121 lab=fast}
C {lab_pin.sym} 1520 -670 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1520 -610 0 1 {name=l123 lab=fast_b}
C {lab_pin.sym} 1520 -640 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -640 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -640 0 0 {name=l125 lab=fast}
C {lab_pin.sym} 1680 -670 0 1 {name=l126 lab=fast_b}
C {lab_pin.sym} 1680 -610 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1680 -640 0 1 {name=l128 lab=vss}
T {not the phase taps, whose loads differ between the rings} 1220 -650 0 0 0.2 0.2 {}
T {falling edges: the same mutex behind a local inverter on each node, twins so that neither ring is favoured} 1000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -360 0 0 {name=l49 lab=slow_b}
C {lab_pin.sym} 1020 -390 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 -330 0 1 {name=l51 lab=xf}
C {lab_pin.sym} 1020 -360 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -360 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -360 0 0 {name=l53 lab=yf}
C {lab_pin.sym} 1180 -390 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1180 -330 0 1 {name=l55 lab=xf}
C {lab_pin.sym} 1180 -360 0 1 {name=l56 lab=vdd}
T {same sizes as the rising mutex} 1220 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l57 lab=slow_b}
C {lab_pin.sym} 1020 -270 0 1 {name=l58 lab=xf}
C {lab_pin.sym} 1020 -210 0 1 {name=l59 lab=xfn}
C {lab_pin.sym} 1020 -240 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -140 0 0 {name=l61 lab=yf}
C {lab_pin.sym} 1020 -170 0 1 {name=l62 lab=xfn}
C {lab_pin.sym} 1020 -110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 -140 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -360 0 0 {name=l65 lab=fast_b}
C {lab_pin.sym} 1520 -390 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1520 -330 0 1 {name=l67 lab=yf}
C {lab_pin.sym} 1520 -360 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -360 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -360 0 0 {name=l69 lab=xf}
C {lab_pin.sym} 1680 -390 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1680 -330 0 1 {name=l71 lab=yf}
C {lab_pin.sym} 1680 -360 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -240 0 0 {name=l73 lab=fast_b}
C {lab_pin.sym} 1520 -270 0 1 {name=l74 lab=yf}
C {lab_pin.sym} 1520 -210 0 1 {name=l75 lab=yfn}
C {lab_pin.sym} 1520 -240 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -140 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -140 0 0 {name=l77 lab=xf}
C {lab_pin.sym} 1520 -170 0 1 {name=l78 lab=yfn}
C {lab_pin.sym} 1520 -110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 -140 0 1 {name=l80 lab=vss}
T {filters as above} 1000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=l81 lab=yf}
C {lab_pin.sym} 1020 10 0 1 {name=l82 lab=xf}
C {lab_pin.sym} 1020 70 0 1 {name=l83 lab=fall}
C {lab_pin.sym} 1020 40 0 1 {name=l84 lab=vdd}
T {conducts only once yf is a threshold below xf} 1060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=l85 lab=yf}
C {lab_pin.sym} 1020 110 0 1 {name=l86 lab=fall}
C {lab_pin.sym} 1020 170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 140 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 40 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 40 0 0 {name=l89 lab=xf}
C {lab_pin.sym} 1520 10 0 1 {name=l90 lab=yf}
C {lab_pin.sym} 1520 70 0 1 {name=l91 lab=fall_slow}
C {lab_pin.sym} 1520 40 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 140 0 0 {name=l93 lab=xf}
C {lab_pin.sym} 1520 110 0 1 {name=l94 lab=fall_slow}
C {lab_pin.sym} 1520 170 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 140 0 1 {name=l96 lab=vss}
T {wire loads} 0 260 0 0 0.3 0.3 {}
C {capa.sym} 960 340 0 0 {name=C9 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 310 0 0 {name=l129 lab=slow_b}
C {lab_pin.sym} 960 370 0 0 {name=l130 lab=vss}
C {capa.sym} 1080 340 0 0 {name=C10 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 310 0 0 {name=l131 lab=fast_b}
C {lab_pin.sym} 1080 370 0 0 {name=l132 lab=vss}
C {capa.sym} 0 340 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 310 0 0 {name=l97 lab=xr}
C {lab_pin.sym} 0 370 0 0 {name=l98 lab=vss}
C {capa.sym} 120 340 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 310 0 0 {name=l99 lab=yr}
C {lab_pin.sym} 120 370 0 0 {name=l100 lab=vss}
C {capa.sym} 240 340 0 0 {name=C3 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 310 0 0 {name=l101 lab=xf}
C {lab_pin.sym} 240 370 0 0 {name=l102 lab=vss}
C {capa.sym} 360 340 0 0 {name=C4 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 310 0 0 {name=l103 lab=yf}
C {lab_pin.sym} 360 370 0 0 {name=l104 lab=vss}
C {capa.sym} 480 340 0 0 {name=C5 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 310 0 0 {name=l105 lab=rise}
C {lab_pin.sym} 480 370 0 0 {name=l106 lab=vss}
C {capa.sym} 600 340 0 0 {name=C6 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 310 0 0 {name=l107 lab=rise_slow}
C {lab_pin.sym} 600 370 0 0 {name=l108 lab=vss}
C {capa.sym} 720 340 0 0 {name=C7 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 310 0 0 {name=l109 lab=fall}
C {lab_pin.sym} 720 370 0 0 {name=l110 lab=vss}
C {capa.sym} 840 340 0 0 {name=C8 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 310 0 0 {name=l111 lab=fall_slow}
C {lab_pin.sym} 840 370 0 0 {name=l112 lab=vss}
