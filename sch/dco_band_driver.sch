v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band bit to the capacitor terminals of both kinds} -400 -360 0 0 0.4 0.4 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=band}
C {opin.sym} -400 -180 0 0 {name=p2 lab=bandn}
C {opin.sym} -400 -140 0 0 {name=p3 lab=bandp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=band}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=bandn}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
T {unit for one capacitor pair a stage, scaled with m} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=bandn}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=band}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=bandn}
C {lab_pin.sym} 320 -210 0 1 {name=l11 lab=bandp}
C {lab_pin.sym} 320 -240 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MNP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l13 lab=bandp}
C {lab_pin.sym} 280 -80 0 0 {name=l14 lab=bandn}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l16 lab=vss}
