v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two upper fine bits to three thermometer lines, two gates in every path} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=high}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=low}
C {opin.sym} -400 -300 0 0 {name=p3 lab=t[2:0]}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
T {t0 = high or low} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPO1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=high}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=stack_or}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPO2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=stack_or}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=low}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=nor}
C {lab_pin.sym} 20 -240 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=nor}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=high}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l13 lab=nor}
C {lab_pin.sym} 180 -80 0 0 {name=l14 lab=low}
C {lab_pin.sym} 220 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -80 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPO3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=nor}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=t[0]}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vdd}
T {drives eight dac cells} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNO3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=t[0]}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=nor}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=vss}
T {t1 = high} 500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPH1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l26 lab=high}
C {lab_pin.sym} 520 -370 0 1 {name=l27 lab=high_b}
C {lab_pin.sym} 520 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l29 lab=high_b}
C {lab_pin.sym} 480 -240 0 0 {name=l30 lab=high}
C {lab_pin.sym} 520 -210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -240 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=MPH2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l34 lab=high_b}
C {lab_pin.sym} 520 110 0 1 {name=l35 lab=t[1]}
C {lab_pin.sym} 520 80 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MNH2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l37 lab=t[1]}
C {lab_pin.sym} 480 240 0 0 {name=l38 lab=high_b}
C {lab_pin.sym} 520 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 240 0 1 {name=l40 lab=vss}
T {t2 = high and low} 900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l42 lab=high}
C {lab_pin.sym} 920 -370 0 1 {name=l43 lab=nand}
C {lab_pin.sym} 920 -400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l46 lab=low}
C {lab_pin.sym} 1120 -370 0 1 {name=l47 lab=nand}
C {lab_pin.sym} 1120 -400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l49 lab=nand}
C {lab_pin.sym} 880 -240 0 0 {name=l50 lab=high}
C {lab_pin.sym} 920 -210 0 1 {name=l51 lab=stack_and}
C {lab_pin.sym} 920 -240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l53 lab=stack_and}
C {lab_pin.sym} 880 -80 0 0 {name=l54 lab=low}
C {lab_pin.sym} 920 -50 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 -80 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MPA3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 880 80 0 0 {name=l58 lab=nand}
C {lab_pin.sym} 920 110 0 1 {name=l59 lab=t[2]}
C {lab_pin.sym} 920 80 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MNA3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l61 lab=t[2]}
C {lab_pin.sym} 880 240 0 0 {name=l62 lab=nand}
C {lab_pin.sym} 920 270 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l64 lab=vss}
T {wire loads} 1400 -520 0 0 0.4 0.4 {}
C {capa.sym} 1400 -400 0 0 {name=CW[2:0] m=1 value=4f}
C {lab_pin.sym} 1400 -430 0 0 {name=l65 lab=t[2:0]}
C {lab_pin.sym} 1400 -370 0 0 {name=l66 lab=vss}
C {capa.sym} 1500 -400 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1500 -430 0 0 {name=l67 lab=nor}
C {lab_pin.sym} 1500 -370 0 0 {name=l68 lab=vss}
C {capa.sym} 1600 -400 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1600 -430 0 0 {name=l69 lab=high_b}
C {lab_pin.sym} 1600 -370 0 0 {name=l70 lab=vss}
C {capa.sym} 1700 -400 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 1700 -430 0 0 {name=l71 lab=nand}
C {lab_pin.sym} 1700 -370 0 0 {name=l72 lab=vss}
