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
C {ipin.sym} -400 -320 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clr}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=clr_b}
C {opin.sym} -400 -160 0 0 {name=p7 lab=q}
T {rising-edge master-slave flop with asynchronous clear} 0 -500 0 0 0.3 0.3 {}
T {clock} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -360 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -360 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 180 -390 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -330 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 180 -360 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -260 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -260 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 180 -290 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 180 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 -260 0 1 {name=l16 lab=vss}
T {master, open while the clock is low} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 420 -390 0 1 {name=l18 lab=m1}
C {lab_pin.sym} 420 -330 0 1 {name=l19 lab=d}
C {lab_pin.sym} 420 -360 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -360 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -360 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 580 -390 0 1 {name=l22 lab=d}
C {lab_pin.sym} 580 -330 0 1 {name=l23 lab=m1}
C {lab_pin.sym} 580 -360 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -360 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -360 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 740 -390 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 740 -330 0 1 {name=l27 lab=m2}
C {lab_pin.sym} 740 -360 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -360 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -360 0 0 {name=l29 lab=clr_b}
C {lab_pin.sym} 900 -390 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 900 -330 0 1 {name=l31 lab=m2}
C {lab_pin.sym} 900 -360 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -240 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 740 -270 0 1 {name=l34 lab=m2}
C {lab_pin.sym} 740 -210 0 1 {name=l35 lab=mx}
C {lab_pin.sym} 740 -240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -140 0 0 {name=l37 lab=clr_b}
C {lab_pin.sym} 740 -170 0 1 {name=l38 lab=mx}
C {lab_pin.sym} 740 -110 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 -140 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -360 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 1060 -390 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 -330 0 1 {name=l43 lab=m3}
C {lab_pin.sym} 1060 -360 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -260 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -260 0 0 {name=l45 lab=m2}
C {lab_pin.sym} 1060 -290 0 1 {name=l46 lab=m3}
C {lab_pin.sym} 1060 -230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 -260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -360 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -360 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1220 -390 0 1 {name=l50 lab=m1}
C {lab_pin.sym} 1220 -330 0 1 {name=l51 lab=m3}
C {lab_pin.sym} 1220 -360 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -360 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -360 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 1380 -390 0 1 {name=l54 lab=m3}
C {lab_pin.sym} 1380 -330 0 1 {name=l55 lab=m1}
C {lab_pin.sym} 1380 -360 0 1 {name=l56 lab=vdd}
T {slave, open while the clock is high} 400 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 420 110 0 1 {name=l58 lab=s1}
C {lab_pin.sym} 420 170 0 1 {name=l59 lab=m2}
C {lab_pin.sym} 420 140 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 140 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 140 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 580 110 0 1 {name=l62 lab=m2}
C {lab_pin.sym} 580 170 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 580 140 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 140 0 0 {name=M17 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 140 0 0 {name=l65 lab=clr}
C {lab_pin.sym} 740 110 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 740 170 0 1 {name=l67 lab=sx}
C {lab_pin.sym} 740 140 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=M18 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 240 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 740 210 0 1 {name=l70 lab=sx}
C {lab_pin.sym} 740 270 0 1 {name=l71 lab=q}
C {lab_pin.sym} 740 240 0 1 {name=l72 lab=vdd}
T {output stage sized for the enable gates on q} 780 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 240 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 900 210 0 1 {name=l74 lab=q}
C {lab_pin.sym} 900 270 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 900 240 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 240 0 0 {name=l77 lab=clr}
C {lab_pin.sym} 1060 210 0 1 {name=l78 lab=q}
C {lab_pin.sym} 1060 270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1220 110 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l83 lab=s3}
C {lab_pin.sym} 1220 140 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1220 210 0 1 {name=l86 lab=s3}
C {lab_pin.sym} 1220 270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 240 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 140 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 140 0 0 {name=l89 lab=ckb}
C {lab_pin.sym} 1380 110 0 1 {name=l90 lab=s1}
C {lab_pin.sym} 1380 170 0 1 {name=l91 lab=s3}
C {lab_pin.sym} 1380 140 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 140 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 140 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 1540 110 0 1 {name=l94 lab=s3}
C {lab_pin.sym} 1540 170 0 1 {name=l95 lab=s1}
C {lab_pin.sym} 1540 140 0 1 {name=l96 lab=vdd}
T {wire loads} 0 340 0 0 0.3 0.3 {}
C {capa.sym} 0 420 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 390 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 0 450 0 0 {name=l98 lab=vss}
C {capa.sym} 100 420 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 390 0 0 {name=l99 lab=ck}
C {lab_pin.sym} 100 450 0 0 {name=l100 lab=vss}
C {capa.sym} 200 420 0 0 {name=C3 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 390 0 0 {name=l101 lab=m1}
C {lab_pin.sym} 200 450 0 0 {name=l102 lab=vss}
C {capa.sym} 300 420 0 0 {name=C4 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 390 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 300 450 0 0 {name=l104 lab=vss}
C {capa.sym} 400 420 0 0 {name=C5 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 390 0 0 {name=l105 lab=m3}
C {lab_pin.sym} 400 450 0 0 {name=l106 lab=vss}
C {capa.sym} 500 420 0 0 {name=C6 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 390 0 0 {name=l107 lab=s1}
C {lab_pin.sym} 500 450 0 0 {name=l108 lab=vss}
C {capa.sym} 600 420 0 0 {name=C7 m=1 value=2.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 390 0 0 {name=l109 lab=s3}
C {lab_pin.sym} 600 450 0 0 {name=l110 lab=vss}
