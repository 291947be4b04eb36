# Lane bench

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root benches lib]
package require measure

# Symbols, seeds and windows of the run
set lead_in 10
set compared 127
set total_symbols 160
set victim_seed 0x7f
set aggressor_seeds {0x55 0x1c}
set aggressor_oma 4.0e-4
set latency_range {0 40}
set clock_edge 40e-12
set pattern_edge 20e-12
set timing_cycles 4
set step_first 0.0
set step_spacing 12e-12
set step_edge 10e-12
set aggressor_pulse_symbol 3
set victim_pulse_symbol 15
set pulse_symbols 26
set coupling 15e-15
set aggressor_share 4
set offset_steps 8
set kick_window 16e-3
set kick_bits 7
set kick_settle 3
set kick_hold 40e-3
set demux_clock_load 5e-15
set coarse_step 8
set training_seed 7
set power_step_trained 4.0e-4
set power_step_received 1.0e-4
# Powers at which the model role measures the slicers' kick
set kick_omas {1.0e-4 4.0e-4}
set mismatch_seed 11
set mismatch_count 6
set slicer_noise_mv 0.45
set jitter_rms 3e-12
set channel_resistance 1000.0
set channel_capacitance [expr {1.0 / (2 * acos(-1) * 680e6 * 1000.0)}]

set cpu_seconds 0.0

proc progress {text} {
    puts stderr "lane: $text"
    flush stderr
}

proc fail {text} {
    puts stderr "lane: error: $text"
    exit 1
}

# Read a setting from the environment
proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne {}} {
        return $::env($name)
    }
    if {$default eq {}} {
        fail "$name is not set"
    }
    return $default
}

proc number_setting {name {default {}}} {
    set value [setting $name $default]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name is not a positive number: '$value'"
    }
    return $value
}

proc spice_number {value} {
    return [format %.6e $value]
}

# Copy the kit's spiceinit beside the decks, one thread
proc prepare_folder {dir} {
    set source [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $source]} {
        fail "missing $source"
    }
    file mkdir $dir
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts -nonewline $channel $text
    puts $channel "\nset num_threads=1"
    close $channel
    set ::env(PDK) ihp-sg13g2
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one deck and refuse any sign of failure
proc run_deck {dir name outputs} {
    foreach output $outputs {
        file delete -force [file join $dir $output]
    }
    set log [file join $dir $name.log]
    file delete -force $log
    progress "running $name.sp in $dir"
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    file delete -force $name.time
    set status [catch {exec /usr/bin/time -f "%U %S" -o $name.time ngspice -b $name.sp >& $name.log} \
        result options]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with [lindex $code 2] on $name.sp (see $log)"
        }
        fail "ngspice did not run on $name.sp: $result"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|fatal|aborted|timestep too small|singular matrix)\M} $line]} {
            fail "ngspice reported on $name.sp: [string trim $line] (see $log)"
        }
    }
    foreach output $outputs {
        if {![file isfile [file join $dir $output]]} {
            fail "$name.sp wrote no $output (see $log)"
        }
    }
    set channel [open [file join $dir $name.time] r]
    set times [string trim [read $channel]]
    close $channel
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]
            || ![string is double -strict [lindex $times 1]]} {
        fail "cannot read the CPU time of $name.sp: '$times'"
    }
    set cpu [expr {[lindex $times 0] + [lindex $times 1]}]
    set ::cpu_seconds [expr {$::cpu_seconds + $cpu}]
    progress [format "%s.sp done in %.1f s, %.1f CPU s" $name $seconds $cpu]
}

