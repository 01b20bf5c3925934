#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build synth]}]]
file mkdir $out

if {![info exists env(PDK_ROOT)]} {
    puts stderr "synth_sta: PDK_ROOT is not set"
    exit 2
}
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
# the slowest Liberty of the library near the specification's corner; it has none at 1.71 V and 125 C
set liberty [file join $library lib sky130_fd_sc_hd__ss_100C_1v60.lib]
set tech_lef [file join $library techlef sky130_fd_sc_hd__nom.tlef]
set cells_lef [file join $library lef sky130_fd_sc_hd.lef]
foreach path [list $liberty $tech_lef $cells_lef] {
    if {![file exists $path]} {
        puts stderr "synth_sta: missing $path"
        exit 2
    }
}

set modules {watgro_logic cfg_regs sequencer band_search mash11 tdc_decode pi_filter lms_cal lock_detect standby_ctrl}
set sources {}
foreach module $modules {
    lappend sources [file join $root logic $module.sv]
}
set netlist [file join $out watgro_logic.v]

# Synthesis. Booth multipliers and Kogge-Stone carries keep the arithmetic shallow.
set script [open [file join $out synth.ys] w]
puts $script "read_slang -D SYNTHESIS -I [file join $root logic] --top watgro_logic [join $sources]
synth -top watgro_logic -flatten -booth -run :fine
techmap -map +/techmap.v -map +/choices/kogge-stone.v
synth -top watgro_logic -run fine:
dfflibmap -liberty $liberty
abc -liberty $liberty -D 5000
opt_clean
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
stat -liberty $liberty
write_verilog -noattr $netlist"
close $script
if {[catch {exec yosys -q -l [file join $out synth.log] [file join $out synth.ys] 2>@1} message]} {
    puts stderr "synth_sta: yosys failed: $message"
    exit 1
}

# Timing. The netlist is placed roughly and its fanout buffered as the flow's repair_design does, and
# OpenSTA inside OpenROAD times it with wire loads estimated from that placement.
#
# Constraints: the rising edge of ref opens a window that ends at most 8 ns later, and the logic reads
# the tdc on the falling edge. ckv runs at most at 1.1 GHz over the divider's least modulus of 14.
# The two clocks are asynchronous: the prediction crosses into ref a whole divider cycle after it was
# written, and the word crosses by toggle handshake, so neither crossing is timed. Reset recovery is
# left to the flow, which builds the reset tree.
set script [open [file join $out timing.tcl] w]
puts $script "read_lef $tech_lef
read_lef $cells_lef
read_liberty $liberty
read_verilog $netlist
link_design watgro_logic
create_clock -name ref -period 20.0 \[get_ports ref_clk\]
create_clock -name ckv -period 12.7 \[get_ports ckv\]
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
initialize_floorplan -utilization 45 -aspect_ratio 1 -core_space 5 -site unithd
make_tracks
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6 -skip_initial_place
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met4
estimate_parasitics -placement
set_max_fanout 16 \[current_design\]
repair_design
estimate_parasitics -placement

proc registers_of {pattern} {
    return \[get_cells -of_objects \[get_pins -of_objects \[get_nets \$pattern\] -filter {direction == output}\]\]
}
proc worst_to {cells} {
    set path \[find_timing_paths -to \$cells -path_delay max -group_path_count 1\]
    return \[get_property \[lindex \$path 0\] slack\]
}
set window \[registers_of {loop_filter.term_*}\]
set state \[registers_of {loop_filter.state* loop_filter.integrator* loop_filter.fine* loop_filter.clamped}\]
set mode \[registers_of {decoder.vmode decoder.fixed}\]
puts \"setup_slack_ns = \[format %.3f \[sta::worst_slack -max\]\]\"
puts \"hold_slack_ns = \[format %.3f \[sta::worst_slack -min\]\]\"
puts \"window_slack_ns = \[format %.3f \[worst_to \$window\]\]\"
puts \"state_slack_ns = \[format %.3f \[worst_to \$state\]\]\"
puts \"mode_slack_ns = \[format %.3f \[worst_to \$mode\]\]\"
report_design_area
report_checks -path_delay max -to \$window -fields {fanout}
report_checks -path_delay max -to \$state -fields {fanout}
report_checks -path_delay max -to \$mode -fields {fanout}
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -format end
exit"
close $script
if {[catch {exec openroad -no_init -exit [file join $out timing.tcl] > [file join $out timing.log] 2>@1} message]} {
    puts stderr "synth_sta: openroad failed: $message"
    exit 1
}

# figures
set log [open [file join $out synth.log]]
set text [read $log]
close $log
# the last statistics are those of the mapped netlist
set counts [regexp -all -inline -line {^\s+(\d+) cells$} $text]
if {![regexp {Chip area for module '\\watgro_logic': ([0-9.]+)} $text -> area] || [llength $counts] == 0} {
    puts stderr "synth_sta: no cell count in the synthesis log"
    exit 1
}
set cells [lindex $counts end]
puts "cells = $cells"
puts "area_um2 = $area"
set log [open [file join $out timing.log]]
set text [read $log]
close $log
foreach name {setup_slack_ns hold_slack_ns window_slack_ns state_slack_ns mode_slack_ns} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        puts stderr "synth_sta: no $name in the timing log"
        exit 1
    }
    puts "$name = $value"
}
