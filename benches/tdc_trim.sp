* tdc rings running free through the eight trim codes in one ramp

.options method=trap klu
* steps by code agree within 0.03 ps at maximum steps of 10 and 20 ps, so the coarser one serves
.param max_step=20p
vsupply vdd 0 {vdd}
.include $ROOT/benches/bench_cells.spice
.include tdc_stimulus.sp

xdrst rst_s rst vdd 0 bench_driver
xdtrim2 trim2_s trim2 vdd 0 bench_driver
xdtrim1 trim1_s trim1 vdd 0 bench_driver
xdtrim0 trim0_s trim0 vdd 0 bench_driver
xdsgo go_s sgo vdd 0 bench_driver
xdsgob go_s sgo_b vdd 0 bench_inv
xdfgo go_s fgo vdd 0 bench_driver
xdfgob go_s fgo_b vdd 0 bench_inv
vstop_s stop_s 0 0
xdstop stop_s stop vdd 0 bench_driver
xdstopb stop_s stop_b vdd 0 bench_inv
xdrealign stop_s realign vdd 0 bench_driver

* the sampler loads the rings with its reset held, so that no kill acts, and the counter counts
vhold_s hold_s 0 {vdd}
xdhold hold_s hold vdd 0 bench_driver
xdclr stop_s clr vdd 0 bench_driver
xdvmode stop_s vmode vdd 0 bench_driver

xcore vdd 0 rst trim2 trim1 trim0 sgo sgo_b fgo fgo_b stop stop_b realign
+ kill0 kill1 kill2 kill3 kill4 kill5 kill6 kill7 kill8
+ killb0 killb1 killb2 killb3 killb4 killb5 killb6 killb7 killb8
+ n0 n1 n2 n3 n4 n5 n6 n7 n8
+ f0 f1 f2 f3 f4 f5 f6 f7 f8
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8
+ gro_core

* wired as in the tdc subcircuit
xsampler vdd 0 hold clr vmode sgo
+ n8 n7 n6 n5 n4 n3 n2 n1 n0
+ f8 f7 f6 f5 f4 f3 f2 f1 f0
+ nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ fb8 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0
+ kill0 kill8 kill7 kill6 kill5 kill4 kill3 kill2 kill1
+ killb0 killb8 killb7 killb6 killb5 killb4 killb3 killb2 killb1
+ catch
+ tdc_sampler

xcounter vdd 0 rst nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ tdc_counter

* logic inputs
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

.save v(n0) v(f0) v(n4) v(f4)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tdc_edges.txt all
.endc

.end
