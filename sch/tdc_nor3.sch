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
C {opin.sym} -400 -200 0 0 {name=p6 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=b}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=x1}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=x2}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l9 lab=c}
C {lab_pin.sym} 20 -190 0 1 {name=l10 lab=x2}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=y}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l13 lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l14 lab=y}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -40 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l17 lab=b}
C {lab_pin.sym} 180 -70 0 1 {name=l18 lab=y}
C {lab_pin.sym} 180 -10 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 -40 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l21 lab=c}
C {lab_pin.sym} 340 -70 0 1 {name=l22 lab=y}
C {lab_pin.sym} 340 -10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 340 -40 0 1 {name=l24 lab=vss}
C {capa.sym} 500 -40 0 0 {name=C1 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -70 0 0 {name=l25 lab=y}
C {lab_pin.sym} 500 -10 0 0 {name=l26 lab=vss}
T {wire load} 520 -50 0 0 0.2 0.2 {}
