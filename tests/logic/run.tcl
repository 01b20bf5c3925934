#!/usr/bin/env tclsh
# logic testbenches in Icarus; a run listed in misses.txt may fail and is printed as a listed miss

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
file mkdir $build

# testbench, run name, parameters
set runs {
    tb_reset        tb_reset            {}
    tb_watgro_logic tb_watgro_logic     {}
    tb_capture      tb_capture          {}
    tb_mash11       tb_mash11           {}
    tb_tdc_decode   tb_tdc_decode       {}
    tb_pi_filter    tb_pi_filter        {}
    tb_cfg_regs     tb_cfg_regs         {}
    tb_lms_cal      tb_lms_cal          {}
    tb_cold_start   tb_cold_start       {}
    tb_cold_start   cold_start_20_5     {FRAC_WORD=32768}
    tb_cold_start   cold_start_15_third {INT_WORD=15 FRAC_WORD=21845}
    tb_cold_start   cold_start_15_99    {INT_WORD=15 FRAC_WORD=64881}
    tb_cold_start   cold_start_gain_low {FINE_GAIN_SCALE=0.7}
    tb_cold_start   cold_start_gain_high {FINE_GAIN_SCALE=1.4}
    tb_cold_start   cold_start_no_band  {TOP_HZ=0.9e9 EXPECT_FAILURE=1}
    tb_standby      standby_warm        {}
    tb_standby      standby_cool        {DRIFT_PPM=-2000}
    tb_standby      standby_new_word    {NEW_WORD=1}
    tb_band_search  tb_band_search      {}
    tb_band_search  band_search_15_0    {INT_WORD=15 FRAC_WORD=0}
    tb_band_search  band_search_16_3    {INT_WORD=16 FRAC_WORD=19661}
    tb_band_search  band_search_18_5    {INT_WORD=18 FRAC_WORD=32768}
    tb_band_search  band_search_22_0    {INT_WORD=22 FRAC_WORD=0}
    tb_band_search  band_search_lock_700 {TOP_HZ=1.3224e9}
    tb_band_search  band_search_lock_300 {TOP_HZ=1.2511e9}
}

set misses [dict create]
set in [open [file join $root tests logic misses.txt] r]
while {[gets $in line] >= 0} {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        puts stderr "misses.txt: unreadable line: $line"
        exit 2
    }
    dict set misses $name $reason
}
close $in

set sources [lsort [glob [file join $root logic *.sv]]]
lappend sources [file join $root tests logic watgro_preset.sv]
set passed 0
set failed 0
set listed 0

proc judge {bench name output} {
    global build misses passed failed listed
    set result failed
    if {$output ne ""} {
        set log [open [file join $build $name.log] w]
        puts $log $output
        close $log
        puts $output
        if {[regexp -line "^$bench: (\\d+) passed, 0 failed\$" $output -> count] && $count > 0} {
            set result passed
        }
    }

    if {$result eq "passed"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "$name: passes but is listed in misses.txt"
        }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "$name: listed miss: [dict get $misses $name]"
    } else {
        incr failed
        puts "$name: FAILED"
    }
}

# four simulations at a time, judged in the order of the list
proc drain {} {
    global running
    foreach entry $running {
        lassign $entry bench name channel
        set output [read $channel]
        catch {close $channel}
        judge $bench $name $output
    }
    set running {}
}

set running {}
foreach {bench name parameters} $runs {
    set image [file join $build $name.vvp]
    set defines {}
    foreach parameter $parameters {
        lappend defines -P$bench.$parameter
    }
    if {[catch {exec iverilog -g2012 -I [file join $root logic] -I [file join $root tests logic] \
            -s $bench {*}$defines -o $image {*}$sources [file join $root tests logic $bench.sv] 2>@1} message]} {
        drain
        puts "$name: iverilog: $message"
        judge $bench $name ""
        continue
    }
    lappend running [list $bench $name [open "|vvp -n $image 2>@1" r]]
    if {[llength $running] == 4} {
        drain
    }
}
drain

puts "logic: $passed passed, $failed failed"
if {$listed > 0} {
    puts "logic: $listed listed misses (tests/logic/misses.txt)"
}
exit [expr {$failed > 0}]
