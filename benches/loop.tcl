#!/usr/bin/env tclsh
# model and loop benches: measure the blocks at the corner and fit the loop model to them;
# the loop bench then runs the whole transistor loop with the logic in d_cosim, from the
# preset codes with a starting phase error, and compares it with the model

set root [pwd]
set mode [lindex $argv 0]
if {$mode ni {model loop}} {
    puts stderr "usage: tclsh benches/loop.tcl model|loop"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "loop: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# the whole transistor loop takes about 50 minutes a corner, so only the typical corner runs it;
# the other corners wait for the two-run scheme (behavioural settling run, ten cycles on transistors)
if {$mode eq "loop" && $env(SIGNOFF_CORNER) ne "tt"} {
    puts stderr "loop: the two-run scheme that serves the corners other than tt is not built"
    exit 1
}

# frequency plan; the modulator's input carries a constant 17th bit of one
set f_ref 50e6
set t_ref [expr {1.0 / $f_ref}]
set int_word 20
set frac_word 6554
set ratio [expr {$int_word + ($frac_word + 0.5) / 65536.0}]
set f_target [expr {$ratio * $f_ref}]
set start_error_ps 200.0
set loop_cycles 46

set bench $mode
source [file join $root benches loop_decks.tcl]

lassign [dco_preset $f_target] band fine_code fine_gain

# the preset where the loop runs, with the divider's retiming delay
set values [run_deck dco_check [late_deck $band $fine_code]]
set t_dco [need $values dco_period]
set late_delay [retiming_delay $values]

# tdc gain and offset in fixed mode
lassign [tdc_calibration [run_deck tdc_cal [tdc_deck]]] stage_ps tdc_offset_ps

# presets and gains
set parameters [dict create \
    INT_WORD $int_word FRAC_WORD $frac_word BAND $band FINE_INIT $fine_code \
    STAGE_PS $stage_ps TDCO_PS [expr {$t_dco * 1e12}] \
    FIXED_OFFSET_PS [expr {$tdc_offset_ps + $late_delay * 1e12}]]
set parameters [dict merge $parameters [loop_gains $fine_gain $t_dco]]
set model [model_figures $parameters $fine_gain $t_dco $stage_ps]

puts "preset_band = $band"
puts "preset_fine = $fine_code"
puts "fine_khz_per_lsb = [format %.2f [expr {$fine_gain / 1e3}]]"
puts "tdc_stage_ps = [format %.2f $stage_ps]"
puts "tdc_fixed_offset_ps = [format %.1f [dict get $parameters FIXED_OFFSET_PS]]"
puts "bandwidth_mhz = [dict get $model bandwidth_mhz]"
puts "peaking_db = [dict get $model peaking_db]"
if {$mode eq "model"} {
    exit 0
}

# open loop at the preset codes: the dco runs a little slower with its loads in the top than
# alone, so the fine preset is corrected by the period measured here, and the start of the
# dco is moved to give the starting error with the corrected frequency
compile_logic [dict merge $parameters {KP 0 KI 0}] [file join $dir logic_open.vvp] [file join $dir open.rec]
set values [run_deck loop_open [loop_deck [file join $dir logic_open.vvp] 8 0.0]]
lassign [open_loop_fit $values [file join $dir open.rec] $ratio [enable_ns]] open_error t_open running
set correction [expr {int(round((1.0 / $t_open - $f_target) / -$fine_gain))}]
set f_corrected [expr {1.0 / $t_open + $correction * $fine_gain}]
dict set parameters FINE_INIT [expr {$fine_code + $correction}]
dict set parameters TDCO_PS [expr {1e12 / $f_corrected}]
dict set parameters FIXED_OFFSET_PS [expr {$tdc_offset_ps + ($late_delay - 2 * $t_dco + 2 / $f_corrected) * 1e12}]
set frequency_error [expr {$f_corrected - $f_target}]
set shift_ns [expr {($start_error_ps - $open_error + $running * ($f_corrected * $t_open - 1.0) * 1e12) / 1000.0}]

# closed loop from the preset codes with the starting error
compile_logic $parameters [file join $dir logic.vvp] [file join $dir loop.rec]
set values [run_deck loop [loop_deck [file join $dir logic.vvp] $loop_cycles $shift_ns]]
set record [write_record $values [file join $dir loop.rec] $parameters $fine_gain $stage_ps \
    [file join $dir loop_record.txt]]
if {[catch {exec python3 -m measure.loop $record 2>@1} figures]} {
    fail "measure.loop: $figures"
}
puts $figures
puts "open_loop_error_ps = [format %.1f $open_error]"
puts "fine_correction = $correction"