# Write a PWL of photocurrent per symbol, 1 V per mA
proc pattern_source {name node currents ui edge offset} {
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

proc bench_subckts {} {
    return [string map [list @R $::channel_resistance @C [spice_number $::channel_capacitance]] {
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

proc includes {settings} {
    set root [dict get $settings root]
    set text ""
    foreach path [list [dict get $settings header] [dict get $settings netlist] \
            [file join $root spice frontend.spice] [file join $root spice lane.spice]] {
        if {![file isfile $path]} {
            fail "missing $path"
        }
        append text ".include $path\n"
    }
    return $text
}

# Read which tap drives each slicer's positive input in the lane
proc slicer_wiring {root} {
    set path [file join $root spice lane.spice]
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set wiring [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*xs([0-5])\s+(\S+)\s+(\S+)\s} $line -> slicer positive negative]} {
            set tap [lindex {out06 out10 out14} [expr {$slicer % 3}]]
            if {[lsort [list $positive $negative]] ne [lsort [list $tap ref]]} {
                fail "slicer $slicer in lane.spice takes $positive and $negative, not $tap and ref"
            }
            dict set wiring $slicer [list $positive $negative]
        }
    }
    if {[dict size $wiring] != 6} {
        fail "lane.spice holds [dict size $wiring] of the six slicers xs0 to xs5"
    }
    return $wiring
}

# Form a slicer's input difference, positive input minus negative
proc slicer_input {table wiring slicer prefix suffix} {
    lassign [dict get $wiring $slicer] positive negative
    set plus [measure::column $table v($prefix$positive$suffix)]
    set minus [measure::column $table v($prefix$negative$suffix)]
    return [lmap a $plus b $minus {expr {$a - $b}}]
}

proc clock_source {name node delay ui} {
    set period [expr {2 * $ui}]
    set width [expr {$ui - $::clock_edge}]
    set text "v${name} ${node}_source 0 pulse(0 {vdd} [spice_number $delay] "
    append text "[spice_number $::clock_edge] [spice_number $::clock_edge] "
    append text "[spice_number $width] [spice_number $period])\n"
    append text "r${name} ${node}_source $node 50\n"
    return $text
}

proc trim_ports {slicer} {
    set ports {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend ports trim${slicer}_$bit
    }
    return $ports
}

proc tap_ports {level} {
    set ports {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend ports tap${level}_$bit
    }
    return $ports
}

proc all_tap_ports {} {
    return [concat [tap_ports 0] [tap_ports 1] [tap_ports 2]]
}

proc data_ports {} {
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
proc pulse_deck {settings positive_load negative_load} {
    set ui [dict get $settings ui]
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set launch [expr {$::victim_pulse_symbol * $ui}]
    set aggressor_launch [expr {$::aggressor_pulse_symbol * $ui}]
    set stop [expr {$::pulse_symbols * $ui}]
    set currents [lrepeat $::pulse_symbols $mean]
    lset currents $::victim_pulse_symbol [expr {$mean + $oma / 3}]
    set aggressor_mean [expr {5 * $::aggressor_oma / 6}]
    set aggressor_currents [lrepeat $::pulse_symbols $aggressor_mean]
    lset aggressor_currents $::aggressor_pulse_symbol [expr {$aggressor_mean + $::aggressor_oma / 3}]

    set text "pewter-eye pulse response\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvaggressor aggressor_supply 0 {vdd}\n"
    append text "\n* one victim symbol over the mean, through the channel\n"
    append text [pattern_source vpattern pattern $currents $ui $::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\n"
    append text "\n* one aggressor symbol over its mean, later\n"
    append text [pattern_source vaggressor_pattern aggressor_pattern $aggressor_currents $ui $::pattern_edge 0]
    append text "xaggressor_channel aggressor_pattern aggressor_drive 0 channel\n"
    append text "\n* bench levels\nvlow low 0 0\nvhigh high 0 {vdd}\n"

    for {set code 0} {$code < 4} {incr code} {
        set ctle1 [expr {$code & 2 ? "high" : "low"}]
        set ctle0 [expr {$code & 1 ? "high" : "low"}]
        append text "\n* front end at CTLE code $code\n"
        append text "xpd$code drive pd_in$code pd_bias$code 0 photodiode\n"
        append text "xfe$code pd_in$code pd_bias$code $ctle1 $ctle0 [lrepeat 18 low] "
        append text "out06_$code out10_$code out14_$code ref_$code vdda 0 frontend\n"
        foreach net {out06 out10 out14 ref} {
            append text "cw_${net}_$code ${net}_$code 0 15f\n"
        }
        dict for {slicer pair} [dict get $settings wiring] {
            lassign $pair positive negative
            append text "cslicer${code}_${slicer}p ${positive}_$code 0 [spice_number $positive_load]\n"
            append text "cslicer${code}_${slicer}n ${negative}_$code 0 [spice_number $negative_load]\n"
        }
        append text "caggressor_coupling$code aggressor_in pd_in$code [spice_number [expr {$::coupling / $::aggressor_share}]]\n"
        append text "ccoupling_rest$code pd_in$code 0 [spice_number [expr {2 * $::coupling - $::coupling / $::aggressor_share}]]\n"
    }
    append text "\n* the aggressor, a real TIA\n"
    append text "xaggressor_pd aggressor_drive aggressor_in aggressor_bias 0 photodiode\n"
    append text "xaggressor aggressor_in aggressor_bias aggressor_main aggressor_dummy aggressor_supply 0 tia\n"
    append text "caggressor_main aggressor_main 0 20f\ncaggressor_dummy aggressor_dummy 0 20f\n"

    set vectors {}
    for {set code 0} {$code < 4} {incr code} {
        lappend vectors v(out06_$code) v(out10_$code) v(out14_$code) v(ref_$code)
    }
    set tmax [spice_number [expr {$ui / 50}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata pulse_raw.txt $vectors\n.endc\n.end\n"
    return [list $text $launch $aggressor_launch]
}

# Write a window of a table, renaming its columns
proc write_window {table names headers start stop path {scale 1.0}} {
    set times [measure::column $table time]
    set columns [lmap name $names {measure::column $table $name}]
    set text [format %-16s time]
    foreach header $headers {
        append text [format " %-16s" $header]
    }
    append text \n
    set rows 0
    set i 0
    set first {}
    foreach t $times {
        if {$t >= $start && $t < $stop} {
            if {$first eq {}} {
                set first $i
            }
            set line [format %.9e $t]
            foreach column $columns {
                set base [lindex $column $first]
                append line [format " %.9e" [expr {$base + $scale * ([lindex $column $i] - $base)}]]
            }
            append text $line\n
            incr rows
        }
        incr i
    }
    if {$rows < 10} {
        fail "the window from $start to $stop s of the table holds only $rows rows"
    }
    write_file $path $text
}

# Small-signal deck: the front end at its mean current with six idle slicers
# As "loads" it gives the mean's gain to ref, the mirror filter's corner and
# the slicers' input capacitance at ref's level, which then loads the pulse
# deck. As "noise" it gives the .noise at each slicer input.
proc small_signal_deck {settings code purpose} {
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set ctle1 [expr {$code & 2 ? "high" : "low"}]
    set ctle0 [expr {$code & 1 ? "high" : "low"}]

    set text "pewter-eye front-end small-signal $purpose\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text "iiref 0 iref 20u\nriref iref 0 1meg\nxbias iref nbias vdda 0 bias\n"
    append text "\n* victim at its mean, 1 V per mA, through the channel\n"
    append text "vpattern pattern 0 dc [spice_number [expr {$mean * 1000}]] ac 1\n"
    append text "xchannel pattern drive 0 channel\nxpd drive pd_in pd_bias 0 photodiode\n"
    append text "ccoupling pd_in 0 [spice_number [expr {2 * $::coupling}]]\n"
    append text "\n* front end at CTLE code $code with six idle slicers\n"
    append text "xfe pd_in pd_bias $ctle1 $ctle0 [lrepeat 18 low]\n+ out06 out10 out14 ref vdda 0 frontend\n"
    foreach net {out06 out10 out14 ref} {
        append text "cw_$net $net 0 15f\n"
    }
    dict for {slicer pair} [dict get $settings wiring] {
        lassign $pair positive negative
        append text "xidle$slicer $positive $negative low [lrepeat 7 low] nbias idle_q$slicer vddd 0 slicer\n"
    }

    if {$purpose eq "loads"} {
        append text "\n* a probe slicer at ref's level\n"
        append text "vprobe_p probe_p 0 dc 0 ac 0\nvprobe_n probe_n 0 dc 0 ac 0\n"
        append text "xprobe probe_p probe_n low [lrepeat 7 low] nbias probe_q vddd 0 slicer\n"
    }

    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    if {$purpose eq "noise"} {
        foreach net {out06 out10 out14 ref} {
            append text "noise v($net) vpattern dec 20 1meg 20g\n"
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

# Channel deck: the channel's AC transfer and its pulse, for the model's FFT check
proc channel_deck {settings} {
    set ui [dict get $settings ui]
    set launch [expr {$::victim_pulse_symbol * $ui}]
    set currents [lrepeat $::pulse_symbols 0.0]
    lset currents $::victim_pulse_symbol 1e-3
    set text "pewter-eye channel\n"
    append text [bench_subckts]
    append text "\n* one symbol of 1 V, then 1 V AC\n"
    append text [pattern_source vpattern pattern $currents $ui $::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\n"
    set tmax [spice_number [expr {$ui / 100}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $tmax [spice_number [expr {$::pulse_symbols * $ui}]] 0 $tmax\n"
    append text "wrdata channel_pulse.txt v(pattern) v(drive)\n"
    append text "alter vpattern ac = 1\nac dec 50 1meg 50g\nwrdata channel_ac.txt vr(drive) vi(drive)\n"
    append text ".endc\n.end\n"
    return [list $text $launch]
}

# Turn the corner's header into its mismatch form with a fixed seed
proc mismatch_header {dir path seed} {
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
        fail "the corner header holds $switched MOS, resistor or capacitor libraries to switch to mismatch"
    }
    lappend lines ".option seed=$seed"
    set path [file join $dir header_seed$seed.spice]
    write_file $path [join $lines \n]\n
    return $path
}

# Chain deck: front ends dark at the operating point, each a mismatch sample
# The nominal deck also steps every coarse code by the same amount, for the
# coarse LSB at each slicer input.
proc chain_deck {settings header count nominal} {
    set root [dict get $settings root]
    set text "pewter-eye chain offsets at zero current\n"
    append text ".include $header\n.include [dict get $settings netlist]\n"
    append text ".include [file join $root spice frontend.spice]\n"
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvlow low 0 0\n"
    foreach port [all_tap_ports] {
        append text "v$port $port 0 0\n"
    }
    for {set k 0} {$k < $count} {incr k} {
        append text "\n* front end $k dark, photodiode capacitance at its input\n"
        append text "cpd$k pd_in$k 0 300f\ncbias$k pd_bias$k 0 1p\n"
        append text "xfe$k pd_in$k pd_bias$k low low [all_tap_ports]\n"
        append text "+ out06_$k out10_$k out14_$k ref_$k vdda 0 frontend\n"
    }

    append text "\n.control\nop\n"
    for {set k 0} {$k < $count} {incr k} {
        foreach net {out06 out10 out14} {
            append text "let zero = v(ref_$k) - v(${net}_$k)\necho \"figure zero_${net}_$k = \$&zero\"\n"
        }
    }
    if {$nominal} {
        foreach port [all_tap_ports] bit [concat {*}[lrepeat 3 [measure::code_bits $::coarse_step 6]]] {
            append text "alter v$port dc = [expr {$bit ? [dict get $settings vdd] : 0}]\n"
        }
        append text "op\n"
        for {set k 0} {$k < $count} {incr k} {
            foreach net {out06 out10 out14} {
                append text "let stepped = v(ref_$k) - v(${net}_$k)\n"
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
proc gain_deck {settings} {
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set root [dict get $settings root]
    set text "pewter-eye slicer input slopes at the decision points\n"
    append text ".include [dict get $settings header]\n.include [dict get $settings netlist]\n"
    append text ".include [file join $root spice frontend.spice]\n"
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvlow low 0 0\n"
    append text "\n* mean from the cathode, anode current swept\n"
    append text "ibias pd_bias 0 dc [spice_number $mean]\nilevel vdda pd_in dc 0\ncpd pd_in 0 300f\n"
    append text "xfe pd_in pd_bias low low [lrepeat 18 low]\n+ out06 out10 out14 ref vdda 0 frontend\n"
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "dc ilevel 0 [spice_number [expr {1.6 * $mean}]] [spice_number [expr {$oma / 300}]]\n"
    append text "let input06 = v(ref) - v(out06)\nlet input10 = v(ref) - v(out10)\nlet input14 = v(ref) - v(out14)\n"
    append text "wrdata gain.txt input06 input10 input14\n.endc\n.end\n"
    return $text
}

# Take a slope of a swept curve over a span centred on a point
proc slope_at {scale values point span} {
    set low [measure::value_at $scale $values [expr {$point - $span / 2}]]
    set high [measure::value_at $scale $values [expr {$point + $span / 2}]]
    return [expr {($high - $low) / $span}]
}

# Slicer deck: slicers on their own inputs, each flip point found by bisection
# at trim codes 0 and +16, so the same run gives offsets and the LSB.
proc slicer_deck {settings header count common_mode} {
    set text "pewter-eye slicer offsets and trim step\n"
    append text ".include $header\n.include [dict get $settings netlist]\n"
    append text "\n* supplies, bias and clock through 50 ohm\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\n"
    append text "iiref 0 iref 20u\nriref iref 0 1meg\nxbias iref nbias vdda 0 bias\n"
    append text "vclk clk_source 0 pulse(0 {vdd} 50p 35p 35p 465p 1n)\nrclk clk_source clk 50\n"
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append text "vtrim$bit trim$bit 0 0\n"
    }
    for {set k 0} {$k < $count} {incr k} {
        append text "\n* slicer $k\n"
        append text "vinp$k inp$k 0 [spice_number $common_mode]\nvinn$k inn$k 0 [spice_number $common_mode]\n"
        append text "xs$k inp$k inn$k clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 nbias q$k vddd 0 slicer\n"
    }

    append text "\n.control\n"
    foreach code {0 16} {
        set word [expr {$code & 0x7f}]
        for {set bit 0} {$bit < 7} {incr bit} {
            append text "alter vtrim$bit dc = [expr {($word >> $bit) & 1 ? [dict get $settings vdd] : 0}]\n"
        }
        for {set k 0} {$k < $count} {incr k} {
            append text "set lo$k = -0.1\nset hi$k = 0.1\n"
        }
        append text "repeat $::offset_steps\n"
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
# search is a successive approximation inside one transient: the run stops
# three quarters of a period after the slicer samples, reads its decision and
# moves its source a quarter period before its next sample, one bit a period.
# The search starts after a few periods at the window's centre, because the
# taps take that long to settle from the stopped clocks' operating point and
# a wrong first bit cannot be undone.
proc kick_deck {settings code} {
    if {$code ni {0 1 2 3}} {
        fail "the CTLE code for the kick deck is '$code'"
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
    append text "iiref 0 iref 20u\nriref iref 0 1meg\nxbias iref nbias vdda 0 bias\n"
    append text "\n* mean from the cathode, anode current at a level's threshold\n"
    append text "ibias pd_bias 0 dc [spice_number $mean]\nilevel vdda pd_in dc [spice_number $mean]\n"
    append text "cpd pd_in 0 300f\ncbias pd_bias 0 1p\n"
    append text "\n* front end at CTLE code $code, coarse codes at 0\n"
    append text "xfe pd_in pd_bias $ctle1 $ctle0 [lrepeat 18 low]\n+ out06 out10 out14 ref vdda 0 frontend\n"

    append text "\n* clocks and buffers as in the lane\n"
    append text [clock_source clk0 clk0 $first_edge $ui]
    append text [clock_source clk180 clk180 [expr {$first_edge + $ui}] $ui]
    append text "xck0 clk0 ck0 vddd 0 clock_buffer\nxck180 clk180 ck180 vddd 0 clock_buffer\n"

    # Load each clock with the demux's clock inverter as a capacitance
    # The demux and decoders switch every period but neither touches the taps,
    # so the deck leaves them out to save their CPU time.
    append text "cdemux_ck0 ck0 0 [spice_number $::demux_clock_load]\n"
    append text "cdemux_ck180 ck180 0 [spice_number $::demux_clock_load]\n"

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
        append text "xs$slicer $positive $negative $clock [lrepeat 7 low] nbias q$slicer vddd 0 slicer\n"
    }
    append text "\n* wire loads of the lane\n"
    foreach net {out06 out10 out14 ref} {
        append text "cw_$net $net 0 15f\n"
    }
    append text "cw_ck0 ck0 0 20f\ncw_ck180 ck180 0 20f\ncw_nbias nbias 0 30f\n"

    set vectors {v(ref) v(out06) v(out10) v(out14)}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        lappend vectors v(q$slicer)
    }
    set tmax [spice_number [expr {$ui / 20}]]
    append text "\n.control\nsave [join $vectors]\n"
    foreach level {0 1 2} k {0.6 1.0 1.4} {
        set tap [lindex {out06 out10 out14} $level]
        foreach phase {0 1} held {high low} {
            set searched [expr {$level + 3 * $phase}]
            set other [expr {$level + 3 * (1 - $phase)}]
            set hold [expr {$held eq "high" ? $::kick_hold : -$::kick_hold}]
            set last [expr {$first_edge + ($::kick_settle + $::kick_bits - 0.25 + 0.5 * $phase) * $period}]
            append text "\n* level $level, anode at [format %.1f $k] times the mean,"
            append text " slicer $searched searched, slicer $other held $held\n"
            append text "alter ilevel dc = [spice_number [expr {$k * $mean}]]\n"
            for {set slicer 0} {$slicer < 6} {incr slicer} {
                append text "alter vshift$slicer dc = 0\n"
            }
            append text "stop when time = [spice_number [expr {$ui / 20}]]\n"
            append text "tran $tmax [spice_number [expr {$last + $period / 10}]] 0 $tmax\n"

            # Hold the other slicer and start the search in the middle of its window
            append text "let half = [expr {[dict get $settings vdd] / 2.0}]\n"
            foreach slicer [list $other $searched] {
                lassign [dict get [dict get $settings wiring] $slicer] positive negative
                set plus [expr {$positive eq $tap ? $tap : "ref"}]
                set minus [expr {$negative eq $tap ? $tap : "ref"}]
                append text "let static$slicer = v($plus)\[0\] - v($minus)\[0\]\n"
            }
            append text "let shift = [dict get $signs $other]*([spice_number $hold] - static$other)\n"
            append text "alter vshift$other dc = \$&shift\n"
            append text "let lower = [spice_number [expr {-$::kick_window}]]\n"
            append text "let upper = [spice_number $::kick_window]\n"
            append text "let shift = [dict get $signs $searched]*(0 - static$searched)\n"
            append text "alter vshift$searched dc = \$&shift\n"

            # Read each decision and halve the window
            for {set bit 0} {$bit < $::kick_bits} {incr bit} {
                set read [expr {$first_edge + ($::kick_settle + $bit + 0.75 + 0.5 * $phase) * $period}]
                append text "stop when time = [spice_number $read]\nresume\n"
                append text "let q = v(q$searched)\[length(v(q$searched)) - 1\]\n"
                append text "let middle = (lower + upper)/2\n"
                append text "if q > half\n  let upper = middle\nelse\n  let lower = middle\nend\n"
                append text "let shift = [dict get $signs $searched]*((lower + upper)/2 - static$searched)\n"
                append text "alter vshift$searched dc = \$&shift\n"
            }
            append text "resume\nlet held = v(q$other)\[length(v(q$other)) - 1\]\n"
            append text "echo \"figure low$searched = \$&lower\"\n"
            append text "echo \"figure high$searched = \$&upper\"\n"
            append text "echo \"figure held$other = \$&held\"\n"
            append text "delete all\ndestroy all\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Measure each slicer's systematic offset in mV, the largest, and the swing
proc measure_kick {settings code} {
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    write_file [file join $dir kick.sp] [kick_deck $settings $code]
    run_deck $dir kick {}
    set names {}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        lappend names low$slicer high$slicer held$slicer
    }
    set found [deck_figures $dir kick $names]

    # Refuse a search whose other slicer did not decide as held
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        set held [dict get $found held$slicer]
        if {$slicer < 3 ? $held > 0.25 * $vdd : $held < 0.75 * $vdd} {
            fail [format "slicer %d, held %s, ended at %.3f V" $slicer \
                [expr {$slicer < 3 ? "low" : "high"}] $held]
        }
    }
    set flips {}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        if {[catch {measure::search_flip [dict get $found low$slicer] [dict get $found high$slicer] \
                $::kick_window} flip]} {
            fail "slicer $slicer: $flip"
        }
        lappend flips [expr {1e3 * $flip}]
    }
    lassign [measure::kick_split [lrange $flips 0 2] [lrange $flips 3 5]] offsets swings
    progress [format "systematic offsets at CTLE code %d: %+.2f, %+.2f, %+.2f mV (bottom, middle, top),\
        from flip points %+.2f, %+.2f, %+.2f mV after a high and %+.2f, %+.2f, %+.2f mV after a low" \
        $code {*}$offsets {*}$flips]
    set figures {}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        lappend figures systematic_offset_mv_slicer$slicer [lindex $offsets [expr {$slicer % 3}]]
    }
    lappend figures systematic_offset_mv [measure::largest_magnitude $offsets] \
        kick_swing_mv [measure::largest_magnitude $swings]
    return $figures
}

# Timing deck: both clock buffers with the lane's load, each slicer fed steps
# Each cycle a slicer's input steps from -amplitude to +amplitude at its own
# delay after its clock crossing, so the delays at which it still sees the step
# place its sampling instant. The amplitude is half the pulse's cursor, because
# the slicer resolves more slowly, and so integrates later, on a smaller input.
proc timing_deck {settings common_mode amplitude cycles} {
    set ui [dict get $settings ui]
    set period [expr {2 * $ui}]
    set stop [expr {(3 + $cycles) * $period + $ui}]

    set text "pewter-eye clock buffer delay and slicer aperture\n"
    append text [includes $settings]
    append text "\n* supplies and bench levels\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvlow low 0 0\n"
    append text "vslice_n slice_n_source 0 [spice_number $common_mode]\nrslice_n slice_n_source slice_n 100\n"
    append text "iiref 0 iref 20u\nriref iref 0 1meg\nxbias iref nbias vdda 0 bias\n"
    append text "cw_nbias nbias 0 30f\n"
    append text "\n* clocks and reset\n"
    append text [clock_source clk0 clk0 [expr {2 * $ui}] $ui]
    append text [clock_source clk180 clk180 [expr {3 * $ui}] $ui]
    append text "vrst rst_source 0 pwl(0 {vdd} [spice_number $ui] {vdd} "
    append text "[spice_number [expr {$ui + $::clock_edge}]] 0)\nrrst rst_source rst 50\n"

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
            set delay [expr {$::step_first + $index * $::step_spacing}]
            set source_edge [expr {(2 + $phase) * $ui + $::clock_edge / 2 + ($cycle + 1) * $period}]
            set up [expr {$source_edge + $delay}]
            set down [expr {$source_edge + 0.6 * $period}]
            lappend points [spice_number [expr {$up - $::step_edge / 2}]] [spice_number $low] \
                [spice_number [expr {$up + $::step_edge / 2}]] [spice_number $high] \
                [spice_number [expr {$down - $::step_edge / 2}]] [spice_number $high] \
                [spice_number [expr {$down + $::step_edge / 2}]] [spice_number $low]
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
        append text "xs$slicer step$slicer slice_n $clock [lrepeat 7 low] nbias t$slicer vddd 0 slicer\n"
    }
    append text "xg0 t0 t1 t2 e1 e0 vddd 0 gray_decoder\nxg1 t3 t4 t5 o1 o0 vddd 0 gray_decoder\n"
    append text "xdmx e1 e0 o1 o0 ck0 ck180 rst [data_ports] clk250 vddd 0 demux\n"

    set vectors {v(ck0) v(ck180) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)}
    set tmax [spice_number [expr {$ui / 50}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata timing.txt $vectors\n.endc\n.end\n"
    return [list $text $steps]
}

# Lane deck: victim, two aggressor TIAs, clocks and the whole lane
proc lane_deck {settings codes sample_delay victim_currents} {
    set code [dict get $codes ctle]
    set ui [dict get $settings ui]
    set stop [expr {$::total_symbols * $ui}]
    set period [expr {2 * $ui}]

    set text "pewter-eye lane\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies, the aggressors on their own\n"
    append text "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\nvaggressor aggressor_supply 0 {vdd}\n"

    append text "\n* victim photocurrent\n"
    append text [pattern_source vpattern pattern $victim_currents $ui $::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\nxpd drive pd_in pd_bias 0 photodiode\n"

    set index 1
    set mean [expr {5 * $::aggressor_oma / 6}]
    foreach seed $::aggressor_seeds {
        set levels [measure::pam4_levels [measure::prbs7 [expr {$seed}] \
            [expr {2 * ($::total_symbols - $::lead_in)}]]]
        set currents [lrepeat $::lead_in $mean]
        foreach level $levels {
            lappend currents [expr {($level + 1) * $::aggressor_oma / 3}]
        }
        set name aggressor$index
        append text "\n* $name, real TIA, half a UI after the victim\n"
        append text [pattern_source v${name}_pattern ${name}_pattern $currents $ui \
            $::pattern_edge [expr {$ui / 2}]]
        append text "x${name}_channel ${name}_pattern ${name}_drive 0 channel\n"
        append text "x${name}_pd ${name}_drive ${name}_in ${name}_bias 0 photodiode\n"
        append text "x$name ${name}_in ${name}_bias ${name}_main ${name}_dummy aggressor_supply 0 tia\n"
        append text "c${name}_main ${name}_main 0 20f\nc${name}_dummy ${name}_dummy 0 20f\n"
        append text "c${name}_coupling ${name}_in pd_in 15f\n"
        incr index
    }

    set delay [expr {$sample_delay - $::clock_edge / 2}]
    set delay [expr {$delay - $period * floor($delay / $period)}]

    # Snap the edges to 0.1 ps so that both phases print exactly half a period apart
    # Rounded apart, clk0's and clk180's edges fell 0.2 fs from each other and forced
    # femtosecond steps at every edge.
    set delay [expr {round($delay * 1e13) / 1e13}]
    append text "\n* clocks placed so that the slicers sample at the chosen phase, clk0 on even symbols\n"
    append text [clock_source clk0 clk0 $delay $ui]
    append text [clock_source clk180 clk180 [expr {$delay + $ui}] $ui]
    append text "vrst rst_source 0 pwl(0 {vdd} [spice_number $ui] {vdd} "
    append text "[spice_number [expr {$ui + $::clock_edge}]] 0)\nrrst rst_source rst 50\n"

    append text "\n* trained codes, CTLE code $code, bias reference\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    set trims {}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        foreach port [trim_ports $slicer] bit [measure::code_bits [dict get $codes trim$slicer] 7] {
            append text "r$port [expr {$bit ? "high" : "low"}] $port 1k\n"
            lappend trims $port
        }
    }
    for {set level 0} {$level < 3} {incr level} {
        foreach port [tap_ports $level] bit [measure::code_bits [dict get $codes tap$level] 6] {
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
        v(xlane.ck0) v(xlane.ck180) v(clk250) vdda#branch vddd#branch
        v(xlane.t0) v(xlane.t1) v(xlane.t2) v(xlane.t3) v(xlane.t4) v(xlane.t5)
        v(xlane.e1) v(xlane.e0) v(xlane.o1) v(xlane.o0)}
    foreach port [data_ports] {
        lappend vectors v($port)
    }
    set vectors [join $vectors]
    set tmax [spice_number [expr {$ui / 50}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata lane.txt $vectors\n.endc\n.end\n"
    return $text
}

# Read the figures that a deck echoes as "figure NAME = VALUE"
proc deck_figures {dir name expected} {
    set channel [open [file join $dir $name.log] r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^figure\s+(\S+)\s*=\s*(\S+)\s*$} [string trim $line] -> key value]} {
            if {![string is double -strict $value] || $value != $value} {
                fail "$name.sp printed $key as '$value', not a number"
            }
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            fail "$name.sp printed no $key (see [file join $dir $name.log])"
        }
    }
    return $figures
}

# Time the clock buffers and the slicers' aperture
proc measure_timing {settings common_mode amplitude {scan 1}} {
    set dir [dict get $settings dir]
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    lassign [timing_deck $settings $common_mode $amplitude [expr {$scan ? $::timing_cycles : 0}]] text steps
    write_file [file join $dir timing.sp] $text
    run_deck $dir timing timing.txt
    set table [measure::read_table [file join $dir timing.txt]]
    set times [measure::column $table time]
    set edges [dict create]
    foreach phase {0 1} clock {v(ck0) v(ck180)} {
        dict set edges $phase [measure::crossings $times [measure::column $table $clock] \
            [expr {$vdd / 2}] rise]
    }
    set pairs {}
    set buffer_delays {}
    dict for {slicer cycles} $steps {
        set phase [expr {$slicer / 3}]
        set decisions [measure::column $table v(t$slicer)]
        foreach cycle $cycles {
            lassign $cycle index source_edge up
            set crossing {}
            foreach edge [dict get $edges $phase] {
                if {$edge > $source_edge} {
                    set crossing $edge
                    break
                }
            }
            if {$crossing eq {} || $crossing - $source_edge >= 2 * $ui} {
                fail "no clock crossing follows the source edge at $source_edge s on phase $phase"
            }
            lappend buffer_delays [expr {$crossing - $source_edge}]
            set read [expr {$crossing + 2 * $ui - $::clock_edge}]
            if {$read > [lindex $times end]} {
                fail "the timing deck ends before slicer $slicer decides in cycle $index"
            }
            set q [measure::value_at $times $decisions $read]
            if {$q > 0.75 * $vdd} {
                set seen 1
            } elseif {$q < 0.25 * $vdd} {
                set seen 0
            } else {
                fail [format "slicer %d left undecided (%.3f V) in cycle %d" $slicer $q $index]
            }
            lappend pairs [list [expr {$up - $crossing}] $seen]
        }
    }
    if {$scan} {
        set aperture [measure::aperture $pairs]
        set buffer_delay [expr {[tcl::mathop::+ {*}$buffer_delays] / [llength $buffer_delays]}]
        if {$buffer_delay <= 0} {
            fail "clock buffer delay is not positive: $buffer_delay s"
        }
    } else {
        set aperture [dict create instant {} contradictions 0]
        set buffer_delay {}
    }

    # Take the buffered clock's 10 to 90 % rise as the sampling window
    set clock [measure::column $table v(ck0)]
    set lows [measure::crossings $times $clock [expr {0.1 * $vdd}] rise]
    set highs [measure::crossings $times $clock [expr {0.9 * $vdd}] rise]
    set rise {}
    foreach low [lrange $lows 2 end] {
        foreach high $highs {
            if {$high > $low} {
                lappend rise [expr {$high - $low}]
                break
            }
        }
    }
    if {![llength $rise]} {
        fail "the buffered clock shows no whole rising edge"
    }
    set window [expr {[tcl::mathop::+ {*}$rise] / [llength $rise]}]
    return [dict create aperture [dict get $aperture instant] \
        contradictions [dict get $aperture contradictions] decisions [llength $pairs] \
        buffer_delay $buffer_delay window $window]
}

# Measure the blocks at the corner and write them for the model
proc measure_blocks {settings {timing {}}} {
    set dir [dict get $settings dir]
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    set oma [dict get $settings oma]
    set wiring [dict get $settings wiring]

    # Mean path and slicer input capacitance
    write_file [file join $dir loads.sp] [small_signal_deck $settings 0 loads]
    run_deck $dir loads mean_ac.txt
    set loads [deck_figures $dir loads {input_capacitance_p input_capacitance_n}]
    foreach side {p n} {
        set load [dict get $loads input_capacitance_$side]
        if {$load <= 1e-15 || $load > 1e-12} {
            fail [format "slicer input capacitance %s of %.3g F is not credible" $side $load]
        }
    }
    progress [format "slicer input capacitance %.1f fF on ref's side, %.1f fF on the tap's" \
        [expr {1e15 * [dict get $loads input_capacitance_p]}] [expr {1e15 * [dict get $loads input_capacitance_n]}]]

    # Pulse responses of victim and aggressor
    lassign [pulse_deck $settings [dict get $loads input_capacitance_p] \
        [dict get $loads input_capacitance_n]] text launch aggressor_launch
    write_file [file join $dir pulse.sp] $text
    run_deck $dir pulse pulse_raw.txt
    set raw [measure::read_table [file join $dir pulse_raw.txt]]
    set names {}
    for {set code 0} {$code < 4} {incr code} {
        lappend names v(out06_$code) v(out10_$code) v(out14_$code) v(ref_$code)
    }
    set split [expr {($::victim_pulse_symbol - 2) * $ui}]
    write_window $raw $names $names $split Inf [file join $dir pulse.txt]
    set table [measure::read_table [file join $dir pulse.txt]]
    set times [measure::column $table time]
    set eyes {}
    set delays {}
    set cursors {}
    for {set code 0} {$code < 4} {incr code} {
        set difference [slicer_input $table $wiring 2 {} _$code]
        set pulse [measure::pulse_eye $times $difference $launch $ui]
        lappend eyes [dict get $pulse eye]
        lappend delays [dict get $pulse delay]
        lappend cursors [dict get $pulse cursor]
        progress [format "CTLE code %d: cursor %.2f mV, peak-distortion eye %.2f mV at %.1f ps, peak %.1f ps" \
            $code [expr {1e3 * [dict get $pulse cursor]}] [expr {1e3 * [dict get $pulse eye]}] \
            [expr {1e12 * [dict get $pulse delay]}] [expr {1e12 * [dict get $pulse peak_delay]}]]
    }
    set code [measure::best_index $eyes]
    set common_mode [lindex [measure::column $table v(ref_$code)] 0]
    write_window $raw [list v(out06_$code) v(out10_$code) v(out14_$code) v(ref_$code)] \
        {v(out06) v(out10) v(out14) v(ref)} 0 $split [file join $dir aggressor.txt] $::aggressor_share

    # Noise of each chain at the same code
    write_file [file join $dir noise.sp] [small_signal_deck $settings $code noise]
    run_deck $dir noise {noise_out06.txt noise_out10.txt noise_out14.txt noise_ref.txt}
    set columns {}
    set frequencies {}
    foreach net {out06 out10 out14 ref} {
        set noise [measure::read_table [file join $dir noise_$net.txt]]
        set scale [measure::column $noise frequency]
        if {$frequencies ne {} && $scale ne $frequencies} {
            fail "the .noise runs of code $code have different frequencies"
        }
        set frequencies $scale
        lappend columns [measure::column $noise onoise_spectrum]
    }
    set text [format "%-16s %-16s %-16s %-16s %-16s\n" frequency main06 main10 main14 dummy]
    set i 0
    foreach f $frequencies {
        append text [format %.9e $f]
        foreach column $columns {
            append text [format " %.9e" [lindex $column $i]]
        }
        append text \n
        incr i
    }
    write_file [file join $dir noise.txt] $text

    # Mean path: the gain to ref and the mirror filter's corner
    set mean_ac [measure::read_table [file join $dir mean_ac.txt]]
    set frequencies [measure::column $mean_ac frequency]
    set magnitudes [measure::column $mean_ac vm(ref)]
    set gain_ref [lindex $magnitudes 0]
    set corner {}
    foreach f $frequencies m $magnitudes {
        if {$m < $gain_ref / sqrt(2)} {
            set corner $f
            break
        }
    }
    if {$corner eq {} || $gain_ref <= 0} {
        fail "the mean path to ref shows no corner up to [lindex $frequencies end] Hz"
    }
    set tau [expr {1.0 / (2 * acos(-1) * $corner)}]
    progress [format "mean to ref %.3f mV per uA, filter corner %.3f MHz" $gain_ref [expr {$corner / 1e6}]]

    # Clock buffers and aperture, unless another power's run gives them
    # The model itself takes only the clock's rise, so its own role skips the
    # aperture scan, which the lane needs to place its clocks.
    set scan [dict get $settings scan_aperture]
    if {$timing eq {}} {
        set timing [measure_timing $settings $common_mode [expr {[lindex $cursors $code] / 2}] $scan]
    }
    if {$scan} {
        progress [format "clock buffer %.1f ps, aperture %.1f ps after the crossing with %d contradicting\
            decisions of %d, clock rise %.1f ps" [expr {1e12 * [dict get $timing buffer_delay]}] \
            [expr {1e12 * [dict get $timing aperture]}] [dict get $timing contradictions] \
            [dict get $timing decisions] [expr {1e12 * [dict get $timing window]}]]
    } else {
        progress [format "clock rise %.1f ps" [expr {1e12 * [dict get $timing window]}]]
    }

    # Channel
    lassign [channel_deck $settings] text channel_launch
    write_file [file join $dir channel.sp] $text
    run_deck $dir channel {channel_pulse.txt channel_ac.txt}

    # Chain offsets and coarse LSB, nominal and with mismatch
    write_file [file join $dir chain_nominal.sp] [chain_deck $settings [dict get $settings header] 1 1]
    run_deck $dir chain_nominal {}
    set nominal [deck_figures $dir chain_nominal {zero_out06_0 zero_out10_0 zero_out14_0
        stepped_out06_0 stepped_out10_0 stepped_out14_0}]

    # Take the coarse LSB at each level's slicer input, where a positive code
    # must raise the threshold, so lower ref minus the tap
    set coarse_lsb {}
    foreach net {out06 out10 out14} {
        set lsb [expr {1e3 * ([dict get $nominal zero_${net}_0] - [dict get $nominal stepped_${net}_0]) \
            / $::coarse_step}]
        if {$lsb <= 0} {
            fail [format "a positive coarse code does not raise the %s threshold (LSB %.3f mV)" $net $lsb]
        }
        lappend coarse_lsb $lsb
    }
    # Slopes at the decision points
    write_file [file join $dir gain.sp] [gain_deck $settings]
    run_deck $dir gain gain.txt
    set gain_table [measure::read_table [file join $dir gain.txt]]
    set sweep [measure::column $gain_table i-sweep]
    set decision_gain {}
    set threshold_input {}
    foreach column {input06 input10 input14} k {0.6 1.0 1.4} {
        set point [expr {$k * 5 * $oma / 6}]
        set slope [expr {1e-3 * [slope_at $sweep [measure::column $gain_table $column] $point [expr {$oma / 15}]]}]
        if {$slope <= 0} {
            fail [format "the %s slicer input falls with photocurrent at its decision point (%.3f mV per uA)" $column $slope]
        }
        lappend decision_gain $slope
        lappend threshold_input [expr {1e3 * [measure::value_at $sweep [measure::column $gain_table $column] $point]}]
    }
    progress [format "slicer inputs at the decision points %.2f, %.2f, %.2f mV with slopes %.3f, %.3f, %.3f mV per uA" \
        {*}$threshold_input {*}$decision_gain]

    set header [mismatch_header $dir [dict get $settings header] $::mismatch_seed]
    write_file [file join $dir chain_mismatch.sp] [chain_deck $settings $header $::mismatch_count 0]
    run_deck $dir chain_mismatch {}
    set names {}
    for {set k 0} {$k < $::mismatch_count} {incr k} {
        lappend names zero_out06_$k zero_out10_$k zero_out14_$k
    }
    set chains [deck_figures $dir chain_mismatch $names]
    set chain_sigma {}
    foreach net {out06 out10 out14} {
        set deviations {}
        for {set k 0} {$k < $::mismatch_count} {incr k} {
            lappend deviations [expr {1e3 * [dict get $chains zero_${net}_$k]}]
        }
        lappend chain_sigma [measure::rms_deviation $deviations [expr {1e3 * [dict get $nominal zero_${net}_0]}]]
    }

    # Slicer offsets and LSB with mismatch, at ref's level
    write_file [file join $dir slicer_mismatch.sp] [slicer_deck $settings $header $::mismatch_count $common_mode]
    run_deck $dir slicer_mismatch {}
    set names {}
    for {set k 0} {$k < $::mismatch_count} {incr k} {
        lappend names flip${k}_code0 flip${k}_code16
    }
    set slicers [deck_figures $dir slicer_mismatch $names]
    set flips {}
    set steps {}
    for {set k 0} {$k < $::mismatch_count} {incr k} {
        lappend flips [expr {1e3 * [dict get $slicers flip${k}_code0]}]
        lappend steps [expr {1e3 * ([dict get $slicers flip${k}_code16] - [dict get $slicers flip${k}_code0]) / 16.0}]
    }
    set slicer_lsb [expr {[tcl::mathop::+ {*}$steps] / $::mismatch_count}]
    if {$slicer_lsb <= 0} {
        fail [format "a positive trim code does not raise the slicer's threshold (LSB %.3f mV)" $slicer_lsb]
    }
    set mean [expr {[tcl::mathop::+ {*}$flips] / $::mismatch_count}]
    set slicer_sigma [measure::rms_deviation $flips $mean]
    progress [format "over %d mismatch samples: chain offset sigma %.2f, %.2f, %.2f mV at the slicer inputs,\
        slicer offset sigma %.2f mV, slicer LSB %.3f mV, coarse LSB %.2f, %.2f, %.2f mV" \
        $::mismatch_count {*}$chain_sigma $slicer_sigma $slicer_lsb {*}$coarse_lsb]

    # Write the block results for the model
    set blocks [list corner [setting SIGNOFF_CORNER tt] oma $oma ui $ui launch $launch \
        aggressor_launch $aggressor_launch aggressor_oma $::aggressor_oma aggressor_code $code \
        noise_code $code aperture_width [dict get $timing window] \
        slicer_noise_mv $::slicer_noise_mv slicer_sigma_mv $slicer_sigma slicer_lsb_mv $slicer_lsb \
        chain_sigma_mv_0 [lindex $chain_sigma 0] chain_sigma_mv_1 [lindex $chain_sigma 1] \
        chain_sigma_mv_2 [lindex $chain_sigma 2] coarse_lsb_mv_0 [lindex $coarse_lsb 0] \
        coarse_lsb_mv_1 [lindex $coarse_lsb 1] coarse_lsb_mv_2 [lindex $coarse_lsb 2] \
        decision_gain_mv_per_ua_0 [lindex $decision_gain 0] decision_gain_mv_per_ua_1 [lindex $decision_gain 1] \
        decision_gain_mv_per_ua_2 [lindex $decision_gain 2] threshold_input_mv_0 [lindex $threshold_input 0] \
        threshold_input_mv_1 [lindex $threshold_input 1] threshold_input_mv_2 [lindex $threshold_input 2] mean_tau $tau gain_ref_mv_per_ua $gain_ref \
        jitter_rms $::jitter_rms]
    if {$scan} {
        lappend blocks aperture [dict get $timing aperture]
    }
    set text ""
    foreach {name value} $blocks {
        append text "$name = $value\n"
    }
    write_file [file join $dir blocks.txt] $text
    return [dict create code $code eyes $eyes delays $delays common_mode $common_mode timing $timing \
        aperture [dict get $timing aperture] buffer_delay [dict get $timing buffer_delay] \
        contradictions [dict get $timing contradictions] slicer_lsb $slicer_lsb launch $launch]
}

# Read "name = number" lines, refusing anything else
proc read_figures {text source} {
    if {[catch {measure::read_figures $text} figures]} {
        fail "$source: $figures"
    }
    return $figures
}

proc require_figures {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$source printed no $name"
        }
    }
}

# Run the statistical model on the block results
proc run_model {settings {trained_at {}}} {
    set root [dict get $settings root]
    set dir [dict get $settings dir]
    set arguments {}
    if {$trained_at ne {}} {
        set arguments [list --trained-at $trained_at]
    }
    set python [file join $root .venv bin python3]
    if {![file executable $python]} {
        fail "missing $python, which .ci/run installs with the model's packages"
    }
    set ::env(PYTHONPATH) [file join $root model]
    progress "running the statistical model"
    if {[catch {exec $python -m eyemodel $dir {*}$arguments 2>@stderr} output]} {
        fail "the statistical model failed: $output"
    }
    set figures [read_figures $output "the model"]
    require_figures $figures {margin_mv model_inner_eye_mv ctle_code_model} "the model"
    if {$trained_at ne {}} {
        require_figures $figures {margin_after_power_step_mv} "the model"
    }
    if {![file isfile [file join $dir frontend.params]]} {
        fail "the model wrote no frontend.params"
    }
    return $figures
}

# Train the logic around the sampled front-end model
proc train_logic {settings name arguments} {
    set root [dict get $settings root]
    set dir [dict get $settings dir]
    set binary [file join $root build logic logic_bench]
    if {![file executable $binary]} {
        fail "missing $binary, which make logic builds"
    }
    set out [file join $dir trained_$name.txt]
    file delete -force $out
    progress "training the logic on the model ($name)"
    if {[catch {exec $binary +params=[file join $dir frontend.params] +out=$out {*}$arguments \
            2>@stderr} output]} {
        fail "the training run ($name) failed: $output"
    }
    if {![file isfile $out]} {
        fail "the training run ($name) wrote no $out"
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    set codes [read_figures $text "the training run ($name)"]
    require_figures $codes {train_word_clocks done timed_out timeout_loop no_signal range_flags tap_range_flags
        sweep_end_flags ctle tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5} "the training run ($name)"
    set flags 0
    foreach name {timed_out no_signal range_flags tap_range_flags sweep_end_flags} {
        if {[dict get $codes $name] != 0} {
            incr flags
        }
    }
    dict set codes flags $flags
    return $codes
}

# Place the sampling edge at the model's phase for the trained CTLE code
proc place_sampling {blocks model codes} {
    set code [dict get $codes ctle]
    if {$code ni {0 1 2 3}} {
        fail "the trained CTLE code is '$code'"
    }
    set name sample_phase_ps_code$code
    if {![dict exists $model $name]} {
        fail "the model printed no $name"
    }
    set phase [expr {1e-12 * [dict get $model $name]}]
    set aperture [dict get $blocks aperture]
    set buffer_delay [dict get $blocks buffer_delay]
    progress [format "CTLE code %d, sampling phase %.1f ps after launch, clock buffer %.1f ps,\
        aperture %.1f ps after the crossing" $code [expr {1e12 * $phase}] \
        [expr {1e12 * $buffer_delay}] [expr {1e12 * $aperture}]]
    return [dict create code $code codes $codes peak $phase aperture $aperture \
        buffer_delay $buffer_delay sample_delay [expr {$phase - $aperture - $buffer_delay}]]
}

proc print_figures {figures} {
    foreach {name value} $figures {
        measure::number $name $value
    }
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4g" $name $value]
        }
    }
}

# Model figures of both roles
# The lane runs at the code that the logic trains, so the margin and the
# model's eye are taken at that code, not at the model's own best one
proc model_figures {model nominal mismatched} {
    set code [dict get $nominal ctle]
    require_figures $model [list margin_mv_code$code model_inner_eye_mv_code$code] "the model"
    set figures [list margin_mv [dict get $model margin_mv_code$code] \
        model_inner_eye_mv [dict get $model model_inner_eye_mv_code$code] \
        ctle_code_model [dict get $model ctle_code_model] \
        margin_mv_model_code [dict get $model margin_mv]]

    # A training that timed out or found no signal has not trained every
    # threshold, so it gives no training time
    set trained 1
    foreach {name run} [list nominal $nominal mismatch $mismatched] {
        if {![dict get $run done] || [dict get $run timed_out] || [dict get $run no_signal]} {
            progress "the $name training did not train every threshold (done [dict get $run done],\
                time-out [dict get $run timed_out] in loop [dict get $run timeout_loop],\
                no signal [dict get $run no_signal]), so no training time is printed"
            set trained 0
        }
    }
    if {$trained} {
        lappend figures train_word_clocks [tcl::mathfunc::max [dict get $nominal train_word_clocks] \
            [dict get $mismatched train_word_clocks]]
    }
    lappend figures \
        train_done [expr {[dict get $nominal done] && [dict get $mismatched done]}] \
        train_flags [expr {[dict get $nominal flags] + [dict get $mismatched flags]}] \
        ctle_code [dict get $nominal ctle]
    foreach name {tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5} {
        lappend figures code_$name [dict get $nominal $name]
    }
    foreach {name value} $model {
        if {$name ni {margin_mv model_inner_eye_mv ctle_code_model margin_mv_model_code}} {
            lappend figures $name $value
        }
    }
    return $figures
}

# Run the lane and measure bits, eyes and energy
proc run_lane {settings placement} {
    set dir [dict get $settings dir]
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    set oma [dict get $settings oma]

    set bits [measure::prbs7 [expr {$::victim_seed}] [expr {2 * ($::total_symbols - $::lead_in)}]]
    set levels [measure::pam4_levels $bits]
    set currents [lrepeat $::lead_in [expr {5 * $oma / 6}]]
    set sent [dict create]
    set sent_levels [dict create]
    set n $::lead_in
    foreach level $levels {
        lappend currents [expr {($level + 1) * $oma / 3}]
        dict set sent $n [measure::level_bits $level]
        dict set sent_levels $n $level
        incr n
    }

    write_file [file join $dir lane.sp] [lane_deck $settings [dict get $placement codes] \
        [dict get $placement sample_delay] $currents]
    run_deck $dir lane lane.txt
    progress "reading lane.txt"
    set table [measure::read_table [file join $dir lane.txt]]
    set times [measure::column $table time]

    # Compare the bits
    set data {}
    foreach port [data_ports] {
        lappend data [measure::column $table v($port)]
    }
    set words [measure::read_words $times [measure::column $table v(clk250)] $data $vdd]
    set received [measure::received_symbols $words $ui]
    lassign $::latency_range minimum maximum
    set comparison [measure::compare_bits $received $sent $::lead_in $::compared $minimum $maximum]
    progress "[llength $words] words, latency [dict get $comparison latency] symbols"

    # Measure the six eyes
    set first $::lead_in
    set last [expr {$::lead_in + $::compared - 1}]
    set eyes {}
    set phase 0
    foreach clock {v(xlane.ck0) v(xlane.ck180)} {
        set instants {}
        set symbol_levels {}
        foreach edge [measure::crossings $times [measure::column $table $clock] [expr {$vdd / 2}] rise] {
            set edge [expr {$edge + [dict get $placement aperture]}]
            set n [expr {round(($edge - [dict get $placement peak]) / $ui)}]
            if {$n >= $first && $n <= $last} {
                if {($n - $phase) % 2} {
                    fail "phase $phase samples symbol $n, of the other parity"
                }
                lappend instants $edge
                lappend symbol_levels [dict get $sent_levels $n]
            }
        }
        if {[llength $instants] < ($::compared - 1) / 2} {
            fail "phase $phase has [llength $instants] sampling instants in the compared window"
        }
        for {set boundary 1} {$boundary <= 3} {incr boundary} {
            set slicer [expr {3 * $phase + $boundary - 1}]
            set difference [slicer_input $table [dict get $settings wiring] $slicer xlane. {}]
            lappend eyes [measure::inner_eye $times $difference $instants $symbol_levels $boundary $ui 50]
        }
        incr phase
    }

    # Integrate the supply energy over the compared window
    set start [expr {$first * $ui + [dict get $placement peak] - $ui / 2}]
    set stop [expr {$start + $::compared * $ui}]
    set power [lmap a [measure::column $table vdda#branch] d [measure::column $table vddd#branch] {
        expr {-$vdd * ($a + $d)}
    }]
    set energy [measure::energy_per_bit $times $power $start $stop [expr {2 * [dict get $settings baud]}]]
    if {$energy <= 0} {
        fail "supply energy is not positive: $energy J/bit"
    }
    return [dict create comparison $comparison eyes $eyes energy $energy]
}

proc report {placement result model_figures model} {
    set comparison [dict get $result comparison]
    set figures [list \
        bit_errors [dict get $comparison bit_errors] \
        bits_compared [dict get $comparison bits_compared]]
    set heights {}
    set widths {}
    foreach eye [dict get $result eyes] {
        lappend heights [expr {1e3 * [dict get $eye height]}]
        lappend widths [dict get $eye width]
    }
    set worst [tcl::mathfunc::min {*}$heights]
    set code [dict get $placement code]
    set name model_inner_eye_mv_code$code
    if {![dict exists $model $name]} {
        fail "the model printed no $name"
    }
    if {$worst <= 0} {
        set error 100.0
    } else {
        set error [expr {100.0 * abs([dict get $model $name] - $worst) / $worst}]
    }
    lappend figures inner_eye_mv $worst \
        inner_eye_ui [tcl::mathfunc::min {*}$widths] \
        model_eye_error_pct $error \
        energy_pj_per_bit [expr {1e12 * [dict get $result energy]}] \
        sample_delay_ps [expr {1e12 * [dict get $placement sample_delay]}] \
        aperture_ps [expr {1e12 * [dict get $placement aperture]}] \
        latency_symbols [dict get $comparison latency]
    set slicer 0
    foreach height $heights width $widths {
        lappend figures eye_slicer${slicer}_mv $height eye_slicer${slicer}_ui $width
        incr slicer
    }
    lappend figures simulation_cpu_s $::cpu_seconds \
        cpu_s_per_bit [expr {$::cpu_seconds / [dict get $comparison bits_compared]}]
    print_figures [concat $figures $model_figures]
}

# Write the typical header for the bring-up
proc bringup_header {dir oma} {
    set models [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set text "* typical corner for the bring-up\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_tt\n"
    append text ".lib [file join $models cornerRES.lib] res_typ\n"
    append text ".lib [file join $models cornerCAP.lib] cap_typ\n"
    append text ".temp 27\n.param vdd=1.2\n.param oma=$oma\n"
    write_file [file join $dir header.spice] $text
}

proc bringup_netlist {dir root} {
    set text "* bench models of the lane's cells\n"
    foreach cell {tia ctle taps slicer bias gray_decoder demux clock_buffer} {
        set path [file join $root benches bringup $cell.spice]
        if {![file isfile $path]} {
            fail "missing $path"
        }
        set channel [open $path r]
        append text [read $channel]
        close $channel
    }
    write_file [file join $dir cells.spice] $text
}

# Choose the role and its settings
set role [lindex $argv 0]
switch -- $role {
    lane - model {
        set dir [file normalize [setting SIGNOFF_DIR]]
        set settings [dict create root $root dir $dir \
            header [file normalize [setting SIGNOFF_HEADER]] \
            netlist [file normalize [setting SIGNOFF_NETLIST]] \
            vdd [number_setting SIGNOFF_VDD] oma [number_setting SIGNOFF_OMA] \
            baud [number_setting SIGNOFF_BAUD 2e9]]
        progress "corner [setting SIGNOFF_CORNER], [setting SIGNOFF_PROCESS],\
            [setting SIGNOFF_VDD] V, [setting SIGNOFF_TEMP] C, seed [setting SIGNOFF_SEED 1]"
    }
    bringup {
        set dir [file join $root build bringup]
        set oma [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1.0e-4}]
        if {![string is double -strict $oma] || $oma <= 0} {
            fail "bring-up OMA is not a positive number: '$oma'"
        }
        file mkdir $dir
        bringup_header $dir $oma
        bringup_netlist $dir $root
        set settings [dict create root $root dir $dir header [file join $dir header.spice] \
            netlist [file join $dir cells.spice] vdd 1.2 oma $oma baud 2e9]
        progress "bring-up with bench models at typical, OMA $oma A"
    }
    default {
        fail "usage: tclsh benches/lane.tcl lane|model|bringup ?oma?"
    }
}
dict set settings ui [expr {1.0 / [dict get $settings baud]}]
dict set settings scan_aperture [expr {$role ne "model"}]
dict set settings wiring [slicer_wiring $root]
prepare_folder $dir

if {[catch {
    set blocks [measure_blocks $settings]

    # Measure the blocks again at the top of the range, where the power step starts
    set trained_at {}
    if {$role eq "model" && [dict get $settings oma] == $::power_step_received} {
        set trained_at [file join $dir trained_at]
        file mkdir $trained_at
        prepare_folder $trained_at
        set step_settings [dict merge $settings [dict create dir $trained_at oma $::power_step_trained]]
        progress "measuring the blocks at [dict get $step_settings oma] A for the power step"
        measure_blocks $step_settings [dict get $blocks timing]
    }
    set model [run_model $settings $trained_at]
    set nominal [train_logic $settings nominal {+seed=0}]
    set mismatched [train_logic $settings mismatch [list +seed=$::training_seed]]
    set figures [model_figures $model $nominal $mismatched]

    # Measure the kick offsets at the CTLE code that the lane runs
    # The row reads the model role at two powers, and the deck costs about 200 CPU s
    set oma [dict get $settings oma]
    if {$role eq "model" && [lsearch -exact -real $::kick_omas $oma] >= 0} {
        lappend figures {*}[measure_kick $settings [dict get $nominal ctle]]
    }
    if {$role eq "model"} {
        lappend figures simulation_cpu_s $::cpu_seconds
        print_figures $figures
    } else {
        set placement [place_sampling $blocks $model $nominal]
        set result [run_lane $settings $placement]
        report $placement $result $figures $model
    }
} message]} {
    fail $message
}
