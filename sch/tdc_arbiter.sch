v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ckv}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=ckv_late}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=rst}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vmode}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=fixed}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=catch}
C {opin.sym} -400 -240 0 0 {name=p10 lab=sgo}
C {opin.sym} -400 -200 0 0 {name=p11 lab=sgo_b}
C {opin.sym} -400 -160 0 0 {name=p12 lab=fgo}
C {opin.sym} -400 -120 0 0 {name=p13 lab=fgo_b}
C {opin.sym} -400 -80 0 0 {name=p14 lab=stop}
C {opin.sym} -400 -40 0 0 {name=p15 lab=stop_b}
C {opin.sym} -400 0 0 0 {name=p16 lab=clr}
C {opin.sym} -400 40 0 0 {name=p17 lab=sign}
C {ipin.sym} -400 80 0 0 {name=p18 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p19 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p20 lab=trim0}
T {input muxes; in Vernier mode ref comes through its delay line and ckv leaves the catchers for the Vernier catcher} 0 -680 0 0 0.3 0.3 {}
C {sch/tdc_nor2.sym} 0 -600 0 0 {name=xfixed wn=0.42 wp=1.68}
C {lab_pin.sym} -60 -600 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 -580 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -60 -560 0 0 {name=l3 lab=fixed}
C {lab_pin.sym} -60 -540 0 0 {name=l285 lab=vmode}
C {lab_pin.sym} 60 -560 0 1 {name=l4 lab=ckv_select}
C {sch/tdc_inv.sym} 300 -600 0 0 {name=xvmode wn=0.42 wp=0.84}
C {lab_pin.sym} 240 -600 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 -580 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 -560 0 0 {name=l7 lab=vmode}
C {lab_pin.sym} 360 -560 0 1 {name=l8 lab=vmode_b}
C {sch/tdc_inv.sym} 600 -600 0 0 {name=xrst wn=0.42 wp=0.84}
C {lab_pin.sym} 540 -600 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -580 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 540 -560 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 660 -560 0 1 {name=l12 lab=rst_b}
C {sch/tdc_nand2.sym} 0 -400 0 0 {name=xma1 wn=0.84 wp=0.84}
C {lab_pin.sym} -60 -400 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -60 -380 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -60 -360 0 0 {name=l15 lab=ref}
C {lab_pin.sym} -60 -340 0 0 {name=l16 lab=vmode_b}
C {lab_pin.sym} 60 -360 0 1 {name=l17 lab=ma1}
C {sch/tdc_nand2.sym} 300 -400 0 0 {name=xma2 wn=0.84 wp=0.84}
C {lab_pin.sym} 240 -400 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 240 -380 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 240 -360 0 0 {name=l20 lab=ref_vernier}
C {lab_pin.sym} 240 -340 0 0 {name=l21 lab=vmode}
C {lab_pin.sym} 360 -360 0 1 {name=l22 lab=ma2}
C {sch/tdc_nand2.sym} 600 -400 0 0 {name=xma wn=0.84 wp=0.84}
C {lab_pin.sym} 540 -400 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 -380 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 540 -360 0 0 {name=l25 lab=ma1}
C {lab_pin.sym} 540 -340 0 0 {name=l26 lab=ma2}
C {lab_pin.sym} 660 -360 0 1 {name=l27 lab=aclk}
C {sch/tdc_nand2.sym} 0 -200 0 0 {name=xmb1 wn=0.84 wp=0.84}
C {lab_pin.sym} -60 -200 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -60 -180 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -60 -160 0 0 {name=l30 lab=ckv_late}
C {lab_pin.sym} -60 -140 0 0 {name=l31 lab=fixed}
C {lab_pin.sym} 60 -160 0 1 {name=l32 lab=mb1}
C {sch/tdc_nand2.sym} 300 -200 0 0 {name=xmb2 wn=0.84 wp=0.84}
C {lab_pin.sym} 240 -200 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 240 -180 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 240 -160 0 0 {name=l35 lab=ckv}
C {lab_pin.sym} 240 -140 0 0 {name=l36 lab=ckv_select}
C {lab_pin.sym} 360 -160 0 1 {name=l37 lab=mb2}
C {sch/tdc_nand2.sym} 600 -200 0 0 {name=xmb wn=0.84 wp=0.84}
C {lab_pin.sym} 540 -200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 540 -180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 -160 0 0 {name=l40 lab=mb1}
C {lab_pin.sym} 540 -140 0 0 {name=l41 lab=mb2}
C {lab_pin.sym} 660 -160 0 1 {name=l42 lab=bclk}
T {edge catchers} 900 -680 0 0 0.3 0.3 {}
C {sch/tdc_flop.sym} 900 -600 0 0 {name=xfa}
C {lab_pin.sym} 840 -600 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 840 -580 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 840 -560 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 840 -540 0 0 {name=l46 lab=aclk}
C {lab_pin.sym} 840 -520 0 0 {name=l47 lab=clr}
C {lab_pin.sym} 840 -500 0 0 {name=l48 lab=clr_b}
C {lab_pin.sym} 960 -560 0 1 {name=l49 lab=qa}
C {sch/tdc_flop.sym} 900 -400 0 0 {name=xfb}
C {lab_pin.sym} 840 -400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 840 -380 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 840 -360 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 840 -340 0 0 {name=l53 lab=bclk}
C {lab_pin.sym} 840 -320 0 0 {name=l54 lab=clr}
C {lab_pin.sym} 840 -300 0 0 {name=l55 lab=clr_b}
C {lab_pin.sym} 960 -360 0 1 {name=l56 lab=qb}
T {leading and lagging enables} 1200 -680 0 0 0.3 0.3 {}
C {sch/tdc_nor2.sym} 1200 -600 0 0 {name=xlead wn=1.68 wp=3.36}
C {lab_pin.sym} 1140 -600 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1140 -580 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1140 -560 0 0 {name=l59 lab=qa}
C {lab_pin.sym} 1140 -540 0 0 {name=l60 lab=qb}
C {lab_pin.sym} 1260 -560 0 1 {name=l61 lab=lead_b}
C {sch/tdc_nand2.sym} 1200 -400 0 0 {name=xlag wn=6.72 wp=1.68}
C {lab_pin.sym} 1140 -400 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 -380 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1140 -360 0 0 {name=l64 lab=qa}
C {lab_pin.sym} 1140 -340 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1260 -360 0 1 {name=l66 lab=lag_b}
T {wide stack: with both inputs rising it must fall as fast as the NOR above} 1140 -300 0 0 0.2 0.2 {}
C {sch/tdc_inv.sym} 1200 -200 0 0 {name=xlagi wn=0.42 wp=0.84}
C {lab_pin.sym} 1140 -200 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1140 -180 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1140 -160 0 0 {name=l69 lab=lag_b}
C {lab_pin.sym} 1260 -160 0 1 {name=l70 lab=lag}
C {sch/tdc_nor2.sym} 1500 -600 0 0 {name=xsgr wn=0.84 wp=3.36}
C {lab_pin.sym} 1440 -600 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1440 -580 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1440 -560 0 0 {name=l73 lab=lead_b}
C {lab_pin.sym} 1440 -540 0 0 {name=l74 lab=clrd}
C {lab_pin.sym} 1560 -560 0 1 {name=l75 lab=sgo_raw}
C {sch/tdc_nor2.sym} 1500 -400 0 0 {name=xstr wn=0.84 wp=3.36}
C {lab_pin.sym} 1440 -400 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1440 -380 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1440 -360 0 0 {name=l78 lab=lag_b}
C {lab_pin.sym} 1440 -340 0 0 {name=l79 lab=vmode}
C {lab_pin.sym} 1560 -360 0 1 {name=l80 lab=stop_raw}
C {sch/tdc_nor2.sym} 1500 200 0 0 {name=xfgr wn=0.84 wp=3.36}
C {lab_pin.sym} 1440 200 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1440 220 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1440 240 0 0 {name=l92 lab=lead_b}
C {lab_pin.sym} 1440 260 0 0 {name=l93 lab=vernier_b}
C {lab_pin.sym} 1560 240 0 1 {name=l94 lab=fgo_raw}
T {twin of xsgr; taking lead_b holds the fast enable behind the slow one whatever the input} 1440 300 0 0 0.2 0.2 {}
three ring cells in each enable after the gate: the fast enable passes slow cells and the others fast cells,
so the fast ring starts over a step behind whatever the input, which the gate's own skew would not give;
the cells invert, so the drivers' outputs are swapped} 1800 -720 0 0 0.3 0.3 {}
C {sch/tdc_fast_stage.sym} 1800 -800 0 0 {name=xsgc}
C {lab_pin.sym} 1740 -800 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 1740 -780 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1740 -760 0 0 {name=l288 lab=sgo_delay}
C {lab_pin.sym} 1860 -760 0 1 {name=l289 lab=sgo_cell1}
C {sch/tdc_fast_stage.sym} 2100 -800 0 0 {name=xstc}
C {lab_pin.sym} 2040 -800 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 2040 -780 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 2040 -760 0 0 {name=l292 lab=stop_delay}
C {lab_pin.sym} 2160 -760 0 1 {name=l293 lab=stop_cell1}
C {sch/tdc_slow_stage.sym} 2400 -800 0 0 {name=xfgc}
C {lab_pin.sym} 2340 -800 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 2340 -780 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 2340 -760 0 0 {name=l296 lab=fgo_delay}
C {lab_pin.sym} 2340 -740 0 0 {name=l297 lab=tb2}
C {lab_pin.sym} 2340 -720 0 0 {name=l298 lab=tb1}
C {lab_pin.sym} 2340 -700 0 0 {name=l299 lab=tb0}
C {lab_pin.sym} 2460 -760 0 1 {name=l300 lab=fgo_cell1}
C {sch/tdc_fast_stage.sym} 1800 -1400 0 0 {name=xsgc2}
C {lab_pin.sym} 1740 -1400 0 0 {name=l445 lab=vdd}
C {lab_pin.sym} 1740 -1380 0 0 {name=l446 lab=vss}
C {lab_pin.sym} 1740 -1360 0 0 {name=l447 lab=sgo_cell1}
C {lab_pin.sym} 1860 -1360 0 1 {name=l448 lab=sgo_cell2}
C {sch/tdc_fast_stage.sym} 2100 -1400 0 0 {name=xstc2}
C {lab_pin.sym} 2040 -1400 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 2040 -1380 0 0 {name=l454 lab=vss}
C {lab_pin.sym} 2040 -1360 0 0 {name=l455 lab=stop_cell1}
C {lab_pin.sym} 2160 -1360 0 1 {name=l456 lab=stop_cell2}
C {sch/tdc_slow_stage.sym} 2400 -1500 0 0 {name=xfgc2}
C {lab_pin.sym} 2340 -1500 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 2340 -1480 0 0 {name=l462 lab=vss}
C {lab_pin.sym} 2340 -1460 0 0 {name=l463 lab=fgo_cell1}
C {lab_pin.sym} 2340 -1440 0 0 {name=l464 lab=tb2}
C {lab_pin.sym} 2340 -1420 0 0 {name=l465 lab=tb1}
C {lab_pin.sym} 2340 -1400 0 0 {name=l466 lab=tb0}
C {lab_pin.sym} 2460 -1460 0 1 {name=l467 lab=fgo_cell2}
C {sch/tdc_fast_stage.sym} 1800 -1300 0 0 {name=xsgc3}
C {lab_pin.sym} 1740 -1300 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 1740 -1280 0 0 {name=l450 lab=vss}
C {lab_pin.sym} 1740 -1260 0 0 {name=l451 lab=sgo_cell2}
C {lab_pin.sym} 1860 -1260 0 1 {name=l452 lab=sgo_cell}
C {sch/tdc_fast_stage.sym} 2100 -1300 0 0 {name=xstc3}
C {lab_pin.sym} 2040 -1300 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 2040 -1280 0 0 {name=l458 lab=vss}
C {lab_pin.sym} 2040 -1260 0 0 {name=l459 lab=stop_cell2}
C {lab_pin.sym} 2160 -1260 0 1 {name=l460 lab=stop_cell}
C {sch/tdc_slow_stage.sym} 2400 -1300 0 0 {name=xfgc3}
C {lab_pin.sym} 2340 -1300 0 0 {name=l468 lab=vdd}
C {lab_pin.sym} 2340 -1280 0 0 {name=l469 lab=vss}
C {lab_pin.sym} 2340 -1260 0 0 {name=l470 lab=fgo_cell2}
C {lab_pin.sym} 2340 -1240 0 0 {name=l471 lab=tb2}
C {lab_pin.sym} 2340 -1220 0 0 {name=l472 lab=tb1}
C {lab_pin.sym} 2340 -1200 0 0 {name=l473 lab=tb0}
C {lab_pin.sym} 2460 -1260 0 1 {name=l474 lab=fgo_cell}
T {the last cell of each line drives a ring cell, as a ring node does} 1800 -1000 0 0 0.2 0.2 {}
C {sch/tdc_fast_stage.sym} 1800 -1100 0 0 {name=xsgl}
C {lab_pin.sym} 1740 -1100 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 1740 -1080 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 1740 -1060 0 0 {name=l432 lab=sgo_cell}
C {lab_pin.sym} 1860 -1060 0 1 {name=l433 lab=sgo_load}
C {sch/tdc_fast_stage.sym} 2100 -1100 0 0 {name=xstl}
C {lab_pin.sym} 2040 -1100 0 0 {name=l434 lab=vdd}
C {lab_pin.sym} 2040 -1080 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 2040 -1060 0 0 {name=l436 lab=stop_cell}
C {lab_pin.sym} 2160 -1060 0 1 {name=l437 lab=stop_load}
C {sch/tdc_slow_stage.sym} 2400 -1100 0 0 {name=xfgl}
C {lab_pin.sym} 2340 -1100 0 0 {name=l438 lab=vdd}
C {lab_pin.sym} 2340 -1080 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 2340 -1060 0 0 {name=l440 lab=fgo_cell}
C {lab_pin.sym} 2340 -1040 0 0 {name=l441 lab=tb2}
C {lab_pin.sym} 2340 -1020 0 0 {name=l442 lab=tb1}
C {lab_pin.sym} 2340 -1000 0 0 {name=l443 lab=tb0}
C {lab_pin.sym} 2460 -1060 0 1 {name=l444 lab=fgo_load}
C {sch/tdc_delay.sym} 1800 -600 0 0 {name=xdsgo wc=1.5}
C {lab_pin.sym} 1740 -600 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1740 -580 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1740 -560 0 0 {name=l97 lab=sgo_raw}
C {lab_pin.sym} 1740 -540 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1860 -560 0 1 {name=l99 lab=sgo_delay}
C {sch/tdc_delay.sym} 1800 -400 0 0 {name=xdstop wc=1.5}
C {lab_pin.sym} 1740 -400 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1740 -380 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1740 -360 0 0 {name=l102 lab=stop_raw}
C {lab_pin.sym} 1740 -340 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1860 -360 0 1 {name=l104 lab=stop_delay}
C {sch/tdc_delay.sym} 1800 -200 0 0 {name=xdfgo wc=1.5}
C {lab_pin.sym} 1740 -200 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1740 -180 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1740 -160 0 0 {name=l107 lab=fgo_raw}
C {lab_pin.sym} 1740 -140 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1860 -160 0 1 {name=l109 lab=fgo_delay}
C {sch/tdc_driver.sym} 2100 -600 0 0 {name=xsgo}
C {lab_pin.sym} 2040 -600 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2040 -580 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2040 -560 0 0 {name=l112 lab=sgo_cell}
C {lab_pin.sym} 2160 -560 0 1 {name=l113 lab=sgo_b}
C {lab_pin.sym} 2160 -540 0 1 {name=l114 lab=sgo}
C {sch/tdc_driver.sym} 2100 -400 0 0 {name=xstop}
C {lab_pin.sym} 2040 -400 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2040 -380 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2040 -360 0 0 {name=l117 lab=stop_cell}
C {lab_pin.sym} 2160 -360 0 1 {name=l118 lab=stop_b}
C {lab_pin.sym} 2160 -340 0 1 {name=l119 lab=stop}
C {sch/tdc_driver.sym} 2100 -200 0 0 {name=xfgo}
C {lab_pin.sym} 2040 -200 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2040 -180 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2040 -160 0 0 {name=l122 lab=fgo_cell}
C {lab_pin.sym} 2160 -160 0 1 {name=l123 lab=fgo_b}
C {lab_pin.sym} 2160 -140 0 1 {name=l124 lab=fgo}
T {end of window and delayed clear} 0 100 0 0 0.3 0.3 {}
C {sch/tdc_inv.sym} 0 200 0 0 {name=xqa wn=0.42 wp=0.84}
C {lab_pin.sym} -60 200 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -60 220 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -60 240 0 0 {name=l127 lab=qa}
C {lab_pin.sym} 60 240 0 1 {name=l128 lab=qa_n}
C {sch/tdc_inv.sym} 300 200 0 0 {name=xqb wn=0.42 wp=0.84}
C {lab_pin.sym} 240 200 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 240 240 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 360 240 0 1 {name=l132 lab=qb_n}
T {dummy, loads qb as xqa loads qa} 240 300 0 0 0.2 0.2 {}
C {sch/tdc_nor2.sym} 600 200 0 0 {name=xtmo wn=0.42 wp=1.68}
C {lab_pin.sym} 540 200 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l135 lab=qa_n}
C {lab_pin.sym} 540 260 0 0 {name=l136 lab=ref}
C {lab_pin.sym} 660 240 0 1 {name=l137 lab=timeout}
C {sch/tdc_nor2.sym} 900 200 0 0 {name=xcv wn=0.42 wp=1.68}
C {lab_pin.sym} 840 200 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 840 220 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 840 240 0 0 {name=l140 lab=catch}
C {lab_pin.sym} 840 260 0 0 {name=l141 lab=timeout}
C {lab_pin.sym} 960 240 0 1 {name=l142 lab=cv_b}
C {sch/tdc_inv.sym} 1200 200 0 0 {name=xcvi wn=0.42 wp=0.84}
C {lab_pin.sym} 1140 200 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1140 220 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1140 240 0 0 {name=l145 lab=cv_b}
C {lab_pin.sym} 1260 240 0 1 {name=l146 lab=cv}
C {sch/tdc_nand2.sym} 0 400 0 0 {name=xdn1 wn=0.84 wp=0.84}
C {lab_pin.sym} -60 400 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} -60 420 0 0 {name=l148 lab=vss}
C {lab_pin.sym} -60 440 0 0 {name=l149 lab=cv}
C {lab_pin.sym} -60 460 0 0 {name=l150 lab=vmode}
C {lab_pin.sym} 60 440 0 1 {name=l151 lab=dn1}
C {sch/tdc_nand2.sym} 300 400 0 0 {name=xdn2 wn=0.84 wp=0.84}
C {lab_pin.sym} 240 400 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 240 420 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l154 lab=lag}
C {lab_pin.sym} 240 460 0 0 {name=l155 lab=vmode_b}
C {lab_pin.sym} 360 440 0 1 {name=l156 lab=dn2}
C {sch/tdc_nand2.sym} 600 400 0 0 {name=xdn wn=0.84 wp=0.84}
C {lab_pin.sym} 540 400 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l159 lab=dn1}
C {lab_pin.sym} 540 460 0 0 {name=l160 lab=dn2}
C {lab_pin.sym} 660 440 0 1 {name=l161 lab=done}
C {sch/tdc_inv.sym} 900 400 0 0 {name=xcd1 wn=0.42 wp=0.84}
C {lab_pin.sym} 840 400 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 840 420 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 840 440 0 0 {name=l164 lab=done}
C {lab_pin.sym} 960 440 0 1 {name=l165 lab=cd1}
T {clear delay, longer than the clear skew of the two catchers} 840 500 0 0 0.2 0.2 {}
C {sch/tdc_inv.sym} 1200 400 0 0 {name=xcd2 wn=0.42 wp=0.84}
C {lab_pin.sym} 1140 400 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1140 420 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1140 440 0 0 {name=l168 lab=cd1}
C {lab_pin.sym} 1260 440 0 1 {name=l169 lab=clrd}
C {sch/tdc_nor2.sym} 0 600 0 0 {name=xcl wn=0.42 wp=1.68}
C {lab_pin.sym} -60 600 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} -60 620 0 0 {name=l171 lab=vss}
C {lab_pin.sym} -60 640 0 0 {name=l172 lab=rst}
C {lab_pin.sym} -60 660 0 0 {name=l173 lab=clrd}
C {lab_pin.sym} 60 640 0 1 {name=l174 lab=clr_b}
C {sch/tdc_inv.sym} 300 600 0 0 {name=xcli wn=0.84 wp=1.68}
C {lab_pin.sym} 240 600 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 240 620 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 240 640 0 0 {name=l177 lab=clr_b}
C {lab_pin.sym} 360 640 0 1 {name=l178 lab=clr}
T {sign: mutual exclusion of the catchers, kept until the next window} 600 560 0 0 0.3 0.3 {}
C {sch/tdc_nand2.sym} 600 600 0 0 {name=xmx wn=0.84 wp=0.84}
C {lab_pin.sym} 540 600 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 540 620 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l181 lab=qa}
C {lab_pin.sym} 540 660 0 0 {name=l182 lab=my}
C {lab_pin.sym} 660 640 0 1 {name=l183 lab=mx}
C {sch/tdc_nand2.sym} 900 600 0 0 {name=xmy wn=0.84 wp=0.84}
C {lab_pin.sym} 840 600 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 840 620 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 840 640 0 0 {name=l186 lab=qb}
C {lab_pin.sym} 840 660 0 0 {name=l187 lab=mx}
C {lab_pin.sym} 960 640 0 1 {name=l188 lab=my}
C {sch/tdc_inv.sym} 1200 600 0 0 {name=xsr wn=0.42 wp=0.84}
C {lab_pin.sym} 1140 600 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1140 620 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1140 640 0 0 {name=l191 lab=mx}
C {lab_pin.sym} 1260 640 0 1 {name=l192 lab=sraw}
C {sch/tdc_flop.sym} 1500 600 0 0 {name=xfs}
C {lab_pin.sym} 1440 600 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1440 620 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1440 640 0 0 {name=l195 lab=sraw}
C {lab_pin.sym} 1440 660 0 0 {name=l196 lab=lag}
C {lab_pin.sym} 1440 680 0 0 {name=l197 lab=rst}
C {lab_pin.sym} 1440 700 0 0 {name=l198 lab=rst_b}
C {lab_pin.sym} 1560 640 0 1 {name=l199 lab=sq}
C {sch/tdc_nor2.sym} 1800 600 0 0 {name=xsg wn=0.42 wp=1.68}
C {lab_pin.sym} 1740 600 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1740 620 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1740 640 0 0 {name=l202 lab=sq}
C {lab_pin.sym} 1740 660 0 0 {name=l203 lab=fixed}
C {lab_pin.sym} 1860 640 0 1 {name=l204 lab=sign_b}
C {sch/tdc_inv.sym} 2100 600 0 0 {name=xsgi wn=0.42 wp=0.84}
C {lab_pin.sym} 2040 600 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2040 620 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2040 640 0 0 {name=l207 lab=sign_b}
C {lab_pin.sym} 2160 640 0 1 {name=l208 lab=sign}
T {wire loads, 2.5 fF a net unless marked} 0 800 0 0 0.3 0.3 {}
C {capa.sym} 0 880 0 0 {name=C1 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 850 0 0 {name=l209 lab=ckv_select}
C {lab_pin.sym} 0 910 0 0 {name=l210 lab=vss}
C {capa.sym} 80 880 0 0 {name=C2 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 850 0 0 {name=l211 lab=vmode_b}
C {lab_pin.sym} 80 910 0 0 {name=l212 lab=vss}
C {capa.sym} 160 880 0 0 {name=C3 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 850 0 0 {name=l213 lab=rst_b}
C {lab_pin.sym} 160 910 0 0 {name=l214 lab=vss}
C {capa.sym} 240 880 0 0 {name=C4 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 850 0 0 {name=l215 lab=ma1}
C {lab_pin.sym} 240 910 0 0 {name=l216 lab=vss}
C {capa.sym} 320 880 0 0 {name=C5 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 850 0 0 {name=l217 lab=ma2}
C {lab_pin.sym} 320 910 0 0 {name=l218 lab=vss}
C {capa.sym} 400 880 0 0 {name=C6 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 850 0 0 {name=l219 lab=aclk}
C {lab_pin.sym} 400 910 0 0 {name=l220 lab=vss}
C {capa.sym} 480 880 0 0 {name=C7 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 850 0 0 {name=l221 lab=mb1}
C {lab_pin.sym} 480 910 0 0 {name=l222 lab=vss}
C {capa.sym} 560 880 0 0 {name=C8 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 850 0 0 {name=l223 lab=mb2}
C {lab_pin.sym} 560 910 0 0 {name=l224 lab=vss}
C {capa.sym} 640 880 0 0 {name=C9 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 850 0 0 {name=l225 lab=bclk}
C {lab_pin.sym} 640 910 0 0 {name=l226 lab=vss}
C {capa.sym} 720 880 0 0 {name=C10 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 850 0 0 {name=l227 lab=qa}
C {lab_pin.sym} 720 910 0 0 {name=l228 lab=vss}
C {capa.sym} 800 880 0 0 {name=C11 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 850 0 0 {name=l229 lab=qb}
C {lab_pin.sym} 800 910 0 0 {name=l230 lab=vss}
C {capa.sym} 880 880 0 0 {name=C12 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 850 0 0 {name=l231 lab=lead_b}
C {lab_pin.sym} 880 910 0 0 {name=l232 lab=vss}
C {capa.sym} 960 880 0 0 {name=C13 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 850 0 0 {name=l233 lab=lag_b}
C {lab_pin.sym} 960 910 0 0 {name=l234 lab=vss}
C {capa.sym} 1040 880 0 0 {name=C14 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 850 0 0 {name=l235 lab=lag}
C {lab_pin.sym} 1040 910 0 0 {name=l236 lab=vss}
C {capa.sym} 1120 880 0 0 {name=C15 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 850 0 0 {name=l237 lab=sgo_raw}
C {lab_pin.sym} 1120 910 0 0 {name=l238 lab=vss}
C {capa.sym} 1200 880 0 0 {name=C16 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 850 0 0 {name=l239 lab=stop_raw}
C {lab_pin.sym} 1200 910 0 0 {name=l240 lab=vss}
C {capa.sym} 1280 880 0 0 {name=C17 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 850 0 0 {name=l241 lab=fgo_raw}
C {lab_pin.sym} 1280 910 0 0 {name=l242 lab=vss}
C {capa.sym} 1520 880 0 0 {name=C20 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1520 850 0 0 {name=l247 lab=qa_n}
C {lab_pin.sym} 1520 910 0 0 {name=l248 lab=vss}
C {capa.sym} 1600 880 0 0 {name=C21 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 850 0 0 {name=l249 lab=qb_n}
C {lab_pin.sym} 1600 910 0 0 {name=l250 lab=vss}
C {capa.sym} 1680 880 0 0 {name=C22 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 850 0 0 {name=l251 lab=timeout}
C {lab_pin.sym} 1680 910 0 0 {name=l252 lab=vss}
C {capa.sym} 1760 880 0 0 {name=C23 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1760 850 0 0 {name=l253 lab=cv_b}
C {lab_pin.sym} 1760 910 0 0 {name=l254 lab=vss}
C {capa.sym} 1840 880 0 0 {name=C24 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1840 850 0 0 {name=l255 lab=cv}
C {lab_pin.sym} 1840 910 0 0 {name=l256 lab=vss}
C {capa.sym} 0 1000 0 0 {name=C25 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=l257 lab=dn1}
C {lab_pin.sym} 0 1030 0 0 {name=l258 lab=vss}
C {capa.sym} 80 1000 0 0 {name=C26 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 970 0 0 {name=l259 lab=dn2}
C {lab_pin.sym} 80 1030 0 0 {name=l260 lab=vss}
C {capa.sym} 160 1000 0 0 {name=C27 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 970 0 0 {name=l261 lab=done}
C {lab_pin.sym} 160 1030 0 0 {name=l262 lab=vss}
C {capa.sym} 240 1000 0 0 {name=C28 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 970 0 0 {name=l263 lab=cd1}
C {lab_pin.sym} 240 1030 0 0 {name=l264 lab=vss}
C {capa.sym} 320 1000 0 0 {name=C29 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 970 0 0 {name=l265 lab=clrd}
C {lab_pin.sym} 320 1030 0 0 {name=l266 lab=vss}
C {capa.sym} 400 1000 0 0 {name=C30 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 970 0 0 {name=l267 lab=mx}
C {lab_pin.sym} 400 1030 0 0 {name=l268 lab=vss}
C {capa.sym} 480 1000 0 0 {name=C31 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 970 0 0 {name=l269 lab=my}
C {lab_pin.sym} 480 1030 0 0 {name=l270 lab=vss}
C {capa.sym} 560 1000 0 0 {name=C32 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 970 0 0 {name=l271 lab=sraw}
C {lab_pin.sym} 560 1030 0 0 {name=l272 lab=vss}
C {capa.sym} 640 1000 0 0 {name=C33 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 970 0 0 {name=l273 lab=sq}
C {lab_pin.sym} 640 1030 0 0 {name=l274 lab=vss}
C {capa.sym} 720 1000 0 0 {name=C34 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 970 0 0 {name=l275 lab=sign_b}
C {lab_pin.sym} 720 1030 0 0 {name=l276 lab=vss}
C {capa.sym} 800 1000 0 0 {name=C35 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 970 0 0 {name=l277 lab=clr}
C {lab_pin.sym} 800 1030 0 0 {name=l278 lab=vss}
C {capa.sym} 880 1000 0 0 {name=C36 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 970 0 0 {name=l279 lab=clr_b}
C {lab_pin.sym} 880 1030 0 0 {name=l280 lab=vss}
C {capa.sym} 960 1000 0 0 {name=C37 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 970 0 0 {name=l281 lab=sign}
C {lab_pin.sym} 960 1030 0 0 {name=l282 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=C38 m=1 value=22f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 970 0 0 {name=l283 lab=rst}
C {lab_pin.sym} 1040 1030 0 0 {name=l284 lab=vss}
T {60 um each for clr, clr_b and sign, 200 um for rst} 1060 990 0 0 0.2 0.2 {}
T {t_v: ref passes a fast cell and ckv a slow one before the catchers, and the enables three more pairs after
the gate, so t_v and the least gap follow the step over corner and trim; the narrower ckv gate adds
the rest of t_v, which keeps the window's negative edge clear of the least gap} 0 1200 0 0 0.3 0.3 {}
C {sch/tdc_inv.sym} 0 1300 0 0 {name=xtb2 wn=0.84 wp=1.68}
C {lab_pin.sym} -60 1300 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -60 1320 0 0 {name=l302 lab=vss}
C {lab_pin.sym} -60 1340 0 0 {name=l303 lab=trim2}
C {lab_pin.sym} 60 1340 0 1 {name=l304 lab=tb2}
C {sch/tdc_inv.sym} 300 1300 0 0 {name=xtb1 wn=0.84 wp=1.68}
C {lab_pin.sym} 240 1300 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 240 1320 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 240 1340 0 0 {name=l307 lab=trim1}
C {lab_pin.sym} 360 1340 0 1 {name=l308 lab=tb1}
C {sch/tdc_inv.sym} 600 1300 0 0 {name=xtb0 wn=0.84 wp=1.68}
C {lab_pin.sym} 540 1300 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 540 1320 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 540 1340 0 0 {name=l311 lab=trim0}
C {lab_pin.sym} 660 1340 0 1 {name=l312 lab=tb0}
C {sch/tdc_nand2.sym} -300 1500 0 0 {name=xrefin wn=0.84 wp=0.84}
C {lab_pin.sym} -360 1500 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} -360 1520 0 0 {name=l402 lab=vss}
C {lab_pin.sym} -360 1540 0 0 {name=l403 lab=ref}
C {lab_pin.sym} -360 1560 0 0 {name=l404 lab=vmode}
C {lab_pin.sym} -240 1540 0 1 {name=l405 lab=ref_gated}
C {sch/tdc_fast_stage.sym} 0 1500 0 0 {name=xref1}
C {lab_pin.sym} -60 1500 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} -60 1520 0 0 {name=l314 lab=vss}
C {lab_pin.sym} -60 1540 0 0 {name=l315 lab=ref_gated}
C {lab_pin.sym} 60 1540 0 1 {name=l316 lab=ref_vernier}
C {sch/tdc_nand2.sym} -300 1700 0 0 {name=xckvin wn=0.78 wp=0.84}
C {lab_pin.sym} -360 1700 0 0 {name=l406 lab=vdd}
C {lab_pin.sym} -360 1720 0 0 {name=l407 lab=vss}
C {lab_pin.sym} -360 1740 0 0 {name=l408 lab=ckv}
C {lab_pin.sym} -360 1760 0 0 {name=l409 lab=vmode}
C {lab_pin.sym} -240 1740 0 1 {name=l410 lab=ckv_gated}
C {sch/tdc_slow_stage.sym} 0 1700 0 0 {name=xckv1}
C {lab_pin.sym} -60 1700 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} -60 1720 0 0 {name=l330 lab=vss}
C {lab_pin.sym} -60 1740 0 0 {name=l331 lab=ckv_gated}
C {lab_pin.sym} -60 1760 0 0 {name=l332 lab=tb2}
C {lab_pin.sym} -60 1780 0 0 {name=l333 lab=tb1}
C {lab_pin.sym} -60 1800 0 0 {name=l334 lab=tb0}
C {lab_pin.sym} 60 1740 0 1 {name=l335 lab=ckv_vernier}
T {Vernier catcher, a twin of the ref path from mux to leading enable} 1200 1400 0 0 0.3 0.3 {}
C {sch/tdc_nand2.sym} 1200 1500 0 0 {name=xmv1 wn=0.84 wp=0.84}
C {lab_pin.sym} 1140 1500 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 1140 1520 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1140 1540 0 0 {name=l356 lab=ckv_vernier}
C {lab_pin.sym} 1140 1560 0 0 {name=l357 lab=vmode}
C {lab_pin.sym} 1260 1540 0 1 {name=l358 lab=mv1}
C {sch/tdc_nand2.sym} 1500 1500 0 0 {name=xmv2 wn=0.84 wp=0.84}
C {lab_pin.sym} 1440 1500 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1440 1520 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 1440 1540 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 1440 1560 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 1560 1540 0 1 {name=l363 lab=mv2}
C {sch/tdc_nand2.sym} 1800 1500 0 0 {name=xmv wn=0.84 wp=0.84}
C {lab_pin.sym} 1740 1500 0 0 {name=l364 lab=vdd}
C {lab_pin.sym} 1740 1520 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1740 1540 0 0 {name=l366 lab=mv1}
C {lab_pin.sym} 1740 1560 0 0 {name=l367 lab=mv2}
C {lab_pin.sym} 1860 1540 0 1 {name=l368 lab=vclk}
C {sch/tdc_flop.sym} 1200 1700 0 0 {name=xfv}
C {lab_pin.sym} 1140 1700 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1140 1720 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 1140 1740 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1140 1760 0 0 {name=l372 lab=vclk}
C {lab_pin.sym} 1140 1780 0 0 {name=l373 lab=clr}
C {lab_pin.sym} 1140 1800 0 0 {name=l374 lab=clr_b}
C {lab_pin.sym} 1260 1740 0 1 {name=l375 lab=qv}
C {sch/tdc_nor2.sym} 1500 1700 0 0 {name=xvernier wn=1.68 wp=3.36}
C {lab_pin.sym} 1440 1700 0 0 {name=l376 lab=vdd}
C {lab_pin.sym} 1440 1720 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1440 1740 0 0 {name=l378 lab=qv}
C {lab_pin.sym} 1440 1760 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 1560 1740 0 1 {name=l380 lab=vernier_b}
T {dummies: qv and vernier_b carry the loads of qa and lead_b, or the catchers would skew t_v by tens of ps} 1200 1860 0 0 0.2 0.2 {}
C {sch/tdc_nand2.sym} 1800 1700 0 0 {name=xqvlag wn=6.72 wp=1.68}
C {lab_pin.sym} 1740 1700 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1740 1720 0 0 {name=l412 lab=vss}
C {lab_pin.sym} 1740 1740 0 0 {name=l413 lab=qv}
C {lab_pin.sym} 1740 1760 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 1860 1740 0 1 {name=l415 lab=qv_lag}
C {sch/tdc_inv.sym} 2100 1700 0 0 {name=xqvn wn=0.42 wp=0.84}
C {lab_pin.sym} 2040 1700 0 0 {name=l416 lab=vdd}
C {lab_pin.sym} 2040 1720 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 2040 1740 0 0 {name=l418 lab=qv}
C {lab_pin.sym} 2160 1740 0 1 {name=l419 lab=qv_n}
C {sch/tdc_nand2.sym} 2400 1700 0 0 {name=xqvmx wn=0.84 wp=0.84}
C {lab_pin.sym} 2340 1700 0 0 {name=l420 lab=vdd}
C {lab_pin.sym} 2340 1720 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 2340 1740 0 0 {name=l422 lab=qv}
C {lab_pin.sym} 2340 1760 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 2460 1740 0 1 {name=l424 lab=qv_mx}
C {sch/tdc_nor2.sym} 2700 1700 0 0 {name=xvernierload wn=0.84 wp=3.36}
C {lab_pin.sym} 2640 1700 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 2640 1720 0 0 {name=l426 lab=vss}
C {lab_pin.sym} 2640 1740 0 0 {name=l427 lab=vernier_b}
C {lab_pin.sym} 2640 1760 0 0 {name=l428 lab=vdd}
C {lab_pin.sym} 2760 1740 0 1 {name=l429 lab=vernier_load}
C {capa.sym} 0 1900 0 0 {name=C39 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1870 0 0 {name=l381 lab=ref_gated}
C {lab_pin.sym} 0 1930 0 0 {name=l382 lab=vss}
C {capa.sym} 80 1900 0 0 {name=C40 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 1870 0 0 {name=l383 lab=ckv_gated}
C {lab_pin.sym} 80 1930 0 0 {name=l384 lab=vss}
C {capa.sym} 160 1900 0 0 {name=C41 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1870 0 0 {name=l385 lab=mv1}
C {lab_pin.sym} 160 1930 0 0 {name=l386 lab=vss}
C {capa.sym} 240 1900 0 0 {name=C42 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 1870 0 0 {name=l387 lab=mv2}
C {lab_pin.sym} 240 1930 0 0 {name=l388 lab=vss}
C {capa.sym} 320 1900 0 0 {name=C43 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1870 0 0 {name=l389 lab=vclk}
C {lab_pin.sym} 320 1930 0 0 {name=l390 lab=vss}
C {capa.sym} 400 1900 0 0 {name=C44 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1870 0 0 {name=l391 lab=qv}
C {lab_pin.sym} 400 1930 0 0 {name=l392 lab=vss}
C {capa.sym} 480 1900 0 0 {name=C45 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1870 0 0 {name=l393 lab=vernier_b}
C {lab_pin.sym} 480 1930 0 0 {name=l394 lab=vss}
C {capa.sym} 560 1900 0 0 {name=C46 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 1870 0 0 {name=l395 lab=sgo_cell}
C {lab_pin.sym} 560 1930 0 0 {name=l396 lab=vss}
C {capa.sym} 640 1900 0 0 {name=C47 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1870 0 0 {name=l397 lab=stop_cell}
C {lab_pin.sym} 640 1930 0 0 {name=l398 lab=vss}
C {capa.sym} 720 1900 0 0 {name=C48 m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1870 0 0 {name=l399 lab=fgo_cell}
C {lab_pin.sym} 720 1930 0 0 {name=l400 lab=vss}
