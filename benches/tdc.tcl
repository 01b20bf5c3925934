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

source [file join $root benches spice_runs.tcl]

set decks {trim tdc_trim threshold tdc_threshold plain tdc_plain sweep tdc_vernier order tdc_vernier}

# each window plan runs in a folder of its own; a trim deck runs the codes given, and the Vernier
# plans run at the code that the trim plan's walk picks
proc kind_of {plan} {
    return [expr {[string match trim* $plan] ? "trim" : $plan}]
}

proc deck_of {plan} {
    global decks
    return [dict get $decks [kind_of $plan]]
}

proc write_plan {plan {codes {}}} {
    global dir vdd
    set folder [file join $dir $plan]
    write_deck [deck_of $plan] $folder
    set arguments [list stimulus [kind_of $plan] $vdd]
    if {$codes ne ""} {
        lappend arguments $codes
    }
    if {$plan ne "threshold" && [catch {exec python3 -m measure.tdc {*}$arguments > [file join $folder tdc_stimulus.sp]} message]} {
        error "no stimulus for $plan: $message"
    }
}

proc start_plan {plan} {
    global dir
    return [start_spice [file join $dir $plan] [deck_of $plan]]
}

proc finish_plan {plan channel} {
    global dir
    finish_spice [file join $dir $plan] [deck_of $plan] $channel
}

proc measure_plan {plan {more {}}} {
    global dir
    if {[catch {exec python3 -m measure.tdc $plan [file join $dir $plan] {*}$more 2>@1} figures]} {
        error "$plan: $figures"
    }
    puts $figures
    return $figures
}

# TDC_DECKS caps the decks that run at once; a plan started beyond it waits for the oldest
set parallel 3
if {[info exists env(TDC_DECKS)] && $env(TDC_DECKS) ne ""} {
    set parallel $env(TDC_DECKS)
}
set running [dict create]
set simulated {}
set failed 0

proc finish {plan} {
    global running failed simulated
    set channel [dict get $running $plan]
    dict unset running $plan
    if {[catch {finish_plan $plan $channel} message]} {
        puts stderr "tdc: $message"
        set failed 1
        return 0
    }
    lappend simulated $plan
    return 1
}

proc launch {plan {codes {}}} {
    global running parallel failed
    if {[catch {write_plan $plan $codes} message]} {
        puts stderr "tdc: $message"
        set failed 1
        return
    }
    while {[dict size $running] >= $parallel} {
        finish [lindex [dict keys $running] 0]
    }
    dict set running $plan [start_plan $plan]
}

# a trim walk that leaves the codes run so far gets a further deck with the codes it needs next
proc trim_more {} {
    global dir
    set more {}
    for {set round 2} {$round <= 4} {incr round} {
        if {[catch {exec python3 -m measure.tdc trim_codes [file join $dir trim] {*}$more 2>@1} codes]} {
            error "trim: $codes"
        }
        if {$codes eq ""} {
            return $more
        }
        set plan trim_$round
        launch $plan $codes
        finish $plan
        lappend more [file join $dir $plan]
    }
    error "trim: the walk needs more codes after three further decks"
}

# a mismatch sample serves the Vernier step alone, so it runs the trim ramp alone, over the reset code
# and its neighbours; the Vernier plans need the trim plan's code and the run devices' thresholds first
set trim_codes {}
if {[llength $argv]} {
    set plans $argv
} elseif {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set plans {trim}
    set trim_codes [exec python3 -m measure.tdc trim_codes]
} else {
    set plans {plain sweep order}
}
set second [lmap plan $plans {expr {$plan in {sweep order} ? $plan : [continue]}}]
set first [lmap plan $plans {expr {$plan ni {sweep order} ? $plan : [continue]}}]
foreach plan {trim threshold} {
    if {[llength $second] && $plan ni $first} {
        set first [linsert $first 0 $plan]
    }
}
foreach plan [concat $first $second] {
    if {![dict exists $decks $plan]} {
        puts stderr "tdc: no window plan $plan"
        exit 1
    }
}

# every plan runs even after one has failed, so that the log holds all that could be measured
foreach plan $first {
    launch $plan [expr {$plan eq "trim" ? $trim_codes : ""}]
}

# the trim walk picks the code of the Vernier plans, and the thresholds serve their kill margins
set code ""
foreach plan {trim threshold} {
    if {[dict exists $running $plan]} {
        finish $plan
    }
    if {$plan in $simulated} {
        if {[catch {measure_plan $plan [expr {$plan eq "trim" ? [trim_more] : ""}]} figures]} {
            puts stderr "tdc: $figures"
            set failed 1
        } elseif {$plan eq "trim"} {
            regexp -line {^trim_code = (\d+)$} $figures -> code
        }
    }
}
if {[llength $second] && $code eq ""} {
    puts stderr "tdc: no trim code for the Vernier plans"
    exit 1
}
foreach plan $second {
    launch $plan $code
}
foreach plan [dict keys $running] {
    finish $plan
}
foreach plan $simulated {
    if {$plan ni {trim threshold} && ![string match trim_* $plan] && [catch {measure_plan $plan} message]} {
        puts stderr "tdc: $message"
        set failed 1
    }
}
exit $failed
