v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.42 wp=0.84"}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=a}
C {opin.sym} -400 -280 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
