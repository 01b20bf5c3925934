#!/usr/bin/env tclsh

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set half [expr {$vdd / 2}]

# band search runs on the corner's DCO at words across the output range; the noise, spur and relock
# rows, judged at three corners, take the band that it finds at N.f 20.1
set f_ref 50e6
set words {15.0 16.3 18.5 20.1 22.0}
set noise_word 20.1
set noise_corners {tt ss_hot ff_cold}
set int_word 20
set frac_word 6554
set ratio [expr {$int_word + (2 * $frac_word + 1) / 131072.0}]
set f_target [expr {$ratio * $f_ref}]
set fine_codes {256 384 512 640 768}
set drift_c 20.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# the Vernier sweep's input-referred step and zero at this corner, from the table that
# scripts/tdc_corners.py writes from a run of the tdc bench
proc tdc_corner {corner} {
    global root
    set in [open [file join $root benches tdc_corners.txt]]
    set lines [split [string trim [read $in]] \n]
    close $in
    set header {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
        } elseif {[lindex $fields 0] eq $corner && [llength $fields] == [llength $header]} {
            foreach name $header value $fields {
                dict set figures $name $value
            }
            return $figures
        }
    }
    fail "benches/tdc_corners.txt has no line for $corner"
}
source [file join $root benches spice_runs.tcl]

proc scan_values {log name} {
    if {[catch {log_values $log $name} values]} {
        fail $values
    }
    return $values
}

# decks side by side, each {name text}; the values of each, in order
proc run_decks {decks} {
    global dir
    set running {}
    foreach deck $decks {
        lassign $deck name text
        set path [file join $dir $name.sp]
        set out [open $path w]
        puts $out $text
        close $out
        lappend running [list $name [open "|ngspice -b $path >& [file join $dir $name.log]" w]]
    }
    set failures {}
    foreach entry $running {
        lassign $entry name channel
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on $name.sp ($message)"
        }
    }
    if {[llength $failures]} {
        fail [join $failures "; "]
    }
    return [lmap entry $running {scan_values [file join $dir [lindex $entry 0].log] [lindex $entry 0].sp}]
}

# another bench's script, run into a folder of its own below this run's
proc run_script {name command} {
    global dir env
    set folder [file join $dir $name]
    file mkdir $folder
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $folder
    set log [file join $folder $name.out]
    set failed [catch {exec {*}$command > $log 2>@1} message]
    set env(SIGNOFF_DIR) $saved
    if {$failed} {
        fail "$name failed ($message); see $log"
    }
    return [scan_values $log $name]
}

proc need {values key {count 1}} {
    if {![dict exists $values $key] || [llength [dict get $values $key]] < $count} {
        fail "measure $key missing or short"
    }
    return [dict get $values $key]
}

set band_names {band5 band4 band3 band2 band1 band0}
set fine_names {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0}

# bias and dco, the output loaded with the divider's clock input and the buffer's input;
# the enable and every code come through the 2 kohm source impedance of a logic output
proc dco_deck {title} {
    global env root
    set deck "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.options method=trap
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xdco vdd 0 nbias pbias en band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
cload dco_out 0 15f
ven en_drive 0 pwl(0 0 1n 0 1.06n {vdd})
ren en_drive en 2k
"
    foreach name {band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} {
        append deck "r$name ${name}_drive $name 2k\n"
    }
    return $deck
}

proc set_codes {band fine} {
    global vdd band_names fine_names
    set lines ""
    foreach name $band_names value [bits $band 6] {
        append lines "alter v$name dc = [expr {$value * $vdd}]\n"
    }
    foreach name $fine_names value [bits $fine 10] {
        append lines "alter v$name dc = [expr {$value * $vdd}]\n"
    }
    return $lines
}

proc static_sources {} {
    global band_names fine_names
    set lines ""
    foreach name [concat $band_names $fine_names] {
        append lines "v$name ${name}_drive 0 dc 0\n"
    }
    return $lines
}

# The DCO runs up to 0.4% fast for its first 20 ns after the enable, which moves a count
# difference by 3%, so the periods are taken from 30 ns on. The run stops once the last edge
# can have come at the slowest period expected.
proc period_lines {bound {periods 16}} {
    global half
    set stop [expr {33.0 + ($periods + 1) * $bound * 1e9}]
    return "tran 20p ${stop}n 0 20p
meas tran early when v(dco_out)=$half rise=1 td=30n
meas tran late when v(dco_out)=$half rise=[expr {$periods + 1}] td=30n
let dco_period = (late - early) / $periods
print dco_period
destroy all
"
}

