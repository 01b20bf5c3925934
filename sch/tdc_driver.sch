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
C {opin.sym} -400 -280 0 0 {name=p4 lab=y}
C {opin.sym} -400 -240 0 0 {name=p5 lab=y_b}
T {complementary enable, the pass gate matches the inverting path to the buffering one} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=m}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=m}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -360 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l9 lab=m}
C {lab_pin.sym} 180 -390 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -330 0 1 {name=l11 lab=y}
C {lab_pin.sym} 180 -360 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -260 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -260 0 0 {name=l13 lab=m}
C {lab_pin.sym} 180 -290 0 1 {name=l14 lab=y}
C {lab_pin.sym} 180 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 -260 0 1 {name=l16 lab=vss}
T {nine run gates of a ring and 150 um} 220 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l18 lab=p}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=M6 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 180 -130 0 1 {name=l22 lab=a}
C {lab_pin.sym} 180 -70 0 1 {name=l23 lab=p}
C {lab_pin.sym} 180 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -100 0 0 {name=M7 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -100 0 0 {name=l25 lab=p}
C {lab_pin.sym} 340 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 340 -70 0 1 {name=l27 lab=y_b}
C {lab_pin.sym} 340 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l29 lab=p}
C {lab_pin.sym} 340 -30 0 1 {name=l30 lab=y_b}
C {lab_pin.sym} 340 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l32 lab=vss}
T {wire loads} 0 100 0 0 0.3 0.3 {}
C {capa.sym} 0 180 0 0 {name=C1 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 150 0 0 {name=l33 lab=m}
C {lab_pin.sym} 0 210 0 0 {name=l34 lab=vss}
C {capa.sym} 100 180 0 0 {name=C2 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 150 0 0 {name=l35 lab=p}
C {lab_pin.sym} 100 210 0 0 {name=l36 lab=vss}
