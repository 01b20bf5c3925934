#!/usr/bin/env tclsh

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "power: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
# the dco alone runs about 0.3% faster than with its loads in the top, so the preset aims 1% high
set f_target 1.111e9
set modulus 22
set cycles 5

set bench power
source [file join $root benches loop_decks.tcl]

lassign [dco_preset $f_target] band fine_code fine_gain

set half [expr {$vdd / 2}]
set deck [deck_head "watgro analog blocks at 1.1 GHz"]
append deck [analog_top rst en en en]
append deck "vref ref_src 0 pulse(0 {vdd} 10n 60p 60p 9.94n 20n)\nxref ref_src ref vdd 0 bench_driver\n"
append deck "ven en_drive 0 pwl(0 0 1n 0 1.06n {vdd})
ren en_drive en 2k
vrst rst_drive 0 pwl(0 {vdd} 45n {vdd} 45.06n 0)
rrst rst_drive rst 2k
"
foreach name {band5 band4 band3 band2 band1 band0} value [bits $band 6] {
    append deck [control_source $name [expr {$value * $vdd}]]
}
foreach name {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} value [bits $fine_code 10] {
    append deck [control_source $name [expr {$value * $vdd}]]
}
foreach name {mod4 mod3 mod2 mod1 mod0} value [bits $modulus 5] {
    append deck [control_source $name [expr {$value * $vdd}]]
}
foreach name {vmode realign} {
    append deck [control_source $name 0]
}
append deck [control_source fixed $vdd]
foreach name {trim2 trim1 trim0} value [bits $tdc_trim 3] {
    append deck [control_source $name [expr {$value * $vdd}]]
}
foreach node {sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0} {
    append deck "c$node $node 0 5f\n"
}

# the first 50 ns start the blocks, the next 5 reference cycles are measured. The free-running dco
# gains about 0.24 ns a cycle on ref, so the tdc windows and the supply current creep up across
# the window (0.02 mW a cycle at tt)
set from 50
set to [expr {$from + 20 * $cycles}]
# 20 dco periods a reference cycle, which fit the window at 1.1 GHz
set periods [expr {20 * $cycles}]
append deck ".control
set num_threads=1
tran 20p ${to}n 0 20p
meas tran supply avg i(vdd) from=${from}n to=${to}n
meas tran early when v(xtop.dco_out)=$half rise=1 td=${from}n
meas tran late when v(xtop.dco_out)=$half rise=[expr {$periods + 1}] td=${from}n
let total_mw = -supply * $vdd * 1000
let dco_ghz = $periods / (late - early) / 1e9
print total_mw dco_ghz
.endc
.end
"
set values [run_deck power $deck]
set power [need $values total_mw]
set frequency [need $values dco_ghz]
if {$frequency < 1.1} {
    fail "the dco ran at $frequency GHz, below 1.1 GHz"
}
puts "total_mw = [format %.3f $power]"
puts "dco_ghz = [format %.4f $frequency]"