# one period for each {band fine} point
proc points_deck {points bound {periods 16}} {
    set deck [dco_deck "dco periods for the loop model"]
    append deck [static_sources] ".control\nset num_threads=1\n"
    foreach point $points {
        append deck [set_codes {*}$point] [period_lines $bound $periods]
    }
    return "$deck.endc\n.end\n"
}

# the same point at the corner's temperature and drift_c away, inside -40 to 125 C
proc temperature_deck {band fine other bound} {
    global temp
    set deck [dco_deck "dco temperature coefficient for the loop model"]
    append deck [static_sources] ".control\nset num_threads=1\n" [set_codes $band $fine]
    foreach degrees [list $temp $other] {
        append deck "option temp=$degrees\n" [period_lines $bound]
    }
    return "$deck.endc\n.end\n"
}

# start from the enable, then a fine word step at step_ns; every rising edge is printed, and the
# run stops once the last can have come at the slowest period expected
proc step_deck {band low high step_ns edges bound} {
    global vdd half band_names fine_names
    set deck [dco_deck "dco start and fine word step for the loop model"]
    foreach name $band_names value [bits $band 6] {
        append deck "v$name ${name}_drive 0 dc [expr {$value * $vdd}]\n"
    }
    set stop [expr {$step_ns + 0.06}]
    foreach name $fine_names before [bits $low 10] after [bits $high 10] {
        set a [expr {$before * $vdd}]
        set b [expr {$after * $vdd}]
        append deck "v$name ${name}_drive 0 pwl(0 $a ${step_ns}n $a ${stop}n $b)\n"
    }
    set end [expr {3.0 + $edges * $bound * 1e9}]
    append deck ".control\nset num_threads=1\ntran 20p ${end}n 0 20p\n"
    for {set k 1} {$k <= $edges} {incr k} {
        append deck "meas tran edge when v(dco_out)=$half rise=$k\n"
    }
    return "$deck.endc\n.end\n"
}

proc frequencies {periods} {
    return [lmap period $periods {expr {1.0 / $period}}]
}

# band search on the DCO, a round of points for each step that it still has to take
set points_file [file join $dir dco_points.txt]
close [open $points_file w]
set plan ""
for {set round 1} {$round <= 16} {incr round} {
    if {[catch {exec python3 -m model.band_search plan $points_file {*}$words 2>@1} plan]} {
        fail "band search: $plan"
    }
    set needed {}
    set decks {}
    foreach line [split $plan \n] {
        if {[regexp {^need (\d+) (\d+) (\d+) (\d+)$} $line -> band code periods bound_ps]} {
            lappend needed [list $band $code $periods]
            lappend decks [list dco_search_${round}_${band}_$code \
                [points_deck [list [list $band $code]] [expr {$bound_ps * 1e-12}] $periods]]
        }
    }
    if {![llength $needed]} {
        break
    }
    set out [open $points_file a]
    foreach point $needed values [run_decks $decks] {
        puts $out "[join $point] [expr {1.0 / [need $values dco_period]}]"
    }
    close $out
}
if {[llength $needed]} {
    fail "band search still needs points after 16 rounds"
}

# the fine word's step response at each word's lock code
set reached {}
set decks {}
foreach line [split $plan \n] {
    if {[regexp {^word (\S+) band (\d+) fine (\d+) step (\d+) (\d+)$} $line -> word band fine low high]} {
        set bound [expr {1.2 / ($word * $f_ref)}]
        lappend decks [list dco_step_$word [step_deck $band $low $high 60.0 140 $bound]]
        dict set reached $word [list $band $fine]
    } elseif {[regexp {^word (\S+) band (\d+) flag (\S+)$} $line -> word band flag]} {
        puts "note: band search at N.f $word ends in band $band with the flag $flag"
    } elseif {$line ne ""} {
        fail "band search printed '$line'"
    }
}
foreach word [dict keys $reached] values [run_decks $decks] {
    set out [open [file join $dir step_${word}_edges.txt] w]
    puts $out [join [need $values edge 140] \n]
    close $out
}
if {[catch {exec python3 -m model.band_search figures $points_file {*}$words --steps $dir 2>@1} figures]} {
    fail "band search figures: $figures"
}
puts $figures
if {[lsearch $noise_corners $env(SIGNOFF_CORNER)] < 0} {
    puts "note: the jitter, spur and relock rows are not judged at this corner, so their blocks are not run"
    exit 0
}
if {![dict exists $reached $noise_word]} {
    fail "band search does not reach N.f $noise_word"
}
lassign [dict get $reached $noise_word] best lock_code

