watgro logic in d_cosim: the preset wrapper's registers written, fine word read back

* build/logic/watgro_preset.vvp comes from
* iverilog -g2012 -I logic -s watgro_preset -o build/logic/watgro_preset.vvp logic/*.sv tests/logic/watgro_preset.sv

* ckv 200 ps after ref, reset released at 3 ns
vref ref 0 pulse(0 1.8 10n 80p 80p 9.92n 20n)
vckv ckv 0 pulse(0 1.8 10.2n 80p 80p 9.92n 20n)
vrst rst_n 0 pwl(0 1.8 1n 1.8 1.08n 0 3n 0 3.08n 1.8)
vhi high 0 1.8
vlo low 0 0

* tdc held in its reset pattern, so every sample reads zero stages
ain [ref ckv rst_n low low low low low low low high low high low high low high low]
+ [dref dckv drst dsign dlap4 dlap3 dlap2 dlap1 dlap0 dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [dref dckv drst dsign dlap4 dlap3 dlap2 dlap1 dlap0 dph8 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0]
+ [band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ mod4 mod3 mod2 mod1 mod0 vmode fixed realign tdc_rst trim2 trim1 trim0 en_dco en_div en_out] watgro
.model watgro d_cosim delay=300p simulation="ivlng"
+ sim_args=["build/logic/watgro_preset.vvp" "+record+build/logic/cosim_smoke.rec"]

aout [fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mod4 mod3 mod2 mod1 mod0 tdc_rst]
+ [f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 m4 m3 m2 m1 m0 trst] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

.options method=trap
.control
set num_threads=1
tran 20p 600n
let fine = 512*v(f9) + 256*v(f8) + 128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)
let modulus = 16*v(m4) + 8*v(m3) + 4*v(m2) + 2*v(m1) + v(m0)
meas tran fine_5n find fine at=5n
meas tran fine_395n find fine at=395n
meas tran tdc_rst_release when v(trst)=0.5 fall=1
meas tran modulus_595n find modulus at=595n
.endc
.end
