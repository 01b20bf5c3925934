v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pbias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=band2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=band1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=band0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=fine9}
C {ipin.sym} -400 480 0 0 {name=p13 lab=fine8}
C {ipin.sym} -400 520 0 0 {name=p14 lab=fine7}
C {ipin.sym} -400 560 0 0 {name=p15 lab=fine6}
C {ipin.sym} -400 600 0 0 {name=p16 lab=fine5}
C {ipin.sym} -400 640 0 0 {name=p17 lab=fine4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=fine3}
C {ipin.sym} -400 720 0 0 {name=p19 lab=fine2}
C {ipin.sym} -400 760 0 0 {name=p20 lab=fine1}
C {ipin.sym} -400 800 0 0 {name=p21 lab=fine0}
C {opin.sym} -400 840 0 0 {name=p22 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=1 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pstarve}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {base starve current, two nbias units} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPD L=0.5 W=3.86 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=pstarve}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=pstarve}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {trimmed to centre the band range} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPM L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=pstarve}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=nstarve}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MND L=0.5 W=1.93 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=nstarve}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=nstarve}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPDAC L=1 W=0.42 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=ndac}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MNDAC L=1 W=0.47 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l21 lab=ndac}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=ndac}
C {lab_pin.sym} 320 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l24 lab=vss}
T {with MPDAC sets the fine lsb, slightly wide to keep it under 100 kHz at tt} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNLO L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=pdaclo}
C {lab_pin.sym} 280 320 0 0 {name=l26 lab=ndac}
C {lab_pin.sym} 320 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MPLO L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 480 0 0 {name=l30 lab=pdaclo}
C {lab_pin.sym} 320 510 0 0 {name=l31 lab=pdaclo}
C {lab_pin.sym} 320 480 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=MPLO2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 640 0 0 {name=l34 lab=pdaclo}
C {lab_pin.sym} 320 670 0 0 {name=l35 lab=ndaclo}
C {lab_pin.sym} 320 640 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNDLO L=1 W=0.42 nf=1 mult=33 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l37 lab=ndaclo}
C {lab_pin.sym} 280 800 0 0 {name=l38 lab=ndaclo}
C {lab_pin.sym} 320 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l40 lab=vss}
T {one unit over 32 makes up for the drain-voltage error of the low-bit mirror} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCELL0 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=dac0}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=ndaclo}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MSWITCH0 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l45 lab=pstarve}
C {lab_pin.sym} 580 160 0 0 {name=l46 lab=fine0}
C {lab_pin.sym} 620 190 0 0 {name=l47 lab=dac0}
C {lab_pin.sym} 620 160 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MCELL1 L=1 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l49 lab=dac1}
C {lab_pin.sym} 580 320 0 0 {name=l50 lab=ndaclo}
C {lab_pin.sym} 620 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MSWITCH1 L=0.3 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l53 lab=pstarve}
C {lab_pin.sym} 580 480 0 0 {name=l54 lab=fine1}
C {lab_pin.sym} 620 510 0 0 {name=l55 lab=dac1}
C {lab_pin.sym} 620 480 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=MCELL2 L=1 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l57 lab=dac2}
C {lab_pin.sym} 580 640 0 0 {name=l58 lab=ndaclo}
C {lab_pin.sym} 620 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MSWITCH2 L=0.3 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l61 lab=pstarve}
C {lab_pin.sym} 580 800 0 0 {name=l62 lab=fine2}
C {lab_pin.sym} 620 830 0 0 {name=l63 lab=dac2}
C {lab_pin.sym} 620 800 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MCELL3 L=1 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l65 lab=dac3}
C {lab_pin.sym} 580 960 0 0 {name=l66 lab=ndaclo}
C {lab_pin.sym} 620 990 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1120 0 0 {name=MSWITCH3 L=0.3 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1090 0 0 {name=l69 lab=pstarve}
C {lab_pin.sym} 580 1120 0 0 {name=l70 lab=fine3}
C {lab_pin.sym} 620 1150 0 0 {name=l71 lab=dac3}
C {lab_pin.sym} 620 1120 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MCELL4 L=1 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l73 lab=dac4}
C {lab_pin.sym} 580 1280 0 0 {name=l74 lab=ndaclo}
C {lab_pin.sym} 620 1310 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 1280 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MSWITCH4 L=0.3 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l77 lab=pstarve}
C {lab_pin.sym} 580 1440 0 0 {name=l78 lab=fine4}
C {lab_pin.sym} 620 1470 0 0 {name=l79 lab=dac4}
C {lab_pin.sym} 620 1440 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MCELL5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l81 lab=dac5}
C {lab_pin.sym} 580 1600 0 0 {name=l82 lab=ndac}
C {lab_pin.sym} 620 1630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=MSWITCH5 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l85 lab=pstarve}
C {lab_pin.sym} 580 1760 0 0 {name=l86 lab=fine5}
C {lab_pin.sym} 620 1790 0 0 {name=l87 lab=dac5}
C {lab_pin.sym} 620 1760 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1920 0 0 {name=MCELL6 L=1 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l89 lab=dac6}
C {lab_pin.sym} 580 1920 0 0 {name=l90 lab=ndac}
C {lab_pin.sym} 620 1950 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 1920 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=MSWITCH6 L=0.3 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=l93 lab=pstarve}
C {lab_pin.sym} 580 2080 0 0 {name=l94 lab=fine6}
C {lab_pin.sym} 620 2110 0 0 {name=l95 lab=dac6}
C {lab_pin.sym} 620 2080 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2240 0 0 {name=MCELL7 L=1 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l97 lab=dac7}
C {lab_pin.sym} 580 2240 0 0 {name=l98 lab=ndac}
C {lab_pin.sym} 620 2270 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 2240 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MSWITCH7 L=0.3 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l101 lab=pstarve}
C {lab_pin.sym} 580 2400 0 0 {name=l102 lab=fine7}
C {lab_pin.sym} 620 2430 0 0 {name=l103 lab=dac7}
C {lab_pin.sym} 620 2400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2560 0 0 {name=MCELL8 L=1 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l105 lab=dac8}
C {lab_pin.sym} 580 2560 0 0 {name=l106 lab=ndac}
C {lab_pin.sym} 620 2590 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 2560 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2720 0 0 {name=MSWITCH8 L=0.3 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2690 0 0 {name=l109 lab=pstarve}
C {lab_pin.sym} 580 2720 0 0 {name=l110 lab=fine8}
C {lab_pin.sym} 620 2750 0 0 {name=l111 lab=dac8}
C {lab_pin.sym} 620 2720 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2880 0 0 {name=MCELL9 L=1 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=l113 lab=dac9}
C {lab_pin.sym} 580 2880 0 0 {name=l114 lab=ndac}
C {lab_pin.sym} 620 2910 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 620 2880 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3040 0 0 {name=MSWITCH9 L=0.3 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3010 0 0 {name=l117 lab=pstarve}
C {lab_pin.sym} 580 3040 0 0 {name=l118 lab=fine9}
C {lab_pin.sym} 620 3070 0 0 {name=l119 lab=dac9}
C {lab_pin.sym} 620 3040 0 0 {name=l120 lab=vss}
T {switch scaled with its cell, so every cell sees the same drain voltage} 640 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPBA0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l122 lab=band0}
C {lab_pin.sym} 920 30 0 0 {name=l123 lab=bandn0}
C {lab_pin.sym} 920 0 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNBA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l125 lab=bandn0}
C {lab_pin.sym} 880 160 0 0 {name=l126 lab=band0}
C {lab_pin.sym} 920 190 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 160 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MPBB0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 880 320 0 0 {name=l130 lab=bandn0}
C {lab_pin.sym} 920 350 0 0 {name=l131 lab=bandp0}
C {lab_pin.sym} 920 320 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNBB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l133 lab=bandp0}
C {lab_pin.sym} 880 480 0 0 {name=l134 lab=bandn0}
C {lab_pin.sym} 920 510 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 480 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPBA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l138 lab=band1}
C {lab_pin.sym} 920 670 0 0 {name=l139 lab=bandn1}
C {lab_pin.sym} 920 640 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNBA1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=bandn1}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=band1}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPBB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 880 960 0 0 {name=l146 lab=bandn1}
C {lab_pin.sym} 920 990 0 0 {name=l147 lab=bandp1}
C {lab_pin.sym} 920 960 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MNBB1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 0 {name=l149 lab=bandp1}
C {lab_pin.sym} 880 1120 0 0 {name=l150 lab=bandn1}
C {lab_pin.sym} 920 1150 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 920 1120 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1280 0 0 {name=MPBA2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 880 1280 0 0 {name=l154 lab=band2}
C {lab_pin.sym} 920 1310 0 0 {name=l155 lab=bandn2}
C {lab_pin.sym} 920 1280 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MNBA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l157 lab=bandn2}
C {lab_pin.sym} 880 1440 0 0 {name=l158 lab=band2}
C {lab_pin.sym} 920 1470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 920 1440 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MPBB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l162 lab=bandn2}
C {lab_pin.sym} 920 1630 0 0 {name=l163 lab=bandp2}
C {lab_pin.sym} 920 1600 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=MNBB2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l165 lab=bandp2}
C {lab_pin.sym} 880 1760 0 0 {name=l166 lab=bandn2}
C {lab_pin.sym} 920 1790 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 920 1760 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=MPBA3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 880 1920 0 0 {name=l170 lab=band3}
C {lab_pin.sym} 920 1950 0 0 {name=l171 lab=bandn3}
C {lab_pin.sym} 920 1920 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MNBA3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l173 lab=bandn3}
C {lab_pin.sym} 880 2080 0 0 {name=l174 lab=band3}
C {lab_pin.sym} 920 2110 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 2080 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=MPBB3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2210 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 880 2240 0 0 {name=l178 lab=bandn3}
C {lab_pin.sym} 920 2270 0 0 {name=l179 lab=bandp3}
C {lab_pin.sym} 920 2240 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MNBB3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l181 lab=bandp3}
C {lab_pin.sym} 880 2400 0 0 {name=l182 lab=bandn3}
C {lab_pin.sym} 920 2430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2560 0 0 {name=MPBA4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2530 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 880 2560 0 0 {name=l186 lab=band4}
C {lab_pin.sym} 920 2590 0 0 {name=l187 lab=bandn4}
C {lab_pin.sym} 920 2560 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=MNBA4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2690 0 0 {name=l189 lab=bandn4}
C {lab_pin.sym} 880 2720 0 0 {name=l190 lab=band4}
C {lab_pin.sym} 920 2750 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 920 2720 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=MPBB4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2850 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 880 2880 0 0 {name=l194 lab=bandn4}
C {lab_pin.sym} 920 2910 0 0 {name=l195 lab=bandp4}
C {lab_pin.sym} 920 2880 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3040 0 0 {name=MNBB4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3010 0 0 {name=l197 lab=bandp4}
C {lab_pin.sym} 880 3040 0 0 {name=l198 lab=bandn4}
C {lab_pin.sym} 920 3070 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 920 3040 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 3200 0 0 {name=MPBA5 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 880 3200 0 0 {name=l202 lab=band5}
C {lab_pin.sym} 920 3230 0 0 {name=l203 lab=bandn5}
C {lab_pin.sym} 920 3200 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3360 0 0 {name=MNBA5 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3330 0 0 {name=l205 lab=bandn5}
C {lab_pin.sym} 880 3360 0 0 {name=l206 lab=band5}
C {lab_pin.sym} 920 3390 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 3360 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 3520 0 0 {name=MPBB5 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3490 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 880 3520 0 0 {name=l210 lab=bandn5}
C {lab_pin.sym} 920 3550 0 0 {name=l211 lab=bandp5}
C {lab_pin.sym} 920 3520 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3680 0 0 {name=MNBB5 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3650 0 0 {name=l213 lab=bandp5}
C {lab_pin.sym} 880 3680 0 0 {name=l214 lab=bandn5}
C {lab_pin.sym} 920 3710 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 920 3680 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS0 L=0.5 W=4 nf=1 mult=30 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l218 lab=pstarve}
C {lab_pin.sym} 1220 30 0 0 {name=l219 lab=vp0}
C {lab_pin.sym} 1220 0 0 0 {name=l220 lab=vdd}
T {starved lightly, sets fine gain and temperature drift} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MP0 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l221 lab=vp0}
C {lab_pin.sym} 1180 160 0 0 {name=l222 lab=n0}
C {lab_pin.sym} 1220 190 0 0 {name=l223 lab=n1}
C {lab_pin.sym} 1220 160 0 0 {name=l224 lab=vdd}
T {minimum length, band 0 must pass 1.1 GHz at ss_hot} 1240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l225 lab=vp0}
C {lab_pin.sym} 1180 320 0 0 {name=l226 lab=en}
C {lab_pin.sym} 1220 350 0 0 {name=l227 lab=n1}
C {lab_pin.sym} 1220 320 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MN0 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l229 lab=n1}
C {lab_pin.sym} 1180 480 0 0 {name=l230 lab=n0}
C {lab_pin.sym} 1220 510 0 0 {name=l231 lab=ve}
C {lab_pin.sym} 1220 480 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MNE L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l233 lab=ve}
C {lab_pin.sym} 1180 640 0 0 {name=l234 lab=en}
C {lab_pin.sym} 1220 670 0 0 {name=l235 lab=vn0}
C {lab_pin.sym} 1220 640 0 0 {name=l236 lab=vss}
T {twice wide, in series with MN0} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNS0 L=0.5 W=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l237 lab=vn0}
C {lab_pin.sym} 1180 800 0 0 {name=l238 lab=nstarve}
C {lab_pin.sym} 1220 830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MCN0_0 L=0.68 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l241 lab=bandn0}
C {lab_pin.sym} 1180 960 0 0 {name=l242 lab=n1}
C {lab_pin.sym} 1220 990 0 0 {name=l243 lab=bandn0}
C {lab_pin.sym} 1220 960 0 0 {name=l244 lab=vss}
T {unit sets the band-0 step} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MCP0_0 L=0.68 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l245 lab=bandp0}
C {lab_pin.sym} 1180 1120 0 0 {name=l246 lab=n1}
C {lab_pin.sym} 1220 1150 0 0 {name=l247 lab=bandp0}
C {lab_pin.sym} 1220 1120 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MCN0_1 L=0.68 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l249 lab=bandn1}
C {lab_pin.sym} 1180 1280 0 0 {name=l250 lab=n1}
C {lab_pin.sym} 1220 1310 0 0 {name=l251 lab=bandn1}
C {lab_pin.sym} 1220 1280 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MCP0_1 L=0.68 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l253 lab=bandp1}
C {lab_pin.sym} 1180 1440 0 0 {name=l254 lab=n1}
C {lab_pin.sym} 1220 1470 0 0 {name=l255 lab=bandp1}
C {lab_pin.sym} 1220 1440 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MCN0_2 L=0.68 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l257 lab=bandn2}
C {lab_pin.sym} 1180 1600 0 0 {name=l258 lab=n1}
C {lab_pin.sym} 1220 1630 0 0 {name=l259 lab=bandn2}
C {lab_pin.sym} 1220 1600 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1760 0 0 {name=MCP0_2 L=0.68 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 0 {name=l261 lab=bandp2}
C {lab_pin.sym} 1180 1760 0 0 {name=l262 lab=n1}
C {lab_pin.sym} 1220 1790 0 0 {name=l263 lab=bandp2}
C {lab_pin.sym} 1220 1760 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=MCN0_3 L=0.68 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l265 lab=bandn3}
C {lab_pin.sym} 1180 1920 0 0 {name=l266 lab=n1}
C {lab_pin.sym} 1220 1950 0 0 {name=l267 lab=bandn3}
C {lab_pin.sym} 1220 1920 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=MCP0_3 L=0.68 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l269 lab=bandp3}
C {lab_pin.sym} 1180 2080 0 0 {name=l270 lab=n1}
C {lab_pin.sym} 1220 2110 0 0 {name=l271 lab=bandp3}
C {lab_pin.sym} 1220 2080 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2240 0 0 {name=MCN0_4 L=0.68 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2210 0 0 {name=l273 lab=bandn4}
C {lab_pin.sym} 1180 2240 0 0 {name=l274 lab=n1}
C {lab_pin.sym} 1220 2270 0 0 {name=l275 lab=bandn4}
C {lab_pin.sym} 1220 2240 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MCP0_4 L=0.68 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l277 lab=bandp4}
C {lab_pin.sym} 1180 2400 0 0 {name=l278 lab=n1}
C {lab_pin.sym} 1220 2430 0 0 {name=l279 lab=bandp4}
C {lab_pin.sym} 1220 2400 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MCN0_5 L=0.68 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 0 {name=l281 lab=bandn5}
C {lab_pin.sym} 1180 2560 0 0 {name=l282 lab=n1}
C {lab_pin.sym} 1220 2590 0 0 {name=l283 lab=bandn5}
C {lab_pin.sym} 1220 2560 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2720 0 0 {name=MCP0_5 L=0.68 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2690 0 0 {name=l285 lab=bandp5}
C {lab_pin.sym} 1180 2720 0 0 {name=l286 lab=n1}
C {lab_pin.sym} 1220 2750 0 0 {name=l287 lab=bandp5}
C {lab_pin.sym} 1220 2720 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=MCFN0 L=0.5 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1180 2880 0 0 {name=l290 lab=n1}
C {lab_pin.sym} 1220 2910 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1220 2880 0 0 {name=l292 lab=vss}
T {fixed load, sets the band-0 frequency} 1240 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3040 0 0 {name=MCFP0 L=0.5 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3010 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1180 3040 0 0 {name=l294 lab=n1}
C {lab_pin.sym} 1220 3070 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1220 3040 0 0 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MPR0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1180 3200 0 0 {name=l298 lab=n1}
C {lab_pin.sym} 1220 3230 0 0 {name=l299 lab=r0}
C {lab_pin.sym} 1220 3200 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3360 0 0 {name=MNR0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 0 {name=l301 lab=r0}
C {lab_pin.sym} 1180 3360 0 0 {name=l302 lab=n1}
C {lab_pin.sym} 1220 3390 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1220 3360 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPS1 L=0.5 W=4 nf=1 mult=30 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l306 lab=pstarve}
C {lab_pin.sym} 1520 30 0 0 {name=l307 lab=vp1}
C {lab_pin.sym} 1520 0 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MP1 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l309 lab=vp1}
C {lab_pin.sym} 1480 160 0 0 {name=l310 lab=n1}
C {lab_pin.sym} 1520 190 0 0 {name=l311 lab=n2}
C {lab_pin.sym} 1520 160 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MN1 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l313 lab=n2}
C {lab_pin.sym} 1480 320 0 0 {name=l314 lab=n1}
C {lab_pin.sym} 1520 350 0 0 {name=l315 lab=vn1}
C {lab_pin.sym} 1520 320 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MNS1 L=0.5 W=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l317 lab=vn1}
C {lab_pin.sym} 1480 480 0 0 {name=l318 lab=nstarve}
C {lab_pin.sym} 1520 510 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MCN1_0 L=0.68 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l321 lab=bandn0}
C {lab_pin.sym} 1480 640 0 0 {name=l322 lab=n2}
C {lab_pin.sym} 1520 670 0 0 {name=l323 lab=bandn0}
C {lab_pin.sym} 1520 640 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MCP1_0 L=0.68 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l325 lab=bandp0}
C {lab_pin.sym} 1480 800 0 0 {name=l326 lab=n2}
C {lab_pin.sym} 1520 830 0 0 {name=l327 lab=bandp0}
C {lab_pin.sym} 1520 800 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MCN1_1 L=0.68 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l329 lab=bandn1}
C {lab_pin.sym} 1480 960 0 0 {name=l330 lab=n2}
C {lab_pin.sym} 1520 990 0 0 {name=l331 lab=bandn1}
C {lab_pin.sym} 1520 960 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1120 0 0 {name=MCP1_1 L=0.68 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 0 {name=l333 lab=bandp1}
C {lab_pin.sym} 1480 1120 0 0 {name=l334 lab=n2}
C {lab_pin.sym} 1520 1150 0 0 {name=l335 lab=bandp1}
C {lab_pin.sym} 1520 1120 0 0 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1280 0 0 {name=MCN1_2 L=0.68 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l337 lab=bandn2}
C {lab_pin.sym} 1480 1280 0 0 {name=l338 lab=n2}
C {lab_pin.sym} 1520 1310 0 0 {name=l339 lab=bandn2}
C {lab_pin.sym} 1520 1280 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1440 0 0 {name=MCP1_2 L=0.68 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 0 {name=l341 lab=bandp2}
C {lab_pin.sym} 1480 1440 0 0 {name=l342 lab=n2}
C {lab_pin.sym} 1520 1470 0 0 {name=l343 lab=bandp2}
C {lab_pin.sym} 1520 1440 0 0 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MCN1_3 L=0.68 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l345 lab=bandn3}
C {lab_pin.sym} 1480 1600 0 0 {name=l346 lab=n2}
C {lab_pin.sym} 1520 1630 0 0 {name=l347 lab=bandn3}
C {lab_pin.sym} 1520 1600 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1760 0 0 {name=MCP1_3 L=0.68 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l349 lab=bandp3}
C {lab_pin.sym} 1480 1760 0 0 {name=l350 lab=n2}
C {lab_pin.sym} 1520 1790 0 0 {name=l351 lab=bandp3}
C {lab_pin.sym} 1520 1760 0 0 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1920 0 0 {name=MCN1_4 L=0.68 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l353 lab=bandn4}
C {lab_pin.sym} 1480 1920 0 0 {name=l354 lab=n2}
C {lab_pin.sym} 1520 1950 0 0 {name=l355 lab=bandn4}
C {lab_pin.sym} 1520 1920 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2080 0 0 {name=MCP1_4 L=0.68 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l357 lab=bandp4}
C {lab_pin.sym} 1480 2080 0 0 {name=l358 lab=n2}
C {lab_pin.sym} 1520 2110 0 0 {name=l359 lab=bandp4}
C {lab_pin.sym} 1520 2080 0 0 {name=l360 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2240 0 0 {name=MCN1_5 L=0.68 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l361 lab=bandn5}
C {lab_pin.sym} 1480 2240 0 0 {name=l362 lab=n2}
C {lab_pin.sym} 1520 2270 0 0 {name=l363 lab=bandn5}
C {lab_pin.sym} 1520 2240 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MCP1_5 L=0.68 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l365 lab=bandp5}
C {lab_pin.sym} 1480 2400 0 0 {name=l366 lab=n2}
C {lab_pin.sym} 1520 2430 0 0 {name=l367 lab=bandp5}
C {lab_pin.sym} 1520 2400 0 0 {name=l368 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2560 0 0 {name=MCFN1 L=0.5 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2530 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1480 2560 0 0 {name=l370 lab=n2}
C {lab_pin.sym} 1520 2590 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1520 2560 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2720 0 0 {name=MCFP1 L=0.5 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2690 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 1480 2720 0 0 {name=l374 lab=n2}
C {lab_pin.sym} 1520 2750 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 1520 2720 0 0 {name=l376 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2880 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1480 2880 0 0 {name=l378 lab=n2}
C {lab_pin.sym} 1520 2910 0 0 {name=l379 lab=r1}
C {lab_pin.sym} 1520 2880 0 0 {name=l380 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3040 0 0 {name=MNR1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3010 0 0 {name=l381 lab=r1}
C {lab_pin.sym} 1480 3040 0 0 {name=l382 lab=n2}
C {lab_pin.sym} 1520 3070 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1520 3040 0 0 {name=l384 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPS2 L=0.5 W=4 nf=1 mult=30 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l386 lab=pstarve}
C {lab_pin.sym} 1820 30 0 0 {name=l387 lab=vp2}
C {lab_pin.sym} 1820 0 0 0 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MP2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l389 lab=vp2}
C {lab_pin.sym} 1780 160 0 0 {name=l390 lab=n2}
C {lab_pin.sym} 1820 190 0 0 {name=l391 lab=n0}
C {lab_pin.sym} 1820 160 0 0 {name=l392 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MN2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l393 lab=n0}
C {lab_pin.sym} 1780 320 0 0 {name=l394 lab=n2}
C {lab_pin.sym} 1820 350 0 0 {name=l395 lab=vn2}
C {lab_pin.sym} 1820 320 0 0 {name=l396 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MNS2 L=0.5 W=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l397 lab=vn2}
C {lab_pin.sym} 1780 480 0 0 {name=l398 lab=nstarve}
C {lab_pin.sym} 1820 510 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MCN2_0 L=0.68 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l401 lab=bandn0}
C {lab_pin.sym} 1780 640 0 0 {name=l402 lab=n0}
C {lab_pin.sym} 1820 670 0 0 {name=l403 lab=bandn0}
C {lab_pin.sym} 1820 640 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MCP2_0 L=0.68 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l405 lab=bandp0}
C {lab_pin.sym} 1780 800 0 0 {name=l406 lab=n0}
C {lab_pin.sym} 1820 830 0 0 {name=l407 lab=bandp0}
C {lab_pin.sym} 1820 800 0 0 {name=l408 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MCN2_1 L=0.68 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l409 lab=bandn1}
C {lab_pin.sym} 1780 960 0 0 {name=l410 lab=n0}
C {lab_pin.sym} 1820 990 0 0 {name=l411 lab=bandn1}
C {lab_pin.sym} 1820 960 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=MCP2_1 L=0.68 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 0 {name=l413 lab=bandp1}
C {lab_pin.sym} 1780 1120 0 0 {name=l414 lab=n0}
C {lab_pin.sym} 1820 1150 0 0 {name=l415 lab=bandp1}
C {lab_pin.sym} 1820 1120 0 0 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=MCN2_2 L=0.68 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l417 lab=bandn2}
C {lab_pin.sym} 1780 1280 0 0 {name=l418 lab=n0}
C {lab_pin.sym} 1820 1310 0 0 {name=l419 lab=bandn2}
C {lab_pin.sym} 1820 1280 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MCP2_2 L=0.68 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l421 lab=bandp2}
C {lab_pin.sym} 1780 1440 0 0 {name=l422 lab=n0}
C {lab_pin.sym} 1820 1470 0 0 {name=l423 lab=bandp2}
C {lab_pin.sym} 1820 1440 0 0 {name=l424 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MCN2_3 L=0.68 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l425 lab=bandn3}
C {lab_pin.sym} 1780 1600 0 0 {name=l426 lab=n0}
C {lab_pin.sym} 1820 1630 0 0 {name=l427 lab=bandn3}
C {lab_pin.sym} 1820 1600 0 0 {name=l428 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MCP2_3 L=0.68 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l429 lab=bandp3}
C {lab_pin.sym} 1780 1760 0 0 {name=l430 lab=n0}
C {lab_pin.sym} 1820 1790 0 0 {name=l431 lab=bandp3}
C {lab_pin.sym} 1820 1760 0 0 {name=l432 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1920 0 0 {name=MCN2_4 L=0.68 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l433 lab=bandn4}
C {lab_pin.sym} 1780 1920 0 0 {name=l434 lab=n0}
C {lab_pin.sym} 1820 1950 0 0 {name=l435 lab=bandn4}
C {lab_pin.sym} 1820 1920 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MCP2_4 L=0.68 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l437 lab=bandp4}
C {lab_pin.sym} 1780 2080 0 0 {name=l438 lab=n0}
C {lab_pin.sym} 1820 2110 0 0 {name=l439 lab=bandp4}
C {lab_pin.sym} 1820 2080 0 0 {name=l440 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2240 0 0 {name=MCN2_5 L=0.68 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 0 {name=l441 lab=bandn5}
C {lab_pin.sym} 1780 2240 0 0 {name=l442 lab=n0}
C {lab_pin.sym} 1820 2270 0 0 {name=l443 lab=bandn5}
C {lab_pin.sym} 1820 2240 0 0 {name=l444 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MCP2_5 L=0.68 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l445 lab=bandp5}
C {lab_pin.sym} 1780 2400 0 0 {name=l446 lab=n0}
C {lab_pin.sym} 1820 2430 0 0 {name=l447 lab=bandp5}
C {lab_pin.sym} 1820 2400 0 0 {name=l448 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2560 0 0 {name=MCFN2 L=0.5 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 1780 2560 0 0 {name=l450 lab=n0}
C {lab_pin.sym} 1820 2590 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 1820 2560 0 0 {name=l452 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2720 0 0 {name=MCFP2 L=0.5 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2690 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 1780 2720 0 0 {name=l454 lab=n0}
C {lab_pin.sym} 1820 2750 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1820 2720 0 0 {name=l456 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2880 0 0 {name=MPR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 1780 2880 0 0 {name=l458 lab=n0}
C {lab_pin.sym} 1820 2910 0 0 {name=l459 lab=r2}
C {lab_pin.sym} 1820 2880 0 0 {name=l460 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3040 0 0 {name=MNR2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3010 0 0 {name=l461 lab=r2}
C {lab_pin.sym} 1780 3040 0 0 {name=l462 lab=n0}
C {lab_pin.sym} 1820 3070 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1820 3040 0 0 {name=l464 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPO L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l465 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l466 lab=r1}
C {lab_pin.sym} 2120 30 0 0 {name=l467 lab=out}
C {lab_pin.sym} 2120 0 0 0 {name=l468 lab=vdd}
T {drives divider and buffer, 15 fF} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNO L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 0 {name=l469 lab=out}
C {lab_pin.sym} 2080 160 0 0 {name=l470 lab=r1}
C {lab_pin.sym} 2120 190 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 2120 160 0 0 {name=l472 lab=vss}
C {capa.sym} 2700 0 0 0 {name=CW1 m=1 value=4f}
C {lab_pin.sym} 2700 -30 0 0 {name=l473 lab=band0}
C {lab_pin.sym} 2700 30 0 0 {name=l474 lab=vss}
T {wire load} 2720 -10 0 0 0.2 0.2 {}
C {capa.sym} 2820 0 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 2820 -30 0 0 {name=l475 lab=band1}
C {lab_pin.sym} 2820 30 0 0 {name=l476 lab=vss}
T {wire load} 2840 -10 0 0 0.2 0.2 {}
C {capa.sym} 2940 0 0 0 {name=CW3 m=1 value=4f}
C {lab_pin.sym} 2940 -30 0 0 {name=l477 lab=band2}
C {lab_pin.sym} 2940 30 0 0 {name=l478 lab=vss}
T {wire load} 2960 -10 0 0 0.2 0.2 {}
C {capa.sym} 3060 0 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 3060 -30 0 0 {name=l479 lab=band3}
C {lab_pin.sym} 3060 30 0 0 {name=l480 lab=vss}
T {wire load} 3080 -10 0 0 0.2 0.2 {}
C {capa.sym} 3180 0 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 3180 -30 0 0 {name=l481 lab=band4}
C {lab_pin.sym} 3180 30 0 0 {name=l482 lab=vss}
T {wire load} 3200 -10 0 0 0.2 0.2 {}
C {capa.sym} 3300 0 0 0 {name=CW6 m=1 value=4f}
C {lab_pin.sym} 3300 -30 0 0 {name=l483 lab=band5}
C {lab_pin.sym} 3300 30 0 0 {name=l484 lab=vss}
T {wire load} 3320 -10 0 0 0.2 0.2 {}
C {capa.sym} 3420 0 0 0 {name=CW7 m=1 value=10f}
C {lab_pin.sym} 3420 -30 0 0 {name=l485 lab=bandn0}
C {lab_pin.sym} 3420 30 0 0 {name=l486 lab=vss}
T {wire load} 3440 -10 0 0 0.2 0.2 {}
C {capa.sym} 3540 0 0 0 {name=CW8 m=1 value=10f}
C {lab_pin.sym} 3540 -30 0 0 {name=l487 lab=bandn1}
C {lab_pin.sym} 3540 30 0 0 {name=l488 lab=vss}
T {wire load} 3560 -10 0 0 0.2 0.2 {}
C {capa.sym} 2700 140 0 0 {name=CW9 m=1 value=10f}
C {lab_pin.sym} 2700 110 0 0 {name=l489 lab=bandn2}
C {lab_pin.sym} 2700 170 0 0 {name=l490 lab=vss}
T {wire load} 2720 130 0 0 0.2 0.2 {}
C {capa.sym} 2820 140 0 0 {name=CW10 m=1 value=10f}
C {lab_pin.sym} 2820 110 0 0 {name=l491 lab=bandn3}
C {lab_pin.sym} 2820 170 0 0 {name=l492 lab=vss}
T {wire load} 2840 130 0 0 0.2 0.2 {}
C {capa.sym} 2940 140 0 0 {name=CW11 m=1 value=10f}
C {lab_pin.sym} 2940 110 0 0 {name=l493 lab=bandn4}
C {lab_pin.sym} 2940 170 0 0 {name=l494 lab=vss}
T {wire load} 2960 130 0 0 0.2 0.2 {}
C {capa.sym} 3060 140 0 0 {name=CW12 m=1 value=10f}
C {lab_pin.sym} 3060 110 0 0 {name=l495 lab=bandn5}
C {lab_pin.sym} 3060 170 0 0 {name=l496 lab=vss}
T {wire load} 3080 130 0 0 0.2 0.2 {}
C {capa.sym} 3180 140 0 0 {name=CW13 m=1 value=10f}
C {lab_pin.sym} 3180 110 0 0 {name=l497 lab=bandp0}
C {lab_pin.sym} 3180 170 0 0 {name=l498 lab=vss}
T {wire load} 3200 130 0 0 0.2 0.2 {}
C {capa.sym} 3300 140 0 0 {name=CW14 m=1 value=10f}
C {lab_pin.sym} 3300 110 0 0 {name=l499 lab=bandp1}
C {lab_pin.sym} 3300 170 0 0 {name=l500 lab=vss}
T {wire load} 3320 130 0 0 0.2 0.2 {}
C {capa.sym} 3420 140 0 0 {name=CW15 m=1 value=10f}
C {lab_pin.sym} 3420 110 0 0 {name=l501 lab=bandp2}
C {lab_pin.sym} 3420 170 0 0 {name=l502 lab=vss}
T {wire load} 3440 130 0 0 0.2 0.2 {}
C {capa.sym} 3540 140 0 0 {name=CW16 m=1 value=10f}
C {lab_pin.sym} 3540 110 0 0 {name=l503 lab=bandp3}
C {lab_pin.sym} 3540 170 0 0 {name=l504 lab=vss}
T {wire load} 3560 130 0 0 0.2 0.2 {}
C {capa.sym} 2700 280 0 0 {name=CW17 m=1 value=10f}
C {lab_pin.sym} 2700 250 0 0 {name=l505 lab=bandp4}
C {lab_pin.sym} 2700 310 0 0 {name=l506 lab=vss}
T {wire load} 2720 270 0 0 0.2 0.2 {}
C {capa.sym} 2820 280 0 0 {name=CW18 m=1 value=10f}
C {lab_pin.sym} 2820 250 0 0 {name=l507 lab=bandp5}
C {lab_pin.sym} 2820 310 0 0 {name=l508 lab=vss}
T {wire load} 2840 270 0 0 0.2 0.2 {}
C {capa.sym} 2940 280 0 0 {name=CW19 m=1 value=2.5f}
C {lab_pin.sym} 2940 250 0 0 {name=l509 lab=dac0}
C {lab_pin.sym} 2940 310 0 0 {name=l510 lab=vss}
T {wire load} 2960 270 0 0 0.2 0.2 {}
C {capa.sym} 3060 280 0 0 {name=CW20 m=1 value=2.5f}
C {lab_pin.sym} 3060 250 0 0 {name=l511 lab=dac1}
C {lab_pin.sym} 3060 310 0 0 {name=l512 lab=vss}
T {wire load} 3080 270 0 0 0.2 0.2 {}
C {capa.sym} 3180 280 0 0 {name=CW21 m=1 value=2.5f}
C {lab_pin.sym} 3180 250 0 0 {name=l513 lab=dac2}
C {lab_pin.sym} 3180 310 0 0 {name=l514 lab=vss}
T {wire load} 3200 270 0 0 0.2 0.2 {}
C {capa.sym} 3300 280 0 0 {name=CW22 m=1 value=2.5f}
C {lab_pin.sym} 3300 250 0 0 {name=l515 lab=dac3}
C {lab_pin.sym} 3300 310 0 0 {name=l516 lab=vss}
T {wire load} 3320 270 0 0 0.2 0.2 {}
C {capa.sym} 3420 280 0 0 {name=CW23 m=1 value=2.5f}
C {lab_pin.sym} 3420 250 0 0 {name=l517 lab=dac4}
C {lab_pin.sym} 3420 310 0 0 {name=l518 lab=vss}
T {wire load} 3440 270 0 0 0.2 0.2 {}
C {capa.sym} 3540 280 0 0 {name=CW24 m=1 value=2.5f}
C {lab_pin.sym} 3540 250 0 0 {name=l519 lab=dac5}
C {lab_pin.sym} 3540 310 0 0 {name=l520 lab=vss}
T {wire load} 3560 270 0 0 0.2 0.2 {}
C {capa.sym} 2700 420 0 0 {name=CW25 m=1 value=2.5f}
C {lab_pin.sym} 2700 390 0 0 {name=l521 lab=dac6}
C {lab_pin.sym} 2700 450 0 0 {name=l522 lab=vss}
T {wire load} 2720 410 0 0 0.2 0.2 {}
C {capa.sym} 2820 420 0 0 {name=CW26 m=1 value=2.5f}
C {lab_pin.sym} 2820 390 0 0 {name=l523 lab=dac7}
C {lab_pin.sym} 2820 450 0 0 {name=l524 lab=vss}
T {wire load} 2840 410 0 0 0.2 0.2 {}
C {capa.sym} 2940 420 0 0 {name=CW27 m=1 value=2.5f}
C {lab_pin.sym} 2940 390 0 0 {name=l525 lab=dac8}
C {lab_pin.sym} 2940 450 0 0 {name=l526 lab=vss}
T {wire load} 2960 410 0 0 0.2 0.2 {}
C {capa.sym} 3060 420 0 0 {name=CW28 m=1 value=2.5f}
C {lab_pin.sym} 3060 390 0 0 {name=l527 lab=dac9}
C {lab_pin.sym} 3060 450 0 0 {name=l528 lab=vss}
T {wire load} 3080 410 0 0 0.2 0.2 {}
C {capa.sym} 3180 420 0 0 {name=CW29 m=1 value=4f}
C {lab_pin.sym} 3180 390 0 0 {name=l529 lab=en}
C {lab_pin.sym} 3180 450 0 0 {name=l530 lab=vss}
T {wire load} 3200 410 0 0 0.2 0.2 {}
C {capa.sym} 3300 420 0 0 {name=CW30 m=1 value=4f}
C {lab_pin.sym} 3300 390 0 0 {name=l531 lab=fine0}
C {lab_pin.sym} 3300 450 0 0 {name=l532 lab=vss}
T {wire load} 3320 410 0 0 0.2 0.2 {}
C {capa.sym} 3420 420 0 0 {name=CW31 m=1 value=4f}
C {lab_pin.sym} 3420 390 0 0 {name=l533 lab=fine1}
C {lab_pin.sym} 3420 450 0 0 {name=l534 lab=vss}
T {wire load} 3440 410 0 0 0.2 0.2 {}
C {capa.sym} 3540 420 0 0 {name=CW32 m=1 value=4f}
C {lab_pin.sym} 3540 390 0 0 {name=l535 lab=fine2}
C {lab_pin.sym} 3540 450 0 0 {name=l536 lab=vss}
T {wire load} 3560 410 0 0 0.2 0.2 {}
C {capa.sym} 2700 560 0 0 {name=CW33 m=1 value=4f}
C {lab_pin.sym} 2700 530 0 0 {name=l537 lab=fine3}
C {lab_pin.sym} 2700 590 0 0 {name=l538 lab=vss}
T {wire load} 2720 550 0 0 0.2 0.2 {}
C {capa.sym} 2820 560 0 0 {name=CW34 m=1 value=4f}
C {lab_pin.sym} 2820 530 0 0 {name=l539 lab=fine4}
C {lab_pin.sym} 2820 590 0 0 {name=l540 lab=vss}
T {wire load} 2840 550 0 0 0.2 0.2 {}
C {capa.sym} 2940 560 0 0 {name=CW35 m=1 value=4f}
C {lab_pin.sym} 2940 530 0 0 {name=l541 lab=fine5}
C {lab_pin.sym} 2940 590 0 0 {name=l542 lab=vss}
T {wire load} 2960 550 0 0 0.2 0.2 {}
C {capa.sym} 3060 560 0 0 {name=CW36 m=1 value=4f}
C {lab_pin.sym} 3060 530 0 0 {name=l543 lab=fine6}
C {lab_pin.sym} 3060 590 0 0 {name=l544 lab=vss}
T {wire load} 3080 550 0 0 0.2 0.2 {}
C {capa.sym} 3180 560 0 0 {name=CW37 m=1 value=4f}
C {lab_pin.sym} 3180 530 0 0 {name=l545 lab=fine7}
C {lab_pin.sym} 3180 590 0 0 {name=l546 lab=vss}
T {wire load} 3200 550 0 0 0.2 0.2 {}
C {capa.sym} 3300 560 0 0 {name=CW38 m=1 value=4f}
C {lab_pin.sym} 3300 530 0 0 {name=l547 lab=fine8}
C {lab_pin.sym} 3300 590 0 0 {name=l548 lab=vss}
T {wire load} 3320 550 0 0 0.2 0.2 {}
C {capa.sym} 3420 560 0 0 {name=CW39 m=1 value=4f}
C {lab_pin.sym} 3420 530 0 0 {name=l549 lab=fine9}
C {lab_pin.sym} 3420 590 0 0 {name=l550 lab=vss}
T {wire load} 3440 550 0 0 0.2 0.2 {}
C {capa.sym} 3540 560 0 0 {name=CW40 m=1 value=6f}
C {lab_pin.sym} 3540 530 0 0 {name=l551 lab=n0}
C {lab_pin.sym} 3540 590 0 0 {name=l552 lab=vss}
T {wire load} 3560 550 0 0 0.2 0.2 {}
C {capa.sym} 2700 700 0 0 {name=CW41 m=1 value=6f}
C {lab_pin.sym} 2700 670 0 0 {name=l553 lab=n1}
C {lab_pin.sym} 2700 730 0 0 {name=l554 lab=vss}
T {wire load} 2720 690 0 0 0.2 0.2 {}
C {capa.sym} 2820 700 0 0 {name=CW42 m=1 value=6f}
C {lab_pin.sym} 2820 670 0 0 {name=l555 lab=n2}
C {lab_pin.sym} 2820 730 0 0 {name=l556 lab=vss}
T {wire load} 2840 690 0 0 0.2 0.2 {}
C {capa.sym} 2940 700 0 0 {name=CW43 m=1 value=4f}
C {lab_pin.sym} 2940 670 0 0 {name=l557 lab=nbias}
C {lab_pin.sym} 2940 730 0 0 {name=l558 lab=vss}
T {wire load} 2960 690 0 0 0.2 0.2 {}
C {capa.sym} 3060 700 0 0 {name=CW44 m=1 value=5f}
C {lab_pin.sym} 3060 670 0 0 {name=l559 lab=ndac}
C {lab_pin.sym} 3060 730 0 0 {name=l560 lab=vss}
T {wire load} 3080 690 0 0 0.2 0.2 {}
C {capa.sym} 3180 700 0 0 {name=CW45 m=1 value=4f}
C {lab_pin.sym} 3180 670 0 0 {name=l561 lab=ndaclo}
C {lab_pin.sym} 3180 730 0 0 {name=l562 lab=vss}
T {wire load} 3200 690 0 0 0.2 0.2 {}
C {capa.sym} 3300 700 0 0 {name=CW46 m=1 value=8f}
C {lab_pin.sym} 3300 670 0 0 {name=l563 lab=nstarve}
C {lab_pin.sym} 3300 730 0 0 {name=l564 lab=vss}
T {wire load} 3320 690 0 0 0.2 0.2 {}
C {capa.sym} 3420 700 0 0 {name=CW47 m=1 value=4f}
C {lab_pin.sym} 3420 670 0 0 {name=l565 lab=out}
C {lab_pin.sym} 3420 730 0 0 {name=l566 lab=vss}
T {wire load} 3440 690 0 0 0.2 0.2 {}
C {capa.sym} 3540 700 0 0 {name=CW48 m=1 value=4f}
C {lab_pin.sym} 3540 670 0 0 {name=l567 lab=pbias}
C {lab_pin.sym} 3540 730 0 0 {name=l568 lab=vss}
T {wire load} 3560 690 0 0 0.2 0.2 {}
C {capa.sym} 2700 840 0 0 {name=CW49 m=1 value=2.5f}
C {lab_pin.sym} 2700 810 0 0 {name=l569 lab=pdaclo}
C {lab_pin.sym} 2700 870 0 0 {name=l570 lab=vss}
T {wire load} 2720 830 0 0 0.2 0.2 {}
C {capa.sym} 2820 840 0 0 {name=CW50 m=1 value=8f}
C {lab_pin.sym} 2820 810 0 0 {name=l571 lab=pstarve}
C {lab_pin.sym} 2820 870 0 0 {name=l572 lab=vss}
T {wire load} 2840 830 0 0 0.2 0.2 {}
C {capa.sym} 2940 840 0 0 {name=CW51 m=1 value=2.5f}
C {lab_pin.sym} 2940 810 0 0 {name=l573 lab=r0}
C {lab_pin.sym} 2940 870 0 0 {name=l574 lab=vss}
T {wire load} 2960 830 0 0 0.2 0.2 {}
C {capa.sym} 3060 840 0 0 {name=CW52 m=1 value=2.5f}
C {lab_pin.sym} 3060 810 0 0 {name=l575 lab=r1}
C {lab_pin.sym} 3060 870 0 0 {name=l576 lab=vss}
T {wire load} 3080 830 0 0 0.2 0.2 {}
C {capa.sym} 3180 840 0 0 {name=CW53 m=1 value=2.5f}
C {lab_pin.sym} 3180 810 0 0 {name=l577 lab=r2}
C {lab_pin.sym} 3180 870 0 0 {name=l578 lab=vss}
T {wire load} 3200 830 0 0 0.2 0.2 {}
C {capa.sym} 3300 840 0 0 {name=CW54 m=1 value=2.5f}
C {lab_pin.sym} 3300 810 0 0 {name=l579 lab=ve}
C {lab_pin.sym} 3300 870 0 0 {name=l580 lab=vss}
T {wire load} 3320 830 0 0 0.2 0.2 {}
C {capa.sym} 3420 840 0 0 {name=CW55 m=1 value=2.5f}
C {lab_pin.sym} 3420 810 0 0 {name=l581 lab=vn0}
C {lab_pin.sym} 3420 870 0 0 {name=l582 lab=vss}
T {wire load} 3440 830 0 0 0.2 0.2 {}
C {capa.sym} 3540 840 0 0 {name=CW56 m=1 value=2.5f}
C {lab_pin.sym} 3540 810 0 0 {name=l583 lab=vn1}
C {lab_pin.sym} 3540 870 0 0 {name=l584 lab=vss}
T {wire load} 3560 830 0 0 0.2 0.2 {}
C {capa.sym} 2700 980 0 0 {name=CW57 m=1 value=2.5f}
C {lab_pin.sym} 2700 950 0 0 {name=l585 lab=vn2}
C {lab_pin.sym} 2700 1010 0 0 {name=l586 lab=vss}
T {wire load} 2720 970 0 0 0.2 0.2 {}
C {capa.sym} 2820 980 0 0 {name=CW58 m=1 value=2.5f}
C {lab_pin.sym} 2820 950 0 0 {name=l587 lab=vp0}
C {lab_pin.sym} 2820 1010 0 0 {name=l588 lab=vss}
T {wire load} 2840 970 0 0 0.2 0.2 {}
C {capa.sym} 2940 980 0 0 {name=CW59 m=1 value=2.5f}
C {lab_pin.sym} 2940 950 0 0 {name=l589 lab=vp1}
C {lab_pin.sym} 2940 1010 0 0 {name=l590 lab=vss}
T {wire load} 2960 970 0 0 0.2 0.2 {}
C {capa.sym} 3060 980 0 0 {name=CW60 m=1 value=2.5f}
C {lab_pin.sym} 3060 950 0 0 {name=l591 lab=vp2}
C {lab_pin.sym} 3060 1010 0 0 {name=l592 lab=vss}
T {wire load} 3080 970 0 0 0.2 0.2 {}
