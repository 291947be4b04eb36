# Lane bench

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root benches lib]
package require measure

# Symbols, seeds and windows of the run
set lead_in 10
set compared 127
set total_symbols 170
set victim_seed 0x7f
set aggressor_seeds {0x55 0x1c}
set aggressor_oma 4.0e-4
set latency_range {0 40}
set clock_edge 40e-12
set pattern_edge 20e-12
set timing_cycles 12
set step_first 0.0
set step_spacing 4e-12
set step_edge 10e-12
set channel_resistance 1000.0
set channel_capacitance [expr {1.0 / (2 * acos(-1) * 680e6 * 1000.0)}]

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
    set status [catch {exec ngspice -b $name.sp >& $name.log} result options]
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
    progress [format "%s.sp done in %.1f s" $name $seconds]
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

proc data_ports {} {
    set ports {}
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend ports d$bit
    }
    return $ports
}

# Pulse deck: four front ends, one per CTLE code, each loaded by six idle slicers
proc pulse_deck {settings} {
    set ui [dict get $settings ui]
    set oma [dict get $settings oma]
    set mean [expr {5 * $oma / 6}]
    set launch [expr {6 * $ui}]
    set stop [expr {20 * $ui}]
    set currents [lrepeat 20 $mean]
    lset currents 6 [expr {$mean + $oma / 3}]

    set text "pewter-eye pulse response\n"
    append text [includes $settings]
    append text [bench_subckts]
    append text "\n* supplies\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\n"
    append text "\n* one symbol over the mean, through the channel\n"
    append text [pattern_source vpattern pattern $currents $ui $::pattern_edge 0]
    append text "xchannel pattern drive 0 channel\n"
    append text "\n* bench levels and the idle slicers' bias\nvlow low 0 0\nvhigh high 0 {vdd}\n"
    append text "iiref 0 iref 20u\nriref iref 0 1meg\nxbias iref nbias vdda 0 bias\n"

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
            append text "xidle${code}_$slicer ${positive}_$code ${negative}_$code low "
            append text "[lrepeat 7 low] nbias idle_q${code}_$slicer vddd 0 slicer\n"
        }
    }

    set vectors {}
    for {set code 0} {$code < 4} {incr code} {
        lappend vectors v(out14_$code) v(ref_$code)
    }
    set tmax [spice_number [expr {$ui / 100}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nsave $vectors\n"
    append text "tran $tmax [spice_number $stop] 0 $tmax\n"
    append text "wrdata pulse.txt $vectors\n.endc\n.end\n"
    return [list $text $launch]
}

# Timing deck: both clock buffers with the lane's load, each slicer fed steps
# Each cycle a slicer's input steps from -amplitude to +amplitude at its own
# delay after its clock crossing, so the delays at which it still sees the step
# place its sampling instant. The amplitude is half the pulse's cursor, because
# the slicer resolves more slowly, and so integrates later, on a smaller input.
proc timing_deck {settings common_mode amplitude} {
    set ui [dict get $settings ui]
    set period [expr {2 * $ui}]
    set stop [expr {(3 + $::timing_cycles) * $period + $ui}]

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
        for {set cycle 0} {$cycle < $::timing_cycles} {incr cycle} {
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
proc lane_deck {settings code sample_delay victim_currents} {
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

    append text "\n* trims low, CTLE code $code, bias reference\nvlow low 0 0\n"
    set trims {}
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        foreach port [trim_ports $slicer] {
            append text "r$port low $port 1k\n"
            lappend trims $port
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
    append text "+ [lrepeat 18 low]\n+ ctle1 ctle0 iref\n+ [data_ports] clk250\n+ vdda vddd 0 lane\n"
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

# Place the sampling edge and pick the CTLE code
proc place_sampling {settings} {
    set dir [dict get $settings dir]
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    lassign [pulse_deck $settings] text launch
    write_file [file join $dir pulse.sp] $text
    run_deck $dir pulse pulse.txt
    set table [measure::read_table [file join $dir pulse.txt]]
    set times [measure::column $table time]

    set eyes {}
    set delays {}
    set peaks {}
    set cursors {}
    for {set code 0} {$code < 4} {incr code} {
        set difference [slicer_input $table [dict get $settings wiring] 2 {} _$code]
        set pulse [measure::pulse_eye $times $difference $launch $ui]
        lappend eyes [dict get $pulse eye]
        lappend delays [dict get $pulse delay]
        lappend peaks [dict get $pulse peak_delay]
        lappend cursors [dict get $pulse cursor]
        progress [format "CTLE code %d: cursor %.2f mV, peak-distortion eye %.2f mV at %.1f ps, peak %.1f ps" \
            $code [expr {1e3 * [dict get $pulse cursor]}] [expr {1e3 * [dict get $pulse eye]}] \
            [expr {1e12 * [dict get $pulse delay]}] [expr {1e12 * [dict get $pulse peak_delay]}]]
    }
    set code [measure::best_index $eyes]
    set common_mode [lindex [measure::column $table v(ref_$code)] 0]

    # Time the clock buffers and the slicers' aperture
    lassign [timing_deck $settings $common_mode [expr {[lindex $cursors $code] / 2}]] text steps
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
    set aperture [measure::aperture $pairs]
    set buffer_delay [expr {[tcl::mathop::+ {*}$buffer_delays] / [llength $buffer_delays]}]
    if {$buffer_delay <= 0} {
        fail "clock buffer delay is not positive: $buffer_delay s"
    }
    set instant [dict get $aperture instant]
    set phase_delay [lindex $delays $code]
    progress [format "CTLE code %d, sampling phase %.1f ps after launch (pulse peak %.1f ps),\
        clock buffer %.1f ps, aperture %.1f ps after the crossing with %d contradicting decisions of %d" \
        $code [expr {1e12 * $phase_delay}] [expr {1e12 * [lindex $peaks $code]}] \
        [expr {1e12 * $buffer_delay}] [expr {1e12 * $instant}] \
        [dict get $aperture contradictions] [llength $pairs]]
    return [dict create code $code peak $phase_delay buffer_delay $buffer_delay \
        aperture $instant contradictions [dict get $aperture contradictions] \
        sample_delay [expr {$phase_delay - $instant - $buffer_delay}] eye [lindex $eyes $code]]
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

    write_file [file join $dir lane.sp] [lane_deck $settings [dict get $placement code] \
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

proc report {placement result} {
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
    lappend figures inner_eye_mv [tcl::mathfunc::min {*}$heights] \
        inner_eye_ui [tcl::mathfunc::min {*}$widths] \
        energy_pj_per_bit [expr {1e12 * [dict get $result energy]}] \
        ctle_code [dict get $placement code] \
        sample_delay_ps [expr {1e12 * [dict get $placement sample_delay]}] \
        aperture_ps [expr {1e12 * [dict get $placement aperture]}] \
        latency_symbols [dict get $comparison latency]
    set slicer 0
    foreach height $heights width $widths {
        lappend figures eye_slicer${slicer}_mv $height eye_slicer${slicer}_ui $width
        incr slicer
    }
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
    lane {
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
    model {
        fail "the model role is not written yet"
    }
    default {
        fail "usage: tclsh benches/lane.tcl lane|model|bringup ?oma?"
    }
}
dict set settings ui [expr {1.0 / [dict get $settings baud]}]
dict set settings wiring [slicer_wiring $root]
prepare_folder $dir

if {[catch {
    set placement [place_sampling $settings]
    set result [run_lane $settings $placement]
    report $placement $result
} message]} {
    fail $message
}
