#!/usr/bin/env tclsh

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "divider: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)

# the external-clock deck and the dco-driven deck run at once, each in a folder of its own
set channels {}
foreach deck {divider divider_reach} {
    set folder [file join $dir $deck]
    file mkdir $folder
    set in [open [file join $root benches $deck.sp] r]
    set title [gets $in]
    set body [string map [list {$ROOT} $root] [read $in]]
    close $in
    set out [open [file join $folder $deck.sp] w]
    puts $out "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
    close $out
    cd $folder
    lappend channels $deck [open "|ngspice -b $deck.sp >& $deck.log" w]
    cd $root
}

set failed 0
foreach {deck channel} $channels {
    set log [file join $dir $deck $deck.log]
    if {[catch {close $channel} message]} {
        puts stderr "divider: ngspice failed on $deck ($message); see $log"
        set failed 1
        continue
    }
    set in [open $log r]
    set text [read $in]
    close $in
    if {[regexp {(?mi)^\s*error\M.*$|^.*timestep too small.*$|^.*simulation\(s\) aborted.*$} $text line]} {
        puts stderr "divider: $deck: [string trim $line]; see $log"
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
