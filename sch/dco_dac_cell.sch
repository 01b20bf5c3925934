v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-steering cell of the fine dac} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=bit}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=bias}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=pstarve}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=dummy}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=pstarve}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=drain}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MSD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=dummy}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=off}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=drain}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vss}
T {the current goes to pstarve or to the dummy node, never nowhere} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MCS L=3 W=1.26 nf=1 mult=units model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=drain}
C {lab_pin.sym} -20 -240 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=vss}
T {units of the segment or lsb gate; same shape as the mirror diode, nine times the area of 0.42/1 for flicker noise} 60 -260 0 0 0.2 0.2 {}
T {switches stay at one unit whatever the weight, so little channel charge moves at a carry} 360 -390 0 0 0.2 0.2 {}
T {switch drive} -400 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=bit}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=bitb}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=bitb}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=bit}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {cross-coupled nands: a switch turns off only once the other is on} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 40 0 0 {name=l22 lab=bitb}
C {lab_pin.sym} 320 70 0 1 {name=l23 lab=on}
C {lab_pin.sym} 320 40 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l26 lab=off}
C {lab_pin.sym} 520 70 0 1 {name=l27 lab=on}
C {lab_pin.sym} 520 40 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=on}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=bitb}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=stack_on}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l33 lab=stack_on}
C {lab_pin.sym} 280 360 0 0 {name=l34 lab=off}
C {lab_pin.sym} 320 390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 780 40 0 0 {name=l38 lab=bit}
C {lab_pin.sym} 820 70 0 1 {name=l39 lab=off}
C {lab_pin.sym} 820 40 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 40 0 0 {name=l42 lab=on}
C {lab_pin.sym} 1020 70 0 1 {name=l43 lab=off}
C {lab_pin.sym} 1020 40 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l45 lab=off}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=bit}
C {lab_pin.sym} 820 230 0 1 {name=l47 lab=stack_off}
C {lab_pin.sym} 820 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l49 lab=stack_off}
C {lab_pin.sym} 780 360 0 0 {name=l50 lab=on}
C {lab_pin.sym} 820 390 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=l52 lab=vss}
T {wire loads} 1300 -520 0 0 0.4 0.4 {}
C {capa.sym} 1300 -400 0 0 {name=CW1 m=1 value=2.5f}
C {lab_pin.sym} 1300 -430 0 0 {name=l53 lab=drain}
C {lab_pin.sym} 1300 -370 0 0 {name=l54 lab=vss}
C {capa.sym} 1400 -400 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 1400 -430 0 0 {name=l55 lab=on}
C {lab_pin.sym} 1400 -370 0 0 {name=l56 lab=vss}
C {capa.sym} 1500 -400 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1500 -430 0 0 {name=l57 lab=off}
C {lab_pin.sym} 1500 -370 0 0 {name=l58 lab=vss}
C {capa.sym} 1600 -400 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1600 -430 0 0 {name=l59 lab=bitb}
C {lab_pin.sym} 1600 -370 0 0 {name=l60 lab=vss}
