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
C {ipin.sym} -400 -320 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=c}
C {opin.sym} -400 -200 0 0 {name=p6 lab=catch}
T {any kill flop set} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=any}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -360 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l5 lab=b}
C {lab_pin.sym} 180 -390 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -330 0 1 {name=l7 lab=any}
C {lab_pin.sym} 180 -360 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -360 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -360 0 0 {name=l9 lab=c}
C {lab_pin.sym} 340 -390 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 340 -330 0 1 {name=l11 lab=any}
C {lab_pin.sym} 340 -360 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l13 lab=a}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=any}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l17 lab=b}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=s1}
C {lab_pin.sym} 20 -110 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 20 -140 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l21 lab=c}
C {lab_pin.sym} 20 -70 0 1 {name=l22 lab=s2}
C {lab_pin.sym} 20 -10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l24 lab=vss}
T {the window must stay open until the slow ring has reached its killed cell,
because the falling enables would stop it wherever it is} 600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -360 0 0 {name=l25 lab=any}
C {lab_pin.sym} 620 -390 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -330 0 1 {name=l27 lab=h1}
C {lab_pin.sym} 620 -360 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l29 lab=any}
C {lab_pin.sym} 620 -270 0 1 {name=l30 lab=h1}
C {lab_pin.sym} 620 -210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -240 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -360 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -360 0 0 {name=l33 lab=h1}
C {lab_pin.sym} 780 -390 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 780 -330 0 1 {name=l35 lab=h2}
C {lab_pin.sym} 780 -360 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 -240 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -240 0 0 {name=l37 lab=h1}
C {lab_pin.sym} 780 -270 0 1 {name=l38 lab=h2}
C {lab_pin.sym} 780 -210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 780 -240 0 1 {name=l40 lab=vss}
T {released at once: the NAND2 lets the falling edge through without the chain} 920 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -360 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -360 0 0 {name=l41 lab=any}
C {lab_pin.sym} 940 -390 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 940 -330 0 1 {name=l43 lab=catch_b}
C {lab_pin.sym} 940 -360 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -360 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -360 0 0 {name=l45 lab=h2}
C {lab_pin.sym} 1100 -390 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1100 -330 0 1 {name=l47 lab=catch_b}
C {lab_pin.sym} 1100 -360 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -240 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -240 0 0 {name=l49 lab=h2}
C {lab_pin.sym} 940 -270 0 1 {name=l50 lab=catch_b}
C {lab_pin.sym} 940 -210 0 1 {name=l51 lab=s3}
C {lab_pin.sym} 940 -240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 -140 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -140 0 0 {name=l53 lab=any}
C {lab_pin.sym} 940 -170 0 1 {name=l54 lab=s3}
C {lab_pin.sym} 940 -110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 940 -140 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -360 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 0 {name=l57 lab=catch_b}
C {lab_pin.sym} 1260 -390 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1260 -330 0 1 {name=l59 lab=catch}
C {lab_pin.sym} 1260 -360 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -260 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -260 0 0 {name=l61 lab=catch_b}
C {lab_pin.sym} 1260 -290 0 1 {name=l62 lab=catch}
C {lab_pin.sym} 1260 -230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1260 -260 0 1 {name=l64 lab=vss}
T {wire loads} 0 60 0 0 0.3 0.3 {}
C {capa.sym} 0 140 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 110 0 0 {name=l65 lab=any}
C {lab_pin.sym} 0 170 0 0 {name=l66 lab=vss}
C {capa.sym} 100 140 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 110 0 0 {name=l67 lab=h1}
C {lab_pin.sym} 100 170 0 0 {name=l68 lab=vss}
C {capa.sym} 200 140 0 0 {name=C3 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 110 0 0 {name=l69 lab=h2}
C {lab_pin.sym} 200 170 0 0 {name=l70 lab=vss}
C {capa.sym} 300 140 0 0 {name=C4 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 110 0 0 {name=l71 lab=catch_b}
C {lab_pin.sym} 300 170 0 0 {name=l72 lab=vss}
C {capa.sym} 400 140 0 0 {name=C5 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 110 0 0 {name=l73 lab=catch}
C {lab_pin.sym} 400 170 0 0 {name=l74 lab=vss}
T {100 um to the arbiter} 420 130 0 0 0.2 0.2 {}
