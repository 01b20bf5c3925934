* watgro analog top: bias, dco, divider, tdc and output buffer
* wire loads are estimates (2 fF plus 0.1 fF/um of planned route) until the top is drawn

.subckt watgro_analog vdd vss ref rst en_dco en_div en_out
+ band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ mod4 mod3 mod2 mod1 mod0
+ vmode fixed realign trim2 trim1 trim0
+ ckv sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 clk_out

xbias vdd vss nbias pbias bias

xdco vdd vss nbias pbias en_dco band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco

xdiv vdd vss dco_out en_div mod4 mod3 mod2 mod1 mod0 ckv ckv_late divider

xtdc vdd vss ref ckv ckv_late rst vmode fixed realign trim2 trim1 trim0
+ sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 tdc

xbuf vdd vss dco_out en_out clk_out outbuf

* routes between blocks
cw_dco_out dco_out vss 12f
cw_ckv ckv vss 17f
cw_ckv_late ckv_late vss 7f
cw_ref ref vss 7f
cw_nbias nbias vss 12f
cw_pbias pbias vss 12f
.ends watgro_analog
