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
C {ipin.sym} -400 -280 0 0 {name=p4 lab=tb2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=tb1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=tb0}
C {opin.sym} -400 -160 0 0 {name=p7 lab=y}
T {slow ring cell with its run devices held on} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 -490 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=p}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M2 L=0.15 W=5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -390 0 1 {name=l6 lab=p}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=y}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M3 L=0.15 W=2.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 -290 0 1 {name=l10 lab=y}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=n}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -190 0 1 {name=l14 lab=n}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=vss}
T {trim capacitors as in the ring, on when their tb is low} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -460 0 0 {name=l17 lab=y}
C {lab_pin.sym} 320 -490 0 1 {name=l18 lab=tb0}
C {lab_pin.sym} 320 -430 0 1 {name=l19 lab=tb0}
C {lab_pin.sym} 320 -460 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -360 0 0 {name=l21 lab=y}
C {lab_pin.sym} 320 -390 0 1 {name=l22 lab=tb1}
C {lab_pin.sym} 320 -330 0 1 {name=l23 lab=tb1}
C {lab_pin.sym} 320 -360 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -260 0 0 {name=l25 lab=y}
C {lab_pin.sym} 320 -290 0 1 {name=l26 lab=tb2}
C {lab_pin.sym} 320 -230 0 1 {name=l27 lab=tb2}
C {lab_pin.sym} 320 -260 0 1 {name=l28 lab=vss}
T {the ring node's other loads: tap, mutex input, reset and realignment drains, all held off} 600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -460 0 0 {name=l29 lab=y}
C {lab_pin.sym} 620 -490 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 -430 0 1 {name=l31 lab=tap}
C {lab_pin.sym} 620 -460 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -360 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -360 0 0 {name=l33 lab=y}
C {lab_pin.sym} 620 -390 0 1 {name=l34 lab=tap}
C {lab_pin.sym} 620 -330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 -360 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l37 lab=y}
C {lab_pin.sym} 620 -290 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 620 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l41 lab=y}
C {lab_pin.sym} 620 -190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 -130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -460 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -460 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 -490 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 920 -430 0 1 {name=l47 lab=y}
C {lab_pin.sym} 920 -460 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -360 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -360 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 -390 0 1 {name=l50 lab=y}
C {lab_pin.sym} 920 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 -360 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M14 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -260 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 920 -290 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 -230 0 1 {name=l55 lab=y}
C {lab_pin.sym} 920 -260 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -160 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 920 -190 0 1 {name=l58 lab=y}
C {lab_pin.sym} 920 -130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l60 lab=vss}
T {wire loads of a ring node and its tap} 0 -40 0 0 0.3 0.3 {}
C {capa.sym} 0 40 0 0 {name=C1 m=1 value=4.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 10 0 0 {name=l61 lab=y}
C {lab_pin.sym} 0 70 0 0 {name=l62 lab=vss}
C {capa.sym} 100 40 0 0 {name=C2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 10 0 0 {name=l63 lab=tap}
C {lab_pin.sym} 100 70 0 0 {name=l64 lab=vss}
C {capa.sym} 200 40 0 0 {name=C3 m=1 value=2.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 10 0 0 {name=l65 lab=p}
C {lab_pin.sym} 200 70 0 0 {name=l66 lab=vss}
C {capa.sym} 300 40 0 0 {name=C4 m=1 value=2.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 10 0 0 {name=l67 lab=n}
C {lab_pin.sym} 300 70 0 0 {name=l68 lab=vss}
