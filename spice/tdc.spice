.subckt tdc vdd vss ref ckv ckv_late rst vmode fixed realign trim2 trim1 trim0 sign
+ lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0

xarbiter vdd vss ref ckv ckv_late rst vmode fixed catch sgo sgo_b fgo fgo_b stop stop_b clr sign
+ trim2 trim1 trim0 tdc_arbiter

* kill and killb are named by the cell they stop
xcore vdd vss rst trim2 trim1 trim0 sgo sgo_b fgo fgo_b stop stop_b realign
+ kill0 kill1 kill2 kill3 kill4 kill5 kill6 kill7 kill8
+ killb0 killb1 killb2 killb3 killb4 killb5 killb6 killb7 killb8
+ n0 n1 n2 n3 n4 n5 n6 n7 n8
+ f0 f1 f2 f3 f4 f5 f6 f7 f8
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8
+ gro_core

* the mutex of stage pair j stops cell j + 10 (mod 9) in both rings, which is cell j + 1 on the
* next lap. The kill takes up to about 450 ps from the fast edge at tt, and that cell switches again
* nine fast stages after the edge. Decode subtracts the ten stages.
xsampler vdd vss rst clr vmode sgo
+ n8 n7 n6 n5 n4 n3 n2 n1 n0
+ f8 f7 f6 f5 f4 f3 f2 f1 f0
+ nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ fb8 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0
+ kill0 kill8 kill7 kill6 kill5 kill4 kill3 kill2 kill1
+ killb0 killb8 killb7 killb6 killb5 killb4 killb3 killb2 killb1
+ catch
+ tdc_sampler

xcounter vdd vss rst nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ tdc_counter

.ends tdc
