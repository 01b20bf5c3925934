#!/usr/bin/env tclsh
# synthesis of the logic to sky130_fd_sc_hd and static timing at ss_100C_1v60 with a 5% derate
# usage: tclsh scripts/synth_sta.tcl ?output folder?  (default build/synth)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build synth]}]]
file mkdir $out

if {![info exists env(PDK_ROOT)]} {
    puts stderr "synth_sta: PDK_ROOT is not set"
    exit 2
}
# the slowest Liberty of the library near the specification's corner; it has none at 1.71 V and 125 C
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]
if {![file exists $liberty]} {
    puts stderr "synth_sta: no Liberty at $liberty"
    exit 2
}

set modules {watgro_logic cfg_regs sequencer band_search mash11 tdc_decode pi_filter lms_cal lock_detect standby_ctrl}
set sources {}
foreach module $modules {
    lappend sources [file join $root logic $module.sv]
}
set netlist [file join $out watgro_logic.v]
set repaired [file join $out watgro_logic_repaired.v]
set cells_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set tech_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

# synthesis
set script [open [file join $out synth.ys] w]
puts $script "read_slang -D SYNTHESIS -I [file join $root logic] --top watgro_logic [join $sources]
synth -top watgro_logic -flatten -run :fine
techmap -map +/techmap.v -map +/choices/kogge-stone.v
synth -top watgro_logic -run fine:
dfflibmap -liberty $liberty
abc -liberty $liberty -D 5000
opt_clean
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
autoname
stat -liberty $liberty
write_verilog -noattr $netlist"
close $script
if {[catch {exec yosys -q -l [file join $out synth.log] [file join $out synth.ys] 2>@1} message]} {
    puts stderr "synth_sta: yosys failed: $message"
    exit 1
}

# Fanout is buffered as the flow's repair_design would do it, before placement, so with no wire load.
set script [open [file join $out repair.tcl] w]
puts $script "read_lef $tech_lef
read_lef $cells_lef
read_liberty $liberty
read_verilog $netlist
link_design watgro_logic
create_clock -name ref -period 20.0 \[get_ports ref_clk\]
create_clock -name ckv -period 11.2 \[get_ports ckv\]
set_max_fanout 12 \[current_design\]
repair_design
write_verilog $repaired
exit"
close $script
if {[catch {exec openroad -no_init -exit [file join $out repair.tcl] > [file join $out repair.log] 2>@1} message]} {
    puts stderr "synth_sta: openroad repair_design failed: $message"
    exit 1
}

# Constraints. The rising edge of ref opens a window that ends at most 8 ns later, and the logic reads
# the tdc on the falling edge. ckv runs at most at 1.25 GHz over the divider's least modulus of 14.
# The two clocks are asynchronous: the prediction register crosses into ref a whole divider cycle
# after it was written, and the word crosses by toggle handshake, so neither crossing is timed.
set script [open [file join $out sta.tcl] w]
puts $script "read_liberty $liberty
read_verilog $repaired
link_design watgro_logic
create_clock -name ref -period 20.0 \[get_ports ref_clk\]
create_clock -name ckv -period 11.2 \[get_ports ckv\]
set_clock_groups -asynchronous -group ref -group ckv
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_input_transition 0.2 \[all_inputs\]
set_load 0.01 \[all_outputs\]
set_input_delay 8.0 -clock ref \[get_ports {sign lap* ph*}\]
set_input_delay 2.0 -clock ref \[get_ports {reg_write reg_address* reg_data*}\]
set_false_path -from \[get_ports {rst_n int_word* frac_word* mode* standby_req}\]
set_false_path -through \[get_pins -hierarchical */RESET_B\]
set_false_path -through \[get_pins -hierarchical */SET_B\]
set_output_delay 2.0 -clock ref \[get_ports {band* fine* trim* vmode fixed realign tdc_rst en_dco en_div en_out}\]
set_output_delay 2.0 -clock ckv \[get_ports {div_mod*}\]
set_false_path -to \[get_ports {reg_read_data* lock lol cfg_error cal_fail band_q* fine_q* trim_q* integ_q*}\]
puts \"setup_slack_ns = \[format %.3f \[sta::worst_slack -max\]\]\"
puts \"hold_slack_ns = \[format %.3f \[sta::worst_slack -min\]\]\"
report_checks -path_delay max -group_path_count 1 -fields {fanout}
puts \"path window to fine word\"
report_checks -path_delay max -to \[get_cells {loop_filter.fine*_Q* loop_filter.state*_Q*}\] -fields {fanout}
puts \"path prediction to mode\"
report_checks -path_delay max -to \[get_cells {decoder.vmode*_Q* decoder.fixed*_Q*}\] -fields {fanout}
exit"
close $script
if {[catch {exec sta -no_init -exit [file join $out sta.tcl] > [file join $out sta.log] 2>@1} message]} {
    puts stderr "synth_sta: sta failed: $message"
    exit 1
}

# figures
set log [open [file join $out synth.log]]
set text [read $log]
close $log
if {![regexp {Chip area for module '\\watgro_logic': ([0-9.]+)} $text -> area]
    || ![regexp -all -line {^\s+(\d+) cells$} $text -> cells]} {
    puts stderr "synth_sta: no cell count in the synthesis log"
    exit 1
}
set log [open [file join $out sta.log]]
set text [read $log]
close $log
if {![regexp -line {^setup_slack_ns = (\S+)$} $text -> setup] || ![regexp -line {^hold_slack_ns = (\S+)$} $text -> hold]} {
    puts stderr "synth_sta: no slack in the timing log"
    exit 1
}
foreach {name marker} {window_slack_ns {path window to fine word} mode_slack_ns {path prediction to mode}} {
    set start [string first $marker $text]
    if {$start < 0 || ![regexp {(-?[0-9.]+)\s+slack} [string range $text $start end] -> slack($name)]} {
        puts stderr "synth_sta: no slack for the $marker"
        exit 1
    }
}
puts "cells = $cells"
puts "area_um2 = $area"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "window_slack_ns = $slack(window_slack_ns)"
puts "mode_slack_ns = $slack(mode_slack_ns)"
