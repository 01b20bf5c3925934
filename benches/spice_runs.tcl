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

# a code as a list of bits, most significant first
proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# pwl points of each band line for one run that steps through bands, a band each segment_ns
# from settle_ns, the lines held at the first band before it
proc band_steps {bands settle_ns segment_ns vdd} {
    set waves [dict create]
    foreach band $bands index [lsearch -all $bands *] {
        set begin [expr {$settle_ns + $index * $segment_ns}]
        set end [expr {$begin + $segment_ns - 0.06}]
        foreach bit {5 4 3 2 1 0} value [bits $band 6] {
            set level [expr {$value * $vdd}]
            if {$index == 0} {
                dict append waves band$bit "0 $level "
            }
            dict append waves band$bit "${begin}n $level ${end}n $level "
        }
    }
    return [dict map {name wave} $waves {string trim $wave}]
}

# the run and four periods timed from 2 ns into each of count band steps
proc band_step_periods {count settle_ns segment_ns half} {
    set stop [expr {$settle_ns + $count * $segment_ns}]
    set text ".control\nset num_threads=1\ntran 20p ${stop}n 0 20p\n"
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$settle_ns + $index * $segment_ns + 2.0}]
        set to [expr {$settle_ns + ($index + 1) * $segment_ns}]
        append text "meas tran early when v(dco_out)=$half rise=1 from=${from}n to=${to}n
meas tran late when v(dco_out)=$half rise=5 from=${from}n to=${to}n
let dco_period = (late - early) / 4
print dco_period
"
    }
    return $text
}
