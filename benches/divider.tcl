#!/usr/bin/env tclsh

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "divider: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)

source [file join $root benches spice_runs.tcl]

# the external-clock deck and the dco-driven deck run at once, each in a folder of its own
set channels {}
foreach deck {divider divider_reach} {
    write_deck $deck [file join $dir $deck]
    lappend channels $deck [start_spice [file join $dir $deck] $deck]
}

set failed 0
foreach {deck channel} $channels {
    if {[catch {finish_spice [file join $dir $deck] $deck $channel} message]} {
        puts stderr "divider: $message"
        set failed 1
        continue
    }
    file rename -force [file join $dir $deck $deck.dat] [file join $dir $deck.dat]
}
if {$failed} {
    exit 1
}

if {[catch {exec python3 -m measure.divider 2>@1} figures]} {
    puts stderr "divider: $figures"
    exit 1
}
puts $figures
