# a deck from benches/SOURCE.sp in FOLDER, with the corner's header and cells after its title
proc write_deck {source folder} {
    global root env
    file mkdir $folder
    set in [open [file join $root benches $source.sp] r]
    set title [gets $in]
    set body [string map [list {$ROOT} $root] [read $in]]
    close $in
    set out [open [file join $folder $source.sp] w]
    puts $out "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
    close $out
}

# ngspice starts in the deck's folder; closing the pipe waits for it and reports its exit
proc start_spice {folder deck} {
    global root
    cd $folder
    set channel [open "|ngspice -b $deck.sp >& $deck.log" w]
    cd $root
    return $channel
}

proc finish_spice {folder deck channel} {
    set log [file join $folder $deck.log]
    if {[catch {close $channel} message]} {
        error "ngspice failed on $deck ($message); see $log"
    }
    set in [open $log r]
    set text [read $in]
    close $in
    foreach pattern {{(?mi)^\s*error\M.*$} {(?mi)^.*timestep too small.*$} {(?mi)^.*simulation interrupted.*$}
                     {(?mi)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            error "$deck: [string trim $line]; see $log"
        }
    }
}

# the log's `name = value` lines as a dict of lists; an error line or a failed measure fails it
proc log_values {log name} {
    set values [dict create]
    set in [open $log r]
    while {[gets $in line] >= 0} {
        # gmin stepping may fail on the way to an operating point that source stepping then finds
        if {[regexp -nocase {^\s*warning\y} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|\mfailed\M|out of interval|timestep too small} $line]} {
            close $in
            error "$name: $line; see $log"
        }
        if {[regexp {^([a-z_][a-z0-9_.]*)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> key value]} {
            dict lappend values $key $value
        }
    }
    close $in
    return $values
}
