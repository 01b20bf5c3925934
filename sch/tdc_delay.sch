v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wc=@wc"
template="name=x1 wc=1.5"}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=c}
C {opin.sym} -400 -240 0 0 {name=p5 lab=y}
T {buffer with a MOS capacitor on its middle node: with c at vss the channel forms and the
buffer is slower, with c at vdd it stays off and the cell is the twin of the loaded one} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=m}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=m}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -260 0 0 {name=M3 L=0.5 W=wc nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -260 0 0 {name=l9 lab=m}
C {lab_pin.sym} 180 -290 0 1 {name=l10 lab=c}
C {lab_pin.sym} 180 -230 0 1 {name=l11 lab=c}
C {lab_pin.sym} 180 -260 0 1 {name=l12 lab=vss}
T {sets t_off on the rising edge of a} 220 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l13 lab=m}
C {lab_pin.sym} 420 -390 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -330 0 1 {name=l15 lab=y}
C {lab_pin.sym} 420 -360 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l17 lab=m}
C {lab_pin.sym} 420 -290 0 1 {name=l18 lab=y}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -260 0 1 {name=l20 lab=vss}
T {wire loads} 0 -140 0 0 0.3 0.3 {}
C {capa.sym} 0 -60 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -90 0 0 {name=l21 lab=m}
C {lab_pin.sym} 0 -30 0 0 {name=l22 lab=vss}
C {capa.sym} 100 -60 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -90 0 0 {name=l23 lab=y}
C {lab_pin.sym} 100 -30 0 0 {name=l24 lab=vss}
