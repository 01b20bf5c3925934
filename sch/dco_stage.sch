v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved stage with band capacitors} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=pstarve}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=nstarve}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bandn[5:0]}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=bandp[5:0]}
C {opin.sym} -400 -220 0 0 {name=p7 lab=out}
C {opin.sym} -400 -180 0 0 {name=p8 lab=r}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPS L=0.5 W=4 nf=1 mult=30 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pstarve}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vp}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {starved lightly, sets fine gain and temperature drift} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=vp}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=out}
C {lab_pin.sym} 20 -240 0 1 {name=l8 lab=vdd}
T {minimum length, band 0 must pass 1.1 GHz at ss_hot} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=ve}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNE L=0.15 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l13 lab=ve}
C {lab_pin.sym} -20 80 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 110 0 1 {name=l15 lab=vn}
C {lab_pin.sym} 20 80 0 1 {name=l16 lab=vss}
T {three times MN, in series with it in every stage so the three stages match} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNS L=0.5 W=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=vn}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=nstarve}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l21 lab=vp}
C {lab_pin.sym} 380 -240 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 -210 0 1 {name=l23 lab=out}
C {lab_pin.sym} 420 -240 0 1 {name=l24 lab=vdd}
T {holds out high while stopped} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -80 0 0 {name=l26 lab=out}
C {lab_pin.sym} 420 -50 0 1 {name=l27 lab=r}
C {lab_pin.sym} 420 -80 0 1 {name=l28 lab=vdd}
T {level restorer, loaded alike in every stage} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNR L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l29 lab=r}
C {lab_pin.sym} 380 80 0 0 {name=l30 lab=out}
C {lab_pin.sym} 420 110 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l32 lab=vss}
T {band capacitors} 800 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MCN0 L=0.68 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l33 lab=bandn[0]}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=out}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=bandn[0]}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=vss}
T {unit sets the band-0 step} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=MCN1 L=0.68 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l37 lab=bandn[1]}
C {lab_pin.sym} 780 -240 0 0 {name=l38 lab=out}
C {lab_pin.sym} 820 -210 0 1 {name=l39 lab=bandn[1]}
C {lab_pin.sym} 820 -240 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MCN2 L=0.68 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l41 lab=bandn[2]}
C {lab_pin.sym} 780 -80 0 0 {name=l42 lab=out}
C {lab_pin.sym} 820 -50 0 1 {name=l43 lab=bandn[2]}
C {lab_pin.sym} 820 -80 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MCN3 L=0.68 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l45 lab=bandn[3]}
C {lab_pin.sym} 780 80 0 0 {name=l46 lab=out}
C {lab_pin.sym} 820 110 0 1 {name=l47 lab=bandn[3]}
C {lab_pin.sym} 820 80 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MCN4 L=0.68 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l49 lab=bandn[4]}
C {lab_pin.sym} 780 240 0 0 {name=l50 lab=out}
C {lab_pin.sym} 820 270 0 1 {name=l51 lab=bandn[4]}
C {lab_pin.sym} 820 240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MCN5 L=0.68 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l53 lab=bandn[5]}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=out}
C {lab_pin.sym} 820 430 0 1 {name=l55 lab=bandn[5]}
C {lab_pin.sym} 820 400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MCP0 L=0.68 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l57 lab=bandp[0]}
C {lab_pin.sym} 1180 -400 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1220 -370 0 1 {name=l59 lab=bandp[0]}
C {lab_pin.sym} 1220 -400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=MCP1 L=0.68 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l61 lab=bandp[1]}
C {lab_pin.sym} 1180 -240 0 0 {name=l62 lab=out}
C {lab_pin.sym} 1220 -210 0 1 {name=l63 lab=bandp[1]}
C {lab_pin.sym} 1220 -240 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MCP2 L=0.68 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l65 lab=bandp[2]}
C {lab_pin.sym} 1180 -80 0 0 {name=l66 lab=out}
C {lab_pin.sym} 1220 -50 0 1 {name=l67 lab=bandp[2]}
C {lab_pin.sym} 1220 -80 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MCP3 L=0.68 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l69 lab=bandp[3]}
C {lab_pin.sym} 1180 80 0 0 {name=l70 lab=out}
C {lab_pin.sym} 1220 110 0 1 {name=l71 lab=bandp[3]}
C {lab_pin.sym} 1220 80 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MCP4 L=0.68 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l73 lab=bandp[4]}
C {lab_pin.sym} 1180 240 0 0 {name=l74 lab=out}
C {lab_pin.sym} 1220 270 0 1 {name=l75 lab=bandp[4]}
C {lab_pin.sym} 1220 240 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MCP5 L=0.68 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l77 lab=bandp[5]}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=out}
C {lab_pin.sym} 1220 430 0 1 {name=l79 lab=bandp[5]}
C {lab_pin.sym} 1220 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MCFN L=0.5 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 780 560 0 0 {name=l82 lab=out}
C {lab_pin.sym} 820 590 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 560 0 1 {name=l84 lab=vss}
T {fixed load, sets the band-0 frequency} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=MCFP L=0.5 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 560 0 0 {name=l86 lab=out}
C {lab_pin.sym} 1220 590 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 560 0 1 {name=l88 lab=vdd}
T {wire loads} 1600 -600 0 0 0.4 0.4 {}
C {capa.sym} 1600 -400 0 0 {name=CW1 m=1 value=6f}
C {lab_pin.sym} 1600 -430 0 0 {name=l89 lab=out}
C {lab_pin.sym} 1600 -370 0 0 {name=l90 lab=vss}
C {capa.sym} 1700 -400 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1700 -430 0 0 {name=l91 lab=vp}
C {lab_pin.sym} 1700 -370 0 0 {name=l92 lab=vss}
C {capa.sym} 1800 -400 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1800 -430 0 0 {name=l93 lab=ve}
C {lab_pin.sym} 1800 -370 0 0 {name=l94 lab=vss}
C {capa.sym} 1900 -400 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1900 -430 0 0 {name=l95 lab=vn}
C {lab_pin.sym} 1900 -370 0 0 {name=l96 lab=vss}
C {capa.sym} 2000 -400 0 0 {name=CW5 m=1 value=2.5f}
C {lab_pin.sym} 2000 -430 0 0 {name=l97 lab=r}
C {lab_pin.sym} 2000 -370 0 0 {name=l98 lab=vss}
