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
C {ipin.sym} -400 -320 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clr}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vmode}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=sgo}
C {opin.sym} -400 -160 0 0 {name=p7 lab=reset_b}
C {opin.sym} -400 -120 0 0 {name=p8 lab=open}
C {opin.sym} -400 -80 0 0 {name=p9 lab=open_b}
C {opin.sym} -400 -40 0 0 {name=p10 lab=arm_b}
T {kill flops held clear in plain mode, and from the end of a window until the next} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=vmode}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vmode_b}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=vmode}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=vmode_b}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {sch/tdc_nor3.sym} 260 -340 0 0 {name=x1}
C {lab_pin.sym} 200 -340 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 200 -320 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 200 -300 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 200 -280 0 0 {name=l12 lab=clr}
C {lab_pin.sym} 200 -260 0 0 {name=l13 lab=vmode_b}
C {lab_pin.sym} 320 -300 0 1 {name=l14 lab=run}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M3 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -360 0 0 {name=l15 lab=run}
C {lab_pin.sym} 520 -390 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 520 -330 0 1 {name=l17 lab=stopped}
C {lab_pin.sym} 520 -360 0 1 {name=l18 lab=vdd}
T {long, so the kills outlast the falling enables} 560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=M4 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -260 0 0 {name=l19 lab=run}
C {lab_pin.sym} 520 -290 0 1 {name=l20 lab=stopped}
C {lab_pin.sym} 520 -230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 -260 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -360 0 0 {name=M5 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -360 0 0 {name=l23 lab=stopped}
C {lab_pin.sym} 680 -390 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 680 -330 0 1 {name=l25 lab=reset_b}
C {lab_pin.sym} 680 -360 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -260 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -260 0 0 {name=l27 lab=stopped}
C {lab_pin.sym} 680 -290 0 1 {name=l28 lab=reset_b}
C {lab_pin.sym} 680 -230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 680 -260 0 1 {name=l30 lab=vss}
T {latch enables from the slow enable; the latches close before the first node moves} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l31 lab=sgo}
C {lab_pin.sym} 20 -70 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 -10 0 1 {name=l33 lab=open_b}
C {lab_pin.sym} 20 -40 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l35 lab=sgo}
C {lab_pin.sym} 20 30 0 1 {name=l36 lab=open_b}
C {lab_pin.sym} 20 90 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -40 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l39 lab=open_b}
C {lab_pin.sym} 180 -70 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 180 -10 0 1 {name=l41 lab=open}
C {lab_pin.sym} 180 -40 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 60 0 0 {name=l43 lab=open_b}
C {lab_pin.sym} 180 30 0 1 {name=l44 lab=open}
C {lab_pin.sym} 180 90 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l46 lab=vss}
T {arm while the slow enable is high and no reset is asserted} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=l47 lab=open}
C {lab_pin.sym} 420 -70 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 420 -10 0 1 {name=l49 lab=arm_b}
C {lab_pin.sym} 420 -40 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -40 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -40 0 0 {name=l51 lab=reset_b}
C {lab_pin.sym} 580 -70 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 580 -10 0 1 {name=l53 lab=arm_b}
C {lab_pin.sym} 580 -40 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l55 lab=open}
C {lab_pin.sym} 420 30 0 1 {name=l56 lab=arm_b}
C {lab_pin.sym} 420 90 0 1 {name=l57 lab=armx}
C {lab_pin.sym} 420 60 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l59 lab=reset_b}
C {lab_pin.sym} 420 130 0 1 {name=l60 lab=armx}
C {lab_pin.sym} 420 190 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l62 lab=vss}
T {wire loads, each spread over the nine pairs} 0 260 0 0 0.3 0.3 {}
C {capa.sym} 0 340 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 310 0 0 {name=l63 lab=vmode_b}
C {lab_pin.sym} 0 370 0 0 {name=l64 lab=vss}
C {capa.sym} 100 340 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 310 0 0 {name=l65 lab=stopped}
C {lab_pin.sym} 100 370 0 0 {name=l66 lab=vss}
C {capa.sym} 200 340 0 0 {name=C3 m=1 value=17f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 310 0 0 {name=l67 lab=reset_b}
C {lab_pin.sym} 200 370 0 0 {name=l68 lab=vss}
C {capa.sym} 300 340 0 0 {name=C4 m=1 value=17f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 310 0 0 {name=l69 lab=open}
C {lab_pin.sym} 300 370 0 0 {name=l70 lab=vss}
C {capa.sym} 400 340 0 0 {name=C5 m=1 value=17f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 310 0 0 {name=l71 lab=open_b}
C {lab_pin.sym} 400 370 0 0 {name=l72 lab=vss}
C {capa.sym} 500 340 0 0 {name=C6 m=1 value=17f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 310 0 0 {name=l73 lab=arm_b}
C {lab_pin.sym} 500 370 0 0 {name=l74 lab=vss}
T {150 um} 520 330 0 0 0.2 0.2 {}
