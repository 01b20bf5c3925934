#!/usr/bin/env tclsh
# logic bench: the reset test of the top in Icarus; every output must be known after reset

set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set image [file join $dir tb_reset.vvp]
set sources [lsort [glob [file join $root logic *.sv]]]

if {[catch {exec iverilog -g2012 -I [file join $root tests logic] -s tb_reset -o $image {*}$sources [file join $root tests logic tb_reset.sv] 2>@1} message]} {
    puts stderr "logic: iverilog: $message"
    exit 1
}
# a testbench that stops on a failed check exits non-zero, and so does this bench
if {[catch {exec vvp -n $image} output]} {
    puts stderr "logic: tb_reset: $output"
    exit 1
}
if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]} {
    puts stderr "logic: tb_reset printed no count of unknown outputs"
    exit 1
}
if {![regexp -line {^tb_reset: (\d+) passed, (\d+) failed$} $output -> passed failed] || $passed == 0} {
    puts stderr "logic: tb_reset printed no result line"
    exit 1
}
puts "unknown_outputs = $unknown"
