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
C {ipin.sym} -400 -160 0 0 {name=p7 lab=n[8:0]}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=f[8:0]}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=nb[8:0]}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=fb[8:0]}
C {opin.sym} -400 0 0 0 {name=p11 lab=kill[8:0]}
C {opin.sym} -400 40 0 0 {name=p12 lab=killb[8:0]}
C {opin.sym} -400 80 0 0 {name=p13 lab=catch}
T {one mutex and kill flop for each stage pair; index j compares n[j] with f[j], and kill[j] goes to the cell ten stages on} 0 -460 0 0 0.3 0.3 {}
C {sch/tdc_mutex.sym} 100 -360 0 0 {name=xmutex[8:0]}
C {lab_pin.sym} 40 -360 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -340 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 -320 0 0 {name=l3 lab=n[8:0]}
C {lab_pin.sym} 40 -300 0 0 {name=l4 lab=f[8:0]}
C {lab_pin.sym} 160 -320 0 1 {name=l5 lab=rise[8:0]}
C {lab_pin.sym} 160 -300 0 1 {name=l6 lab=fall[8:0]}
C {sch/tdc_kill.sym} 500 -360 0 0 {name=xkill[8:0]}
C {lab_pin.sym} 440 -360 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 440 -340 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 440 -320 0 0 {name=l9 lab=nb[8:0]}
C {lab_pin.sym} 440 -300 0 0 {name=l10 lab=fb[8:0]}
C {lab_pin.sym} 440 -280 0 0 {name=l11 lab=open}
C {lab_pin.sym} 440 -260 0 0 {name=l12 lab=open_b}
C {lab_pin.sym} 440 -240 0 0 {name=l13 lab=arm_b}
C {lab_pin.sym} 440 -220 0 0 {name=l14 lab=reset_b}
C {lab_pin.sym} 440 -200 0 0 {name=l15 lab=rise[8:0]}
C {lab_pin.sym} 440 -180 0 0 {name=l16 lab=fall[8:0]}
C {lab_pin.sym} 560 -320 0 1 {name=l17 lab=kill[8:0]}
C {lab_pin.sym} 560 -300 0 1 {name=l18 lab=killb[8:0]}
T {arming and reset} 0 -60 0 0 0.3 0.3 {}
C {sch/tdc_arm.sym} 100 20 0 0 {name=xarm}
C {lab_pin.sym} 40 20 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 40 40 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 40 60 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 40 80 0 0 {name=l22 lab=clr}
C {lab_pin.sym} 40 100 0 0 {name=l23 lab=vmode}
C {lab_pin.sym} 40 120 0 0 {name=l24 lab=sgo}
C {lab_pin.sym} 160 60 0 1 {name=l25 lab=reset_b}
C {lab_pin.sym} 160 80 0 1 {name=l26 lab=open}
C {lab_pin.sym} 160 100 0 1 {name=l27 lab=open_b}
C {lab_pin.sym} 160 120 0 1 {name=l28 lab=arm_b}
T {catch-up detect from the kill flops} 500 -60 0 0 0.3 0.3 {}
C {sch/tdc_nor3.sym} 560 20 0 0 {name=xany0}
C {lab_pin.sym} 500 20 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 500 60 0 0 {name=l31 lab=kill[0]}
C {lab_pin.sym} 500 80 0 0 {name=l32 lab=kill[1]}
C {lab_pin.sym} 500 100 0 0 {name=l33 lab=kill[2]}
C {lab_pin.sym} 620 60 0 1 {name=l34 lab=none0}
C {sch/tdc_nor3.sym} 560 180 0 0 {name=xany1}
C {lab_pin.sym} 500 180 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l37 lab=kill[3]}
C {lab_pin.sym} 500 240 0 0 {name=l38 lab=kill[4]}
C {lab_pin.sym} 500 260 0 0 {name=l39 lab=kill[5]}
C {lab_pin.sym} 620 220 0 1 {name=l40 lab=none1}
C {sch/tdc_nor3.sym} 560 340 0 0 {name=xany2}
C {lab_pin.sym} 500 340 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 500 360 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 500 380 0 0 {name=l43 lab=kill[6]}
C {lab_pin.sym} 500 400 0 0 {name=l44 lab=kill[7]}
C {lab_pin.sym} 500 420 0 0 {name=l45 lab=kill[8]}
C {lab_pin.sym} 620 380 0 1 {name=l46 lab=none2}
C {sch/tdc_hold.sym} 800 180 0 0 {name=xhold}
C {lab_pin.sym} 740 180 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l49 lab=none0}
C {lab_pin.sym} 740 240 0 0 {name=l50 lab=none1}
C {lab_pin.sym} 740 260 0 0 {name=l51 lab=none2}
C {lab_pin.sym} 860 220 0 1 {name=l52 lab=catch}
