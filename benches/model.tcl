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

# the DCO is measured where the loop runs at N.f 20.1
set f_ref 50e6
set int_word 20
set frac_word 6554
set ratio [expr {$int_word + (2 * $frac_word + 1) / 131072.0}]
set f_target [expr {$ratio * $f_ref}]
set fine_codes {256 384 512 640 768}
# every point from here on lies within a band step and half the fine range of the target
set period_bound [expr {1.2 / $f_target}]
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
set sweep [tdc_corner $env(SIGNOFF_CORNER)]
set vernier_step_ps [dict get $sweep vernier_step_input_ps]
# the zero that decode takes off a Vernier window is a constant number of steps; the rest of the
# measured zero is left to the LMS, and the model takes it uncalibrated
set lead_steps [expr {[exec python3 -c "from model.logic_fixed import LEAD_SIXTEENTHS; print(LEAD_SIXTEENTHS)"] / 16.0}]
set odd_vernier_ps [expr {([dict get $sweep vernier_zero_stages] - $lead_steps) * $vernier_step_ps}]

source [file join $root benches spice_runs.tcl]

proc scan_values {log name} {
    if {[catch {log_values $log $name} values]} {
        fail $values
    }
    return $values
}

proc run_deck {name text} {
    global dir
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out $text
    close $out
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $name.sp ($message); see $log"
    }
    return [scan_values $log $name.sp]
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

# the run stops once the 20th edge can have come at the slowest period expected
proc period_lines {} {
    global half period_bound
    set stop [expr {3.0 + 20 * $period_bound * 1e9}]
    return "tran 20p ${stop}n 0 20p
meas tran early when v(dco_out)=$half rise=4
meas tran late when v(dco_out)=$half rise=20
let dco_period = (late - early) / 16
print dco_period
destroy all
"
}

# one period for each {band fine} point
proc points_deck {points} {
    set deck [dco_deck "dco periods for the loop model"]
    append deck [static_sources] ".control\nset num_threads=1\n"
    foreach point $points {
        append deck [set_codes {*}$point] [period_lines]
    }
    return "$deck.endc\n.end\n"
}

# every band of the list in one run at mid code, a step each segment once the starve node has
# settled; 4 periods from 2 ns into each step place the target among the bands
proc sweep_deck {bands} {
    global vdd half band_names fine_names
    set deck [dco_deck "dco bands at mid code for the loop model"]
    set settle 20.0
    set segment 15.0
    dict for {name wave} [band_steps $bands $settle $segment $vdd] {
        append deck "v$name ${name}_drive 0 pwl($wave)\n"
    }
    foreach name $fine_names value [bits 512 10] {
        append deck "v$name ${name}_drive 0 dc [expr {$value * $vdd}]\n"
    }
    append deck [band_step_periods [llength $bands] $settle $segment $half]
    return "$deck.endc\n.end\n"
}

# the same point at the corner's temperature and drift_c away, inside -40 to 125 C
proc temperature_deck {band fine other} {
    global temp
    set deck [dco_deck "dco temperature coefficient for the loop model"]
    append deck [static_sources] ".control\nset num_threads=1\n" [set_codes $band $fine]
    foreach degrees [list $temp $other] {
        append deck "option temp=$degrees\n" [period_lines]
    }
    return "$deck.endc\n.end\n"
}

# start from the enable, then a fine word step at step_ns; every rising edge is printed, and the
# run stops once the last can have come at the slowest period expected
proc step_deck {band low high step_ns edges} {
    global vdd half band_names fine_names period_bound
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
    set end [expr {3.0 + $edges * $period_bound * 1e9}]
    append deck ".control\nset num_threads=1\ntran 20p ${end}n 0 20p\n"
    for {set k 1} {$k <= $edges} {incr k} {
        append deck "meas tran edge when v(dco_out)=$half rise=$k\n"
    }
    return "$deck.endc\n.end\n"
}

