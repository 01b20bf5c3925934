* tdc Vernier windows: the sweep across the window and beyond it, or the modulator's order at N.f 20.1

.options method=trap klu
* the stimulus paces each window at 5 ps; the clears, reads and realignment between them take this
.param max_step=100p
vsupply vdd 0 {vdd}
.include $ROOT/benches/bench_cells.spice
.include $ROOT/spice/tdc.spice
.include $ROOT/benches/tdc_windows.sp
.include tdc_stimulus.sp

* ring nodes, kills and the run gates inside the rings
.save v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(xdut.n8)
.save v(xdut.f0) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.f8)
.save v(xdut.killb0) v(xdut.killb1) v(xdut.killb2) v(xdut.killb3) v(xdut.killb4) v(xdut.killb5) v(xdut.killb6) v(xdut.killb7) v(xdut.killb8)
.save v(xdut.xcore.sr0) v(xdut.xcore.sr1) v(xdut.xcore.sr2) v(xdut.xcore.sr3) v(xdut.xcore.sr4) v(xdut.xcore.sr5) v(xdut.xcore.sr6) v(xdut.xcore.sr7) v(xdut.xcore.sr8)
.save v(xdut.xcore.srb0) v(xdut.xcore.srb1) v(xdut.xcore.srb2) v(xdut.xcore.srb3) v(xdut.xcore.srb4) v(xdut.xcore.srb5) v(xdut.xcore.srb6) v(xdut.xcore.srb7) v(xdut.xcore.srb8)
.save v(xdut.xcore.fr0) v(xdut.xcore.fr1) v(xdut.xcore.fr2) v(xdut.xcore.fr3) v(xdut.xcore.fr4) v(xdut.xcore.fr5) v(xdut.xcore.fr6) v(xdut.xcore.fr7) v(xdut.xcore.fr8)
.save v(xdut.xcore.frb0) v(xdut.xcore.frb1) v(xdut.xcore.frb2) v(xdut.xcore.frb3) v(xdut.xcore.frb4) v(xdut.xcore.frb5) v(xdut.xcore.frb6) v(xdut.xcore.frb7) v(xdut.xcore.frb8)
.save v(lap4) v(lap3) v(lap2) v(lap1) v(lap0) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(sign)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tdc_edges.txt all
linearize v(lap4) v(lap3) v(lap2) v(lap1) v(lap0) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(sign)
wrdata tdc_reads.txt v(lap4) v(lap3) v(lap2) v(lap1) v(lap0) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(sign)
.endc

.end
