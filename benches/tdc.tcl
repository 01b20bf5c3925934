#!/usr/bin/env tclsh
# tdc bench: the deck benches/tdc.sp at the corner and its measurement. A mismatch sample is
# refused with its reason: Vernier mode does not work yet, and a run takes about 20 minutes,
# so ten samples at three corners would not fit a sign-off run

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "tdc: $name is not set"
        exit 2
    }
}
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    puts stderr "tdc: mismatch samples of the Vernier step are not run yet"
    exit 1
}
set dir $env(SIGNOFF_DIR)

set in [open [file join $root benches tdc.sp] r]
set title [gets $in]
set body [read $in]
close $in
set out [open [file join $dir tdc.sp] w]
puts $out "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
close $out

# the deck writes its data files into the folder it runs in
cd $dir
if {[catch {exec ngspice -b tdc.sp > tdc.log 2>@1} message]} {
    puts stderr "tdc: ngspice failed ($message); see [file join $dir tdc.log]"
    exit 1
}
cd $root
if {[catch {exec python3 -m measure.tdc 2>@1} figures]} {
    puts stderr "tdc: $figures"
    exit 1
}
puts $figures
