# Lane bench decks

package require Tcl 8.6
package require measure
package provide decks 1.0

namespace eval decks {
    namespace export *

    # Symbols, edges and loads of the bench decks
    variable lead_in 10
    variable total_symbols 160
    variable aggressor_seeds {0x55 0x1c}
    variable aggressor_oma 4.0e-4
    variable aggressor_delay 0.5
    variable clock_edge 40e-12
    variable pattern_edge 20e-12
    variable timing_cycles 4
    variable step_first 0.0
    variable step_spacing 12e-12
    variable step_edge 10e-12
    variable aggressor_pulse_symbol 3
    variable victim_pulse_symbol 15
    variable pulse_symbols 26
    variable coupling 15e-15
    variable aggressor_share 4
    variable offset_steps 8
    variable kick_window 16e-3
    variable kick_bits 7
    variable kick_settle 3
    variable kick_hold 40e-3
    variable kick_swap 1
    variable demux_clock_load 5e-15
    variable coarse_step 8
    variable channel_resistance 1000.0
    variable channel_capacitance [expr {1.0 / (2 * acos(-1) * 680e6 * 1000.0)}]

    # Slicer figures deck: searches, window levels, test inputs and noise
    variable flip_span 8e-3
    variable flip_cycles 7
    variable full_scale_code 63
    variable full_scale_span 100e-3
    variable full_scale_cycles 13
    variable window_base 5e-3
    variable window_levels {0.9 0.1}
    variable window_span {-20e-12 400e-12}
    variable window_cycles 7
    variable window_ramp 10e-12
    variable dead_zone_inputs {3e-3 1e-3 0.3e-3 0.1e-3}
    variable noise_spacing 25e-12
    variable noise_span {40e-12 340e-12}
    variable noise_offsets {1.0 1.5 0.5}
    variable noise_decisions 64
    variable noise_seed 23
    variable noise_band {1e9 20e9}
    variable bias_hold 30e-12
}

proc decks::spice_number {value} {
    return [format %.6e $value]
}

proc decks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Solver of the transient decks
# KLU factors these matrices faster than the default sparse solver, most of
# all with extracted capacitance. It gives wrong .noise results, so the
# small-signal deck keeps the default.
proc decks::transient_solver {} {
    return "option klu\n"
}

# Write a PWL of photocurrent per symbol, 1 V per mA
# A name that starts with b writes a B source, as expression_pwl does.
proc decks::pattern_source {name node currents ui edge offset} {
    set points [list 0 [spice_number [expr {[lindex $currents 0] * 1000}]]]
    set previous [lindex $currents 0]
    set n 0
    foreach current $currents {
        if {$n > 0 && $current != $previous} {
            set t [expr {$n * $ui + $offset}]
            lappend points [spice_number [expr {$t - $edge / 2}]] \
                [spice_number [expr {$previous * 1000}]] \
                [spice_number [expr {$t + $edge / 2}]] \
                [spice_number [expr {$current * 1000}]]
        }
        set previous $current
        incr n
    }
    if {[string index $name 0] eq "b"} {
        return [expression_pwl $name $node $points]
    }
    set text "$name $node 0 pwl("
    set count 0
    foreach {t v} $points {
        if {$count % 4 == 0} {
            append text "\n+"
        }
        append text " $t $v"
        incr count
    }
    return "$text )\n"
}

# Write a PWL as a B source of time
# ngspice sets a breakpoint at every corner of a PWL or pulse source and cuts
# the next step to a tenth of the way to the following one. A B source's pwl
# gives the same waveform without breakpoints. It extrapolates its last
# segment, so the last value is held by one more point.
proc decks::expression_pwl {name node points} {
    lappend points [spice_number [expr {[lindex $points end-1] + 1e-6}]] [lindex $points end]
    set pairs {}
    foreach {t v} $points {
        lappend pairs "$t, $v"
    }
    set lines {}
    for {set i 0} {$i < [llength $pairs]} {incr i 4} {
        lappend lines [join [lrange $pairs $i [expr {$i + 3}]] ", "]
    }
    return "$name $node 0 v = pwl(time,\n+ [join $lines ",\n+ "])\n"
}

proc decks::bench_subckts {} {
    return [string map [list @R $::decks::channel_resistance @C [spice_number $::decks::channel_capacitance]] {
* photodiode bench model: source cathode to anode, junction with series resistance, bond wires and pads
* Each bond wire carries 0.2 ohm, because a lossless wire stopped the fast corner on a time step too small.
.subckt photodiode drive anode_pad cathode_pad vss
gphoto cathode anode drive vss 1m
rseries anode junction 20
cjunction junction cathode 150f
lanode anode anode_wire 1n
ranode anode_wire anode_pad 0.2
canode_pad anode_pad vss 150f
lcathode cathode cathode_wire 1n
rcathode cathode_wire cathode_pad 0.2
ccathode_pad cathode_pad vss 150f
.ends photodiode

* channel pole at 680 MHz on the drive voltage
.subckt channel pattern drive vss
rpole pattern drive @R
cpole drive vss @C
.ends channel
}]
}

# Start every operating point with gmin stepping
# With the well bias in the decks, the direct Newton step of the operating
# point after a .noise run met a singular matrix at a PMOS noise node, which
# gmin stepping then solved to the same point.
proc decks::operating_point_options {} {
    return ".option noopiter\n"
}

# Include the corner's header, the cells and the levels above them
proc decks::includes {settings} {
    set root [dict get $settings root]
    set text [operating_point_options]
    foreach path [list [dict get $settings header] [dict get $settings netlist] \
            [file join $root spice frontend.spice] [file join $root spice lane.spice]] {
        if {![file isfile $path]} {
            error "missing $path"
        }
        append text ".include $path\n"
    }
    return $text
}

# Bias reference of the lane, whose nbias also sets the wells' targets
proc decks::bias_source {} {
    return "iiref 0 iref 20u\nriref iref 0 1meg\nxbias iref nbias vdda 0 bias\n"
}

# Well bias of the slicers' PMOS from vddd, as in the lane
proc decks::slicer_well {} {
    return "xwelld nbias vnwd vddd 0 well_bias\n"
}

# Bias and well of the bench aggressors' TIAs, which stand for lanes of their own
proc decks::aggressor_well {} {
    return "iaggressor_ref 0 aggressor_ref 20u\nxaggressor_bias aggressor_ref aggressor_nbias aggressor_supply 0 bias\nxaggressor_well aggressor_nbias aggressor_well aggressor_supply 0 well_bias\n"
}

# Shunt every node to ground with 1 Tohm
# With the extracted TIA and taps the operating point's first Newton steps
# met singular matrices at the bias dividers, the slicers' clock inverters and
# the kick sources before ngspice recovered, and the bench refuses any
# singular matrix. A teraohm draws under a picoampere at any node of the lane.
proc decks::node_shunt {} {
    return "\n.option rshunt=1e12\n"
}

# Write a clock through 50 ohm, as a B source up to stop if one is given
proc decks::clock_source {name node delay ui {stop {}}} {
    set period [expr {2 * $ui}]
    set width [expr {$ui - $::decks::clock_edge}]
    if {$stop ne ""} {
        set points [list 0 0]
        for {set t $delay} {$t < $stop} {set t [expr {$t + $period}]} {
            lappend points [spice_number $t] 0 [spice_number [expr {$t + $::decks::clock_edge}]] "{vdd}" \
                [spice_number [expr {$t + $ui}]] "{vdd}" [spice_number [expr {$t + $ui + $::decks::clock_edge}]] 0
        }
        set text [expression_pwl b$name ${node}_source $points]
    } else {
        set text "v${name} ${node}_source 0 pulse(0 {vdd} [spice_number $delay] "
        append text "[spice_number $::decks::clock_edge] [spice_number $::decks::clock_edge] "
        append text "[spice_number $width] [spice_number $period])\n"
    }
    append text "r${name} ${node}_source $node 50\n"
    return $text
}

