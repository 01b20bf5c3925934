source [file join $root benches spice_runs.tcl]

proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

# write a deck into the run folder and start ngspice on it; finish_deck waits for it
proc start_deck {name text} {
    global dir
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out $text
    close $out
    set log [file join $dir $name.log]
    return [list $name [open |[list ngspice -b $path >& $log] w]]
}

proc finish_deck {started} {
    global dir
    lassign $started name channel
    set log [file join $dir $name.log]
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $name.sp ($message); see $log"
    }
    if {[catch {log_values $log $name.sp} values]} {
        fail $values
    }
    return $values
}

proc run_deck {name text} {
    return [finish_deck [start_deck $name $text]]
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

# dco alone, its output loaded with the divider's clock input and the output buffer's
# input (15 fF); one period figure for each {band fine} point, none slower than period_ns. Each
# settled point is timed over 16 periods from 40 ns, because the starve node settles with a time
# constant of about 9 ns after the enable and is 0.005% of the period off at 40 ns. A sweep only
# places the target among the bands, so it steps the bands of one run and times 4 periods a step.
proc dco_deck {points period_ns {style settled}} {
    global vdd
    set half [expr {$vdd / 2}]
    set deck [deck_head "dco at the loop's corner"]
    append deck "xbias vdd 0 nbias pbias bias
xdco vdd 0 nbias pbias en band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
cload dco_out 0 15f
ven en_drive 0 pwl(0 0 1n 0 1.06n {vdd})
ren en_drive en 2k
"
    set band_names {band5 band4 band3 band2 band1 band0}
    set fine_names {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0}

    if {$style eq "sweep"} {
        set settle_ns 20.0
        set segment_ns [expr {2.0 + 5 * $period_ns}]
        set waves [band_steps [lmap point $points {lindex $point 0}] $settle_ns $segment_ns $vdd]
        dict for {name wave} $waves {
            append deck "v$name ${name}_drive 0 pwl($wave)\nr$name ${name}_drive $name 2k\n"
        }
        foreach name $fine_names value [bits [lindex $points 0 1] 10] {
            append deck [control_source $name [expr {$value * $vdd}]]
        }
        append deck [band_step_periods [llength $points] $settle_ns $segment_ns $half] ".endc\n.end\n"
        return $deck
    }

    foreach name [concat $band_names $fine_names] {
        append deck [control_source $name 0]
    }
    set stop [expr {40.0 + 17 * $period_ns}]
    append deck ".control\nset num_threads=1\n"
    foreach point $points {
        lassign $point band fine
        foreach name $band_names value [bits $band 6] {
            append deck "alter v$name dc = [expr {$value * $vdd}]\n"
        }
        foreach name $fine_names value [bits $fine 10] {
            append deck "alter v$name dc = [expr {$value * $vdd}]\n"
        }
        append deck "tran 20p ${stop}n 0 20p
meas tran early when v(dco_out)=$half rise=1 td=40n
meas tran late when v(dco_out)=$half rise=17 td=40n
let dco_period = (late - early) / 16
print dco_period
destroy all
"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# dco, divider and output buffer at the loop's codes, loaded and enabled as in the top; the
# dco starts at the loop's enable time with the modulus at the integer word
proc situ_deck {band fine modulus} {
    global vdd
    set half [expr {$vdd / 2}]
    set enable [enable_ns]
    set stop [expr {$enable + 120.0}]
    set deck [deck_head "dco and divider in place at the loop's corner"]
    append deck "xbias vdd 0 nbias pbias bias
xdco vdd 0 nbias pbias en_dco band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
xdiv vdd 0 dco_out en_div mod4 mod3 mod2 mod1 mod0 ckv ckv_late divider
xbuf vdd 0 dco_out en_out clk_out outbuf
cload clk_out 0 200f
cw_dco_out dco_out 0 12f
cw_ckv ckv 0 17f
cw_ckv_late ckv_late 0 7f
cw_nbias nbias 0 12f
cw_pbias pbias 0 12f
"
    append deck [enables $enable]
    foreach name {band5 band4 band3 band2 band1 band0} value [bits $band 6] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    foreach name {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} value [bits $fine 10] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    foreach name {mod4 mod3 mod2 mod1 mod0} value [bits $modulus 5] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    append deck ".control\nset num_threads=1\ntran 20p ${stop}n 0 20p\n"
    append deck "meas tran enable_edge when v(en_dco)=$half rise=1\n"
    for {set k 1} {$k <= 100} {incr k} {
        append deck "meas tran dco_edge when v(dco_out)=$half rise=$k\n"
    }
    for {set k 1} {$k <= 4} {incr k} {
        append deck "meas tran ckv_edge when v(ckv)=$half rise=$k\n"
        append deck "meas tran ckv_fall when v(ckv)=$half fall=$k\n"
        append deck "meas tran late_edge when v(ckv_late)=$half rise=$k\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# dco alone with its fine word stepped up by 64 codes at 60 ns through the logic's source impedance
proc fine_step_deck {band fine} {
    global vdd
    set half [expr {$vdd / 2}]
    set deck [deck_head "fine word step at the loop's corner"]
    append deck "xbias vdd 0 nbias pbias bias
xdco vdd 0 nbias pbias en band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
cload dco_out 0 15f
ven en_drive 0 pwl(0 0 1n 0 1.06n {vdd})
ren en_drive en 2k
"
    foreach name {band5 band4 band3 band2 band1 band0} value [bits $band 6] {
        append deck [control_source $name [expr {$value * $vdd}]]
    }
    set before [expr {$fine - 32}]
    set after [expr {$fine + 32}]
    foreach name {fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0} \
            low [bits $before 10] high [bits $after 10] {
        append deck "v$name ${name}_drive 0 pwl(0 [expr {$low * $vdd}] 60n [expr {$low * $vdd}] 60.05n [expr {$high * $vdd}])\n"
        append deck "r$name ${name}_drive $name 2k\n"
    }
    append deck ".control\nset num_threads=1\ntran 20p 120n 0 20p\n"
    for {set k 1} {$k <= 80} {incr k} {
        append deck "meas tran dco_edge when v(dco_out)=$half rise=$k td=30n\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# the behavioural dco and divider of the settling run, fitted to the dco points, the circuit in
# place and the fine-word step
proc oscillator_fit {fit fine in_place lag_ns pole_ns} {
    set band [dict get $fit band]
    set table [dict get $fit table]
    set frequencies [dict get $table $band]
    set f_256 [dict get $frequencies 256]
    set f_512 [dict get $frequencies 512]
    set f_768 [dict get $frequencies 768]
    set gain [expr {($f_768 - $f_256) / 512.0}]
    set curve [expr {($f_768 + $f_256 - 2.0 * $f_512) / (2.0 * 256.0 * 256.0)}]

    set band_step [dict get $fit band_hz]

    # the curve through the bench points, moved to the period the dco runs at in place
    set offset [expr {$fine - 512.0}]
    set f_bench [expr {$f_512 + $gain * $offset + $curve * $offset * $offset}]
    set f_place [expr {1.0 / [dict get $in_place period]}]
    set f_centre [expr {$f_512 + $f_place - $f_bench}]

    return [dict create BAND $band FREQUENCY_HZ $f_centre FINE_CENTRE 512.0 GAIN_HZ $gain \
        CURVE_HZ $curve BAND_HZ $band_step LAG_PS [expr {$lag_ns * 1e3}] POLE_PS [expr {$pole_ns * 1e3}] \
        HIGH_PERIODS [dict get $in_place high_periods] \
        OUT_DELAY_PS [expr {[dict get $in_place out_delay] * 1e12}] \
        LATE_DELAY_PS [expr {[dict get $in_place late_delay] * 1e12}]]
}

# the oscillator's frequency at a fine code of its own band
proc oscillator_frequency {oscillator fine} {
    set offset [expr {$fine - [dict get $oscillator FINE_CENTRE]}]
    return [expr {[dict get $oscillator FREQUENCY_HZ] + [dict get $oscillator GAIN_HZ] * $offset \
        + [dict get $oscillator CURVE_HZ] * $offset * $offset}]
}

# timing of the circuit in place: the dco period once the divider runs, the divider's output
# delays from the dco edge that launches them, its high time, and when the third output comes
# after the enable
proc in_place_timing {values} {
    set enable [need $values enable_edge]
    set edges [need $values dco_edge 40]
    set ckvs [need $values ckv_edge 4]
    set falls [need $values ckv_fall 3]
    set lates [need $values late_edge 3]

    set third [lindex $ckvs 2]
    set settled {}
    foreach edge $edges {
        if {$edge > [lindex $ckvs 1]} {
            lappend settled $edge
        }
    }
    if {[llength $settled] < 20} {
        fail "the dco made [llength $settled] edges after the second divider output"
    }
    set period [expr {([lindex $settled end] - [lindex $settled 0]) / ([llength $settled] - 1)}]

    # the launching edge is the last one at least 100 ps before the output
    set launch ""
    foreach edge $edges {
        if {$edge <= $third - 100e-12} {
            set launch $edge
        }
    }
    set index [lsearch -exact $edges $launch]
    if {$launch eq "" || $index + 2 >= [llength $edges]} {
        fail "no dco edge launches the third divider output"
    }
    set late ""
    foreach edge $lates {
        if {$edge > $third} {
            set late $edge
            break
        }
    }
    set fall ""
    foreach edge $falls {
        if {$edge > $third} {
            set fall $edge
            break
        }
    }
    if {$late eq "" || $fall eq ""} {
        fail "the third divider output has no retimed edge or no falling edge"
    }
    return [dict create period $period \
        out_delay [expr {$third - $launch}] \
        late_delay [expr {$late - [lindex $edges [expr {$index + 2}]]}] \
        high_periods [expr {int(round(($fall - $third) / $period))}] \
        third_after_enable [expr {$third - $enable}] \
        third_after_first [expr {$third - [lindex $edges 0]}] \
        retiming [expr {$late - $third}]]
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

# the logic with its registers loaded (tests/logic/watgro_preset.sv), and in the settling run the
# behavioural dco and divider beside it on its band, fine and modulus nets, written as one top,
# because one ngspice process runs a single Icarus simulation
proc compile_logic {registers output {oscillator {}}} {
    global root
    set overrides {}
    dict for {name value} $registers {
        lappend overrides ".$name\($value\)"
    }
    set connections {.ref_clk, .ckv, .rst_n, .sign, .lap, .ph, .band, .fine, .div_mod,
    .vmode, .fixed, .realign, .tdc_rst, .trim, .en_dco (), .en_div (), .en_out ()}
    if {$oscillator eq ""} {
        set outputs "output logic \[5:0\] band, output logic \[9:0\] fine, output logic \[4:0\] div_mod,
  output logic vmode, fixed, realign, tdc_rst, output logic \[2:0\] trim"
        set inside ""
    } else {
        set outputs "output logic vmode, fixed, realign, tdc_rst, output logic \[2:0\] trim,
  output logic ckv_out, late_out"
        set inside "  logic \[5:0\] band;\n  logic \[9:0\] fine;\n  logic \[4:0\] div_mod;\n"
        set settings {}
        dict for {name value} $oscillator {
            lappend settings ".$name\($value\)"
        }
        append inside "  loop_oscillator #([join $settings {, }])
    oscillator (.band, .fine, .div_mod, .ckv (ckv_out), .ckv_late (late_out));\n"
    }
    set path [file rootname $output].sv
    set out [open $path w]
    puts $out "`timescale 1ps/1fs
module loop_logic (
  input logic ref_clk, ckv, rst_n, sign, input logic \[4:0\] lap, input logic \[8:0\] ph,
  $outputs
);
$inside  watgro_preset #([join $overrides {, }])
    preset ([join $connections { }]);
endmodule"
    close $out

    set command [list iverilog -g2012 -I [file join $root logic] -s loop_logic -o $output]
    foreach source [lsort [glob [file join $root logic *.sv]]] {
        lappend command $source
    }
    lappend command [file join $root tests logic watgro_preset.sv] [file join $root benches loop_oscillator.sv] $path
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "iverilog: $message"
    }
}

set analog_controls {band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mod4 mod3 mod2 mod1 mod0 vmode fixed realign tdc_rst trim2 trim1 trim0}
set analog_readings {sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0}
set tdc_controls {vmode fixed realign tdc_rst trim2 trim1 trim0}

# the logic's reset rises at 3 ns, and the register writes that precede the loop's close run on
# fast ref edges from 4 ns, to spend little simulated time on them; steady ref edges follow at
# 10 ns + k * 20 ns from k = 4, and the dco starts early enough that the modulator runs before
# the first window
set fast_edges 18

proc steady_ns {} {
    return 80.0
}

proc enable_ns {} {
    return 50.0
}

# ref through a driver; from steady edge step_edge on every edge comes step_ps later
proc reference {cycles {step_ps 0} {step_edge 0}} {
    global vdd fast_edges
    set points "0 0"
    for {set k 0} {$k < $fast_edges} {incr k} {
        set edge [expr {4.0 + 4.0 * $k}]
        append points [format " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0" $edge [expr {$edge + 0.06}] $vdd \
            [expr {$edge + 2.0}] $vdd [expr {$edge + 2.06}]]
    }
    for {set k 4} {$k <= $cycles} {incr k} {
        set edge [expr {10.0 + 20.0 * $k + ($k >= $step_edge ? $step_ps / 1000.0 : 0.0)}]
        append points [format " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0" $edge [expr {$edge + 0.06}] $vdd \
            [expr {$edge + 10.0}] $vdd [expr {$edge + 10.06}]]
    }
    return "vref ref_src 0 pwl($points)\nxref ref_src ref vdd 0 bench_driver\n"
}

# the dco starts at the enable time and the divider 10 ns later, so that the divider's first
# count does not depend on the state in which the operating point left it
proc enables {enable_ns} {
    global vdd
    set divider [expr {$enable_ns + 10.0}]
    return "ven_dco en_dco_drive 0 pwl(0 0 ${enable_ns}n 0 [expr {$enable_ns + 0.06}]n {vdd})
ren_dco en_dco_drive en_dco 2k
ven_div en_div_drive 0 pwl(0 0 ${divider}n 0 [expr {$divider + 0.06}]n {vdd})
ren_div en_div_drive en_div 2k
[control_source en_out $vdd]"
}

proc analog_top {rst en_dco en_div en_out} {
    return "xtop vdd 0 ref $rst $en_dco $en_div $en_out band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mod4 mod3 mod2 mod1 mod0
+ vmode fixed realign trim2 trim1 trim0
+ ckv sign lap4 lap3 lap2 lap1 lap0 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 clk_out watgro_analog
cload clk_out 0 200f
"
}

# levels of the control lines before the logic's reset, by name; a line not named rests low
set rest_levels [dict create tdc_rst 1]

# logic in d_cosim between bridges, the outputs named in driven through the source impedance of
# a logic cell; the reset falls after power-up, because the registers reset on an edge. The
# registers are unknown at the operating point, and the whole loop's operating point at ff_cold
# was not found with the lines low or at mid-rail, but was with the codes at their presets and
# the tdc held in reset. So a 100 ohm pull holds each line at its level in rest_levels at time
# zero and fades out by 0.5 ns, before the logic's reset sets the lines
proc logic_instance {vvp record outputs driven} {
    global vdd analog_readings rest_levels
    set half [expr {$vdd / 2}]
    set digital_in [concat d_ref d_ckv d_rstn [lmap name $analog_readings {string cat d_ $name}]]
    set digital_out [lmap name $outputs {string cat d_ $name}]
    set deck "vrstn rstn 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 3n 0 3.06n {vdd})
aread \[ref ckv rstn $analog_readings\] \[$digital_in\] to_digital
alogic \[$digital_in\] \[$digital_out\] logic
adrive \[[lmap name $driven {string cat d_ $name}]\] \[[lmap name $driven {string cat $name _drive}]\] to_analog
.model to_digital adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=0 input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(delay=300p simulation=\"ivlng\" sim_args=\[\"$vvp\" \"+record+$record\"\])
"
    foreach name $driven {
        set level [expr {[dict exists $rest_levels $name] && [dict get $rest_levels $name] ? $vdd : 0}]
        append deck "bhold_$name $name 0 i = (v($name) - $level) / 100 * max(0, 1 - time / 0.5n)\n"
    }
    foreach name $driven {
        append deck "r$name ${name}_drive $name 2k\n"
    }
    # the bridges would cut the truncation tolerance to a seventh for the whole circuit; the
    # calibration decks run at the default, and the loop must run as they measured
    append deck ".options xtrtol=7\n"

    # stop unless ngspice runs in hsa mode, which the sign-off's init file sets: without it the kit
    # bins two-finger devices by their whole width, the tdc rings run a little off, and a window
    # that ends near a stage edge reads a stage apart from the same deck run under the sign-off
    append deck ".control
if \$?ngbehavior = 0
  echo error: ngbehavior is not set and the loop decks need hsa
  quit 1
end
strcmp behaviour_mismatch \$ngbehavior hsa
if \$behaviour_mismatch <> 0
  echo error: ngbehavior is \$ngbehavior and the loop decks need hsa
  quit 1
end
.endc
"
    return $deck
}

# ref edges counted from the first steady edge, ckv edges from the start
proc edge_measures {cycles} {
    global vdd
    set half [expr {$vdd / 2}]
    set deck ""
    for {set k 1} {$k <= $cycles - 3} {incr k} {
        append deck "meas tran ref_edge when v(ref)=$half rise=$k td=[steady_ns]n\n"
    }
    for {set k 1} {$k <= $cycles - 4} {incr k} {
        append deck "meas tran ckv_edge when v(ckv)=$half rise=$k\n"
    }
    return $deck
}

# whole transistor loop; the bench, not the logic, enables the dco, divider and output buffer,
# because the dco's start sets the starting phase error
proc loop_deck {vvp record cycles shift_ns {step_ps 0} {step_edge 0}} {
    global vdd analog_controls
    set half [expr {$vdd / 2}]
    # the divider on transistors drops its first output here, so at a slow corner the last ckv
    # edge measured comes up to half a cycle after the last ref edge
    set stop [expr {10.0 + 20.0 * $cycles + 12.0}]
    set enable [expr {[enable_ns] + $shift_ns}]
    set deck [deck_head "watgro loop on transistors"]
    append deck [analog_top tdc_rst en_dco en_div en_out]
    append deck [reference $cycles $step_ps $step_edge]
    append deck [enables $enable]
    append deck [logic_instance $vvp $record $analog_controls $analog_controls]

    # only the measured nodes are kept, so that three corners of long runs fit in memory
    append deck ".control\nset num_threads=1\nsave v(ref) v(ckv) v(xtop.dco_out)\ntran 20p ${stop}n 0 20p\n"
    append deck [edge_measures $cycles]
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

# breakpoints every pace_ps over each steady ref edge's window: from before the edge to after the
# latest retimed ckv edge of a locked loop (2 DCO periods plus 1.33 ns) and the rings' stop
proc window_pace {cycles pace_ps} {
    set before 0.4
    set after 4.6
    set count [expr {int(round(($before + $after) * 1000.0 / $pace_ps))}]
    set lines [list "vpace pace 0 pwl(0 0"]
    for {set k 4} {$k <= $cycles} {incr k} {
        set first [expr {10.0 + 20.0 * $k - $before}]
        set line "+"
        for {set i 0} {$i <= $count} {incr i} {
            append line [format " %.4fn 0" [expr {$first + $i * $pace_ps / 1000.0}]]
        }
        lappend lines $line
    }
    lappend lines "+ )" "rpace pace 0 1k"
    return "[join $lines \n]\n"
}

# settling run: the tdc on transistors, the behavioural dco and divider inside the logic's
# d_cosim instance, their outputs through drivers
proc settle_deck {vvp record cycles {pace_ps 0} {step_ps 20}} {
    global vdd tdc_controls analog_readings
    set stop [expr {10.0 + 20.0 * $cycles + 2.0}]
    set deck [deck_head "watgro settling run, tdc on transistors"]
    append deck "xtdc vdd 0 ref ckv ckv_late tdc_rst vmode fixed realign trim2 trim1 trim0 $analog_readings tdc
cw_ckv ckv 0 17f
cw_ckv_late ckv_late 0 7f
cw_ref ref 0 7f
"
    append deck [reference $cycles]
    append deck [logic_instance $vvp $record [concat $tdc_controls ckv_out late_out] $tdc_controls]
    append deck "aclock \[d_ckv_out d_late_out\] \[ckv_src late_src\] to_analog
xckv ckv_src ckv vdd 0 bench_driver
xlate late_src ckv_late vdd 0 bench_driver
"
    if {$pace_ps > 0} {
        append deck [window_pace $cycles $pace_ps]
    }
    append deck ".control\nset num_threads=1\nsave v(ref) v(ckv)\ntran 20p ${stop}n 0 ${step_ps}p\n"
    append deck [edge_measures $cycles]
    append deck ".endc\n.end\n"
    return $deck
}

# the logic's delay from the window's ref edge to its fine word, as the model holds it, plus the
# output delay of the logic
proc loop_delay {} {
    global t_ref root
    set periods [exec python3 -c "import sys; sys.path.insert(0, '$root'); from model.calibration import LOGIC_DELAY; print(LOGIC_DELAY)"]
    return [expr {$periods + 300e-12 / $t_ref}]
}

proc model_run {arguments} {
    global root
    if {[catch {exec python3 -m model {*}$arguments 2>@1} output]} {
        fail "model: $output"
    }
    return $output
}

proc model_arguments {parameters fine_gain t_dco stage_ps {pole_ns 0.0}} {
    global ratio t_ref
    set delay [expr {[loop_delay] + [dict get $parameters LAG_NS] * 1e-9 / $t_ref}]
    return [list --kdco $fine_gain --delay $delay --t-dco-ps [expr {$t_dco * 1e12}] \
        --stage-ps $stage_ps --ratio $ratio --fine-pole-ns $pole_ns \
        --kp [dict get $parameters KP] --ki [dict get $parameters KI] --a [dict get $parameters POLE] \
        --fine-init [dict get $parameters FINE_INIT]]
}

# the model's residue from a starting error, one line `model_ps K VALUE` a window
proc model_response {parameters fine_gain t_dco stage_ps pole_ns start_ps cycles nonlinear} {
    set arguments [concat step [model_arguments $parameters $fine_gain $t_dco $stage_ps $pole_ns] \
        --initial-error-ps $start_ps --frequency-error-hz 0 --cycles $cycles \
        --quantise $nonlinear --modulator $nonlinear]
    set lines {}
    foreach line [split [model_run $arguments] \n] {
        if {[regexp {^model_ps \d+ \S+$} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != $cycles} {
        fail "the model gave [llength $lines] of $cycles cycles of its response"
    }
    return $lines
}

# windows of the logic's record, each a dict of time (of the opening ref edge, s), prediction
# (DCO periods), residue (decoded, DCO periods) and fine
proc read_windows {path} {
    if {[catch {open $path r} in]} {
        fail "no logic record $path"
    }
    set header [regexp -all -inline {\S+} [gets $in]]
    foreach name {time_ps prediction residue fine} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            close $in
            fail "logic record $path has no $name column"
        }
    }
    set windows {}
    while {[gets $in line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            close $in
            fail "logic record $path: garbled line '$line'"
        }
        lappend windows [dict create \
            time [expr {[lindex $fields $column(time_ps)] * 1e-12}] \
            prediction [expr {[lindex $fields $column(prediction)] / 131072.0}] \
            residue [expr {[lindex $fields $column(residue)] / 4096.0}] \
            fine [lindex $fields $column(fine)]]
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

# ref edge number of a window, counted from the edge at 10 ns
proc edge_index {time} {
    return [expr {int(round(($time - 10e-9) / 20e-9))}]
}

# open loop at the preset codes: the residual phase error of the first window the filter
# takes and the ref edge number of that window, the dco period from the ckv edges of the
# recorded windows and the moduli between them
proc open_loop_fit {values record ratio} {
    set refs [need $values ref_edge]
    set ckvs [need $values ckv_edge]
    set windows [read_windows $record]
    if {[llength $windows] < 2} {
        fail "the open-loop run recorded fewer than two windows"
    }
    set paired {}
    foreach window $windows {
        set opened [dict get $window time]
        set ref [nearest $refs $opened]
        if {abs($ref - $opened) > 1e-9} {
            fail "window at [expr {$opened * 1e9}] ns has no ref edge"
        }
        lappend paired [list $ref [nearest $ckvs $ref] [dict get $window prediction]]
    }
    lassign [lindex $paired 0] ref_first ckv_first prediction_first
    lassign [lindex $paired end] ref_last ckv_last prediction_last
    set periods [expr {([llength $paired] - 1) * $ratio + $prediction_last - $prediction_first}]
    set t_dco [expr {($ckv_last - $ckv_first) / $periods}]
    set error [expr {($ckv_first - $ref_first - $prediction_first * $t_dco) * 1e12}]
    return [list $error [edge_index $ref_first] $t_dco]
}

# the record that measure.loop reads: the windows whose opening ref edge is number first or
# later, at most count of them, with their ref and ckv edges and the extra lines given
proc loop_record {values logic_record first count path extra} {
    global ratio
    set refs [need $values ref_edge]
    set ckvs [need $values ckv_edge]
    set out [open $path w]
    puts $out "kind index value"
    puts $out "ratio 0 $ratio"
    set index 0
    foreach window [read_windows $logic_record] {
        set opened [dict get $window time]
        if {[edge_index $opened] < $first || $index >= $count} {
            continue
        }
        set ref [nearest $refs $opened]
        if {abs($ref - $opened) > 1e-9} {
            close $out
            fail "window at [expr {$opened * 1e9}] ns has no ref edge"
        }
        puts $out "ref_s $index $ref"
        puts $out "pred_periods $index [dict get $window prediction]"
        puts $out "decoded_periods $index [dict get $window residue]"
        puts $out "fine_code $index [dict get $window fine]"
        incr index
    }
    set number 0
    foreach ckv $ckvs {
        puts $out "ckv_s $number $ckv"
        incr number
    }
    foreach line $extra {
        puts $out $line
    }
    close $out
    if {$index < $count} {
        fail "$logic_record holds $index windows from ref edge $first, $count needed"
    }
    return $path
}

proc measure {arguments} {
    if {[catch {exec python3 -m measure.loop {*}$arguments 2>@1} figures]} {
        fail "measure.loop: $figures"
    }
    return $figures
}

# lag and time constant of the fine word's step, ns, from the dco edges of its deck
proc fine_step {values} {
    global dir
    set path [file join $dir fine_step_edges.txt]
    set out [open $path w]
    puts $out [join [need $values dco_edge 40] \n]
    close $out
    set figures [measure [list pole $path 60]]
    if {![regexp {fine_lag_ns = ([-+0-9.eE]+)} $figures -> lag] || \
            ![regexp {fine_pole_ns = ([-+0-9.eE]+)} $figures -> pole]} {
        fail "measure.loop gave no fine step: $figures"
    }
    return [list $lag $pole]
}

# the registers that the logic's own calibration would load from the measurements here, and
# the loop gains they carry
proc loop_presets {fine_gain t_dco stage_ps fixed_offset_ps fine} {
    global root
    set command [list python3 [file join $root benches loop_presets.py] --kdco $fine_gain \
        --t-dco-ps [expr {$t_dco * 1e12}] --stage-ps $stage_ps --fixed-offset-ps $fixed_offset_ps --fine $fine]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "loop_presets: $output"
    }
    set registers [dict create]
    set gains [dict create]
    foreach line [split $output \n] {
        lassign $line name value
        if {$name in {kp ki a}} {
            dict set gains [dict get {kp KP ki KI a POLE} $name] $value
        } else {
            dict set registers $name $value
        }
    }
    if {[dict size $gains] != 3} {
        fail "loop_presets gave no gains: $output"
    }
    return [list $registers $gains]
}

# band that puts the target nearest mid code, its fine code, the fine-word gain there, the
# frequencies at codes 256, 512 and 768 of the bands measured, and the band step near the target
proc dco_fit {f_target} {
    set coarse {}
    foreach band {0 8 16 24 32 40 48 56 63} {
        lappend coarse [list $band 512]
    }
    set periods [need [run_deck dco_coarse [dco_deck $coarse 2.6 sweep]] dco_period [llength $coarse]]

    # the period is close to linear in the band code, so interpolate between coarse points
    set target_period [expr {1.0 / $f_target}]
    set estimate ""
    foreach point [lrange $coarse 0 end-1] next [lrange $coarse 1 end] \
            period [lrange $periods 0 end-1] next_period [lrange $periods 1 end] {
        if {($period - $target_period) * ($next_period - $target_period) <= 0 && $next_period != $period} {
            set estimate [expr {[lindex $point 0] + ([lindex $next 0] - [lindex $point 0]) \
                * ($target_period - $period) / ($next_period - $period)}]
            set band_hz [expr {(1.0 / $next_period - 1.0 / $period) / ([lindex $next 0] - [lindex $point 0])}]
            break
        }
    }
    if {$estimate eq ""} {
        fail "the bands at mid code do not reach $f_target Hz"
    }

    # the neighbour band is measured only when it could put the target nearer mid code
    set centre [expr {min(62, max(1, int(round($estimate))))}]
    set table [fine_points dco_fine $centre $f_target]
    set code [fine_code $table $centre $f_target]
    set step_codes [expr {abs($band_hz) / [fine_gain $table $centre]}]
    if {abs($code - 512) > $step_codes / 2 - 20} {
        set neighbour [expr {$centre + (($code - 512) * $band_hz > 0 ? 1 : -1)}]
        if {$neighbour >= 0 && $neighbour <= 63} {
            set table [dict merge $table [fine_points dco_neighbour $neighbour $f_target]]
        }
    }

    set band ""
    dict for {candidate frequencies} $table {
        set code [fine_code $table $candidate $f_target]
        if {$band eq "" || abs($code - 512) < $best_distance} {
            set band $candidate
            set best_distance [expr {abs($code - 512)}]
            set fine_gain [fine_gain $table $candidate]
            set fine_code [expr {int(round($code))}]
        }
    }
    if {$fine_code < 64 || $fine_code > 960} {
        fail "no band puts $f_target Hz inside the fine range (best band $band, code $fine_code)"
    }
    return [dict create band $band fine $fine_code gain $fine_gain table $table band_hz $band_hz]
}

# frequencies of one band at fine codes 256, 512 and 768
proc fine_points {name band f_target} {
    set points [list [list $band 256] [list $band 512] [list $band 768]]
    set bound [expr {1.2e9 / $f_target}]
    set periods [need [run_deck $name [dco_deck $points $bound]] dco_period [llength $points]]
    set table [dict create]
    foreach point $points period $periods {
        dict set table $band [lindex $point 1] [expr {1.0 / $period}]
    }
    return $table
}

proc fine_gain {table band} {
    set gain [expr {([dict get $table $band 768] - [dict get $table $band 256]) / 512.0}]
    if {$gain <= 0} {
        fail "fine word does not raise the frequency at band $band"
    }
    return $gain
}

proc fine_code {table band f_target} {
    return [expr {256 + ($f_target - [dict get $table $band 256]) / [fine_gain $table $band]}]
}

proc dco_preset {f_target} {
    set fit [dco_fit $f_target]
    return [list [dict get $fit band] [dict get $fit fine] [dict get $fit gain]]
}