proc frequencies {periods} {
    return [lmap period $periods {expr {1.0 / $period}}]
}

# band that puts the target nearest mid code
set coarse {0 8 16 24 32 40 48 56 63}
set periods [need [run_deck dco_coarse [sweep_deck $coarse]] dco_period [llength $coarse]]
set estimate ""
foreach band [lrange $coarse 0 end-1] next [lrange $coarse 1 end] \
        f [frequencies [lrange $periods 0 end-1]] g [frequencies [lrange $periods 1 end]] {
    if {($f - $f_target) * ($g - $f_target) <= 0 && $f != $g} {
        set estimate [expr {int(round($band + ($next - $band) * ($f_target - $f) / ($g - $f)))}]
        break
    }
}
if {$estimate eq ""} {
    fail "no band reaches [expr {$f_target / 1e6}] MHz at mid code"
}

# each band's ends first, one band more each way until the best band has a measured band beside it
set ends [dict create]
set bands {}
for {set band [expr {max(0, $estimate - 1)}]} {$band <= min(63, $estimate + 1)} {incr band} {
    lappend bands $band
}
set round 0
while {[llength $bands]} {
    incr round
    set points {}
    foreach band $bands {
        lappend points [list $band 256] [list $band 768]
    }
    set found [frequencies [need [run_deck dco_ends_$round [points_deck $points]] dco_period [llength $points]]]
    foreach band $bands {low high} $found {
        if {$high <= $low} {
            fail "the fine word does not raise the frequency in band $band"
        }
        dict set ends $band [list $low $high]
    }
    set best ""
    dict for {band pair} $ends {
        lassign $pair low high
        set code [expr {256 + 512 * ($f_target - $low) / ($high - $low)}]
        if {$best eq "" || abs($code - 512) < abs($best_code - 512)} {
            set best $band
            set best_code $code
        }
    }
    set bands {}
    foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 63 && ![dict exists $ends $neighbour]} {
            lappend bands $neighbour
        }
    }
    if {$round > 4} {
        fail "no band settles as nearest the target; the coarse estimate was $estimate"
    }
}
if {$best_code < 102 || $best_code > 921} {
    fail "no band puts the target inside the middle 80% of the fine range (band $best, code $best_code)"
}
set lock_code [expr {int(round($best_code))}]

# the best band's middle codes, and its neighbours at mid code for the band step
set points [list [list $best 384] [list $best 512] [list $best 640]]
foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
    if {$neighbour >= 0 && $neighbour <= 63} {
        lappend points [list $neighbour 512]
    }
}
set found [frequencies [need [run_deck dco_middle [points_deck $points]] dco_period [llength $points]]]
lassign [dict get $ends $best] f_low f_high
set curve [list $f_low {*}[lrange $found 0 2] $f_high]
set steps [lmap f [lrange $found 3 end] {expr {abs($f - [lindex $found 1])}}]
set band_step [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]

# temperature coefficient at the held codes
set other [expr {$temp + $drift_c <= 125 ? $temp + $drift_c : $temp - $drift_c}]
set periods [need [run_deck dco_temperature [temperature_deck $best $lock_code $other]] dco_period 2]
lassign [frequencies $periods] f_here f_there
set ppm [expr {($f_there - $f_here) / $f_here / ($other - $temp) * 1e6}]

# start from the enable and the fine word's step response, 192 codes about the lock code
set low [expr {max(0, $lock_code - 96)}]
set high [expr {min(1023, $lock_code + 96)}]
set step_ns 60.0
set edges [need [run_deck dco_step [step_deck $best $low $high $step_ns 140]] edge 140]
set edge_file [file join $dir dco_step_edges.txt]
set out [open $edge_file w]
puts $out [join $edges \n]
close $out
if {[catch {exec python3 -m model.blocks step $edge_file 1.03 [expr {$step_ns + 0.03}] 2>@1} fitted]} {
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
