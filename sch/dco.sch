v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=nbias}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=pbias}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=band5}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=band4}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=band3}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=band2}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=band1}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=band0}
C {ipin.sym} -600 -360 0 0 {name=p12 lab=fine9}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=fine8}
C {ipin.sym} -600 -280 0 0 {name=p14 lab=fine7}
C {ipin.sym} -600 -240 0 0 {name=p15 lab=fine6}
C {ipin.sym} -600 -200 0 0 {name=p16 lab=fine5}
C {ipin.sym} -600 -160 0 0 {name=p17 lab=fine4}
C {ipin.sym} -600 -120 0 0 {name=p18 lab=fine3}
C {ipin.sym} -600 -80 0 0 {name=p19 lab=fine2}
C {ipin.sym} -600 -40 0 0 {name=p20 lab=fine1}
C {ipin.sym} -600 0 0 0 {name=p21 lab=fine0}
C {opin.sym} -600 60 0 0 {name=p22 lab=out}
T {starve reference} 0 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNB L=6 W=16.63 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=pstarve}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vss}
T {base starve current, four units of 20 uA plus the 10 uA of MR; L = 6 for flicker noise, W trimmed to the current of 6.5/2 at tt} 60 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MPD L=0.5 W=3.86 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l6 lab=pstarve}
C {lab_pin.sym} 20 -610 0 1 {name=l7 lab=pstarve}
C {lab_pin.sym} 20 -640 0 1 {name=l8 lab=vdd}
T {ring ratio 15.5, trimmed to centre the band range; twice the reference current halves the share of the mirrors' noise, and the ring's own length keeps the ratio at every corner} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MPM L=0.5 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l10 lab=pstarve}
C {lab_pin.sym} 20 -450 0 1 {name=l11 lab=nstarve}
C {lab_pin.sym} 20 -480 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MND L=4 W=9.32 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l13 lab=nstarve}
C {lab_pin.sym} -20 -320 0 0 {name=l14 lab=nstarve}
C {lab_pin.sym} 20 -290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l16 lab=vss}
T {ratio 15.5 to the ring; L = 4 for flicker noise, the largest source of the ring current's noise, W trimmed to the current of 1.93/0.5 at tt} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNBX L=2 W=5.8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l17 lab=dummy}
C {lab_pin.sym} -20 -160 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 -130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MF L=0.5 W=10 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=follow}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=dummy}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {follower holds dummy at pstarve; wide, and with a large base current, so its Vgs moves little with the code} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MR L=0.5 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l186 lab=follow}
C {lab_pin.sym} -20 160 0 0 {name=l187 lab=follow}
C {lab_pin.sym} 20 190 0 1 {name=l188 lab=pstarve}
C {lab_pin.sym} 20 160 0 1 {name=l189 lab=vss}
T {replica of MF, W trimmed for no offset at mid code at tt} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPRS L=3 W=6 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l191 lab=pbias}
C {lab_pin.sym} 20 -970 0 1 {name=l192 lab=follow}
C {lab_pin.sym} 20 -1000 0 1 {name=l193 lab=vdd}
T {about 10 uA through MR into pstarve} 60 -990 0 0 0.2 0.2 {}
C {capa.sym} 2400 420 0 0 {name=CW16 m=1 value=4f}
C {lab_pin.sym} 2400 390 0 0 {name=l194 lab=follow}
C {lab_pin.sym} 2400 450 0 0 {name=l195 lab=vss}
T {fine dac reference} 700 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MPDAC L=3 W=1.26 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -800 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 720 -770 0 1 {name=l27 lab=ndac}
C {lab_pin.sym} 720 -800 0 1 {name=l28 lab=vdd}
T {seven units against the halved ring ratio and the steeper nstarve diode; keeps the lsb under 100 kHz at tt} 760 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=MNDAC L=3 W=1.41 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l29 lab=ndac}
C {lab_pin.sym} 680 -640 0 0 {name=l30 lab=ndac}
C {lab_pin.sym} 720 -610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -640 0 1 {name=l32 lab=vss}
T {with MPDAC sets the segment of 32 lsb; the cells' own shape, so the ratio holds at every corner} 760 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -480 0 0 {name=MNLO L=3 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l33 lab=pdaclo}
C {lab_pin.sym} 680 -480 0 0 {name=l34 lab=ndac}
C {lab_pin.sym} 720 -450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 -480 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=MPLO L=3 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -350 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 -320 0 0 {name=l38 lab=pdaclo}
C {lab_pin.sym} 720 -290 0 1 {name=l39 lab=pdaclo}
C {lab_pin.sym} 720 -320 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPLO2 L=3 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 -160 0 0 {name=l42 lab=pdaclo}
C {lab_pin.sym} 720 -130 0 1 {name=l43 lab=ndaclo}
C {lab_pin.sym} 720 -160 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNDLO L=3 W=1.26 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l45 lab=ndaclo}
C {lab_pin.sym} 680 0 0 0 {name=l46 lab=ndaclo}
C {lab_pin.sym} 720 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l48 lab=vss}
T {one segment over 32 gives the lsb gate} 760 -20 0 0 0.2 0.2 {}
T {fine dac, two upper bits thermometer-coded} 1500 -900 0 0 0.4 0.4 {}
C {dco_thermometer.sym} 1500 -760 0 0 {name=xtherm}
C {lab_pin.sym} 1420 -780 0 0 {name=l49 lab=fine9}
C {lab_pin.sym} 1420 -740 0 0 {name=l50 lab=fine8}
C {lab_pin.sym} 1580 -760 0 1 {name=l51 lab=therm[2:0]}
C {lab_pin.sym} 1500 -820 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1500 -700 0 0 {name=l53 lab=vss}
C {dco_dac_cell.sym} 1800 -760 0 0 {name=xdact[2:0] units=8}
C {lab_pin.sym} 1720 -780 0 0 {name=l54 lab=therm[2:0]}
C {lab_pin.sym} 1720 -740 0 0 {name=l55 lab=ndac}
C {lab_pin.sym} 1880 -780 0 1 {name=l56 lab=pstarve}
C {lab_pin.sym} 1880 -740 0 1 {name=l57 lab=dummy}
C {lab_pin.sym} 1800 -840 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1800 -680 0 0 {name=l59 lab=vss}
C {dco_dac_cell.sym} 1800 -560 0 0 {name=xdac7 units=4}
C {lab_pin.sym} 1720 -580 0 0 {name=l60 lab=fine7}
C {lab_pin.sym} 1720 -540 0 0 {name=l61 lab=ndac}
C {lab_pin.sym} 1880 -580 0 1 {name=l62 lab=pstarve}
C {lab_pin.sym} 1880 -540 0 1 {name=l63 lab=dummy}
C {lab_pin.sym} 1800 -640 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1800 -480 0 0 {name=l65 lab=vss}
C {dco_dac_cell.sym} 1800 -360 0 0 {name=xdac6 units=2}
C {lab_pin.sym} 1720 -380 0 0 {name=l66 lab=fine6}
C {lab_pin.sym} 1720 -340 0 0 {name=l67 lab=ndac}
C {lab_pin.sym} 1880 -380 0 1 {name=l68 lab=pstarve}
C {lab_pin.sym} 1880 -340 0 1 {name=l69 lab=dummy}
C {lab_pin.sym} 1800 -440 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1800 -280 0 0 {name=l71 lab=vss}
C {dco_dac_cell.sym} 1800 -160 0 0 {name=xdac5 units=1}
C {lab_pin.sym} 1720 -180 0 0 {name=l72 lab=fine5}
C {lab_pin.sym} 1720 -140 0 0 {name=l73 lab=ndac}
C {lab_pin.sym} 1880 -180 0 1 {name=l74 lab=pstarve}
C {lab_pin.sym} 1880 -140 0 1 {name=l75 lab=dummy}
C {lab_pin.sym} 1800 -240 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1800 -80 0 0 {name=l77 lab=vss}
C {dco_dac_cell.sym} 2200 -760 0 0 {name=xdac4 units=16}
C {lab_pin.sym} 2120 -780 0 0 {name=l78 lab=fine4}
C {lab_pin.sym} 2120 -740 0 0 {name=l79 lab=ndaclo}
C {lab_pin.sym} 2280 -780 0 1 {name=l80 lab=pstarve}
C {lab_pin.sym} 2280 -740 0 1 {name=l81 lab=dummy}
C {lab_pin.sym} 2200 -840 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2200 -680 0 0 {name=l83 lab=vss}
C {dco_dac_cell.sym} 2200 -560 0 0 {name=xdac3 units=8}
C {lab_pin.sym} 2120 -580 0 0 {name=l84 lab=fine3}
C {lab_pin.sym} 2120 -540 0 0 {name=l85 lab=ndaclo}
C {lab_pin.sym} 2280 -580 0 1 {name=l86 lab=pstarve}
C {lab_pin.sym} 2280 -540 0 1 {name=l87 lab=dummy}
C {lab_pin.sym} 2200 -640 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2200 -480 0 0 {name=l89 lab=vss}
C {dco_dac_cell.sym} 2200 -360 0 0 {name=xdac2 units=4}
C {lab_pin.sym} 2120 -380 0 0 {name=l90 lab=fine2}
C {lab_pin.sym} 2120 -340 0 0 {name=l91 lab=ndaclo}
C {lab_pin.sym} 2280 -380 0 1 {name=l92 lab=pstarve}
C {lab_pin.sym} 2280 -340 0 1 {name=l93 lab=dummy}
C {lab_pin.sym} 2200 -440 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2200 -280 0 0 {name=l95 lab=vss}
C {dco_dac_cell.sym} 2200 -160 0 0 {name=xdac1 units=2}
C {lab_pin.sym} 2120 -180 0 0 {name=l96 lab=fine1}
C {lab_pin.sym} 2120 -140 0 0 {name=l97 lab=ndaclo}
C {lab_pin.sym} 2280 -180 0 1 {name=l98 lab=pstarve}
C {lab_pin.sym} 2280 -140 0 1 {name=l99 lab=dummy}
C {lab_pin.sym} 2200 -240 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2200 -80 0 0 {name=l101 lab=vss}
C {dco_dac_cell.sym} 2200 40 0 0 {name=xdac0 units=1}
C {lab_pin.sym} 2120 20 0 0 {name=l102 lab=fine0}
C {lab_pin.sym} 2120 60 0 0 {name=l103 lab=ndaclo}
C {lab_pin.sym} 2280 20 0 1 {name=l104 lab=pstarve}
C {lab_pin.sym} 2280 60 0 1 {name=l105 lab=dummy}
C {lab_pin.sym} 2200 -40 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2200 120 0 0 {name=l107 lab=vss}
T {ring} 0 300 0 0 0.4 0.4 {}
C {dco_stage.sym} 200 500 0 0 {name=xring[2:0]}
C {lab_pin.sym} 100 420 0 0 {name=l108 lab=n2,n1,n0}
C {lab_pin.sym} 100 460 0 0 {name=l109 lab=vdd,vdd,en}
C {lab_pin.sym} 100 500 0 0 {name=l110 lab=pstarve}
C {lab_pin.sym} 100 540 0 0 {name=l111 lab=nstarve}
C {lab_pin.sym} 100 580 0 0 {name=l112 lab=bandn[5:0]}
C {lab_pin.sym} 100 600 0 0 {name=l113 lab=bandp[5:0]}
C {lab_pin.sym} 300 420 0 1 {name=l114 lab=n0,n2,n1}
C {lab_pin.sym} 300 460 0 1 {name=l115 lab=r0,r2,r1}
C {lab_pin.sym} 200 360 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 200 640 0 0 {name=l117 lab=vss}
T {only the first stage takes en, the others hold theirs high so that the three stages match} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MPO L=0.15 W=3.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 580 420 0 0 {name=l119 lab=r1}
C {lab_pin.sym} 620 450 0 1 {name=l120 lab=out}
C {lab_pin.sym} 620 420 0 1 {name=l121 lab=vdd}
T {wide against the low-threshold restorer, centres the duty of out} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 580 0 0 {name=MNO L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l122 lab=out}
C {lab_pin.sym} 580 580 0 0 {name=l123 lab=r1}
C {lab_pin.sym} 620 610 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 620 580 0 1 {name=l125 lab=vss}
T {band drivers} 1000 300 0 0 0.4 0.4 {}
C {dco_band_driver.sym} 1000 420 0 0 {name=xband5 m=16}
C {lab_pin.sym} 930 420 0 0 {name=l126 lab=band5}
C {lab_pin.sym} 1070 400 0 1 {name=l127 lab=bandn[5]}
C {lab_pin.sym} 1070 440 0 1 {name=l128 lab=bandp[5]}
C {lab_pin.sym} 1000 360 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1000 480 0 0 {name=l130 lab=vss}
C {dco_band_driver.sym} 1000 580 0 0 {name=xband4 m=8}
C {lab_pin.sym} 930 580 0 0 {name=l131 lab=band4}
C {lab_pin.sym} 1070 560 0 1 {name=l132 lab=bandn[4]}
C {lab_pin.sym} 1070 600 0 1 {name=l133 lab=bandp[4]}
C {lab_pin.sym} 1000 520 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1000 640 0 0 {name=l135 lab=vss}
C {dco_band_driver.sym} 1000 740 0 0 {name=xband3 m=4}
C {lab_pin.sym} 930 740 0 0 {name=l136 lab=band3}
C {lab_pin.sym} 1070 720 0 1 {name=l137 lab=bandn[3]}
C {lab_pin.sym} 1070 760 0 1 {name=l138 lab=bandp[3]}
C {lab_pin.sym} 1000 680 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1000 800 0 0 {name=l140 lab=vss}
C {dco_band_driver.sym} 1300 420 0 0 {name=xband2 m=2}
C {lab_pin.sym} 1230 420 0 0 {name=l141 lab=band2}
C {lab_pin.sym} 1370 400 0 1 {name=l142 lab=bandn[2]}
C {lab_pin.sym} 1370 440 0 1 {name=l143 lab=bandp[2]}
C {lab_pin.sym} 1300 360 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1300 480 0 0 {name=l145 lab=vss}
C {dco_band_driver.sym} 1300 580 0 0 {name=xband1 m=1}
C {lab_pin.sym} 1230 580 0 0 {name=l146 lab=band1}
C {lab_pin.sym} 1370 560 0 1 {name=l147 lab=bandn[1]}
C {lab_pin.sym} 1370 600 0 1 {name=l148 lab=bandp[1]}
C {lab_pin.sym} 1300 520 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1300 640 0 0 {name=l150 lab=vss}
C {dco_band_driver.sym} 1300 740 0 0 {name=xband0 m=1}
C {lab_pin.sym} 1230 740 0 0 {name=l151 lab=band0}
C {lab_pin.sym} 1370 720 0 1 {name=l152 lab=bandn[0]}
C {lab_pin.sym} 1370 760 0 1 {name=l153 lab=bandp[0]}
C {lab_pin.sym} 1300 680 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l155 lab=vss}
T {wire loads, 2 fF plus 0.1 fF/um of planned route} 1800 300 0 0 0.4 0.4 {}
C {capa.sym} 1800 420 0 0 {name=CW1 m=1 value=8f}
C {lab_pin.sym} 1800 390 0 0 {name=l156 lab=pstarve}
C {lab_pin.sym} 1800 450 0 0 {name=l157 lab=vss}
C {capa.sym} 1900 420 0 0 {name=CW2 m=1 value=8f}
C {lab_pin.sym} 1900 390 0 0 {name=l158 lab=nstarve}
C {lab_pin.sym} 1900 450 0 0 {name=l159 lab=vss}
C {capa.sym} 2000 420 0 0 {name=CW3 m=1 value=6f}
C {lab_pin.sym} 2000 390 0 0 {name=l160 lab=dummy}
C {lab_pin.sym} 2000 450 0 0 {name=l161 lab=vss}
C {capa.sym} 2100 420 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 2100 390 0 0 {name=l162 lab=ndac}
C {lab_pin.sym} 2100 450 0 0 {name=l163 lab=vss}
C {capa.sym} 2200 420 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 2200 390 0 0 {name=l164 lab=ndaclo}
C {lab_pin.sym} 2200 450 0 0 {name=l165 lab=vss}
C {capa.sym} 2300 420 0 0 {name=CW6 m=1 value=2.5f}
C {lab_pin.sym} 2300 390 0 0 {name=l166 lab=pdaclo}
C {lab_pin.sym} 2300 450 0 0 {name=l167 lab=vss}
C {capa.sym} 1800 560 0 0 {name=CW7 m=1 value=4f}
C {lab_pin.sym} 1800 530 0 0 {name=l168 lab=out}
C {lab_pin.sym} 1800 590 0 0 {name=l169 lab=vss}
C {capa.sym} 1900 560 0 0 {name=CW8 m=1 value=4f}
C {lab_pin.sym} 1900 530 0 0 {name=l170 lab=en}
C {lab_pin.sym} 1900 590 0 0 {name=l171 lab=vss}
C {capa.sym} 2000 560 0 0 {name=CW9 m=1 value=4f}
C {lab_pin.sym} 2000 530 0 0 {name=l172 lab=nbias}
C {lab_pin.sym} 2000 590 0 0 {name=l173 lab=vss}
C {capa.sym} 2100 560 0 0 {name=CW10 m=1 value=4f}
C {lab_pin.sym} 2100 530 0 0 {name=l174 lab=pbias}
C {lab_pin.sym} 2100 590 0 0 {name=l175 lab=vss}
C {capa.sym} 2200 560 0 0 {name=CW11[5:0] m=1 value=10f}
C {lab_pin.sym} 2200 530 0 0 {name=l176 lab=bandn[5:0]}
C {lab_pin.sym} 2200 590 0 0 {name=l177 lab=vss}
C {capa.sym} 2300 560 0 0 {name=CW12[5:0] m=1 value=10f}
C {lab_pin.sym} 2300 530 0 0 {name=l178 lab=bandp[5:0]}
C {lab_pin.sym} 2300 590 0 0 {name=l179 lab=vss}
C {capa.sym} 1800 700 0 0 {name=CW13[5:0] m=1 value=4f}
C {lab_pin.sym} 1800 670 0 0 {name=l180 lab=band5,band4,band3,band2,band1,band0}
C {lab_pin.sym} 1800 730 0 0 {name=l181 lab=vss}
C {capa.sym} 1900 700 0 0 {name=CW14[9:0] m=1 value=4f}
C {lab_pin.sym} 1900 670 0 0 {name=l182 lab=fine9,fine8,fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {lab_pin.sym} 1900 730 0 0 {name=l183 lab=vss}
C {capa.sym} 2000 700 0 0 {name=CW15[2:0] m=1 value=2.5f}
C {lab_pin.sym} 2000 670 0 0 {name=l184 lab=r0,r1,r2}
C {lab_pin.sym} 2000 730 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 -160 0 0 {name=MCD L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -190 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 330 -160 0 0 {name=l197 lab=dummy}
C {lab_pin.sym} 370 -130 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 370 -160 0 1 {name=l199 lab=vdd}
T {about 0.9 pF, holds dummy through the switching glitches} 410 -150 0 0 0.2 0.2 {}