proc decks::trim_ports {slicer} {
    set ports {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend ports trim${slicer}_$bit
    }
    return $ports
}

proc decks::tap_ports {level} {
    set ports {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend ports tap${level}_$bit
    }
    return $ports
}

proc decks::all_tap_ports {} {
    return [concat [tap_ports 0] [tap_ports 1] [tap_ports 2]]
}

# Outputs of the front end: the three taps, ref, and each level's slicer ref
proc decks::frontend_outputs {{suffix {}}} {
    return [lmap net {out06 out10 out14 ref ref06 ref10 ref14} {string cat $net $suffix}]
}

# Name the slicer ref pins of a tap's level, ref06 for out06
proc decks::level_ref {tap} {
    return [string map {out ref} $tap]
}

proc decks::data_ports {} {
    set ports {}
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend ports d$bit
    }
    return $ports
}

# Pulse deck: four front ends, one per CTLE code, each loaded as by six slicers
# The idle slicers are replaced by their input capacitance, measured at ref's
# level in the small-signal deck, because they were nine tenths of this deck's
# CPU time and carry no signal of their own. One real aggressor TIA drives all
# four front ends through a quarter of the lane's 15 fF each, so that it
# carries the lane's coupling load, and its responses are scaled by four. Its
# symbol comes first, so that the victim's slow tail cannot enter the scaled
# response. Each victim input carries the rest of its two aggressors' 30 fF to
# ground, because an aggressor's input is a low-impedance node.
proc decks::pulse_deck {settings positive_load negative_load} {
    set ui [dict get $settings ui]
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set launch [expr {$::decks::victim_pulse_symbol * $ui}]
    set aggressor_launch [expr {$::decks::aggressor_pulse_symbol * $ui}]
    set stop [expr {$::decks::pulse_symbols * $ui}]
    set currents [lrepeat $::decks::pulse_symbols $mean]
    lset currents $::decks::victim_pulse_symbol [expr {$mean + $oma / 3}]
    set aggressor_mean [expr {5 * $::decks::aggressor_oma / 6}]
    set aggressor_currents [lrepeat $::decks::pulse_symbols $aggressor_mean]
    lset aggressor_currents $::decks::aggressor_pulse_symbol [expr {$aggressor_mean + $::decks::aggressor_oma / 3}]

    set text "pewter-eye pulse response\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvaggressor aggressor_supply 0 {vdd}\n"
    append text "\n* one victim symbol over the mean, through the channel\n"
    append text [pattern_source vpattern pattern $currents $ui $::decks::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\n"
    append text "\n* one aggressor symbol over its mean, later\n"
    append text [pattern_source vaggressor_pattern aggressor_pattern $aggressor_currents $ui $::decks::pattern_edge 0]
    append text "xaggressor_channel aggressor_pattern aggressor_drive 0 channel\n"
    append text "\n* bench levels\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text [bias_source]

    for {set code 0} {$code < 4} {incr code} {
        set ctle1 [expr {$code & 2 ? "high" : "low"}]
        set ctle0 [expr {$code & 1 ? "high" : "low"}]
        append text "\n* front end at CTLE code $code\n"
        append text "xpd$code drive pd_in$code pd_bias$code 0 photodiode\n"
        append text "xfe$code pd_in$code pd_bias$code $ctle1 $ctle0 [lrepeat [llength [all_tap_ports]] low]\n"
        append text "+ [frontend_outputs _$code] nbias vdda 0 frontend\n"
        foreach net {out06 out10 out14 ref06 ref10 ref14} {
            append text "cw_${net}_$code ${net}_$code 0 15f\n"
        }
        dict for {slicer pair} [dict get $settings wiring] {
            lassign $pair positive negative
            append text "cslicer${code}_${slicer}p ${positive}_$code 0 [spice_number $positive_load]\n"
            append text "cslicer${code}_${slicer}n ${negative}_$code 0 [spice_number $negative_load]\n"
        }
        append text "caggressor_coupling$code aggressor_in pd_in$code [spice_number [expr {$::decks::coupling / $::decks::aggressor_share}]]\n"
        append text "ccoupling_rest$code pd_in$code 0 [spice_number [expr {2 * $::decks::coupling - $::decks::coupling / $::decks::aggressor_share}]]\n"
    }
    append text "\n* the aggressor, a real TIA with its own bias and well\n"
    append text [aggressor_well]
    append text "xaggressor_pd aggressor_drive aggressor_in aggressor_bias 0 photodiode\n"
    append text "xaggressor aggressor_in aggressor_bias aggressor_main aggressor_dummy aggressor_well aggressor_supply 0 tia\n"
    append text "caggressor_main aggressor_main 0 20f\ncaggressor_dummy aggressor_dummy 0 20f\n"

    set vectors {}
    for {set code 0} {$code < 4} {incr code} {
        lappend vectors v(out06_$code) v(out10_$code) v(out14_$code) v(ref_$code) \
            v(ref06_$code) v(ref10_$code) v(ref14_$code)
    }
    set tmax [spice_number [expr {$ui / 50}]]
    append text [node_shunt]
    append text "\n.control\n[transient_solver]set wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata pulse_raw.txt $vectors\n.endc\n.end\n"
    return [list $text $launch $aggressor_launch]
}

# Small-signal deck: the front end at its mean current with six idle slicers
# As "loads" it gives the mean's gain to ref, the mirror filter's corner and
# the slicers' input capacitance at ref's level, which then loads the pulse
# deck. As "noise" it gives the .noise of each tap with the main chain at
# that tap's own decision point, k times the mean, and of ref at the mean.
proc decks::small_signal_deck {settings code purpose} {
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set ctle1 [expr {$code & 2 ? "high" : "low"}]
    set ctle0 [expr {$code & 1 ? "high" : "low"}]

    set text "pewter-eye front-end small-signal $purpose\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text [bias_source][slicer_well]
    append text "\n* victim at its mean, 1 V per mA, through the channel\n"
    append text "vpattern pattern 0 dc [spice_number [expr {$mean * 1000}]] ac 1\n"
    append text "xchannel pattern drive 0 channel\nxpd drive pd_in pd_bias 0 photodiode\n"
    append text "ccoupling pd_in 0 [spice_number [expr {2 * $::decks::coupling}]]\n"
    append text "\n* front end at CTLE code $code with six idle slicers\n"
    append text "xfe pd_in pd_bias $ctle1 $ctle0 [lrepeat [llength [all_tap_ports]] low]\n+ [frontend_outputs] nbias vdda 0 frontend\n"
    foreach net {out06 out10 out14 ref06 ref10 ref14} {
        append text "cw_$net $net 0 15f\n"
    }
    dict for {slicer pair} [dict get $settings wiring] {
        lassign $pair positive negative
        append text "xidle$slicer $positive $negative low [lrepeat 7 low] nbias idle_q$slicer vnwd vddd 0 slicer\n"
    }

    if {$purpose eq "loads"} {
        append text "\n* a probe slicer at ref's level\n"
        append text "vprobe_p probe_p 0 dc 0 ac 0\nvprobe_n probe_n 0 dc 0 ac 0\n"
        append text "xprobe probe_p probe_n low [lrepeat 7 low] nbias probe_q vnwd vddd 0 slicer\n"
    }

    # Hold the sense at the mean while the anode moves to an outer decision point
    if {$purpose eq "noise"} {
        append text "\n* bench current into pd_bias, k - 1 times the mean\nipoint 0 pd_bias dc 0\n"
    }

    append text [node_shunt]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    if {$purpose eq "noise"} {
        # Take the dummy chain's noise where the slicers see it, behind a level's ref switch
        foreach net {out06 out10 out14 ref} node {out06 out10 out14 ref10} k {0.6 1.0 1.4 1.0} {
            append text "alter vpattern dc = [spice_number [expr {$k * $mean * 1000}]]\n"
            append text "alter ipoint dc = [spice_number [expr {($k - 1) * $mean}]]\n"
            append text "noise v($node) vpattern dec 20 1meg 20g\n"
            append text "setplot previous\nwrdata noise_$net.txt onoise_spectrum\nsetplot const\n"
        }
    } else {
        append text "op\nlet level = v(ref)\nalter vprobe_p dc = \$&level\nalter vprobe_n dc = \$&level\n"
        append text "ac dec 20 1k 1g\nwrdata mean_ac.txt vm(ref) vm(out14)\n"
        append text "alter vpattern ac = 0\nalter vprobe_p ac = 1\nac lin 1 1g 1g\n"
        append text "let c = -imag(i(vprobe_p))/(2*pi*1e9)\necho \"figure input_capacitance_p = \$&c\"\n"
        append text "alter vprobe_p ac = 0\nalter vprobe_n ac = 1\nac lin 1 1g 1g\n"
        append text "let c = -imag(i(vprobe_n))/(2*pi*1e9)\necho \"figure input_capacitance_n = \$&c\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Transfer deck: AC from the victim's photocurrent to every slicer input
# (ref minus tap) at each CTLE code, loaded as in the pulse deck. The first
# run holds the whole front end at the mean. The next two move the anode to
# the bottom and top decision points, 0.6 and 1.4 times the mean, while a
# bench source at pd_bias keeps the sense, and so the mirror and the dummy,
# at the mean.
proc decks::transfer_deck {settings positive_load negative_load} {
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]

    set text "pewter-eye slicer input transfer at the decision points\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text [bias_source]
    append text "\n* victim at its mean, 1 V per mA, through the channel\n"
    append text "vpattern pattern 0 dc [spice_number [expr {$mean * 1000}]] ac 1\n"
    append text "xchannel pattern drive 0 channel\n"

    for {set code 0} {$code < 4} {incr code} {
        set ctle1 [expr {$code & 2 ? "high" : "low"}]
        set ctle0 [expr {$code & 1 ? "high" : "low"}]
        append text "\n* front end at CTLE code $code, bench current into pd_bias\n"
        append text "xpd$code drive pd_in$code pd_bias$code 0 photodiode\n"
        append text "ipoint$code 0 pd_bias$code dc 0\n"
        append text "ccoupling$code pd_in$code 0 [spice_number [expr {2 * $::decks::coupling}]]\n"
        append text "xfe$code pd_in$code pd_bias$code $ctle1 $ctle0 [lrepeat [llength [all_tap_ports]] low]\n"
        append text "+ [frontend_outputs _$code] nbias vdda 0 frontend\n"
        foreach net {out06 out10 out14 ref06 ref10 ref14} {
            append text "cw_${net}_$code ${net}_$code 0 15f\n"
        }
        dict for {slicer pair} [dict get $settings wiring] {
            lassign $pair positive negative
            append text "cslicer${code}_${slicer}p ${positive}_$code 0 [spice_number $positive_load]\n"
            append text "cslicer${code}_${slicer}n ${negative}_$code 0 [spice_number $negative_load]\n"
        }
    }

    append text [node_shunt]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    foreach point {mean point06 point14} k {1.0 0.6 1.4} taps {{06 10 14} 06 14} {
        append text "\n* anode at [format %.1f $k] times the mean\n"
        append text "alter vpattern dc = [spice_number [expr {$k * $mean * 1000}]]\n"
        for {set code 0} {$code < 4} {incr code} {
            append text "alter ipoint$code dc = [spice_number [expr {($k - 1) * $mean}]]\n"
        }
        append text "ac dec 20 10meg 20g\n"
        set vectors {}
        for {set code 0} {$code < 4} {incr code} {
            foreach tap $taps {
                append text "let re${tap}_$code = real(v(ref${tap}_$code) - v(out${tap}_$code))\n"
                append text "let im${tap}_$code = imag(v(ref${tap}_$code) - v(out${tap}_$code))\n"
                lappend vectors re${tap}_$code im${tap}_$code
            }
        }
        append text "wrdata transfer_$point.txt $vectors\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Channel deck: the channel's AC transfer and its pulse, for the model's FFT check
proc decks::channel_deck {settings} {
    set ui [dict get $settings ui]
    set launch [expr {$::decks::victim_pulse_symbol * $ui}]
    set currents [lrepeat $::decks::pulse_symbols 0.0]
    lset currents $::decks::victim_pulse_symbol 1e-3
    set text "pewter-eye channel\n"
    append text [bench_subckts]
    append text "\n* one symbol of 1 V, then 1 V AC\n"
    append text [pattern_source vpattern pattern $currents $ui $::decks::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\n"
    set tmax [spice_number [expr {$ui / 100}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $tmax [spice_number [expr {$::decks::pulse_symbols * $ui}]] 0 $tmax\n"
    append text "wrdata channel_pulse.txt v(pattern) v(drive)\n"
    append text "alter vpattern ac = 1\nac dec 50 1meg 50g\nwrdata channel_ac.txt vr(drive) vi(drive)\n"
    append text ".endc\n.end\n"
    return [list $text $launch]
}

# Turn the corner's header into its mismatch form with a fixed seed
proc decks::mismatch_header {dir path seed} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set switched 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.option\s+seed} $line]} {
            continue
        }
        if {[regexp -nocase {^(\s*\.lib\s+\S+\s+)((mos|res|cap|hbt)_[a-z]+)\s*$} $line -> head section]} {
            set line "$head${section}_mismatch"
            incr switched
        }
        lappend lines $line
    }
    if {$switched < 3} {
        error "the corner header holds $switched MOS, resistor or capacitor libraries to switch to mismatch"
    }
    lappend lines ".option seed=$seed"
    set path [file join $dir header_seed$seed.spice]
    write_file $path [join $lines \n]\n
    return $path
}

# Chain deck: front ends dark at the operating point, each a mismatch sample
# The nominal deck also steps every coarse code by the same amount, for the
# coarse LSB at each slicer input.
proc decks::chain_deck {settings header count nominal} {
    set root [dict get $settings root]
    set text "pewter-eye chain offsets at zero current\n"
    append text [operating_point_options]
    append text ".include $header\n.include [dict get $settings netlist]\n"
    append text ".include [file join $root spice frontend.spice]\n"
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvlow low 0 0\n"
    foreach port [all_tap_ports] {
        append text "v$port $port 0 0\n"
    }
    append text [bias_source]
    for {set k 0} {$k < $count} {incr k} {
        append text "\n* front end $k dark, photodiode capacitance at its input\n"
        append text "cpd$k pd_in$k 0 300f\ncbias$k pd_bias$k 0 1p\n"
        append text "xfe$k pd_in$k pd_bias$k low low [all_tap_ports]\n"
        append text "+ [frontend_outputs _$k] nbias vdda 0 frontend\n"
    }

    append text [node_shunt]
    append text "\n.control\nop\n"
    for {set k 0} {$k < $count} {incr k} {
        foreach net {out06 out10 out14} {
            append text "let zero = v([level_ref $net]_$k) - v(${net}_$k)\necho \"figure zero_${net}_$k = \$&zero\"\n"
        }
    }
    if {$nominal} {
        foreach port [all_tap_ports] bit [concat {*}[lrepeat 3 [measure::code_bits $::decks::coarse_step 7]]] {
            append text "alter v$port dc = [expr {$bit ? [dict get $settings vdd] : 0}]\n"
        }
        append text "op\n"
        for {set k 0} {$k < $count} {incr k} {
            foreach net {out06 out10 out14} {
                append text "let stepped = v([level_ref $net]_$k) - v(${net}_$k)\n"
                append text "echo \"figure stepped_${net}_$k = \$&stepped\"\n"
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Gain deck: each slicer input's DC slope at its own decision point
# The mean is drawn from the cathode and held while the anode current is
# swept, so the slope is that of the stages at each threshold, where a large
# OMA leaves them compressed.
proc decks::gain_deck {settings} {
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set root [dict get $settings root]
    set text "pewter-eye slicer input slopes at the decision points\n"
    append text [operating_point_options]
    append text ".include [dict get $settings header]\n.include [dict get $settings netlist]\n"
    append text ".include [file join $root spice frontend.spice]\n"
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvlow low 0 0\n"
    append text [bias_source]
    append text "\n* mean from the cathode, anode current swept\n"
    append text "ibias pd_bias 0 dc [spice_number $mean]\nilevel vdda pd_in dc 0\ncpd pd_in 0 300f\n"
    append text "xfe pd_in pd_bias low low [lrepeat [llength [all_tap_ports]] low]\n+ [frontend_outputs] nbias vdda 0 frontend\n"
    append text [node_shunt]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "dc ilevel 0 [spice_number [expr {1.6 * $mean}]] [spice_number [expr {$oma / 300}]]\n"
    append text "let input06 = v(ref06) - v(out06)\nlet input10 = v(ref10) - v(out10)\nlet input14 = v(ref14) - v(out14)\n"
    append text "wrdata gain.txt input06 input10 input14\n.endc\n.end\n"
    return $text
}

# Slicer deck: slicers on their own inputs, each flip point found by bisection
# at trim codes 0 and +16, so the same run gives offsets and the LSB.
proc decks::slicer_deck {settings header count common_mode} {
    set text "pewter-eye slicer offsets and trim step\n"
    append text [operating_point_options]
    append text ".include $header\n.include [dict get $settings netlist]\n"
    append text "\n* supplies, bias and clock through 50 ohm\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\n"
    append text [bias_source][slicer_well]
    append text "vclk clk_source 0 pulse(0 {vdd} 50p 35p 35p 465p 1n)\nrclk clk_source clk 50\n"
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append text "vtrim$bit trim$bit 0 0\n"
    }
    for {set k 0} {$k < $count} {incr k} {
        append text "\n* slicer $k\n"
        append text "vinp$k inp$k 0 [spice_number $common_mode]\nvinn$k inn$k 0 [spice_number $common_mode]\n"
        append text "xs$k inp$k inn$k clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 nbias q$k vnwd vddd 0 slicer\n"
    }

    append text [node_shunt]
    append text "\n.control\n"
    foreach code {0 16} {
        set word [expr {$code & 0x7f}]
        for {set bit 0} {$bit < 7} {incr bit} {
            append text "alter vtrim$bit dc = [expr {($word >> $bit) & 1 ? [dict get $settings vdd] : 0}]\n"
        }
        for {set k 0} {$k < $count} {incr k} {
            append text "set lo$k = -0.1\nset hi$k = 0.1\n"
        }
        append text "repeat $::decks::offset_steps\n"
        for {set k 0} {$k < $count} {incr k} {
            append text "  let mid = (\$lo$k + \$hi$k)/2\n"
            append text "  let vp = [spice_number $common_mode] + mid/2\n"
            append text "  let vn = [spice_number $common_mode] - mid/2\n"
            append text "  alter vinp$k dc = \$&vp\n  alter vinn$k dc = \$&vn\n"
        }
        append text "  tran 10p 600p\n"
        for {set k 0} {$k < $count} {incr k} {
            append text "  let mid = (\$lo$k + \$hi$k)/2\n"
            append text "  let q = v(q$k)\[length(v(q$k)) - 1\] - v(xs$k.qb)\[length(v(q$k)) - 1\]\n"
            append text "  if q > 0\n    set hi$k = \"\$&mid\"\n  else\n    set lo$k = \"\$&mid\"\n  end\n"
        }
        append text "  destroy all\nend\n"
        for {set k 0} {$k < $count} {incr k} {
            append text "let flip = (\$lo$k + \$hi$k)/2\necho \"figure flip${k}_code$code = \$&flip\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Kick deck: the lane's front end, clock buffers and six slicers, all clocked
# The systematic offset of a slicer is the input difference at its own pins,
# positive input minus negative, at which it flips, taken from the pins' level
# with the clocks stopped, so that the average kick on the shared tap counts in
# it. The ideal slicer flips at zero. Each level is measured with the anode at
# its ideal threshold k times the mean and the cathode, and so the mean filter,
# at the lit mean, trims and coarse codes at 0, and the four slicers of the
# other levels deciding the way that the photocurrent sends them.
# The other phase's slicer on the same tap kicks it differently after a high
# and after a low decision, so the offset is the mean of the flip point with
# that slicer held high and with it held low, which is what a trim trained on
# random data takes out. Half their difference is the kick's swing with the
# data, which stays in the eye. The two phases are mirror images in this deck,
# so the phase 0 slicer is searched with the phase 1 slicer held high and the
# phase 1 slicer with the phase 0 slicer held low, and both take the mean.
# A source in series with each slicer's tap pin moves its input alone. Each
# search is a successive approximation: the run stops three quarters of a
# period after the slicer samples, reads its decision and moves its source a
# quarter period before its next sample, one bit a period. The search starts
# after a few periods at the window's centre, because the taps take that long
# to settle from the stopped clocks' operating point and a wrong first bit
# cannot be undone. Both searches of a level share one transient, the phase 1
# search a period after the phase 0 search ends, which saves an operating point
# and the settling periods and moves the phase 1 flip points by under 0.1 mV.
proc decks::kick_deck {settings code} {
    if {$code ni {0 1 2 3}} {
        error "the CTLE code for the kick deck is '$code'"
    }
    set ui [dict get $settings ui]
    set period [expr {2 * $ui}]
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set ctle1 [expr {$code & 2 ? "high" : "low"}]
    set ctle0 [expr {$code & 1 ? "high" : "low"}]
    set first_edge $ui

    set text "pewter-eye slicer offsets from the kick on the shared taps\n"
    append text [includes $settings]
    append text "\n* supplies, bench levels and bias\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text [bias_source][slicer_well]
    append text "\n* mean from the cathode, anode current at a level's threshold\n"
    append text "ibias pd_bias 0 dc [spice_number $mean]\nilevel vdda pd_in dc [spice_number $mean]\n"
    append text "cpd pd_in 0 300f\ncbias pd_bias 0 1p\n"
    append text "\n* front end at CTLE code $code, coarse codes at 0\n"
    append text "xfe pd_in pd_bias $ctle1 $ctle0 [lrepeat [llength [all_tap_ports]] low]\n+ [frontend_outputs] nbias vdda 0 frontend\n"

    # Both searches of a level, each over settling periods and its bits
    set phase_start [list $::decks::kick_settle \
        [expr {$::decks::kick_settle + $::decks::kick_bits + $::decks::kick_swap}]]
    set last [expr {$first_edge + ([lindex $phase_start 1] + $::decks::kick_bits + 0.25) * $period}]
    set stop [expr {$last + $period / 10}]

    append text "\n* clocks and buffers as in the lane\n"
    append text [clock_source clk0 clk0 $first_edge $ui $stop]
    append text [clock_source clk180 clk180 [expr {$first_edge + $ui}] $ui $stop]
    append text "xck0 clk0 ck0 vddd 0 clock_buffer\nxck180 clk180 ck180 vddd 0 clock_buffer\n"

    # Load each clock with the demux's clock inverter as a capacitance
    # The demux and decoders switch every period but neither touches the taps,
    # so the deck leaves them out to save their CPU time.
    append text "cdemux_ck0 ck0 0 [spice_number $::decks::demux_clock_load]\n"
    append text "cdemux_ck180 ck180 0 [spice_number $::decks::demux_clock_load]\n"

    append text "\n* six slicers, trims at 0, each tap pin through its own source\n"
    set signs [dict create]
    dict for {slicer pair} [dict get $settings wiring] {
        set tap [lindex {out06 out10 out14} [expr {$slicer % 3}]]
        set clock [expr {$slicer < 3 ? "ck0" : "ck180"}]
        lassign $pair positive negative
        if {$positive eq $tap} {
            set positive pin$slicer
            dict set signs $slicer -1
        } else {
            set negative pin$slicer
            dict set signs $slicer 1
        }
        append text "vshift$slicer $tap pin$slicer 0\n"
        append text "xs$slicer $positive $negative $clock [lrepeat 7 low] nbias q$slicer vnwd vddd 0 slicer\n"
    }
    append text "\n* wire loads of the lane\n"
    foreach net {out06 out10 out14 ref06 ref10 ref14} {
        append text "cw_$net $net 0 15f\n"
    }
    append text "cw_ck0 ck0 0 20f\ncw_ck180 ck180 0 20f\ncw_nbias nbias 0 30f\n"

    set vectors {v(ref) v(ref06) v(ref10) v(ref14) v(out06) v(out10) v(out14)}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        lappend vectors v(q$slicer)
    }
    set tmax [spice_number [expr {$ui / 20}]]
    append text [node_shunt]
    append text "\n.control\n[transient_solver]save [join $vectors]\n"
    foreach level {0 1 2} k {0.6 1.0 1.4} {
        set tap [lindex {out06 out10 out14} $level]
        append text "\n* level $level, anode at [format %.1f $k] times the mean\n"
        append text "alter ilevel dc = [spice_number [expr {$k * $mean}]]\n"
        for {set slicer 0} {$slicer < 6} {incr slicer} {
            append text "alter vshift$slicer dc = 0\n"
        }
        append text "stop when time = [spice_number [expr {$ui / 20}]]\n"
        append text "tran $tmax [spice_number $stop] 0 $tmax\n"
        append text "let half = [expr {[dict get $settings vdd] / 2.0}]\n"
        foreach slicer [list $level [expr {$level + 3}]] {
            lassign [dict get [dict get $settings wiring] $slicer] positive negative
            append text "let static$slicer = v($positive)\[0\] - v($negative)\[0\]\n"
        }
        foreach phase {0 1} held {high low} {
            set searched [expr {$level + 3 * $phase}]
            set other [expr {$level + 3 * (1 - $phase)}]
            set hold [expr {$held eq "high" ? $::decks::kick_hold : -$::decks::kick_hold}]
            set start [lindex $phase_start $phase]
            append text "\n* slicer $searched searched, slicer $other held $held\n"

            # Hold the other slicer and start the search in the middle of its window
            append text "let shift = [dict get $signs $other]*([spice_number $hold] - static$other)\n"
            append text "alter vshift$other dc = \$&shift\n"
            append text "let lower = [spice_number [expr {-$::decks::kick_window}]]\n"
            append text "let upper = [spice_number $::decks::kick_window]\n"
            append text "let shift = [dict get $signs $searched]*(0 - static$searched)\n"
            append text "alter vshift$searched dc = \$&shift\n"

            # Read each decision and halve the window
            for {set bit 0} {$bit < $::decks::kick_bits} {incr bit} {
                set read [expr {$first_edge + ($start + $bit + 0.75 + 0.5 * $phase) * $period}]
                append text "stop when time = [spice_number $read]\nresume\n"
                append text "let q = v(q$searched)\[length(v(q$searched)) - 1\]\n"
                append text "let middle = (lower + upper)/2\n"
                append text "if q > half\n  let upper = middle\nelse\n  let lower = middle\nend\n"
                append text "let shift = [dict get $signs $searched]*((lower + upper)/2 - static$searched)\n"
                append text "alter vshift$searched dc = \$&shift\n"
            }
            if {$phase == 0} {
                append text "stop when time = [spice_number [expr {$read + $period / 10}]]\n"
            }
            append text "resume\nlet held = v(q$other)\[length(v(q$other)) - 1\]\n"
            append text "echo \"figure low$searched = \$&lower\"\n"
            append text "echo \"figure high$searched = \$&upper\"\n"
            append text "echo \"figure held$other = \$&held\"\n"
        }
        append text "delete all\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Timing deck: both clock buffers with the lane's load, each slicer fed steps
# Each cycle a slicer's input steps from -amplitude to +amplitude at its own
# delay after its clock crossing, so the delays at which it still sees the step
# place its sampling instant. The amplitude is half the pulse's cursor, because
# the slicer resolves more slowly, and so integrates later, on a smaller input.
proc decks::timing_deck {settings common_mode amplitude cycles} {
    set ui [dict get $settings ui]
    set period [expr {2 * $ui}]
    set stop [expr {(3 + $cycles) * $period + $ui}]

    set text "pewter-eye clock buffer delay and slicer aperture\n"
    append text [includes $settings]
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvlow low 0 0\n"
    append text "vslice_n slice_n_source 0 [spice_number $common_mode]\nrslice_n slice_n_source slice_n 100\n"
    append text [bias_source][slicer_well]
    append text "cw_nbias nbias 0 30f\n"
    append text "\n* clocks and reset\n"
    append text [clock_source clk0 clk0 [expr {2 * $ui}] $ui]
    append text [clock_source clk180 clk180 [expr {3 * $ui}] $ui]
    append text "vrst rst_source 0 pwl(0 {vdd} [spice_number $ui] {vdd} "
    append text "[spice_number [expr {$ui + $::decks::clock_edge}]] 0)\nrrst rst_source rst 50\n"

    # Step each slicer's input at its own delays
    set low [expr {$common_mode - $amplitude}]
    set high [expr {$common_mode + $amplitude}]
    set steps [dict create]
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        set phase [expr {$slicer / 3}]
        set points [list 0 [spice_number $low]]
        set delays {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set index [expr {$cycle * 6 + $slicer}]
            set delay [expr {$::decks::step_first + $index * $::decks::step_spacing}]
            set source_edge [expr {(2 + $phase) * $ui + $::decks::clock_edge / 2 + ($cycle + 1) * $period}]
            set up [expr {$source_edge + $delay}]
            set down [expr {$source_edge + 0.6 * $period}]
            lappend points [spice_number [expr {$up - $::decks::step_edge / 2}]] [spice_number $low] \
                [spice_number [expr {$up + $::decks::step_edge / 2}]] [spice_number $high] \
                [spice_number [expr {$down - $::decks::step_edge / 2}]] [spice_number $high] \
                [spice_number [expr {$down + $::decks::step_edge / 2}]] [spice_number $low]
            lappend delays [list $cycle $source_edge $up]
        }
        dict set steps $slicer $delays
        append text "vstep$slicer step${slicer}_source 0 pwl([join $points])\n"
        append text "rstep$slicer step${slicer}_source step$slicer 100\n"
    }

    append text "\n* buffers, slicers, decoders and demux as in the lane\n"
    append text "xck0 clk0 ck0 vddd 0 clock_buffer\nxck180 clk180 ck180 vddd 0 clock_buffer\n"
    append text "cw_ck0 ck0 0 20f\ncw_ck180 ck180 0 20f\n"
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        set clock [expr {$slicer < 3 ? "ck0" : "ck180"}]
        append text "xs$slicer step$slicer slice_n $clock [lrepeat 7 low] nbias t$slicer vnwd vddd 0 slicer\n"
    }
    append text "xg0 t0 t1 t2 e1 e0 vddd 0 gray_decoder\nxg1 t3 t4 t5 o1 o0 vddd 0 gray_decoder\n"
    append text "xdmx e1 e0 o1 o0 ck0 ck180 rst [data_ports] clk250 vddd 0 demux\n"

    set vectors {v(ck0) v(ck180) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)}
    set tmax [spice_number [expr {$ui / 50}]]
    append text [node_shunt]
    append text "\n.control\n[transient_solver]set wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata timing.txt $vectors\n.endc\n.end\n"
    return [list $text $steps]
}

# Midpoint of a cycle's rising clock edge at the source
proc decks::cycle_edge {first_edge period cycle} {
    return [expr {$first_edge + $cycle * $period + $::decks::clock_edge / 2}]
}

# Time at which a cycle's decision is read, a tenth of a period before the next edge
proc decks::read_time {first_edge period cycle} {
    return [expr {$first_edge + ($cycle + 0.9) * $period}]
}

# Draw a unit Gaussian from Tcl's seeded generator, by Box and Muller
proc decks::gaussian {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * rand())}]
}

# Slicer figures deck: sampling window, noise and dead zone of the slicer
# One clock buffer from 50 ohm with the lane's load drives three slicers at
# ref's common-mode level, each input through 100 ohm. A .noise run at the
# start of evaluation, with the clock held high and slicer 0's integrating
# nodes held at their reset levels by noiseless conductances, gives the
# current noise into those nodes. One transient then runs a cycle a period,
# stopping after each decision to read it and set the next input:
#   slicers 0 and 1 search the flip point at code 0 together, a third of the
#   interval a cycle, then bisect the delay of an input step at which it
#   counts 0.9 and 0.1 of its DC weight, and then decide on fixed offsets
#   about the flip point with noise injected;
#   slicer 2 bisects its flip point at the DAC's full scale, decides on fixed
#   inputs about it, and joins the noise at code 0.
# The noise is a seeded piecewise-linear current into each integrating node
# of every slicer, sized from the .noise run, and is present only in a window
# of each noise cycle. The bias node is held by a large capacitor, because
# under the clocked DACs it rises by 25 mV within 30 cycles, and the
# full-scale flip point moves with it while its search runs. The deck echoes
# every input it applies; the decisions and the set and reset inputs of the
# SR latches are read from the waveforms.
proc decks::slicer_figures_deck {settings common_mode} {
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    set period [expr {2 * $ui}]
    set first_edge $ui
    set inputs $::decks::dead_zone_inputs
    set spacing $::decks::noise_spacing

    # Cycles of each task
    set flip_end $::decks::flip_cycles
    set window_first [expr {$flip_end + 1}]
    set window_end [expr {$flip_end + $::decks::window_cycles}]
    set full_end $::decks::full_scale_cycles
    set test_first [expr {$full_end + 1}]
    set test_end [expr {$full_end + 2 * [llength $inputs]}]
    set settle [expr {$test_end + 1}]
    set noise_first [list [expr {$window_end + 1}] [expr {$window_end + 1}] [expr {$settle + 1}]]
    set last [lindex $noise_first 2]
    while {2 * ($last - [lindex $noise_first 0] + 1) + ($last - [lindex $noise_first 2] + 1)
            < $::decks::noise_decisions} {
        incr last
    }
    set roles [dict create]
    for {set cycle 0} {$cycle <= $last} {incr cycle} {
        foreach slicer {0 1} {
            if {$cycle == 0} {
                set role lead
            } elseif {$cycle <= $flip_end} {
                set role search
            } elseif {$cycle <= $window_end} {
                set role window
            } else {
                set role noise
            }
            dict set roles $slicer $cycle $role
        }
        if {$cycle == 0} {
            set role lead
        } elseif {$cycle <= $full_end} {
            set role search
        } elseif {$cycle <= $test_end} {
            set role test
        } elseif {$cycle == $settle} {
            set role settle
        } else {
            set role noise
        }
        dict set roles 2 $cycle $role
    }
    set stop [expr {$first_edge + ($last + 1) * $period}]

    set text "pewter-eye slicer sampling window, noise and dead zone\n"
    append text [includes $settings]
    append text "\n* supplies, bench levels and bias, held at its operating point\n"
    append text "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text [bias_source][slicer_well]
    append text "cw_nbias nbias 0 30f\nchold_nbias nbias 0 [spice_number $::decks::bias_hold]\n"

    append text "\n* clock through 50 ohm and the lane's buffer and loads, high for the .noise run\n"
    append text "vclk0 clk0_source 0 dc 0 pulse(0 {vdd} [spice_number $first_edge] "
    append text "[spice_number $::decks::clock_edge] [spice_number $::decks::clock_edge] "
    append text "[spice_number [expr {$ui - $::decks::clock_edge}]] [spice_number $period])\n"
    append text "rclk0 clk0_source clk0 50\nxck0 clk0 ck0 vddd 0 clock_buffer\n"
    append text "cw_ck0 ck0 0 20f\ncdemux_ck0 ck0 0 [spice_number $::decks::demux_clock_load]\n"

    # Each input pair carries a level and a step of its own
    append text "\n* inputs at ref's level, each difference a level plus a step\n"
    append text "vcm cm 0 [spice_number $common_mode]\n"
    set ramp [spice_number $::decks::window_ramp]
    foreach slicer {0 1 2} {
        set ac [expr {$slicer == 0 ? " ac 1" : ""}]
        append text "vlevel$slicer level$slicer 0 dc 0$ac\nvamp$slicer amp$slicer 0 dc 0\n"
        append text "vwhen$slicer when$slicer 0 dc 1\n"
        set step "v(amp$slicer)*min(1, max(0, (time - v(when$slicer))/$ramp + 0.5))"
        append text "bplus$slicer plus${slicer}_source 0 v = v(cm) + 0.5*(v(level$slicer) + $step)\n"
        append text "bminus$slicer minus${slicer}_source 0 v = v(cm) - 0.5*(v(level$slicer) + $step)\n"
        append text "rplus$slicer plus${slicer}_source plus$slicer 100 noisy=0\n"
        append text "rminus$slicer minus${slicer}_source minus$slicer 100 noisy=0\n"
    }

    append text "\n* slicers 0 and 1 at code 0, slicer 2 at code $::decks::full_scale_code from its own sources\n"
    foreach slicer {0 1} {
        append text "xs$slicer plus$slicer minus$slicer ck0 [lrepeat 7 low] nbias q$slicer vnwd vddd 0 slicer\n"
    }
    set trims {}
    foreach bit {6 5 4 3 2 1 0} value [measure::code_bits $::decks::full_scale_code 7] {
        append text "vtrim_$bit trim_$bit 0 [expr {$value ? $vdd : 0}]\n"
        lappend trims trim_$bit
    }
    append text "xs2 plus2 minus2 ck0 $trims nbias q2 vnwd vddd 0 slicer\n"

    append text "\n* noiseless conductances that hold slicer 0's integrating nodes for the .noise run\n"
    append text "vforce force 0 dc 0\n"
    foreach node {xn xp} {
        append text "bforce_$node xs0.$node 0 i = v(force)*(v(xs0.$node) - v(vddd))\n"
    }
    foreach node {ya yb} {
        append text "bforce_$node xs0.$node 0 i = v(force)*v(xs0.$node)\n"
    }

    # Draw the noise, one stream a node, in a fixed order from one seed
    append text "\n* seeded unit noise into every integrating node, scaled after the .noise run\n"
    append text "vscale_x scale_x 0 dc 0\nvscale_y scale_y 0 dc 0\n"
    expr {srand($::decks::noise_seed)}
    lassign $::decks::noise_span open close
    set count [expr {int(round(($close - $open) / $spacing))}]
    foreach slicer {0 1 2} {
        foreach node {xn xp ya yb} {
            set points [list 0 0]
            for {set cycle [lindex $noise_first $slicer]} {$cycle <= $last} {incr cycle} {
                set start [expr {[cycle_edge $first_edge $period $cycle] + $open}]
                lappend points [spice_number $start] 0
                for {set i 1} {$i < $count} {incr i} {
                    lappend points [spice_number [expr {$start + $i * $spacing}]] [format %.5f [gaussian]]
                }
                lappend points [spice_number [expr {$start + $count * $spacing}]] 0
            }
            set name unit${slicer}_$node
            append text [expression_pwl b$name $name $points]
            set scale [expr {[string index $node 0] eq "x" ? "scale_x" : "scale_y"}]
            append text "bnoise${slicer}_$node xs$slicer.$node 0 i = v($scale)*v($name)\n"
        }
    }

    set vectors {v(ck0) v(q0) v(q1) v(q2)}
    foreach slicer {0 1 2} {
        lappend vectors v(xs$slicer.setn) v(xs$slicer.rstn)
    }
    set tmax [spice_number [expr {$ui / 25}]]
    lassign $::decks::noise_band low high
    append text "\n.control\n"
    append text "* current noise into the integrating nodes at the start of evaluation\n"
    append text "alter vclk0 dc = $vdd\nalter vforce dc = 1\n"
    foreach pair {{x xn xp} {y ya yb}} {
        lassign $pair side plus minus
        append text "noise v(xs0.$plus, xs0.$minus) vlevel0 dec 10 [spice_number $low] [spice_number $high]\n"
        append text "setplot previous\n"
        append text "let density = mean(onoise_spectrum*onoise_spectrum)\n"
        append text "let gain = mean(onoise_spectrum/inoise_spectrum)\n"
        append text "set density_$side = \"\$&density\"\nset gain_$side = \"\$&gain\"\nsetplot const\n"
        append text "echo \"figure noise_density_$side = \$density_$side\"\n"
        append text "echo \"figure noise_gain_$side = \$gain_$side\"\n"
    }
    append text "alter vforce dc = 0\nalter vclk0 dc = 0\n"
    foreach side {x y} {
        append text "let scale = sqrt(\$density_$side/(4*[spice_number $spacing]))\n"
        append text "alter vscale_$side dc = \$&scale\n"
    }
    append text "let input_density = sqrt(\$density_x + \$density_y)/(\$gain_x + \$gain_y)\n"

    append text "\n* transient, one stop a cycle\n"
    append text "[transient_solver]save [join $vectors]\n"
    append text "let half = [expr {$vdd / 2.0}]\nlet contradictions = 0\n"
    append text "let low01 = [spice_number [expr {-$::decks::flip_span}]]\n"
    append text "let high01 = [spice_number $::decks::flip_span]\n"
    append text "let low2 = [spice_number [expr {-$::decks::full_scale_span}]]\n"
    append text "let high2 = [spice_number $::decks::full_scale_span]\n"
    lassign $::decks::window_span early late
    foreach slicer {0 1} {
        append text "let early$slicer = [spice_number $early]\nlet late$slicer = [spice_number $late]\n"
    }
    append text "stop when time = [spice_number [read_time $first_edge $period 0]]\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"

    for {set cycle 0} {$cycle < $last} {incr cycle} {
        set next [expr {$cycle + 1}]
        append text "\n* cycle $cycle read, cycle $next set\n"
        foreach slicer {0 1 2} {
            append text "let decision$slicer = v(q$slicer)\[length(v(q$slicer)) - 1\]\n"
        }

        # Slicers 0 and 1
        set role [dict get $roles 0 $cycle]
        set upcoming [dict get $roles 0 $next]
        if {$role eq "search"} {
            append text "if (decision0 > half) & (decision1 < half)\n  let low01 = test0\n  let high01 = test1\n"
            append text "  let contradictions = contradictions + 1\nelse\n  if decision0 > half\n    let high01 = test0\n"
            append text "  else\n    if decision1 > half\n      let low01 = test0\n      let high01 = test1\n"
            append text "    else\n      let low01 = test1\n    end\n  end\nend\n"
        } elseif {$role eq "window"} {
            foreach slicer {0 1} {
                append text "if decision$slicer > half\n  let early$slicer = middle$slicer\nelse\n"
                append text "  let late$slicer = middle$slicer\nend\n"
            }
        }
        if {$upcoming eq "search"} {
            append text "let test0 = low01 + (high01 - low01)/3\nlet test1 = low01 + 2*(high01 - low01)/3\n"
            append text "alter vlevel0 dc = \$&test0\nalter vlevel1 dc = \$&test1\n"
            foreach slicer {0 1} {
                append text "echo \"figure level${slicer}_$next = \$&test$slicer\"\n"
            }
        } elseif {$upcoming eq "window"} {
            if {$role eq "search"} {
                append text "let flip0 = (low01 + high01)/2\necho \"figure flip0 = \$&flip0\"\n"
                append text "let width = high01 - low01\necho \"figure flip0_interval = \$&width\"\n"
            }
            foreach slicer {0 1} level $::decks::window_levels {
                set base [spice_number $::decks::window_base]
                append text "let middle$slicer = (early$slicer + late$slicer)/2\n"
                append text "let level = flip0 - $base\nlet amp = $base/$level\n"
                append text "let when = [spice_number [cycle_edge $first_edge $period $next]] + middle$slicer\n"
                append text "alter vlevel$slicer dc = \$&level\nalter vamp$slicer dc = \$&amp\n"
                append text "alter vwhen$slicer dc = \$&when\n"
                append text "echo \"figure level${slicer}_$next = \$&level\"\n"
                append text "echo \"figure when${slicer}_$next = \$&middle$slicer\"\n"
            }
        } elseif {$upcoming eq "noise"} {
            if {$role eq "window"} {
                foreach slicer {0 1} {
                    append text "echo \"figure early$slicer = \$&early$slicer\"\n"
                    append text "echo \"figure late$slicer = \$&late$slicer\"\n"
                    append text "alter vamp$slicer dc = 0\n"
                }
                append text "let window = (early1 + late1 - early0 - late0)/2/0.8\n"
                append text "if window < 5p\n  let window = 5p\nend\n"
                append text "let guess = input_density/sqrt(2*window)\n"
                append text "echo \"figure sigma_guess = \$&guess\"\n"
            }
            foreach slicer {0 1} {
                set sign [expr {($next + $slicer) % 2 ? -1 : 1}]
                set offset [lindex $::decks::noise_offsets $slicer]
                append text "let level = flip0 + ($sign*$offset)*guess\nalter vlevel$slicer dc = \$&level\n"
                append text "echo \"figure level${slicer}_$next = \$&level\"\n"
            }
        }

        # Slicer 2
        set role [dict get $roles 2 $cycle]
        set upcoming [dict get $roles 2 $next]
        if {$role eq "search"} {
            append text "if decision2 > half\n  let high2 = test2\nelse\n  let low2 = test2\nend\n"
        }
        if {$upcoming eq "search"} {
            append text "let test2 = (low2 + high2)/2\nalter vlevel2 dc = \$&test2\n"
            append text "echo \"figure level2_$next = \$&test2\"\n"
        } elseif {$upcoming eq "test"} {
            if {$role eq "search"} {
                append text "let flip2 = (low2 + high2)/2\necho \"figure flip2 = \$&flip2\"\n"
                append text "let width = high2 - low2\necho \"figure flip2_interval = \$&width\"\n"
            }
            set index [expr {$next - $test_first}]
            set input [lindex $inputs [expr {$index / 2}]]
            set sign [expr {$index % 2 ? "-" : "+"}]
            append text "let level = flip2 $sign [spice_number $input]\nalter vlevel2 dc = \$&level\n"
            append text "echo \"figure level2_$next = \$&level\"\n"
        } elseif {$upcoming eq "settle"} {
            foreach bit {6 5 4 3 2 1 0} {
                append text "alter vtrim_$bit dc = 0\n"
            }
            append text "alter vlevel2 dc = \$&flip0\necho \"figure level2_$next = \$&flip0\"\n"
        } elseif {$upcoming eq "noise"} {
            set sign [expr {$next % 2 ? -1 : 1}]
            set offset [lindex $::decks::noise_offsets 2]
            append text "let level = flip0 + ($sign*$offset)*guess\nalter vlevel2 dc = \$&level\n"
            append text "echo \"figure level2_$next = \$&level\"\n"
        }
        append text "stop when time = [spice_number [read_time $first_edge $period $next]]\nresume\n"
    }
    append text "\nresume\necho \"figure contradictions = \$&contradictions\"\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata slicer_figures.txt [join $vectors]\n.endc\n.end\n"
    set edges {}
    set reads {}
    for {set cycle 0} {$cycle <= $last} {incr cycle} {
        lappend edges [cycle_edge $first_edge $period $cycle]
        lappend reads [read_time $first_edge $period $cycle]
    }
    return [list $text [dict create roles $roles edges $edges reads $reads period $period last $last]]
}

# Write one slicer's trim bits stepped through a schedule of {time code} pairs
# Each bit is a B source through 1 kohm, as the fixed codes are, and changes
# over one clock edge centred on its time.
proc decks::trim_walk {slicer schedule} {
    set ports [trim_ports $slicer]
    set previous [measure::code_bits [lindex $schedule 0 1] 7]
    set waves [lmap bit $previous {list 0 [expr {$bit ? "{vdd}" : 0}]}]
    foreach step [lrange $schedule 1 end] {
        lassign $step time code
        set bits [measure::code_bits $code 7]
        set index 0
        foreach old $previous new $bits {
            if {$old != $new} {
                set wave [lindex $waves $index]
                lappend wave [spice_number [expr {$time - $::decks::clock_edge / 2}]] \
                    [expr {$old ? "{vdd}" : 0}] \
                    [spice_number [expr {$time + $::decks::clock_edge / 2}]] [expr {$new ? "{vdd}" : 0}]
                lset waves $index $wave
            }
            incr index
        }
        set previous $bits
    }
    set text ""
    foreach port $ports wave $waves {
        append text [expression_pwl b$port ${port}_source $wave]
        append text "r$port ${port}_source $port 1k\n"
    }
    return $text
}

# Lane deck: victim, two aggressor TIAs, clocks and the whole lane
# A walk (symbols, slicer and schedule) lengthens the deck and steps that
# slicer's trim through the schedule in place of its trained code.
proc decks::lane_deck {settings codes sample_delay victim_currents {walk {}}} {
    set code [dict get $codes ctle]
    set ui [dict get $settings ui]
    set symbols $::decks::total_symbols
    set walked -1
    if {[llength $walk]} {
        set symbols [dict get $walk symbols]
        set walked [dict get $walk slicer]
    }
    set stop [expr {$symbols * $ui}]
    set period [expr {2 * $ui}]

    set text "pewter-eye lane\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies, the aggressors on their own\n"
    append text "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvaggressor aggressor_supply 0 {vdd}\n"

    # Sources as B sources, whose corners set no breakpoints
    # The breakpoints of the three patterns and two clocks made a quarter of
    # the deck's time points.
    append text "\n* victim photocurrent\n"
    append text [pattern_source bpattern pattern $victim_currents $ui $::decks::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\nxpd drive pd_in pd_bias 0 photodiode\n"

    append text "\n* the aggressors' bias and well\n"
    append text [aggressor_well]
    set index 1
    set mean [expr {5 * $::decks::aggressor_oma / 6}]
    foreach seed $::decks::aggressor_seeds {
        set levels [measure::pam4_levels [measure::prbs7 [expr {$seed}] \
            [expr {2 * ($symbols - $::decks::lead_in)}]]]
        set currents [lrepeat $::decks::lead_in $mean]
        foreach level $levels {
            lappend currents [expr {($level + 1) * $::decks::aggressor_oma / 3}]
        }
        set name aggressor$index
        append text "\n* $name, real TIA, $::decks::aggressor_delay UI after the victim\n"
        append text [pattern_source b${name}_pattern ${name}_pattern $currents $ui \
            $::decks::pattern_edge [expr {$::decks::aggressor_delay * $ui}]]
        append text "x${name}_channel ${name}_pattern ${name}_drive 0 channel\n"
        append text "x${name}_pd ${name}_drive ${name}_in ${name}_bias 0 photodiode\n"
        append text "x$name ${name}_in ${name}_bias ${name}_main ${name}_dummy aggressor_well aggressor_supply 0 tia\n"
        append text "c${name}_main ${name}_main 0 20f\nc${name}_dummy ${name}_dummy 0 20f\n"
        append text "c${name}_coupling ${name}_in pd_in 15f\n"
        incr index
    }

    set delay [expr {$sample_delay - $::decks::clock_edge / 2}]
    set delay [expr {$delay - $period * floor($delay / $period)}]

    # Snap the edges to 0.1 ps so that both phases print exactly half a period apart
    # Rounded apart, clk0's and clk180's edges fell 0.2 fs from each other and forced
    # femtosecond steps at every edge.
    set delay [expr {round($delay * 1e13) / 1e13}]
    append text "\n* clocks placed so that the slicers sample at the chosen phase, clk0 on even symbols\n"
    append text [clock_source clk0 clk0 $delay $ui $stop]
    append text [clock_source clk180 clk180 [expr {$delay + $ui}] $ui $stop]
    append text "vrst rst_source 0 pwl(0 {vdd} [spice_number $ui] {vdd} "
    append text "[spice_number [expr {$ui + $::decks::clock_edge}]] 0)\nrrst rst_source rst 50\n"

    append text "\n* trained codes, CTLE code $code, bias reference\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    set trims {}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        if {$slicer == $walked} {
            append text [trim_walk $slicer [dict get $walk schedule]]
            lappend trims {*}[trim_ports $slicer]
            continue
        }
        foreach port [trim_ports $slicer] bit [measure::code_bits [dict get $codes trim$slicer] 7] {
            append text "r$port [expr {$bit ? "high" : "low"}] $port 1k\n"
            lappend trims $port
        }
    }
    for {set level 0} {$level < 3} {incr level} {
        foreach port [tap_ports $level] bit [measure::code_bits [dict get $codes tap$level] 7] {
            append text "r$port [expr {$bit ? "high" : "low"}] $port 1k\n"
        }
    }
    append text "vctle1 ctle1_source 0 [expr {$code & 2 ? "{vdd}" : 0}]\nrctle1 ctle1_source ctle1 1k\n"
    append text "vctle0 ctle0_source 0 [expr {$code & 1 ? "{vdd}" : 0}]\nrctle0 ctle0_source ctle0 1k\n"
    append text "iiref 0 iref 20u\nriref iref 0 1meg\n"

    append text "\n* lane under test\n"
    append text "xlane pd_in pd_bias clk0 clk180 rst\n"
    foreach {a b c d e f g} $trims {
        append text "+ $a $b $c $d $e $f $g\n"
    }
    foreach level {0 1 2} {
        append text "+ [tap_ports $level]\n"
    }
    append text "+ ctle1 ctle0 iref\n+ [data_ports] clk250\n+ vdda vddd 0 lane\n"
    append text "\n* logic input loads\n"
    foreach port [data_ports] {
        append text "c$port $port 0 5f\n"
    }
    append text "cclk250 clk250 0 20f\n"

    set vectors {v(xlane.out06) v(xlane.out10) v(xlane.out14) v(xlane.ref)
        v(xlane.ref06) v(xlane.ref10) v(xlane.ref14) v(xlane.ck0) v(xlane.ck180) v(clk250) vdda#branch vddd#branch
        v(xlane.t0) v(xlane.t1) v(xlane.t2) v(xlane.t3) v(xlane.t4) v(xlane.t5)
        v(xlane.e1) v(xlane.e0) v(xlane.o1) v(xlane.o0)}
    foreach port [data_ports] {
        lappend vectors v($port)
    }
    set vectors [join $vectors]
    # 0.03 UI (15 ps at 2 GBd): against 0.02 UI the extracted lane read the
    # same words with its eyes within 0.11 mV, in half the CPU time
    set tmax [spice_number [expr {$ui * 0.03}]]
    append text [node_shunt]

    # Solve the lane with the default sparse solver, not KLU
    # Under KLU the operating point of the redrawn cells met singular matrices
    # at the slicers' ref pins (ss), at ck180 and at a coarse code input (ff)
    # before gmin stepping recovered. The sparse solver meets none and costs
    # about 12 % more on this deck.
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata lane.txt $vectors\n.endc\n.end\n"
    return $text
}