set sweep [tdc_corner $env(SIGNOFF_CORNER)]
set vernier_step_ps [dict get $sweep vernier_step_input_ps]
# the zero that decode takes off a Vernier window is a constant number of steps; the rest of the
# measured zero is left to the LMS, and the model takes it uncalibrated
set lead_steps [expr {[exec python3 -c "from model.logic_fixed import LEAD_SIXTEENTHS; print(LEAD_SIXTEENTHS)"] / 16.0}]
set odd_vernier_ps [expr {([dict get $sweep vernier_zero_stages] - $lead_steps) * $vernier_step_ps}]

# the band's middle codes, and its neighbours at mid code for the band step
set points [list [list $best 256] [list $best 384] [list $best 512] [list $best 640] [list $best 768]]
foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
    if {$neighbour >= 0 && $neighbour <= 63} {
        lappend points [list $neighbour 512]
    }
}

# and the temperature coefficient at the held codes
set other [expr {$temp + $drift_c <= 125 ? $temp + $drift_c : $temp - $drift_c}]
set bound [expr {1.2 / $f_target}]
lassign [run_decks [list [list dco_middle [points_deck $points $bound]] \
                         [list dco_temperature [temperature_deck $best $lock_code $other $bound]]]] middle held
set found [frequencies [need $middle dco_period [llength $points]]]
set curve [lrange $found 0 4]
set steps [lmap f [lrange $found 5 end] {expr {abs($f - [lindex $found 2])}}]
set band_step [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
lassign [frequencies [need $held dco_period 2]] f_here f_there
set ppm [expr {($f_there - $f_here) / $f_here / ($other - $temp) * 1e6}]

set edge_file [file join $dir step_${noise_word}_edges.txt]
if {[catch {exec python3 -m model.blocks step $edge_file 1.03 60.03 2>@1} fitted]} {
    fail "model.blocks: $fitted"
}
set step_values [dict create]
foreach line [split $fitted \n] {
    if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> key value]} {
        dict set step_values $key $value
    }
}

# plain TDC and DCO phase noise from their own benches' scripts; the noise is taken in the band
# found above, so its script skips its own band sweep
set tdc [run_script tdc_plain [list tclsh [file join $root benches tdc.tcl] plain]]
set stage_ps [need $tdc stage_ps]
set inl {}
for {set k 0} {$k < 18} {incr k} {
    lappend inl [expr {[need $tdc inl_position_${k}_ps] / $stage_ps}]
}
set noise [run_script dco_noise [list tclsh [file join $root benches dco_noise.tcl] $f_target $best]]

set corner_file [file join $dir model_corner.txt]
set out [open $corner_file w]
puts $out "f_ref_hz $f_ref
ratio $ratio
band $best
fine_codes $fine_codes
fine_hz $curve
band_step_hz $band_step
temperature_ppm $ppm
fine_pole_ns [need $step_values fine_pole_ns]
fine_lag_ns [need $step_values fine_lag_ns]
start_delay_ps [need $step_values start_delay_ps]
plain_lsb_ps $stage_ps
vernier_step_ps $vernier_step_ps
inl_lsb $inl
odd_plain_ps [need $tdc odd_offset_ps]
odd_vernier_ps $odd_vernier_ps
dco_l1mhz_dbc [need $noise l1mhz_dbc]
dco_flicker_corner_hz [expr {[need $noise flicker_corner_khz] * 1e3}]
dco_l_offsets_hz 1e4 1e5 1e6 1e7
dco_l_dbc [need $noise l10khz_dbc] [need $noise l100khz_dbc] [need $noise l1mhz_dbc] [need $noise l10mhz_dbc]"
close $out

puts "note: the model's figures come from the loop model with the blocks measured at this corner"
puts "band = $best"
puts "band_step_mhz = [format %.3f [expr {$band_step / 1e6}]]"
puts "temperature_ppm = [format %.1f $ppm]"
puts "fine_pole_ns = [need $step_values fine_pole_ns]"
puts "start_delay_ps = [need $step_values start_delay_ps]"
puts "plain_lsb_ps = $stage_ps"
set table [file join $dir phase_noise.txt]
if {[catch {exec python3 -m model corner $corner_file --table $table 2>@1} figures]} {
    fail "model: $figures"
}
puts $figures
