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
C {ipin.sym} -400 -320 0 0 {name=p3 lab=tap}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=tapd}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=open}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=open_b}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=arm_b}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=reset_b}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=rise}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=fall}
C {opin.sym} -400 0 0 0 {name=p11 lab=kill}
C {opin.sym} -400 40 0 0 {name=p12 lab=killb}
T {starting level of the slow node, held while the slow enable is high} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=open_b}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=pl}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=tap}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -360 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l5 lab=open}
C {lab_pin.sym} 180 -390 0 1 {name=l6 lab=tap}
C {lab_pin.sym} 180 -330 0 1 {name=l7 lab=pl}
C {lab_pin.sym} 180 -360 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -360 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -360 0 0 {name=l9 lab=pl}
C {lab_pin.sym} 340 -390 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 340 -330 0 1 {name=l11 lab=pq}
C {lab_pin.sym} 340 -360 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -260 0 0 {name=l13 lab=pl}
C {lab_pin.sym} 340 -290 0 1 {name=l14 lab=pq}
C {lab_pin.sym} 340 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 340 -260 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -360 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -360 0 0 {name=l17 lab=pq}
C {lab_pin.sym} 500 -390 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 500 -330 0 1 {name=l19 lab=pl}
C {lab_pin.sym} 500 -360 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -260 0 0 {name=l21 lab=pq}
C {lab_pin.sym} 500 -290 0 1 {name=l22 lab=pl}
C {lab_pin.sym} 500 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 500 -260 0 1 {name=l24 lab=vss}
T {weak keeper, overridden by the pass gate} 540 -300 0 0 0.2 0.2 {}
T {twin latch on the fast tap, so both taps see one load} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l25 lab=open_b}
C {lab_pin.sym} 20 -110 0 1 {name=l26 lab=dl}
C {lab_pin.sym} 20 -50 0 1 {name=l27 lab=tapd}
C {lab_pin.sym} 20 -80 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -80 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -80 0 0 {name=l29 lab=open}
C {lab_pin.sym} 180 -110 0 1 {name=l30 lab=tapd}
C {lab_pin.sym} 180 -50 0 1 {name=l31 lab=dl}
C {lab_pin.sym} 180 -80 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -80 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -80 0 0 {name=l33 lab=dl}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 340 -50 0 1 {name=l35 lab=dq}
C {lab_pin.sym} 340 -80 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l37 lab=dl}
C {lab_pin.sym} 340 -10 0 1 {name=l38 lab=dq}
C {lab_pin.sym} 340 50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 340 20 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -80 0 0 {name=l41 lab=dq}
C {lab_pin.sym} 500 -110 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 500 -50 0 1 {name=l43 lab=dl}
C {lab_pin.sym} 500 -80 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 20 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 20 0 0 {name=l45 lab=dq}
C {lab_pin.sym} 500 -10 0 1 {name=l46 lab=dl}
C {lab_pin.sym} 500 50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 500 20 0 1 {name=l48 lab=vss}
T {arms: rising compare from a low start, falling compare from a high start} 900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -360 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -360 0 0 {name=l49 lab=pq}
C {lab_pin.sym} 920 -390 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 920 -330 0 1 {name=l51 lab=arx}
C {lab_pin.sym} 920 -360 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -260 0 0 {name=l53 lab=arm_b}
C {lab_pin.sym} 920 -290 0 1 {name=l54 lab=arx}
C {lab_pin.sym} 920 -230 0 1 {name=l55 lab=ar}
C {lab_pin.sym} 920 -260 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -160 0 0 {name=l57 lab=pq}
C {lab_pin.sym} 920 -190 0 1 {name=l58 lab=ar}
C {lab_pin.sym} 920 -130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -160 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -160 0 0 {name=l61 lab=arm_b}
C {lab_pin.sym} 1080 -190 0 1 {name=l62 lab=ar}
C {lab_pin.sym} 1080 -130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1080 -160 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -360 0 0 {name=l65 lab=pl}
C {lab_pin.sym} 1320 -390 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 -330 0 1 {name=l67 lab=afx}
C {lab_pin.sym} 1320 -360 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -260 0 0 {name=l69 lab=arm_b}
C {lab_pin.sym} 1320 -290 0 1 {name=l70 lab=afx}
C {lab_pin.sym} 1320 -230 0 1 {name=l71 lab=af}
C {lab_pin.sym} 1320 -260 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -160 0 0 {name=l73 lab=pl}
C {lab_pin.sym} 1320 -190 0 1 {name=l74 lab=af}
C {lab_pin.sym} 1320 -130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1320 -160 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -160 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -160 0 0 {name=l77 lab=arm_b}
C {lab_pin.sym} 1480 -190 0 1 {name=l78 lab=af}
C {lab_pin.sym} 1480 -130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1480 -160 0 1 {name=l80 lab=vss}
T {twin of the counter's phase inverter on the slow tap} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l153 lab=tapd}
C {lab_pin.sym} 20 170 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l155 lab=dc}
C {lab_pin.sym} 20 200 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 200 0 0 {name=l157 lab=tapd}
C {lab_pin.sym} 180 170 0 1 {name=l158 lab=dc}
C {lab_pin.sym} 180 230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 180 200 0 1 {name=l160 lab=vss}
T {kill flop: set by an armed fast grant, cleared only by the reset} 900 40 0 0 0.3 0.3 {}
T {killb is the flop's own node, so the headers are cut two gates after the grant} 900 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 140 0 0 {name=l89 lab=rise}
C {lab_pin.sym} 920 110 0 1 {name=l90 lab=killb}
C {lab_pin.sym} 920 170 0 1 {name=l91 lab=ks1}
C {lab_pin.sym} 920 140 0 1 {name=l92 lab=vss}
T {grant next to killb, it comes last} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 240 0 0 {name=l93 lab=ar}
C {lab_pin.sym} 920 210 0 1 {name=l94 lab=ks1}
C {lab_pin.sym} 920 270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 140 0 0 {name=l97 lab=fall}
C {lab_pin.sym} 1120 110 0 1 {name=l98 lab=killb}
C {lab_pin.sym} 1120 170 0 1 {name=l99 lab=ks2}
C {lab_pin.sym} 1120 140 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 240 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 240 0 0 {name=l101 lab=af}
C {lab_pin.sym} 1120 210 0 1 {name=l102 lab=ks2}
C {lab_pin.sym} 1120 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 140 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 140 0 0 {name=l105 lab=reset_b}
C {lab_pin.sym} 1320 110 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1320 170 0 1 {name=l107 lab=killb}
C {lab_pin.sym} 1320 140 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 140 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 140 0 0 {name=l109 lab=kill}
C {lab_pin.sym} 1480 110 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1480 170 0 1 {name=l111 lab=killb}
C {lab_pin.sym} 1480 140 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 240 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 240 0 0 {name=l113 lab=kill}
C {lab_pin.sym} 1480 210 0 1 {name=l114 lab=killb}
C {lab_pin.sym} 1480 270 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1480 240 0 1 {name=l116 lab=vss}
T {weak keeper, so a two-high stack sets the flop quickly} 1500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 140 0 0 {name=M30 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 140 0 0 {name=l117 lab=killb}
C {lab_pin.sym} 1720 110 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1720 170 0 1 {name=l119 lab=kill}
C {lab_pin.sym} 1720 140 0 1 {name=l120 lab=vdd}
T {drives the two NOR3 run gates} 1760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l121 lab=killb}
C {lab_pin.sym} 1720 210 0 1 {name=l122 lab=kill}
C {lab_pin.sym} 1720 270 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1720 240 0 1 {name=l124 lab=vss}
T {wire loads} 0 300 0 0 0.3 0.3 {}
C {capa.sym} 0 380 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 350 0 0 {name=l133 lab=pl}
C {lab_pin.sym} 0 410 0 0 {name=l134 lab=vss}
C {capa.sym} 100 380 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 350 0 0 {name=l135 lab=pq}
C {lab_pin.sym} 100 410 0 0 {name=l136 lab=vss}
C {capa.sym} 200 380 0 0 {name=C3 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 350 0 0 {name=l137 lab=dl}
C {lab_pin.sym} 200 410 0 0 {name=l138 lab=vss}
C {capa.sym} 300 380 0 0 {name=C4 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 350 0 0 {name=l139 lab=dq}
C {lab_pin.sym} 300 410 0 0 {name=l140 lab=vss}
C {capa.sym} 400 380 0 0 {name=C5 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 350 0 0 {name=l141 lab=ar}
C {lab_pin.sym} 400 410 0 0 {name=l142 lab=vss}
C {capa.sym} 500 380 0 0 {name=C6 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 350 0 0 {name=l143 lab=af}
C {lab_pin.sym} 500 410 0 0 {name=l144 lab=vss}
C {capa.sym} 800 380 0 0 {name=C9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 350 0 0 {name=l149 lab=kill}
C {lab_pin.sym} 800 410 0 0 {name=l150 lab=vss}
T {30 um to both rings} 760 430 0 0 0.2 0.2 {}
C {capa.sym} 900 480 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 450 0 0 {name=l151 lab=killb}
C {lab_pin.sym} 900 510 0 0 {name=l152 lab=vss}
