v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -560 0 0 {name=p2 lab=vss}
C {opin.sym} 40 -520 0 0 {name=p3 lab=nbias}
C {opin.sym} 40 -480 0 0 {name=p4 lab=pbias}
T {constant-gm core} 40 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M3 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 320 -410 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 320 -440 0 0 {name=l4 lab=vdd}
T {pbias diode, unit 20 uA} 360 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=M4 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -440 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 620 -410 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 620 -440 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=M2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 280 -280 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 320 -250 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 320 -280 0 0 {name=l12 lab=vss}
T {k = 4} 360 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 580 -280 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 620 -250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 -280 0 0 {name=l16 lab=vss}
T {nbias diode, unit 20 uA} 660 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -160 0 0 {name=R1 L=8.25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -190 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 320 -130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 300 -160 0 0 {name=l19 lab=vss}
T {about 4.4 kohm, sets 20 uA at tt} 350 -150 0 0 0.25 0.25 {}
T {start-up} 900 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 880 -440 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 -410 0 0 {name=l22 lab=startup}
C {lab_pin.sym} 920 -440 0 0 {name=l23 lab=vdd}
T {weak pull-up, about 1 uA} 960 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -310 0 0 {name=l24 lab=startup}
C {lab_pin.sym} 880 -280 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 920 -250 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 920 -280 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -280 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -310 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 1130 -280 0 0 {name=l29 lab=startup}
C {lab_pin.sym} 1170 -250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1170 -280 0 0 {name=l31 lab=vss}
C {capa.sym} 1400 -480 0 0 {name=CW1 m=1 value=6f}
C {lab_pin.sym} 1400 -510 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 1400 -450 0 0 {name=l33 lab=vss}
T {wire load} 1420 -450 0 0 0.2 0.2 {}
C {capa.sym} 1500 -480 0 0 {name=CW2 m=1 value=6f}
C {lab_pin.sym} 1500 -510 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1500 -450 0 0 {name=l35 lab=vss}
T {wire load} 1520 -450 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 1400 -330 0 0 {name=l36 lab=ns}
C {lab_pin.sym} 1400 -270 0 0 {name=l37 lab=vss}
T {wire load} 1420 -270 0 0 0.2 0.2 {}
C {capa.sym} 1500 -300 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1500 -330 0 0 {name=l38 lab=startup}
C {lab_pin.sym} 1500 -270 0 0 {name=l39 lab=vss}
T {wire load} 1520 -270 0 0 0.2 0.2 {}
