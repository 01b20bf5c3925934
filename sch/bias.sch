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
T {constant-gm core} 300 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M3 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l2 lab=pcore}
C {lab_pin.sym} 320 -410 0 1 {name=l3 lab=pcore}
C {lab_pin.sym} 320 -440 0 1 {name=l4 lab=vdd}
T {unit 20 uA} 360 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=M4 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -440 0 0 {name=l6 lab=pcore}
C {lab_pin.sym} 620 -410 0 1 {name=l7 lab=ncore}
C {lab_pin.sym} 620 -440 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=M2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=l9 lab=pcore}
C {lab_pin.sym} 280 -280 0 0 {name=l10 lab=ncore}
C {lab_pin.sym} 320 -250 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 320 -280 0 1 {name=l12 lab=vss}
T {k = 4} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l13 lab=ncore}
C {lab_pin.sym} 580 -280 0 0 {name=l14 lab=ncore}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -280 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -160 0 0 {name=R1 L=8.25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -190 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 320 -130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 300 -160 0 0 {name=l19 lab=vss}
T {about 4.4 kohm, sets 20 uA at tt} 350 -150 0 0 0.2 0.2 {}
T {start-up} 900 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 880 -440 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 -410 0 1 {name=l22 lab=startup}
C {lab_pin.sym} 920 -440 0 1 {name=l23 lab=vdd}
T {weak pull-up, about 1 uA} 960 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l24 lab=startup}
C {lab_pin.sym} 880 -280 0 0 {name=l25 lab=ncore}
C {lab_pin.sym} 920 -250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 -280 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -280 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -310 0 1 {name=l28 lab=pcore}
C {lab_pin.sym} 1130 -280 0 0 {name=l29 lab=startup}
C {lab_pin.sym} 1170 -250 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1170 -280 0 1 {name=l31 lab=vss}
T {pulls pcore down until the core conducts} 1210 -270 0 0 0.2 0.2 {}
T {reference filter} 300 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 140 0 0 {name=RF L=400 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 110 0 0 {name=l32 lab=ncore}
C {lab_pin.sym} 320 170 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 300 140 0 0 {name=l34 lab=vss}
T {about 3 Mohm, with MCF and the starve mirror gates on nbias a corner near 10 kHz} 350 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MCF L=20 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 140 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l38 lab=vss}
T {about 3.3 pF in inversion} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MBY L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l39 lab=ncore}
C {lab_pin.sym} 880 140 0 0 {name=l40 lab=release}
C {lab_pin.sym} 920 170 0 1 {name=l41 lab=nbias}
C {lab_pin.sym} 920 140 0 1 {name=l42 lab=vss}
T {shorts RF at power-up, so the filter does not hold back start-up; wide, so nbias follows ncore closely while it is on} 960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MCP L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 60 0 0 {name=l44 lab=pcore}
C {lab_pin.sym} 1220 90 0 1 {name=l45 lab=charge}
C {lab_pin.sym} 1220 60 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MCN L=1 W=2.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l47 lab=charge}
C {lab_pin.sym} 1180 220 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 1220 250 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 220 0 1 {name=l50 lab=vss}
T {a little stronger than MCP at the final nbias, so MBY lets go once the core has settled; at W = 2.25 MBY stays on at ss_hot} 1260 230 0 0 0.2 0.2 {}
T {pbias from the filtered nbias} 300 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MON L=3 W=8.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l51 lab=pbias}
C {lab_pin.sym} 280 560 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 320 590 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 320 560 0 1 {name=l54 lab=vss}
T {unfiltered, nine times the area of a unit} 360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MOP L=3 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 620 510 0 1 {name=l57 lab=pbias}
C {lab_pin.sym} 620 480 0 1 {name=l58 lab=vdd}
T {wire loads} 1500 -700 0 0 0.4 0.4 {}
C {capa.sym} 1500 -480 0 0 {name=CW1 m=1 value=6f}
C {lab_pin.sym} 1500 -510 0 0 {name=l59 lab=ncore}
C {lab_pin.sym} 1500 -450 0 0 {name=l60 lab=vss}
C {capa.sym} 1600 -480 0 0 {name=CW2 m=1 value=6f}
C {lab_pin.sym} 1600 -510 0 0 {name=l61 lab=pcore}
C {lab_pin.sym} 1600 -450 0 0 {name=l62 lab=vss}
C {capa.sym} 1700 -480 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 1700 -510 0 0 {name=l63 lab=ns}
C {lab_pin.sym} 1700 -450 0 0 {name=l64 lab=vss}
C {capa.sym} 1800 -480 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1800 -510 0 0 {name=l65 lab=startup}
C {lab_pin.sym} 1800 -450 0 0 {name=l66 lab=vss}
C {capa.sym} 1500 -300 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 1500 -330 0 0 {name=l67 lab=charge}
C {lab_pin.sym} 1500 -270 0 0 {name=l68 lab=vss}
C {capa.sym} 1600 -300 0 0 {name=CW6 m=1 value=6f}
C {lab_pin.sym} 1600 -330 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 1600 -270 0 0 {name=l70 lab=vss}
C {capa.sym} 1700 -300 0 0 {name=CW7 m=1 value=6f}
C {lab_pin.sym} 1700 -330 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 1700 -270 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 60 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 60 0 0 {name=l74 lab=charge}
C {lab_pin.sym} 1520 90 0 1 {name=l75 lab=charge_b}
C {lab_pin.sym} 1520 60 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l77 lab=charge_b}
C {lab_pin.sym} 1480 220 0 0 {name=l78 lab=charge}
C {lab_pin.sym} 1520 250 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=l80 lab=vss}
T {two inverters square up the slow comparison} 1540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 60 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1730 60 0 0 {name=l82 lab=charge_b}
C {lab_pin.sym} 1770 90 0 1 {name=l83 lab=release}
C {lab_pin.sym} 1770 60 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 220 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 190 0 1 {name=l85 lab=release}
C {lab_pin.sym} 1730 220 0 0 {name=l86 lab=charge_b}
C {lab_pin.sym} 1770 250 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1770 220 0 1 {name=l88 lab=vss}
C {capa.sym} 1800 -300 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1800 -330 0 0 {name=l89 lab=charge_b}
C {lab_pin.sym} 1800 -270 0 0 {name=l90 lab=vss}
C {capa.sym} 1900 -300 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 1900 -330 0 0 {name=l91 lab=release}
C {lab_pin.sym} 1900 -270 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=MCC L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1980 140 0 0 {name=l94 lab=charge}
C {lab_pin.sym} 2020 170 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l96 lab=vss}
T {about 0.9 pF: the small difference current of MCP and MCN takes about a microsecond to pull charge down, so MBY holds nbias on ncore until the core has settled} 2060 150 0 0 0.2 0.2 {}
