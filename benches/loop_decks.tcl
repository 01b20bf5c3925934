# decks and helpers of the loop bench

proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

# run one deck in the run folder and return its `name = value` lines as a dict of lists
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
    set values [dict create]
    set in [open $log r]
    while {[gets $in line] >= 0} {
        # gmin stepping may fail on the way to an operating point that source stepping then finds
        if {[regexp -nocase {^\s*warning\y} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|\mfailed\M|out of interval} $line]} {
            close $in
            fail "$name.sp: $line"
        }
        if {[regexp {^([a-z_][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> key value]} {
            dict lappend values $key $value
        }
    }
    close $in
    return $values
}

proc need {values key {count 1}} {
    if {![dict exists $values $key] || [llength [dict get $values $key]] < $count} {
        fail "measure $key missing or short"
    }
    return [dict get $values $key]
}

proc mean {items} {
    set sum 0.0
    foreach item $items { set sum [expr {$sum + $item}] }
    return [expr {$sum / [llength $items]}]
}


proc deck_head {title} {
    global env root
    return "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice tdc.spice]
.include [file join $root spice watgro.spice]
.include [file join $root benches bench_cells.spice]
.options method=trap klu
vdd vdd 0 {vdd}
"
}

# a static control input through the source impedance of a logic output
proc control_source {node value} {
    return "v$node ${node}_drive 0 dc $value\nr$node ${node}_drive $node 2k\n"
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# dco alone, its output loaded with the divider's clock input and the output buffer's
# input (15 fF); one period figure for each {band fine} point
proc dco_deck {points} {
    global vdd
    set half [expr {$vdd / 2}]
    set deck [deck_head "dco at the loop's corner"]
    append deck "xbias vdd 0 nbias pbias bias
xdco vdd 0 nbias pbias en band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
cload dco_out 0 15f
ven en_drive 0 pwl(0 0 1n 0 1.06n {vdd})
ren en_drive en 2k
"
    foreach name {band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} {
        append deck [control_source $name 0]
    }
    append deck ".control\nset num_threads=1\n"
    foreach point $points {
        lassign $point band fine
        foreach name {band5 band4 band3 band2 band1 band0} value [bits $band 6] {
            append deck "alter v$name dc = [expr {$value * $vdd}]\n"
        }
        foreach name {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} value [bits $fine 10] {
            append deck "alter v$name dc = [expr {$value * $vdd}]\n"
        }
        append deck "tran 20p 55n 0 20p
meas tran early when v(dco_out)=$half rise=4
meas tran late when v(dco_out)=$half rise=20
let dco_period = (late - early) / 16
print dco_period
destroy all
"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# dco and divider at the preset codes: the period where the loop runs, and the edges of out and out_late
proc late_deck {band fine} {
    global vdd
    set half [expr {$vdd / 2}]
    set deck [deck_head "divider retiming at the loop's corner"]
    append deck "xbias vdd 0 nbias pbias bias
xdco vdd 0 nbias pbias en band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
xdiv vdd 0 dco_out en mod4 mod3 mod2 mod1 mod0 ckv ckv_late divider
cbuf dco_out 0 5f
cw_dco_out dco_out 0 12f
cw_ckv ckv 0 17f
cw_ckv_late ckv_late 0 7f
ven en_drive 0 pwl(0 0 1n 0 1.06n {vdd})
ren en_drive en 2k
"
    foreach name {band5 band4 band3 band2 band1 band0} value [bits $band 6] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    foreach name {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} value [bits $fine 10] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    foreach name {mod4 mod3 mod2 mod1 mod0} value [bits 20 5] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    append deck ".control
set num_threads=1
tran 20p 70n 0 20p
meas tran early when v(dco_out)=$half rise=10
meas tran late when v(dco_out)=$half rise=50
let dco_period = (late - early) / 40
print dco_period
meas tran ckv_edge when v(ckv)=$half rise=1
meas tran ckv_edge when v(ckv)=$half rise=2
meas tran late_edge when v(ckv_late)=$half rise=1
meas tran late_edge when v(ckv_late)=$half rise=2
meas tran late_edge when v(ckv_late)=$half rise=3
.endc
.end
"
    return $deck
}

# windows of the fixed plain mode, 10 ns apart: six at each of two delays after a first
# one that leaves reset, each read 8 ns after its ref edge
set tdc_delays {1.0 1.0 1.0 1.0 1.0 1.0 1.0 4.0 4.0 4.0 4.0 4.0 4.0}
set tdc_trim 4
set tdc_outputs {lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0}

proc tdc_deck {} {
    global vdd tdc_delays tdc_trim tdc_outputs
    set half [expr {$vdd / 2}]
    set deck [deck_head "tdc gain and offset at the loop's corner"]
    append deck "xtdc vdd 0 ref ckv ckv_late rst vmode fixed realign trim2 trim1 trim0 sign [join $tdc_outputs] tdc
xref ref_src ref vdd 0 bench_driver
xckv ckv_src ckv vdd 0 bench_driver
xlate late_src ckv_late vdd 0 bench_driver
"
    foreach node [concat sign $tdc_outputs] {
        append deck "c$node $node 0 5f\n"
    }
    set ref_points "0 0"
    set late_points "0 0"
    set ckv_points "0 0"
    set count [llength $tdc_delays]
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {20.0 + 10.0 * $k}]
        set late [expr {$edge + [lindex $tdc_delays $k]}]
        set ckv [expr {$late - 2.0}]
        append ref_points " ${edge}n 0 [expr {$edge + 0.06}]n $vdd [expr {$edge + 5}]n $vdd [expr {$edge + 5.06}]n 0"
        append late_points " ${late}n 0 [expr {$late + 0.06}]n $vdd [expr {$late + 5}]n $vdd [expr {$late + 5.06}]n 0"
        append ckv_points " ${ckv}n 0 [expr {$ckv + 0.06}]n $vdd [expr {$ckv + 5}]n $vdd [expr {$ckv + 5.06}]n 0"
    }
    append deck "vref ref_src 0 pwl($ref_points)\nvlate late_src 0 pwl($late_points)\nvckv ckv_src 0 pwl($ckv_points)\n"
    append deck "vrst rst_drive 0 pwl(0 $vdd 12n $vdd 12.06n 0)\nrrst rst_drive rst 2k\n"
    append deck [control_source fixed $vdd]
    append deck [control_source vmode 0]
    append deck [control_source realign 0]
    foreach name {trim2 trim1 trim0} value [bits $tdc_trim 3] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    set stop [expr {20.0 + 10.0 * $count + 2}]
    append deck ".control\nset num_threads=1\ntran 20p ${stop}n 0 20p\n"
    for {set k 0} {$k < $count} {incr k} {
        set read [expr {28.0 + 10.0 * $k}]
        append deck "meas tran window trig v(ref) val=$half rise=[expr {$k + 1}] targ v(ckv_late) val=$half rise=[expr {$k + 1}]\n"
        foreach node $tdc_outputs {
            append deck "meas tran read_$node find v($node) at=${read}n\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# counted-ring position from the lap count and the held node states
proc ring_position {lap phase} {
    set word [expr {$phase ^ 0b010101010}]
    set ones 0
    for {set bit 0} {$bit < 9} {incr bit} {
        incr ones [expr {($word >> $bit) & 1}]
    }
    if {$word == 0} {
        return [expr {18 * $lap}]
    }
    set step [expr {($word & 1) ? $ones : 18 - $ones}]
    return [expr {18 * $lap + $step - 18}]
}

proc word_from {values names index vdd} {
    set word 0
    foreach name $names {
        set level [lindex [dict get $values read_$name] $index]
        set word [expr {($word << 1) | ($level > $vdd / 2 ? 1 : 0)}]
    }
    return $word
}

# stage delay from the sums of the two groups of windows, offset from their mean
proc tdc_calibration {values} {
    global tdc_delays vdd
    set count [llength $tdc_delays]
    set windows [need $values window $count]
    foreach name {lap4 lap0 ph8 ph0} { need $values read_$name $count }
    set previous [ring_position [word_from $values {lap4 lap3 lap2 lap1 lap0} 0 $vdd] \
                      [word_from $values {ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0} 0 $vdd]]
    set samples {}
    for {set k 1} {$k < $count} {incr k} {
        set position [ring_position [word_from $values {lap4 lap3 lap2 lap1 lap0} $k $vdd] \
                          [word_from $values {ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0} $k $vdd]]
        lappend samples [expr {($position - $previous + 576) % 576}]
        set previous $position
    }
    set short_count 0; set short_time 0.0; set long_count 0; set long_time 0.0; set groups 0
    for {set k 1} {$k < $count} {incr k} {
        set sample [lindex $samples [expr {$k - 1}]]
        set time [lindex $windows $k]
        if {[lindex $tdc_delays $k] < 2.0} {
            incr short_count $sample
            set short_time [expr {$short_time + $time}]
        } else {
            incr long_count $sample
            set long_time [expr {$long_time + $time}]
        }
    }
    if {$long_count <= $short_count} {
        fail "tdc counts do not grow with the delay ($short_count, $long_count)"
    }
    set stage [expr {($long_time - $short_time) / ($long_count - $short_count) * 1e12}]
    set offset 0.0
    for {set k 1} {$k < $count} {incr k} {
        set offset [expr {$offset + [lindex $samples [expr {$k - 1}]] * $stage - [lindex $windows $k] * 1e12}]
    }
    return [list $stage [expr {$offset / ($count - 1)}] $samples]
}

# logic with the corner's presets; iverilog takes parameter overrides at elaboration
proc compile_logic {parameters output {record ""}} {
    global root
    set command [list iverilog -g2012 -s watgro_logic -o $output]
    dict for {name value} $parameters {
        lappend command "-Pwatgro_logic.$name=$value"
    }
    if {$record ne ""} {
        lappend command "-Pwatgro_logic.RECORD=\"$record\""
    }
    foreach source [lsort [glob [file join $root logic *.sv]]] {
        lappend command $source
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "iverilog: $message"
    }
}

set analog_controls {band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mod4 mod3 mod2 mod1 mod0 vmode fixed realign tdc_rst}
set analog_readings {sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0}

# the analog top into 200 fF, with the reference through its driver
proc analog_top {rst en_dco en_div en_out} {
    return "xtop vdd 0 ref $rst $en_dco $en_div $en_out band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mod4 mod3 mod2 mod1 mod0
+ vmode fixed realign trim2 trim1 trim0
+ ckv sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 clk_out watgro_analog
cload clk_out 0 200f
vref ref_src 0 pulse(0 {vdd} 10n 60p 60p 9.94n 20n)
xref ref_src ref vdd 0 bench_driver
"
}

proc enable_ns {} {
    return 30.0
}

# whole transistor loop: ref edges at 10 ns + k * 20 ns, the logic in reset from 1 to 15 ns,
# the dco enabled at 30 ns plus the shift that sets the starting phase error
proc loop_deck {vvp cycles shift_ns} {
    global vdd tdc_trim analog_controls analog_readings
    set half [expr {$vdd / 2}]
    set stop [expr {10.0 + 20.0 * $cycles + 12.0}]
    set enable [expr {[enable_ns] + $shift_ns}]
    set deck [deck_head "watgro loop on transistors"]
    append deck [analog_top tdc_rst en_dco en_div en_out]
    append deck "ven en_drive 0 pwl(0 0 ${enable}n 0 [expr {$enable + 0.06}]n {vdd})
ren en_drive en_dco 2k
"
    append deck [control_source en_div $vdd]
    append deck [control_source en_out $vdd]
    foreach name {trim2 trim1 trim0} value [bits $tdc_trim 3] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    # the logic's registers reset on an edge, so the reset falls after power-up instead of starting low
    # the bridges would cut the truncation tolerance to a seventh for the whole circuit; the
    # calibration decks run at the default, and the loop must run as they measured
    append deck ".options xtrtol=7\n"
    append deck "vrstn rstn 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 15n 0 15.06n {vdd})\n"

    # logic in d_cosim between bridges, its outputs through the source impedance of a logic cell
    set digital_in [concat d_ref d_ckv d_rstn [lmap name $analog_readings {string cat d_ $name}]]
    set digital_out [lmap name $analog_controls {string cat d_ $name}]
    append deck "aread \[ref ckv rstn $analog_readings\] \[$digital_in\] to_digital
alogic \[$digital_in\] \[$digital_out\] logic
adrive \[$digital_out\] \[[lmap name $analog_controls {string cat $name _drive}]\] to_analog
.model to_digital adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$half input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(delay=300p simulation=\"ivlng\" sim_args=\[\"$vvp\"\])
"
    foreach name $analog_controls {
        append deck "r$name ${name}_drive $name 2k\n"
    }

    append deck ".control\nset num_threads=1\ntran 20p ${stop}n 0 20p\n"
    for {set k 1} {$k <= $cycles + 1} {incr k} {
        append deck "meas tran ref_edge when v(ref)=$half rise=$k\n"
    }
    for {set k 1} {$k <= $cycles - 2} {incr k} {
        append deck "meas tran ckv_edge when v(ckv)=$half rise=$k\n"
    }
    set tail [expr {$stop - 340.0}]
    if {$tail > 0} {
        append deck "meas tran dco_a when v(xtop.dco_out)=$half rise=1 td=${tail}n
meas tran dco_b when v(xtop.dco_out)=$half rise=301 td=${tail}n
let dco_period = (dco_b - dco_a) / 300
print dco_period
"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# the logic updates the fine word 1.5 reference periods after the window's ref edge,
# plus the output delay of the logic
proc loop_delay {} {
    global t_ref
    return [expr {1.5 + 300e-12 / $t_ref}]
}

proc model_run {arguments} {
    global root
    if {[catch {exec python3 -m model {*}$arguments 2>@1} output]} {
        fail "model: $output"
    }
    return $output
}

# gains for 2 MHz at the measured fine-word gain
proc loop_gains {fine_gain t_dco} {
    set output [model_run [list gains --kdco $fine_gain --delay [loop_delay] --t-dco-ps [expr {$t_dco * 1e12}]]]
    set gains [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(kp|ki|a)\s+([-+0-9.eE]+)$} $line -> name value]} {
            dict set gains [dict get {kp KP ki KI a POLE} $name] $value
        }
    }
    if {[dict size $gains] != 3} {
        fail "model gave no gains: $output"
    }
    return $gains
}

proc model_arguments {parameters fine_gain t_dco stage_ps} {
    global ratio
    return [list --kdco $fine_gain --delay [loop_delay] --t-dco-ps [expr {$t_dco * 1e12}] \
        --stage-ps $stage_ps --ratio $ratio \
        --kp [dict get $parameters KP] --ki [dict get $parameters KI] --a [dict get $parameters POLE] \
        --fine-init [dict get $parameters FINE_INIT]]
}

proc model_figures {parameters fine_gain t_dco stage_ps} {
    set output [model_run [concat figures [model_arguments $parameters $fine_gain $t_dco $stage_ps]]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(bandwidth_mhz|peaking_db)\s+=\s+([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {[dict size $figures] != 2} {
        fail "model gave no figures: $output"
    }
    return $figures
}

# windows of the logic's record: time of the opening ref edge, prediction in DCO periods
proc read_windows {path} {
    if {[catch {open $path r} in]} {
        fail "no logic record $path"
    }
    set header [split [string trim [gets $in]]]
    set time_column [lsearch -exact $header time_ps]
    set prediction_column [lsearch -exact $header prediction]
    set mismatch_column [lsearch -exact $header mismatches]
    if {$time_column < 0 || $prediction_column < 0 || $mismatch_column < 0} {
        fail "logic record $path has no time_ps, prediction or mismatches column"
    }
    set windows {}
    while {[gets $in line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "logic record $path: garbled line '$line'"
        }
        lappend windows [list [expr {[lindex $fields $time_column] * 1e-12}] \
            [expr {[lindex $fields $prediction_column] / 131072.0}] [lindex $fields $mismatch_column]]
    }
    close $in
    if {[llength $windows] == 0} {
        fail "logic record $path holds no window"
    }
    return $windows
}

proc nearest {edges time} {
    set best ""
    foreach edge $edges {
        if {$best eq "" || abs($edge - $time) < abs($best - $time)} {
            set best $edge
        }
    }
    return $best
}

# open loop at the preset codes: the residual phase error of the first window the filter
# takes, the time its ckv edge comes after the dco starts, and the dco period in the loop
# from the ckv edges of the recorded windows and the moduli between them
proc open_loop_fit {values record ratio enable_ns} {
    set refs [need $values ref_edge]
    set ckvs [need $values ckv_edge]
    set windows [read_windows $record]
    if {[llength $windows] < 2} {
        fail "the open-loop run recorded fewer than two windows"
    }
    set paired {}
    foreach window $windows {
        lassign $window opened prediction
        set ref [nearest $refs $opened]
        if {abs($ref - $opened) > 1e-9} {
            fail "window at [expr {$opened * 1e9}] ns has no ref edge"
        }
        lappend paired [list $ref [nearest $ckvs $ref] $prediction]
    }
    lassign [lindex $paired 0] ref_first ckv_first prediction_first
    lassign [lindex $paired end] ref_last ckv_last prediction_last
    set periods [expr {([llength $paired] - 1) * $ratio + $prediction_last - $prediction_first}]
    set t_dco [expr {($ckv_last - $ckv_first) / $periods}]
    set error [expr {($ckv_first - $ref_first - $prediction_first * $t_dco) * 1e12}]
    return [list $error $t_dco [expr {$ckv_first - $enable_ns * 1e-9}]]
}

# the record that measure.loop reads, from the first window the filter takes;
# the model's response starts from the same measured error
proc write_record {values logic_record parameters fine_gain stage_ps path} {
    global loop_cycles frequency_error
    set refs [need $values ref_edge]
    set ckvs [need $values ckv_edge]
    set t_dco [need $values dco_period]
    set windows [lrange [read_windows $logic_record] 0 [expr {$loop_cycles - 1}]]
    set out [open $path w]
    puts $out "kind index value"
    puts $out "tdco_s 0 $t_dco"
    set index 0
    foreach window $windows {
        lassign $window opened prediction mismatches
        set ref [nearest $refs $opened]
        if {abs($ref - $opened) > 1e-9} {
            fail "window at [expr {$opened * 1e9}] ns has no ref edge"
        }
        puts $out "ref_s $index $ref"
        puts $out "pred_periods $index $prediction"
        if {$index == 0} {
            set start [expr {([nearest $ckvs $ref] - $ref - $prediction * $t_dco) * 1e12}]
        }
        incr index
    }
    set index 0
    foreach ckv $ckvs {
        puts $out "ckv_s $index $ckv"
        incr index
    }
    set arguments [concat step [model_arguments $parameters $fine_gain $t_dco $stage_ps] \
        --initial-error-ps $start --frequency-error-hz $frequency_error --cycles [llength $windows] \
        --quantise 1 --modulator 1]
    foreach line [split [model_run $arguments] \n] {
        if {[regexp {^model_ps \d+ \S+$} $line]} {
            puts $out $line
        }
    }
    close $out
    puts "mismatched_pairs = [lindex $windows end 2]"
    puts "start_error_ps = [format %.1f $start]"
    return $path
}

# band that puts the target nearest mid code, its fine code and the fine-word gain there
proc dco_preset {f_target} {
    # band nearest the target at mid code, then the band that puts the target nearest mid code
    set coarse {}
    foreach band {0 8 16 24 32 40 48 56 63} {
        lappend coarse [list $band 512]
    }
    set periods [need [run_deck dco_coarse [dco_deck $coarse]] dco_period [llength $coarse]]
    # the period is close to linear in the band code, so interpolate between coarse points
    set target_period [expr {1.0 / $f_target}]
    set estimate ""
    foreach point [lrange $coarse 0 end-1] next [lrange $coarse 1 end] \
            period [lrange $periods 0 end-1] next_period [lrange $periods 1 end] {
        if {($period - $target_period) * ($next_period - $target_period) <= 0 && $next_period != $period} {
            set estimate [expr {[lindex $point 0] + ([lindex $next 0] - [lindex $point 0]) \
                * ($target_period - $period) / ($next_period - $period)}]
            break
        }
    }
    if {$estimate eq ""} {
        fail "the bands at mid code do not reach $f_target Hz"
    }

    set fine_points {}
    set centre [expr {int(round($estimate))}]
    for {set band [expr {max(0, $centre - 1)}]} {$band <= min(63, $centre + 1)} {incr band} {
        lappend fine_points [list $band 256] [list $band 768]
    }
    set periods [need [run_deck dco_fine [dco_deck $fine_points]] dco_period [llength $fine_points]]
    set band ""
    foreach {low high} $fine_points {period_low period_high} $periods {
        set f_low [expr {1.0 / $period_low}]
        set gain [expr {(1.0 / $period_high - $f_low) / 512.0}]
        if {$gain <= 0} {
            fail "fine word does not raise the frequency at band [lindex $low 0]"
        }
        set code [expr {256 + ($f_target - $f_low) / $gain}]
        if {$band eq "" || abs($code - 512) < $best_distance} {
            set band [lindex $low 0]
            set best_distance [expr {abs($code - 512)}]
            set fine_gain $gain
            set fine_code [expr {int(round($code))}]
        }
    }
    if {$fine_code < 64 || $fine_code > 960} {
        fail "no band puts $f_target Hz inside the fine range (best band $band, code $fine_code)"
    }
    return [list $band $fine_code $fine_gain]
}

# out_late less out, each ckv edge against the first ckv_late edge after it; an edge of
# out_late left from power-up comes before any ckv edge and pairs with none
proc retiming_delay {values} {
    set delays {}
    foreach ckv [need $values ckv_edge 2] {
        foreach late [need $values late_edge 3] {
            if {$late > $ckv} {
                lappend delays [expr {$late - $ckv}]
                break
            }
        }
    }
    if {[llength $delays] < 2} {
        fail "out_late follows fewer than two ckv edges"
    }
    return [mean $delays]
}
