* tdc: windows in fixed, signed and Vernier modes after a reset from a corrupted ring pattern

.options method=trap

vsupply vdd 0 {vdd}

.subckt tdc_drive a y vdd
rsource a m 1k
xp1 b m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xn1 b m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xn2 y b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
.ends

.include spice/tdc.spice

* sources and the .tran line, written by python3 -m measure.tdc stimulus
.include benches/tdc_stimulus.sp

xdref ref_s ref vdd tdc_drive
xdckv ckv_s ckv vdd tdc_drive
xdlate ckv_late_s ckv_late vdd tdc_drive
xdrst rst_s rst vdd tdc_drive
xdfixed fixed_s fixed vdd tdc_drive
xdvmode vmode_s vmode vdd tdc_drive
xdrealign realign_s realign vdd tdc_drive
xdtrim2 trim2_s trim2 vdd tdc_drive
xdtrim1 trim1_s trim1 vdd tdc_drive
xdtrim0 trim0_s trim0 vdd tdc_drive

xdut vdd 0 ref ckv ckv_late rst vmode fixed realign trim2 trim1 trim0 sign
+ lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 tdc

* logic inputs with their wires
clap4 lap4 0 5f
clap3 lap3 0 5f
clap2 lap2 0 5f
clap1 lap1 0 5f
clap0 lap0 0 5f
cph8 ph8 0 5f
cph7 ph7 0 5f
cph6 ph6 0 5f
cph5 ph5 0 5f
cph4 ph4 0 5f
cph3 ph3 0 5f
cph2 ph2 0 5f
cph1 ph1 0 5f
cph0 ph0 0 5f
csign sign 0 5f

* both rings start with three transitions each, as after a long standby
.ic v(xdut.n0)=0 v(xdut.n1)=0 v(xdut.n2)=1.8 v(xdut.n3)=1.8 v(xdut.n4)=0 v(xdut.n5)=1.8
+ v(xdut.n6)=1.8 v(xdut.n7)=0 v(xdut.n8)=1.8
+ v(xdut.f0)=1.8 v(xdut.f1)=1.8 v(xdut.f2)=0 v(xdut.f3)=0 v(xdut.f4)=1.8 v(xdut.f5)=0
+ v(xdut.f6)=1.8 v(xdut.f7)=1.8 v(xdut.f8)=0

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tdc_edges.txt v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(xdut.n8) v(xdut.f0) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.f8) v(xdut.killb0) v(xdut.killb1) v(xdut.killb2) v(xdut.killb3) v(xdut.killb4) v(xdut.killb5) v(xdut.killb6) v(xdut.killb7) v(xdut.killb8)
linearize v(lap4) v(lap3) v(lap2) v(lap1) v(lap0) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(sign)
wrdata tdc_reads.txt v(lap4) v(lap3) v(lap2) v(lap1) v(lap0) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(sign)
.endc

.end
