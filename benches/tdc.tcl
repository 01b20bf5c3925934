#!/usr/bin/env tclsh

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "tdc: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

proc fail {message} {
    puts stderr "tdc: $message"
    exit 1
}

# each window plan runs in a folder of its own, with the corner's header and cells after the deck's title
proc run_plan {plan deck} {
    global root dir vdd env
    set folder [file join $dir $plan]
    file mkdir $folder
    set in [open [file join $root benches $deck.sp] r]
    set title [gets $in]
    set body [string map [list {$ROOT} $root] [read $in]]
    close $in
    set out [open [file join $folder $deck.sp] w]
    puts $out "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
    close $out

    if {[catch {exec python3 -m measure.tdc stimulus $plan $vdd > [file join $folder tdc_stimulus.sp]} message]} {
        fail "no stimulus for $plan: $message"
    }

    set log [file join $folder $deck.log]
    cd $folder
    set failed [catch {exec ngspice -b $deck.sp > $log 2>@1} message]
    cd $root
    if {$failed} {
        fail "ngspice failed on $plan ($message); see $log"
    }
    set in [open $log r]
    set text [read $in]
    close $in
    foreach pattern {{(?mi)^\s*error\M.*$} {(?mi)^.*timestep too small.*$} {(?mi)^.*simulation interrupted.*$}} {
        if {[regexp $pattern $text line]} {
            fail "$plan: [string trim $line]; see $log"
        }
    }

    if {[catch {exec python3 -m measure.tdc $plan $folder 2>@1} figures]} {
        fail "$plan: $figures"
    }
    puts $figures
}

# a mismatch sample serves the Vernier step alone, so it runs the trim ramp alone
set decks {trim tdc_trim plain tdc_plain vernier tdc_vernier order tdc_vernier}
if {[llength $argv]} {
    set plans $argv
} elseif {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set plans {trim}
} else {
    set plans {trim plain vernier order}
}
foreach plan $plans {
    if {![dict exists $decks $plan]} {
        fail "no window plan $plan"
    }
    run_plan $plan [dict get $decks $plan]
}
