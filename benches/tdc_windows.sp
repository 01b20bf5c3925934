* tdc in the loop's surroundings, shared by the plain and Vernier decks

xdref ref_s ref vdd 0 bench_driver
xdckv ckv_s ckv vdd 0 bench_driver
xdlate ckv_late_s ckv_late vdd 0 bench_driver
xdrst rst_s rst vdd 0 bench_driver
xdfixed fixed_s fixed vdd 0 bench_driver
xdvmode vmode_s vmode vdd 0 bench_driver
xdrealign realign_s realign vdd 0 bench_driver
xdtrim2 trim2_s trim2 vdd 0 bench_driver
xdtrim1 trim1_s trim1 vdd 0 bench_driver
xdtrim0 trim0_s trim0 vdd 0 bench_driver

xdut vdd 0 ref ckv ckv_late rst vmode fixed realign trim2 trim1 trim0 sign
+ lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 tdc

* routes from the top and logic inputs
cw_ref ref 0 7f
cw_ckv ckv 0 17f
cw_ckv_late ckv_late 0 7f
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

