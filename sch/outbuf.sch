v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -820 0 0 {name=p3 lab=in}
C {ipin.sym} 40 -780 0 0 {name=p4 lab=en}
C {opin.sym} 40 -740 0 0 {name=p5 lab=out}
T {input taps and latch clocks} 200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -800 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -770 0 0 {name=l3 lab=in_b}
C {lab_pin.sym} 220 -800 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} 180 -700 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -670 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -700 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=M3 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l10 lab=in_b}
C {lab_pin.sym} 420 -770 0 0 {name=l11 lab=in_late}
C {lab_pin.sym} 420 -800 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l13 lab=in_late}
C {lab_pin.sym} 380 -700 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 420 -670 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M5 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l18 lab=in_late}
C {lab_pin.sym} 620 -770 0 0 {name=l19 lab=in_late_b}
C {lab_pin.sym} 620 -800 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l21 lab=in_late_b}
C {lab_pin.sym} 580 -700 0 0 {name=l22 lab=in_late}
C {lab_pin.sym} 620 -670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -700 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 -800 0 0 {name=l26 lab=in_b}
C {lab_pin.sym} 820 -770 0 0 {name=l27 lab=master_mid}
C {lab_pin.sym} 820 -800 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -720 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -750 0 0 {name=l29 lab=master_mid}
C {lab_pin.sym} 780 -720 0 0 {name=l30 lab=in_late_b}
C {lab_pin.sym} 820 -690 0 0 {name=l31 lab=master_clock}
C {lab_pin.sym} 820 -720 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -620 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -650 0 0 {name=l33 lab=master_clock}
C {lab_pin.sym} 780 -620 0 0 {name=l34 lab=in_b}
C {lab_pin.sym} 820 -590 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 -620 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 -620 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -650 0 0 {name=l37 lab=master_clock}
C {lab_pin.sym} 900 -620 0 0 {name=l38 lab=in_late_b}
C {lab_pin.sym} 940 -590 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 940 -620 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=l42 lab=master_clock}
C {lab_pin.sym} 1120 -770 0 0 {name=l43 lab=master_open_b}
C {lab_pin.sym} 1120 -800 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l45 lab=master_open_b}
C {lab_pin.sym} 1080 -700 0 0 {name=l46 lab=master_clock}
C {lab_pin.sym} 1120 -670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M13 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 -800 0 0 {name=l50 lab=master_open_b}
C {lab_pin.sym} 1320 -770 0 0 {name=l51 lab=master_open}
C {lab_pin.sym} 1320 -800 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l53 lab=master_open}
C {lab_pin.sym} 1280 -700 0 0 {name=l54 lab=master_open_b}
C {lab_pin.sym} 1320 -670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -700 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 -500 0 0 {name=l58 lab=in_b}
C {lab_pin.sym} 820 -470 0 0 {name=l59 lab=slave_clock}
C {lab_pin.sym} 820 -500 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 -500 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=l62 lab=in_late_b}
C {lab_pin.sym} 940 -470 0 0 {name=l63 lab=slave_clock}
C {lab_pin.sym} 940 -500 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l65 lab=slave_clock}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=in_b}
C {lab_pin.sym} 820 -370 0 0 {name=l67 lab=slave_mid}
C {lab_pin.sym} 820 -400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -320 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 0 {name=l69 lab=slave_mid}
C {lab_pin.sym} 780 -320 0 0 {name=l70 lab=in_late_b}
C {lab_pin.sym} 820 -290 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 -320 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=l74 lab=slave_clock}
C {lab_pin.sym} 1120 -470 0 0 {name=l75 lab=slave_open}
C {lab_pin.sym} 1120 -500 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l77 lab=slave_open}
C {lab_pin.sym} 1080 -400 0 0 {name=l78 lab=slave_clock}
C {lab_pin.sym} 1120 -370 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1120 -400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M21 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 -500 0 0 {name=l82 lab=slave_open}
C {lab_pin.sym} 1320 -470 0 0 {name=l83 lab=slave_open_b}
C {lab_pin.sym} 1320 -500 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l85 lab=slave_open_b}
C {lab_pin.sym} 1280 -400 0 0 {name=l86 lab=slave_open}
C {lab_pin.sym} 1320 -370 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 -400 0 0 {name=l88 lab=vss}
T {enable synchroniser and latch} 200 -300 0 0 0.4 0.4 {}
T {en is asynchronous to in, so two flip-flops on the falling edge of in give a metastable sample one and a half periods to settle} 200 -260 0 0 0.25 0.25 {}
T {master latches open while in and in_late are both high and slave latches while both are low, which keeps the two phases apart} 200 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l89 lab=en}
C {lab_pin.sym} 180 -100 0 0 {name=l90 lab=master_open}
C {lab_pin.sym} 220 -70 0 0 {name=l91 lab=sync_a}
C {lab_pin.sym} 220 -100 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -100 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l93 lab=sync_a}
C {lab_pin.sym} 300 -100 0 0 {name=l94 lab=master_open_b}
C {lab_pin.sym} 340 -70 0 0 {name=l95 lab=en}
C {lab_pin.sym} 340 -100 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=l98 lab=sync_a}
C {lab_pin.sym} 520 -120 0 0 {name=l99 lab=sync_a_b}
C {lab_pin.sym} 520 -150 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M26 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l101 lab=sync_a_b}
C {lab_pin.sym} 480 -50 0 0 {name=l102 lab=sync_a}
C {lab_pin.sym} 520 -20 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 -50 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l106 lab=sync_a_b}
C {lab_pin.sym} 720 -120 0 0 {name=l107 lab=sync_a_back}
C {lab_pin.sym} 720 -150 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 0 {name=l109 lab=sync_a_back}
C {lab_pin.sym} 680 -50 0 0 {name=l110 lab=sync_a_b}
C {lab_pin.sym} 720 -20 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 720 -50 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l113 lab=sync_a_back}
C {lab_pin.sym} 880 -100 0 0 {name=l114 lab=master_open_b}
C {lab_pin.sym} 920 -70 0 0 {name=l115 lab=sync_a}
C {lab_pin.sym} 920 -100 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l117 lab=sync_a}
C {lab_pin.sym} 1000 -100 0 0 {name=l118 lab=master_open}
C {lab_pin.sym} 1040 -70 0 0 {name=l119 lab=sync_a_back}
C {lab_pin.sym} 1040 -100 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l122 lab=sync_a}
C {lab_pin.sym} 1120 -120 0 0 {name=l123 lab=sync_a_out}
C {lab_pin.sym} 1120 -150 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l125 lab=sync_a_out}
C {lab_pin.sym} 1080 -50 0 0 {name=l126 lab=sync_a}
C {lab_pin.sym} 1120 -20 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1120 -50 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l129 lab=sync_a_out}
C {lab_pin.sym} 1380 -100 0 0 {name=l130 lab=slave_open}
C {lab_pin.sym} 1420 -70 0 0 {name=l131 lab=sync_b}
C {lab_pin.sym} 1420 -100 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -100 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -130 0 0 {name=l133 lab=sync_b}
C {lab_pin.sym} 1500 -100 0 0 {name=l134 lab=slave_open_b}
C {lab_pin.sym} 1540 -70 0 0 {name=l135 lab=sync_a_out}
C {lab_pin.sym} 1540 -100 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1680 -150 0 0 {name=l138 lab=sync_b}
C {lab_pin.sym} 1720 -120 0 0 {name=l139 lab=sync_b_b}
C {lab_pin.sym} 1720 -150 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=M36 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 0 {name=l141 lab=sync_b_b}
C {lab_pin.sym} 1680 -50 0 0 {name=l142 lab=sync_b}
C {lab_pin.sym} 1720 -20 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1720 -50 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1880 -150 0 0 {name=l146 lab=sync_b_b}
C {lab_pin.sym} 1920 -120 0 0 {name=l147 lab=sync_b_back}
C {lab_pin.sym} 1920 -150 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -80 0 0 {name=l149 lab=sync_b_back}
C {lab_pin.sym} 1880 -50 0 0 {name=l150 lab=sync_b_b}
C {lab_pin.sym} 1920 -20 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1920 -50 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l153 lab=sync_b_back}
C {lab_pin.sym} 2080 -100 0 0 {name=l154 lab=slave_open_b}
C {lab_pin.sym} 2120 -70 0 0 {name=l155 lab=sync_b}
C {lab_pin.sym} 2120 -100 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -100 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -130 0 0 {name=l157 lab=sync_b}
C {lab_pin.sym} 2200 -100 0 0 {name=l158 lab=slave_open}
C {lab_pin.sym} 2240 -70 0 0 {name=l159 lab=sync_b_back}
C {lab_pin.sym} 2240 -100 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2280 -150 0 0 {name=l162 lab=sync_b}
C {lab_pin.sym} 2320 -120 0 0 {name=l163 lab=sync_b_out}
C {lab_pin.sym} 2320 -150 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -50 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 0 {name=l165 lab=sync_b_out}
C {lab_pin.sym} 2280 -50 0 0 {name=l166 lab=sync_b}
C {lab_pin.sym} 2320 -20 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2320 -50 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=M43 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l169 lab=sync_b_out}
C {lab_pin.sym} 2580 -100 0 0 {name=l170 lab=master_open}
C {lab_pin.sym} 2620 -70 0 0 {name=l171 lab=en_sample}
C {lab_pin.sym} 2620 -100 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -100 0 0 {name=M44 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l173 lab=en_sample}
C {lab_pin.sym} 2700 -100 0 0 {name=l174 lab=master_open_b}
C {lab_pin.sym} 2740 -70 0 0 {name=l175 lab=sync_b_out}
C {lab_pin.sym} 2740 -100 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -150 0 0 {name=M45 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -180 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2880 -150 0 0 {name=l178 lab=en_sample}
C {lab_pin.sym} 2920 -120 0 0 {name=l179 lab=en_sample_b}
C {lab_pin.sym} 2920 -150 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -50 0 0 {name=M46 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -80 0 0 {name=l181 lab=en_sample_b}
C {lab_pin.sym} 2880 -50 0 0 {name=l182 lab=en_sample}
C {lab_pin.sym} 2920 -20 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2920 -50 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 3080 -150 0 0 {name=l186 lab=en_sample_b}
C {lab_pin.sym} 3120 -120 0 0 {name=l187 lab=en_sample_back}
C {lab_pin.sym} 3120 -150 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -50 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -80 0 0 {name=l189 lab=en_sample_back}
C {lab_pin.sym} 3080 -50 0 0 {name=l190 lab=en_sample_b}
C {lab_pin.sym} 3120 -20 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3120 -50 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -100 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 0 {name=l193 lab=en_sample_back}
C {lab_pin.sym} 3280 -100 0 0 {name=l194 lab=master_open_b}
C {lab_pin.sym} 3320 -70 0 0 {name=l195 lab=en_sample}
C {lab_pin.sym} 3320 -100 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -100 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -130 0 0 {name=l197 lab=en_sample}
C {lab_pin.sym} 3400 -100 0 0 {name=l198 lab=master_open}
C {lab_pin.sym} 3440 -70 0 0 {name=l199 lab=en_sample_back}
C {lab_pin.sym} 3440 -100 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -150 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -180 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 3480 -150 0 0 {name=l202 lab=en_sample}
C {lab_pin.sym} 3520 -120 0 0 {name=l203 lab=en_sample_out}
C {lab_pin.sym} 3520 -150 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -50 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -80 0 0 {name=l205 lab=en_sample_out}
C {lab_pin.sym} 3480 -50 0 0 {name=l206 lab=en_sample}
C {lab_pin.sym} 3520 -20 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3520 -50 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=M53 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -130 0 0 {name=l209 lab=en_sample_out}
C {lab_pin.sym} 3780 -100 0 0 {name=l210 lab=slave_open}
C {lab_pin.sym} 3820 -70 0 0 {name=l211 lab=en_hold}
C {lab_pin.sym} 3820 -100 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -100 0 0 {name=M54 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 -130 0 0 {name=l213 lab=en_hold}
C {lab_pin.sym} 3900 -100 0 0 {name=l214 lab=slave_open_b}
C {lab_pin.sym} 3940 -70 0 0 {name=l215 lab=en_sample_out}
C {lab_pin.sym} 3940 -100 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -150 0 0 {name=M55 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -180 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 4080 -150 0 0 {name=l218 lab=en_hold}
C {lab_pin.sym} 4120 -120 0 0 {name=l219 lab=en_hold_b}
C {lab_pin.sym} 4120 -150 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -50 0 0 {name=M56 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -80 0 0 {name=l221 lab=en_hold_b}
C {lab_pin.sym} 4080 -50 0 0 {name=l222 lab=en_hold}
C {lab_pin.sym} 4120 -20 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 4120 -50 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -150 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -180 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 4280 -150 0 0 {name=l226 lab=en_hold_b}
C {lab_pin.sym} 4320 -120 0 0 {name=l227 lab=en_hold_back}
C {lab_pin.sym} 4320 -150 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -50 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -80 0 0 {name=l229 lab=en_hold_back}
C {lab_pin.sym} 4280 -50 0 0 {name=l230 lab=en_hold_b}
C {lab_pin.sym} 4320 -20 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 4320 -50 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -100 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -130 0 0 {name=l233 lab=en_hold_back}
C {lab_pin.sym} 4480 -100 0 0 {name=l234 lab=slave_open_b}
C {lab_pin.sym} 4520 -70 0 0 {name=l235 lab=en_hold}
C {lab_pin.sym} 4520 -100 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4620 -100 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 -130 0 0 {name=l237 lab=en_hold}
C {lab_pin.sym} 4600 -100 0 0 {name=l238 lab=slave_open}
C {lab_pin.sym} 4640 -70 0 0 {name=l239 lab=en_hold_back}
C {lab_pin.sym} 4640 -100 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -150 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -180 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 4680 -150 0 0 {name=l242 lab=en_hold}
C {lab_pin.sym} 4720 -120 0 0 {name=l243 lab=en_hold_out}
C {lab_pin.sym} 4720 -150 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -50 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -80 0 0 {name=l245 lab=en_hold_out}
C {lab_pin.sym} 4680 -50 0 0 {name=l246 lab=en_hold}
C {lab_pin.sym} 4720 -20 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 4720 -50 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -150 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -180 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 4980 -150 0 0 {name=l250 lab=en_hold_out}
C {lab_pin.sym} 5020 -120 0 0 {name=l251 lab=en_gate_b}
C {lab_pin.sym} 5020 -150 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -50 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -80 0 0 {name=l253 lab=en_gate_b}
C {lab_pin.sym} 4980 -50 0 0 {name=l254 lab=en_hold_out}
C {lab_pin.sym} 5020 -20 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 5020 -50 0 0 {name=l256 lab=vss}
T {gate and driver} 1400 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=M65 L=0.15 W=5.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1380 -800 0 0 {name=l258 lab=en_gate_b}
C {lab_pin.sym} 1420 -770 0 0 {name=l259 lab=gated_mid}
C {lab_pin.sym} 1420 -800 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -720 0 0 {name=M66 L=0.15 W=5.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -750 0 0 {name=l261 lab=gated_mid}
C {lab_pin.sym} 1380 -720 0 0 {name=l262 lab=in_late_b}
C {lab_pin.sym} 1420 -690 0 0 {name=l263 lab=gated}
C {lab_pin.sym} 1420 -720 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -620 0 0 {name=M67 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -650 0 0 {name=l265 lab=gated}
C {lab_pin.sym} 1380 -620 0 0 {name=l266 lab=en_gate_b}
C {lab_pin.sym} 1420 -590 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1420 -620 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -620 0 0 {name=M68 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -650 0 0 {name=l269 lab=gated}
C {lab_pin.sym} 1500 -620 0 0 {name=l270 lab=in_late_b}
C {lab_pin.sym} 1540 -590 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1540 -620 0 0 {name=l272 lab=vss}
T {wide series pfets balance the rise, this sets the duty} 1460 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=M69 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1680 -800 0 0 {name=l274 lab=gated}
C {lab_pin.sym} 1720 -770 0 0 {name=l275 lab=drive}
C {lab_pin.sym} 1720 -800 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -700 0 0 {name=M70 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 0 {name=l277 lab=drive}
C {lab_pin.sym} 1680 -700 0 0 {name=l278 lab=gated}
C {lab_pin.sym} 1720 -670 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1720 -700 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -800 0 0 {name=M71 L=0.15 W=19 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1880 -800 0 0 {name=l282 lab=drive}
C {lab_pin.sym} 1920 -770 0 0 {name=l283 lab=out}
C {lab_pin.sym} 1920 -800 0 0 {name=l284 lab=vdd}
T {drives the 200 fF clock tree} 1960 -790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=M72 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 0 {name=l285 lab=out}
C {lab_pin.sym} 1880 -700 0 0 {name=l286 lab=drive}
C {lab_pin.sym} 1920 -670 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1920 -700 0 0 {name=l288 lab=vss}
C {capa.sym} 200 200 0 0 {name=CW1 m=1 value=4f}
C {lab_pin.sym} 200 170 0 0 {name=l289 lab=in}
C {lab_pin.sym} 200 230 0 0 {name=l290 lab=vss}
T {wire load} 220 230 0 0 0.2 0.2 {}
C {capa.sym} 320 200 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 320 170 0 0 {name=l291 lab=in_b}
C {lab_pin.sym} 320 230 0 0 {name=l292 lab=vss}
T {wire load} 340 230 0 0 0.2 0.2 {}
C {capa.sym} 440 200 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 440 170 0 0 {name=l293 lab=in_late}
C {lab_pin.sym} 440 230 0 0 {name=l294 lab=vss}
T {wire load} 460 230 0 0 0.2 0.2 {}
C {capa.sym} 560 200 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 560 170 0 0 {name=l295 lab=in_late_b}
C {lab_pin.sym} 560 230 0 0 {name=l296 lab=vss}
T {wire load} 580 230 0 0 0.2 0.2 {}
C {capa.sym} 680 200 0 0 {name=CW5 m=1 value=2.5f}
C {lab_pin.sym} 680 170 0 0 {name=l297 lab=master_clock}
C {lab_pin.sym} 680 230 0 0 {name=l298 lab=vss}
T {wire load} 700 230 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 800 170 0 0 {name=l299 lab=master_open}
C {lab_pin.sym} 800 230 0 0 {name=l300 lab=vss}
T {wire load} 820 230 0 0 0.2 0.2 {}
C {capa.sym} 920 200 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 920 170 0 0 {name=l301 lab=master_open_b}
C {lab_pin.sym} 920 230 0 0 {name=l302 lab=vss}
T {wire load} 940 230 0 0 0.2 0.2 {}
C {capa.sym} 1040 200 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1040 170 0 0 {name=l303 lab=master_mid}
C {lab_pin.sym} 1040 230 0 0 {name=l304 lab=vss}
T {wire load} 1060 230 0 0 0.2 0.2 {}
C {capa.sym} 1160 200 0 0 {name=CW9 m=1 value=2.5f}
C {lab_pin.sym} 1160 170 0 0 {name=l305 lab=slave_clock}
C {lab_pin.sym} 1160 230 0 0 {name=l306 lab=vss}
T {wire load} 1180 230 0 0 0.2 0.2 {}
C {capa.sym} 1280 200 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1280 170 0 0 {name=l307 lab=slave_open}
C {lab_pin.sym} 1280 230 0 0 {name=l308 lab=vss}
T {wire load} 1300 230 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 1400 170 0 0 {name=l309 lab=slave_open_b}
C {lab_pin.sym} 1400 230 0 0 {name=l310 lab=vss}
T {wire load} 1420 230 0 0 0.2 0.2 {}
C {capa.sym} 1520 200 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 1520 170 0 0 {name=l311 lab=slave_mid}
C {lab_pin.sym} 1520 230 0 0 {name=l312 lab=vss}
T {wire load} 1540 230 0 0 0.2 0.2 {}
C {capa.sym} 1640 200 0 0 {name=CW13 m=1 value=4f}
C {lab_pin.sym} 1640 170 0 0 {name=l313 lab=en}
C {lab_pin.sym} 1640 230 0 0 {name=l314 lab=vss}
T {wire load} 1660 230 0 0 0.2 0.2 {}
C {capa.sym} 1760 200 0 0 {name=CW14 m=1 value=2.5f}
C {lab_pin.sym} 1760 170 0 0 {name=l315 lab=sync_a}
C {lab_pin.sym} 1760 230 0 0 {name=l316 lab=vss}
T {wire load} 1780 230 0 0 0.2 0.2 {}
C {capa.sym} 1880 200 0 0 {name=CW15 m=1 value=2.5f}
C {lab_pin.sym} 1880 170 0 0 {name=l317 lab=sync_a_b}
C {lab_pin.sym} 1880 230 0 0 {name=l318 lab=vss}
T {wire load} 1900 230 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 2000 170 0 0 {name=l319 lab=sync_a_back}
C {lab_pin.sym} 2000 230 0 0 {name=l320 lab=vss}
T {wire load} 2020 230 0 0 0.2 0.2 {}
C {capa.sym} 2120 200 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 2120 170 0 0 {name=l321 lab=sync_a_out}
C {lab_pin.sym} 2120 230 0 0 {name=l322 lab=vss}
T {wire load} 2140 230 0 0 0.2 0.2 {}
C {capa.sym} 2240 200 0 0 {name=CW18 m=1 value=2.5f}
C {lab_pin.sym} 2240 170 0 0 {name=l323 lab=sync_b}
C {lab_pin.sym} 2240 230 0 0 {name=l324 lab=vss}
T {wire load} 2260 230 0 0 0.2 0.2 {}
C {capa.sym} 2360 200 0 0 {name=CW19 m=1 value=2.5f}
C {lab_pin.sym} 2360 170 0 0 {name=l325 lab=sync_b_b}
C {lab_pin.sym} 2360 230 0 0 {name=l326 lab=vss}
T {wire load} 2380 230 0 0 0.2 0.2 {}
C {capa.sym} 2480 200 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 2480 170 0 0 {name=l327 lab=sync_b_back}
C {lab_pin.sym} 2480 230 0 0 {name=l328 lab=vss}
T {wire load} 2500 230 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=CW21 m=1 value=3f}
C {lab_pin.sym} 200 370 0 0 {name=l329 lab=sync_b_out}
C {lab_pin.sym} 200 430 0 0 {name=l330 lab=vss}
T {wire load} 220 430 0 0 0.2 0.2 {}
C {capa.sym} 320 400 0 0 {name=CW22 m=1 value=2.5f}
C {lab_pin.sym} 320 370 0 0 {name=l331 lab=en_sample}
C {lab_pin.sym} 320 430 0 0 {name=l332 lab=vss}
T {wire load} 340 430 0 0 0.2 0.2 {}
C {capa.sym} 440 400 0 0 {name=CW23 m=1 value=2.5f}
C {lab_pin.sym} 440 370 0 0 {name=l333 lab=en_sample_b}
C {lab_pin.sym} 440 430 0 0 {name=l334 lab=vss}
T {wire load} 460 430 0 0 0.2 0.2 {}
C {capa.sym} 560 400 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 560 370 0 0 {name=l335 lab=en_sample_back}
C {lab_pin.sym} 560 430 0 0 {name=l336 lab=vss}
T {wire load} 580 430 0 0 0.2 0.2 {}
C {capa.sym} 680 400 0 0 {name=CW25 m=1 value=3f}
C {lab_pin.sym} 680 370 0 0 {name=l337 lab=en_sample_out}
C {lab_pin.sym} 680 430 0 0 {name=l338 lab=vss}
T {wire load} 700 430 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=CW26 m=1 value=2.5f}
C {lab_pin.sym} 800 370 0 0 {name=l339 lab=en_hold}
C {lab_pin.sym} 800 430 0 0 {name=l340 lab=vss}
T {wire load} 820 430 0 0 0.2 0.2 {}
C {capa.sym} 920 400 0 0 {name=CW27 m=1 value=2.5f}
C {lab_pin.sym} 920 370 0 0 {name=l341 lab=en_hold_b}
C {lab_pin.sym} 920 430 0 0 {name=l342 lab=vss}
T {wire load} 940 430 0 0 0.2 0.2 {}
C {capa.sym} 1040 400 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 1040 370 0 0 {name=l343 lab=en_hold_back}
C {lab_pin.sym} 1040 430 0 0 {name=l344 lab=vss}
T {wire load} 1060 430 0 0 0.2 0.2 {}
C {capa.sym} 1160 400 0 0 {name=CW29 m=1 value=3f}
C {lab_pin.sym} 1160 370 0 0 {name=l345 lab=en_hold_out}
C {lab_pin.sym} 1160 430 0 0 {name=l346 lab=vss}
T {wire load} 1180 430 0 0 0.2 0.2 {}
C {capa.sym} 1280 400 0 0 {name=CW30 m=1 value=3f}
C {lab_pin.sym} 1280 370 0 0 {name=l347 lab=en_gate_b}
C {lab_pin.sym} 1280 430 0 0 {name=l348 lab=vss}
T {wire load} 1300 430 0 0 0.2 0.2 {}
C {capa.sym} 1400 400 0 0 {name=CW31 m=1 value=3f}
C {lab_pin.sym} 1400 370 0 0 {name=l349 lab=gated}
C {lab_pin.sym} 1400 430 0 0 {name=l350 lab=vss}
T {wire load} 1420 430 0 0 0.2 0.2 {}
C {capa.sym} 1520 400 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 1520 370 0 0 {name=l351 lab=gated_mid}
C {lab_pin.sym} 1520 430 0 0 {name=l352 lab=vss}
T {wire load} 1540 430 0 0 0.2 0.2 {}
C {capa.sym} 1640 400 0 0 {name=CW33 m=1 value=4f}
C {lab_pin.sym} 1640 370 0 0 {name=l353 lab=drive}
C {lab_pin.sym} 1640 430 0 0 {name=l354 lab=vss}
T {wire load} 1660 430 0 0 0.2 0.2 {}
C {capa.sym} 1760 400 0 0 {name=CW34 m=1 value=4f}
C {lab_pin.sym} 1760 370 0 0 {name=l355 lab=out}
C {lab_pin.sym} 1760 430 0 0 {name=l356 lab=vss}
T {wire load} 1780 430 0 0 0.2 0.2 {}
