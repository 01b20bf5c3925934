#!/usr/bin/env tclsh

set root [pwd]
set mode [lindex $argv 0]
if {$mode ni {loop whole}} {
    puts stderr "usage: tclsh benches/loop.tcl loop|whole"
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
set corner $env(SIGNOFF_CORNER)

# frequency plan; the modulator's input carries a constant 17th bit of one
set f_ref 50e6
set t_ref [expr {1.0 / $f_ref}]
set int_word 20
set frac_word 6554
set ratio [expr {$int_word + ($frac_word + 0.5) / 65536.0}]
set f_target [expr {$ratio * $f_ref}]

set start_error_ps 200.0
set settle_cycles 80
set step_cycles 10
set step_lead 1
set step_lsb 3.5
set whole_cycles 46
set open_cycles 15

# the settling decks take breakpoints every pace_ps inside the tdc's windows and steps of up to
# coarse_step_ps between them
set pace_ps 40
set coarse_step_ps 200

# simulations at once in mode loop: the settling run and the step run
set jobs [expr {[info exists env(LOOP_JOBS)] ? $env(LOOP_JOBS) : 2}]

set bench loop
source [file join $root benches loop_decks.tcl]

# block fits at the corner, the tdc deck beside the dco decks
set tdc_run [start_deck tdc_cal [tdc_deck]]
set fit [dco_fit $f_target]
set band [dict get $fit band]
set fine_code [dict get $fit fine]
set fine_gain [dict get $fit gain]
set step_run [start_deck fine_step [fine_step_deck $band $fine_code]]
set in_place [in_place_timing [run_deck in_place [situ_deck $band $fine_code $int_word]]]
lassign [fine_step [finish_deck $step_run]] lag_ns pole_ns
lassign [tdc_calibration [finish_deck $tdc_run]] stage_ps tdc_offset_ps

# the fine preset that puts the dco in place on the target, and its period there
set oscillator [oscillator_fit $fit $fine_code $in_place $lag_ns $pole_ns]
set fine_init [expr {$fine_code + int(round(($f_target - [oscillator_frequency $oscillator $fine_code]) / $fine_gain))}]
set t_dco [expr {1.0 / [oscillator_frequency $oscillator $fine_init]}]
set retiming [expr {[dict get $in_place retiming] + 2 * ($t_dco - [dict get $in_place period])}]
set fixed_offset_ps [expr {$tdc_offset_ps + $retiming * 1e12}]

# register presets; the loop runs plain windows only with the lms frozen, so the gains stay as
# measured here and every window's step stays well above the deck's time step
lassign [loop_presets $fine_gain $t_dco $stage_ps $fixed_offset_ps $fine_init] registers gains
set registers [dict merge $registers [dict create INT_WORD $int_word FRAC_WORD $frac_word MODE 1 \
    BAND $band TRIM $tdc_trim CONTROL 12]]
set parameters [dict merge $gains [dict create FINE_INIT $fine_init LAG_NS $lag_ns]]

# the codes rest at their presets until the logic's reset
foreach {prefix value width} [list band $band 6 fine $fine_init 10 mod $int_word 5 trim $tdc_trim 3] {
    foreach bit [bits $value $width] index [lreverse [lsearch -all [bits $value $width] *]] {
        dict set rest_levels $prefix$index $bit
    }
}

puts "preset_band = $band"
puts "preset_fine = $fine_init"
puts "fine_khz_per_lsb = [format %.2f [expr {$fine_gain / 1e3}]]"
puts "fine_lag_ns = [format %.2f $lag_ns]"
puts "fine_pole_ns = [format %.2f $pole_ns]"
puts "tdc_stage_ps = [format %.2f $stage_ps]"
puts "tdc_fixed_offset_ps = [format %.1f $fixed_offset_ps]"
# behavioural open loop: the residue of the first window the filter takes, from which the start
# of the dco is moved to give each run its starting error. Its ckv edges reach the node later than
# the transistor divider's would, by the logic's output delay, the bridge and the driver, so the
# transistor runs start that much earlier, with the divider timed by the deck in place.
set third [expr {[dict get $in_place third_after_enable] \
    + [dict get $in_place third_after_first] * ($t_dco / [dict get $in_place period] - 1)}]
proc oscillator {shift_ns} {
    global third t_dco oscillator
    set start [expr {([enable_ns] + $shift_ns) * 1e3 + $third * 1e12 \
        - [dict get $oscillator OUT_DELAY_PS] - 42 * $t_dco * 1e12}]
    return [dict merge $oscillator [dict create START_PS $start FIRST_OUT 2]]
}
compile_logic $registers [file join $dir logic_runs.vvp]
compile_logic [dict merge $registers {PROPORTIONAL 0 INTEGRAL 0}] [file join $dir logic_open.vvp] [oscillator 0.0]
set values [run_deck settle_open [settle_deck [file join $dir logic_open.vvp] [file join $dir open.rec] $open_cycles \
    $pace_ps $coarse_step_ps]]
lassign [open_loop_fit $values [file join $dir open.rec] $ratio] open_error open_first
set launched [expr {[dict get [oscillator 0.0] START_PS] * 1e-12 + 42 * $t_dco \
    + [dict get $oscillator OUT_DELAY_PS] * 1e-12}]
set extra_ps [expr {([lindex [need $values ckv_edge 3] 2] - $launched) * 1e12}]

proc start_shift {error_ps {extra_ps 0.0}} {
    global open_error t_ref
    set shift [expr {($error_ps - $open_error + $extra_ps) * 1e-12}]
    set shift [expr {$shift - $t_ref * round($shift / $t_ref)}]
    return [expr {$shift * 1e9}]
}

# the logic writes a window's record three ref edges after the window
set record_lag 3

# the divider's first cycle follows the state that the whole circuit's operating point leaves in its
# cells, which the deck in place lacks, so a short whole-loop run times its third output
proc whole_shift {shift_ns} {
    global dir third
    set values [run_deck start_probe [loop_deck [file join $dir logic_runs.vvp] [file join $dir probe.rec] 7 $shift_ns]]
    set slip [expr {[lindex [need $values ckv_edge 3] 2] - ([enable_ns] + $shift_ns) * 1e-9 - $third}]
    puts "divider_slip_ns = [format %.3f [expr {$slip * 1e9}]]"
    return [expr {$shift_ns - $slip * 1e9}]
}

if {$mode eq "whole"} {
    set values [run_deck whole [loop_deck [file join $dir logic_runs.vvp] [file join $dir whole.rec] \
        [expr {$open_first + $whole_cycles + $record_lag}] [whole_shift [start_shift $start_error_ps $extra_ps]]]]
    set record [loop_record $values [file join $dir whole.rec] 0 $whole_cycles \
        [file join $dir whole_record.txt] {}]
    set start [lindex [open_loop_fit $values [file join $dir whole.rec] $ratio] 0]
    set out [open $record a]
    puts $out [join [model_response $parameters $fine_gain $t_dco $stage_ps $pole_ns $start $whole_cycles 1] \n]
    close $out
    puts "start_error_ps = [format %.1f $start]"
    puts [measure [list whole $record]]
    puts "note: every loop figure is from the whole loop on transistors (schematic) at $corner,\
        $whole_cycles cycles from the preset codes"
    exit 0
}

# settling run beside the step run, which delays every ref edge from the window step_lead after
# the first one on
compile_logic $registers [file join $dir logic_settle.vvp] [oscillator [start_shift $start_error_ps]]
set settle_run [start_deck settle [settle_deck [file join $dir logic_settle.vvp] [file join $dir settle.rec] \
    [expr {$open_first + $settle_cycles + $record_lag}] $pace_ps $coarse_step_ps]]

set step_ps [expr {10.0 * ceil($step_lsb * 2 * $stage_ps / 10.0)}]
set step_shift [whole_shift [start_shift 0.0 $extra_ps]]
set step_edge [expr {$open_first + $step_lead}]
set step_total [expr {$step_edge + $step_cycles + $record_lag - 1}]
set step_run [start_deck step [loop_deck [file join $dir logic_runs.vvp] [file join $dir step.rec] \
    $step_total $step_shift $step_ps $step_edge]]
if {$jobs < 2} {
    set step [finish_deck $step_run]
}

set settle_values [finish_deck $settle_run]
set settle_start [lindex [open_loop_fit $settle_values [file join $dir settle.rec] $ratio] 0]
set settle_record [loop_record $settle_values [file join $dir settle.rec] 0 $settle_cycles \
    [file join $dir settle_record.txt] {}]
set settle_figures [measure [list settle $settle_record]]

if {$jobs >= 2} {
    set step [finish_deck $step_run]
}
lassign [open_loop_fit $step [file join $dir step.rec] $ratio] step_start step_first
if {$step_first != $open_first} {
    fail "the transistor loop took its first window at ref edge $step_first, the open loop at $open_first"
}
if {abs($step_start) > 2 * $stage_ps} {
    fail "the transistor loop started [format %.0f $step_start] ps from lock, more than a plain LSB"
}

# the record begins with the window before the step; the model's response starts at the step's
set step_record [loop_record $step [file join $dir step.rec] [expr {$step_edge - 1}] [expr {$step_cycles + 1}] \
    [file join $dir step_record.txt] [concat [list "lsb_s 0 [expr {2 * $stage_ps * 1e-12}]"] \
    [model_response $parameters $fine_gain $t_dco $stage_ps $pole_ns [expr {-$step_ps}] $step_cycles 0]]]
set step_figures [measure [list step $step_record]]

puts "settle_start_error_ps = [format %.1f $settle_start]"
puts $settle_figures
puts "note: phase_error_ps, drift_ps and residue_jumps are from the settling run at $corner:\
    behavioural dco and divider fitted to their transistor benches here, the tdc on transistors\
    (schematic), the logic in d_cosim, $settle_cycles cycles from a [format %.0f $settle_start] ps phase error"
puts "step_start_error_ps = [format %.1f $step_start]"
puts "step_ps = [format %.0f $step_ps]"
puts $step_figures
puts "note: step_mismatch_pct, step_count_error_lsb and step_correction_sign are from one run of\
    the whole loop on transistors (schematic) at $corner from a state in lock, $step_cycles cycles\
    from the window of a [format %.0f $step_ps] ps step of ref; the model starts from the error\
    measured at that window, and the count error holds the window's own quantisation"
