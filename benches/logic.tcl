#!/usr/bin/env tclsh
# logic bench: the reset test of the top in Icarus, then the logic closed around the plant in cocotb

set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set python python3
if {[info exists env(LOGIC_PYTHON)]} {
    set python $env(LOGIC_PYTHON)
}

# reset test
set image [file join $dir tb_reset.vvp]
set sources [lsort [glob [file join $root logic *.sv]]]

if {[catch {exec iverilog -g2012 -I [file join $root logic] -I [file join $root tests logic] -s tb_reset -o $image {*}$sources [file join $root tests logic tb_reset.sv] 2>@1} message]} {
    puts stderr "logic: iverilog: $message"
    exit 1
}
# the testbench stops non-zero on a failed check; its failed checks count with the cases below
catch {exec vvp -n $image} output
if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]} {
    puts stderr "logic: tb_reset printed no count of unknown outputs: $output"
    exit 1
}
if {![regexp -line {^tb_reset: (\d+) passed, (\d+) failed$} $output -> passed reset_failed] || $passed == 0} {
    puts stderr "logic: tb_reset printed no result line: $output"
    exit 1
}
puts "unknown_outputs = $unknown"
puts "case tb_reset: [expr {$passed + $reset_failed}] checks, $reset_failed failed"
foreach line [split $output \n] {
    if {[string match "FAIL *" $line]} {
        puts "  tb_reset $line"
    }
}

# cases around the plant; the log keeps cocotb's own output
set log [file join $dir logic_bench.log]
if {[catch {exec $python [file join $root tests logic_bench run.py] --work [file join $dir logic_bench] >$log 2>@1} message]} {
    puts stderr "logic: the bench around the plant did not run: $message"
    exit 1
}
set handle [open $log]
set output [read $handle]
close $handle
foreach line [split $output \n] {
    if {[string match "case *" $line]} {
        puts $line
    }
}
if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
    puts stderr "logic: the bench around the plant printed no count of failures"
    exit 1
}
puts "failures = [expr {$failures + $reset_failed}]"
