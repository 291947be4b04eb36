# Lane bench

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root benches lib]
package require measure
package require decks

# Symbols, seeds and windows of the run
set compared 127
set victim_seed 0x7f
set latency_range {0 40}
set training_seed 7
set power_step_trained 4.0e-4
set power_step_received 1.0e-4
# Powers at which the model role runs the kick deck, or all for every point
# The model role's other powers judge only word clocks and a stretch margin,
# so they train without the kick offset and save the deck's CPU time. The
# lane and scan roles train without it too: their codes set up the transistor
# lane, whose own kick is real, and the deck cost a fifth of a lane point.
set kick_omas {1.0e-4 4.0e-4}
set mismatch_seed 11
set mismatch_count 6
# The margin scan counts 128 words a code: at WINDOW's reset value of 16 the
# first error of the walk comes several codes before the code where the
# model expects one (design notes)
set scan_window 128
# The scan role walks the bottom slicer of phase 1, the smallest eye over
# the 340 symbols of a first walk at tt. A segment of 20 symbols a
# code leaves its first 4 out of the count, two decisions a phase, while the
# new code settles, and judges the code on the 32 bits that follow. The tail
# leaves the demux as many symbols after the last counted one as the lane
# deck leaves it.
set walk_slicer 3
set walk_segment 20
set walk_skip 4
set walk_codes 16
set walk_decks 3
set walk_tail 24
set walk_sides {below {step -1 end -64} above {step 1 end 63}}
# Trim yield: fixed-seed draws of the sampled front end at these powers only
set yield_omas {1.0e-4 4.0e-4}
set yield_draws 200
set yield_first_seed 1000
set jitter_rms 3e-12

set cpu_seconds 0.0

proc progress {text} {
    puts stderr "lane: $text"
    flush stderr
}

proc fail {text} {
    puts stderr "lane: error: $text"
    if {[array exists ::running_decks]} {
        stop_decks
    }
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
    check_deck $dir $name $outputs $status $result $options $start
}

# Refuse a finished deck's failure, count its CPU time
proc check_deck {dir name outputs status result options start} {
    set log [file join $dir $name.log]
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
            set ref [decks::level_ref $tap]
            if {[lsort [list $positive $negative]] ne [lsort [list $tap $ref]]} {
                fail "slicer $slicer in lane.spice takes $positive and $negative, not $tap and $ref"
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

# Move each tap onto ref's level by its own level's ref, so that ref minus
# the tap is the slicer's input: each level's slicers take their ref pins
# from ref through a switch of their own
proc on_common_ref {table codes} {
    foreach code $codes {
        set common [measure::column $table v(ref_$code)]
        foreach net {out06 out10 out14} {
            set tap [measure::column $table v(${net}_$code)]
            set own [measure::column $table v([decks::level_ref $net]_$code)]
            dict set table v(${net}_$code) [lmap t $tap o $own c $common {expr {$t - $o + $c}}]
        }
    }
    return $table
}

# Name ref in place of each level's ref, for a table on ref's level
proc common_ref_wiring {wiring} {
    dict map {slicer pair} $wiring {
        lmap node $pair {regsub {^ref\d\d$} $node ref}
    }
}

# Write a window of a table, renaming its columns
# Values are scaled about each column's value at base_time, the window's start
# unless given.
proc write_window {table names headers start stop path {scale 1.0} {base_time {}}} {
    set table [measure::drop_repeats $table]
    set times [measure::column $table time]
    set columns [lmap name $names {measure::column $table $name}]
    if {$base_time eq {}} {
        set base_time $start
    }
    set bases [lmap column $columns {measure::value_at $times $column $base_time}]
    set text [format %-16s time]
    foreach header $headers {
        append text [format " %-16s" $header]
    }
    append text \n
    set rows 0
    set i 0
    foreach t $times {
        if {$t >= $start && $t < $stop} {
            set line [format %.9e $t]
            foreach column $columns base $bases {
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
    decks::write_file $path $text
}

# Take a slope of a swept curve over a span centred on a point
proc slope_at {scale values point span} {
    set low [measure::value_at $scale $values [expr {$point - $span / 2}]]
    set high [measure::value_at $scale $values [expr {$point + $span / 2}]]
    return [expr {($high - $low) / $span}]
}

# Measure each slicer's systematic offset in mV, the largest, and the swing
proc measure_kick {settings code} {
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    decks::write_file [file join $dir kick.sp] [decks::kick_deck $settings $code]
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
                $::decks::kick_window} flip]} {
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

# Write the kick offsets into the sampled front end's parameters, or zeros
# The model's frame is ref minus tap, so a slicer wired the other way round
# takes its flip point with the sign turned.
proc write_slicer_offsets {settings kick code} {
    set path [file join [dict get $settings dir] frontend.params]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [lrepeat 6 0.0]
    if {![llength $kick]} {
        progress [format "this point's model has no kick offset: the model role runs the kick deck at %s A only" \
            [join $::kick_omas {, }]]
        set note "# slicer_offset_mv is zero, because the kick deck did not run at this point"
    } else {
        dict for {slicer pair} [dict get $settings wiring] {
            set sign [expr {[string match ref* [lindex $pair 0]] ? 1 : -1}]
            lset values $slicer [expr {$sign * [dict get $kick systematic_offset_mv_slicer$slicer]}]
        }
        set note "# slicer_offset_mv from the kick deck at CTLE code $code"
        progress [format "slicer offsets in the sampled front end: %s mV" \
            [join [lmap value $values {format %+.2f $value}] {, }]]
    }
    if {[catch {measure::replace_parameter $text slicer_offset_mv $values} text]} {
        fail "frontend.params: $text"
    }
    decks::write_file $path "$note\n$text"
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
    lassign [decks::timing_deck $settings $common_mode $amplitude [expr {$scan ? $::decks::timing_cycles : 0}]] text steps
    decks::write_file [file join $dir timing.sp] $text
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
            set read [expr {$crossing + 2 * $ui - $::decks::clock_edge}]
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

# Measure the slicer's sampling window, noise and dead zone at ref's level
proc measure_slicer_figures {settings common_mode} {
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    lassign [decks::slicer_figures_deck $settings $common_mode] text schedule
    decks::write_file [file join $dir slicer_figures.sp] $text
    run_deck $dir slicer_figures slicer_figures.txt
    set roles [dict get $schedule roles]
    set last [dict get $schedule last]
    set names {flip0 flip0_interval flip2 flip2_interval early0 late0 early1 late1 sigma_guess
        noise_density_x noise_gain_x noise_density_y noise_gain_y contradictions}
    for {set cycle 1} {$cycle <= $last} {incr cycle} {
        foreach slicer {0 1 2} {
            lappend names level${slicer}_$cycle
        }
    }
    set found [deck_figures $dir slicer_figures $names]
    foreach slicer {0 2} span [list $::decks::flip_span $::decks::full_scale_span] {
        set flip [dict get $found flip$slicer]
        set interval [dict get $found flip${slicer}_interval]
        if {$interval <= 0 || $interval > 25e-6 || abs($flip) > $span - 2 * $interval} {
            fail [format "slicer %d's flip point search ended at %.4f mV in an interval of %.4f mV" \
                $slicer [expr {1e3 * $flip}] [expr {1e3 * $interval}]]
        }
    }

    # Each cycle's clock phase at the slicers' pins
    set table [measure::read_table [file join $dir slicer_figures.txt]]
    set times [measure::column $table time]
    set phases [measure::clock_phases $times [measure::column $table v(ck0)] $vdd]
    set period [dict get $schedule period]
    set cycle_phases {}
    set buffer_delays {}
    set closes {}
    for {set cycle 0} {$cycle <= $last} {incr cycle} {
        set edge [lindex [dict get $schedule edges] $cycle]
        set phase {}
        foreach candidate $phases {
            if {[lindex $candidate 0] > $edge && [lindex $candidate 0] < $edge + $period / 2} {
                set phase $candidate
                break
            }
        }
        if {$phase eq {}} {
            fail "no clock rise at the slicers follows the source edge of cycle $cycle"
        }
        lappend cycle_phases $phase
        lappend buffer_delays [expr {[lindex $phase 0] - $edge}]
        lappend closes [expr {[lindex $phase 1] - [lindex $phase 0]}]
    }
    set buffer_delay [expr {[tcl::mathop::+ {*}$buffer_delays] / [llength $buffer_delays]}]
    set close [expr {[tcl::mathop::+ {*}$closes] / [llength $closes]}]

    # Window: delays after the source edge at which a step counts 0.9 and 0.1
    if {[catch {measure::window_width [list [dict get $found early0] [dict get $found late0]] \
            [list [dict get $found early1] [dict get $found late1]] $::decks::window_span} window]} {
        fail "slicer sampling window: $window"
    }
    set ninety [expr {([dict get $found early0] + [dict get $found late0]) / 2 - $buffer_delay}]
    set ten [expr {([dict get $found early1] + [dict get $found late1]) / 2 - $buffer_delay}]

    # Noise: decisions about the flip point at code 0
    # A latch still between its levels at the read has not resolved its
    # input in the period, so it is counted apart and left out of the fit.
    set offsets {}
    set decisions {}
    set unresolved 0
    set flip0 [dict get $found flip0]
    foreach slicer {0 1 2} {
        set output [measure::column $table v(q$slicer)]
        for {set cycle 1} {$cycle <= $last} {incr cycle} {
            if {[dict get $roles $slicer $cycle] ne "noise"} {
                continue
            }
            set read [lindex [dict get $schedule reads] $cycle]
            if {[catch {measure::decision [measure::value_at $times $output $read] $vdd} bit]} {
                progress "slicer $slicer, noise cycle $cycle: $bit, left out"
                incr unresolved
                continue
            }
            lappend offsets [expr {1e3 * ([dict get $found level${slicer}_$cycle] - $flip0)}]
            lappend decisions $bit
        }
    }
    if {[catch {measure::probit $offsets $decisions} noise]} {
        fail "slicer noise: $noise"
    }

    # Dead zone at code 0 from the flip search and at full scale from its search and tests
    set zones {}
    foreach code [list 0 $::decks::full_scale_code] slicers {{0 1} 2} flip [list $flip0 [dict get $found flip2]] {
        set points {}
        foreach slicer $slicers {
            set set_n [measure::column $table v(xs$slicer.setn)]
            set reset_n [measure::column $table v(xs$slicer.rstn)]
            for {set cycle 1} {$cycle <= $last} {incr cycle} {
                if {[dict get $roles $slicer $cycle] ni {search test}} {
                    continue
                }
                set rise [lindex $cycle_phases $cycle 0]
                lassign [measure::latch_input $times $set_n $reset_n $vdd $rise $period] side time
                set input [expr {1e3 * ([dict get $found level${slicer}_$cycle] - $flip)}]
                lappend points [list $input $side $time]
            }
        }
        if {[catch {measure::dead_zone $points $close} zone]} {
            fail "slicer dead zone at code $code: $zone"
        }
        dict set zones $code $zone
    }
    set dead_zone [tcl::mathfunc::max {*}[lmap code [dict keys $zones] {dict get $zones $code dead_zone}]]

    progress [format "slicer window %.1f ps from 90 to 10 %% of a step's weight, %.1f to %.1f ps after the\
        clock crossing, clock buffer %.1f ps" [expr {1e12 * $window}] [expr {1e12 * $ninety}] \
        [expr {1e12 * $ten}] [expr {1e12 * $buffer_delay}]]
    progress [format "slicer noise %.3f mV rms, standard error %.3f mV, from %d decisions about the flip point\
        %+.3f mV (guess %.3f mV from .noise), %d unresolved left out" [dict get $noise sigma] \
        [dict get $noise sigma_error] [dict get $noise decisions] [expr {1e3 * $flip0}] \
        [expr {1e3 * [dict get $found sigma_guess]}] $unresolved]
    foreach code [dict keys $zones] {
        set zone [dict get $zones $code]
        progress [format "slicer dead zone at code %d: %.4f mV (fit %.4f mV, largest unresolved %.3f mV),\
            resolve time %.1f ps at 1 mV and %.1f ps an e-fold, window closes %.1f ps after the crossing" \
            $code [dict get $zone dead_zone] [dict get $zone fit] [dict get $zone unresolved] \
            [expr {1e12 * [dict get $zone one_mv]}] [expr {1e12 * [dict get $zone time_constant]}] \
            [expr {1e12 * $close}]]
    }
    if {[dict get $found contradictions] > 0} {
        progress "slicers 0 and 1 contradicted each other in [dict get $found contradictions] cycles of their search"
    }
    return [dict create window $window noise [dict get $noise sigma] noise_error [dict get $noise sigma_error] \
        decisions [dict get $noise decisions] unresolved $unresolved dead_zone $dead_zone run $dir]
}

# Measure the blocks at the corner and write them for the model
proc measure_blocks {settings {timing {}}} {
    set dir [dict get $settings dir]
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    set oma [dict get $settings oma]
    set wiring [dict get $settings wiring]

    # Mean path and slicer input capacitance
    decks::write_file [file join $dir loads.sp] [decks::small_signal_deck $settings 0 loads]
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
    lassign [decks::pulse_deck $settings [dict get $loads input_capacitance_p] \
        [dict get $loads input_capacitance_n]] text launch aggressor_launch
    decks::write_file [file join $dir pulse.sp] $text
    run_deck $dir pulse pulse_raw.txt
    set raw [on_common_ref [measure::read_table [file join $dir pulse_raw.txt]] {0 1 2 3}]
    set names {}
    for {set code 0} {$code < 4} {incr code} {
        lappend names v(out06_$code) v(out10_$code) v(out14_$code) v(ref_$code)
    }
    set split [expr {($::decks::victim_pulse_symbol - 2) * $ui}]
    write_window $raw $names $names $split Inf [file join $dir pulse.txt]
    set table [measure::read_table [file join $dir pulse.txt]]
    set times [measure::column $table time]
    set eyes {}
    set delays {}
    set cursors {}
    for {set code 0} {$code < 4} {incr code} {
        set difference [slicer_input $table [common_ref_wiring $wiring] 2 {} _$code]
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
    # Scale the aggressor's response about its settled value just before its
    # edge, since the operating point's last microvolts settle after the start
    write_window $raw [list v(out06_$code) v(out10_$code) v(out14_$code) v(ref_$code)] \
        {v(out06) v(out10) v(out14) v(ref)} 0 $split [file join $dir aggressor.txt] $::decks::aggressor_share \
        [expr {$aggressor_launch - $::decks::pattern_edge}]

    # Transfer to every slicer input at the mean and at the outer decision points
    decks::write_file [file join $dir transfer.sp] [decks::transfer_deck $settings \
        [dict get $loads input_capacitance_p] [dict get $loads input_capacitance_n]]
    run_deck $dir transfer {transfer_mean.txt transfer_point06.txt transfer_point14.txt}

    # Noise of each chain at the same code
    decks::write_file [file join $dir noise.sp] [decks::small_signal_deck $settings $code noise]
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
    decks::write_file [file join $dir noise.txt] $text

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

    # Slicer figures, and in the lane role the clock buffers and aperture
    # The power step's second block measurement, at the training power, is
    # passed the received power's figures and runs no deck of its own. Only
    # the lane role scans the aperture, which places its clocks.
    set scan [dict get $settings scan_aperture]
    if {$timing eq {}} {
        set timing [dict create slicer [measure_slicer_figures $settings $common_mode]]
        if {$scan} {
            set timing [dict merge $timing [measure_timing $settings $common_mode \
                [expr {[lindex $cursors $code] / 2}] 1]]
            progress [format "clock buffer %.1f ps, aperture %.1f ps after the crossing with %d contradicting\
                decisions of %d" [expr {1e12 * [dict get $timing buffer_delay]}] \
                [expr {1e12 * [dict get $timing aperture]}] [dict get $timing contradictions] \
                [dict get $timing decisions]]
        } else {
            dict set timing aperture {}
            dict set timing buffer_delay {}
            dict set timing contradictions 0
        }
    } else {
        progress "taking the slicer's window, noise and dead zone from [dict get $timing slicer run]"
    }
    set slicer [dict get $timing slicer]

    # Channel
    lassign [decks::channel_deck $settings] text channel_launch
    decks::write_file [file join $dir channel.sp] $text
    run_deck $dir channel {channel_pulse.txt channel_ac.txt}
    set path [file join $dir channel_pulse.txt]
    measure::write_table [measure::drop_repeats [measure::read_table $path]] $path

    # Chain offsets and coarse LSB, nominal and with mismatch
    decks::write_file [file join $dir chain_nominal.sp] [decks::chain_deck $settings [dict get $settings header] 1 1]
    run_deck $dir chain_nominal {}
    set nominal [deck_figures $dir chain_nominal {zero_out06_0 zero_out10_0 zero_out14_0
        stepped_out06_0 stepped_out10_0 stepped_out14_0}]

    # Take the coarse LSB at each level's slicer input, where a positive code
    # must raise the threshold, so lower ref minus the tap
    set coarse_lsb {}
    foreach net {out06 out10 out14} {
        set lsb [expr {1e3 * ([dict get $nominal zero_${net}_0] - [dict get $nominal stepped_${net}_0]) \
            / $::decks::coarse_step}]
        if {$lsb <= 0} {
            fail [format "a positive coarse code does not raise the %s threshold (LSB %.3f mV)" $net $lsb]
        }
        lappend coarse_lsb $lsb
    }
    # Slopes at the decision points
    decks::write_file [file join $dir gain.sp] [decks::gain_deck $settings]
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

    set header [decks::mismatch_header $dir [dict get $settings header] $::mismatch_seed]
    decks::write_file [file join $dir chain_mismatch.sp] [decks::chain_deck $settings $header $::mismatch_count 0]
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
    decks::write_file [file join $dir slicer_mismatch.sp] [decks::slicer_deck $settings $header $::mismatch_count $common_mode]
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
        aggressor_launch $aggressor_launch aggressor_oma $::decks::aggressor_oma aggressor_code $code \
        noise_code $code sampling_window [dict get $slicer window] \
        slicer_noise_rms_mv [dict get $slicer noise] slicer_noise_error_mv [dict get $slicer noise_error] \
        slicer_noise_decisions [dict get $slicer decisions] dead_zone_mv [dict get $slicer dead_zone] \
        slicer_figures_run [dict get $slicer run] slicer_sigma_mv $slicer_sigma slicer_lsb_mv $slicer_lsb \
        chain_sigma_mv_0 [lindex $chain_sigma 0] chain_sigma_mv_1 [lindex $chain_sigma 1] \
        chain_sigma_mv_2 [lindex $chain_sigma 2] coarse_lsb_mv_0 [lindex $coarse_lsb 0] \
        coarse_lsb_mv_1 [lindex $coarse_lsb 1] coarse_lsb_mv_2 [lindex $coarse_lsb 2] \
        decision_gain_mv_per_ua_0 [lindex $decision_gain 0] decision_gain_mv_per_ua_1 [lindex $decision_gain 1] \
        decision_gain_mv_per_ua_2 [lindex $decision_gain 2] threshold_input_mv_0 [lindex $threshold_input 0] \
        threshold_input_mv_1 [lindex $threshold_input 1] threshold_input_mv_2 [lindex $threshold_input 2] mean_tau $tau gain_ref_mv_per_ua $gain_ref \
        jitter_rms $::jitter_rms pattern_seed [expr {$::victim_seed}] lead_in_symbols $::decks::lead_in \
        compared_symbols $::compared aggressor_seed_0 [expr {[lindex $::decks::aggressor_seeds 0]}] \
        aggressor_seed_1 [expr {[lindex $::decks::aggressor_seeds 1]}] aggressor_delay_ui $::decks::aggressor_delay]
    if {$scan} {
        lappend blocks aperture [dict get $timing aperture]
    }
    set text ""
    foreach {name value} $blocks {
        append text "$name = $value\n"
    }
    decks::write_file [file join $dir blocks.txt] $text
    return [dict create code $code eyes $eyes delays $delays common_mode $common_mode timing $timing \
        aperture [dict get $timing aperture] buffer_delay [dict get $timing buffer_delay] \
        contradictions [dict get $timing contradictions] slicer_lsb $slicer_lsb launch $launch \
        coarse_lsb $coarse_lsb]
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

# Run a program, keep its output in a log, and count its CPU time
proc run_timed {dir name command} {
    set log [file join $dir $name.log]
    set timing [file join $dir $name.time]
    file delete -force $log $timing
    set status [catch {exec /usr/bin/time -f "%U %S" -o $timing {*}$command > $log 2>@stderr} result]
    if {$status} {
        fail "$name failed: $result (see $log)"
    }
    set channel [open $timing r]
    set times [string trim [read $channel]]
    close $channel
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]
            || ![string is double -strict [lindex $times 1]]} {
        fail "cannot read the CPU time of $name: '$times'"
    }
    set cpu [expr {[lindex $times 0] + [lindex $times 1]}]
    progress [format "%s done in %.1f CPU s" $name $cpu]
    return $cpu
}

proc read_file_figures {path source} {
    if {![file isfile $path]} {
        fail "$source wrote no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [read_figures $text $source]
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
    set cpu [run_timed $dir training_$name [list $binary +params=[file join $dir frontend.params] +out=$out \
        {*}$arguments]]
    set codes [read_file_figures $out "the training run ($name)"]
    require_figures $codes {train_word_clocks done timed_out timeout_loop failed no_signal range_flags tap_range_flags
        sweep_end_flags ctle tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5} "the training run ($name)"
    dict set codes cpu_s $cpu
    set flags 0
    foreach name {timed_out failed no_signal range_flags tap_range_flags sweep_end_flags} {
        if {[dict get $codes $name] != 0} {
            incr flags
        }
    }
    dict set codes flags $flags
    return $codes
}

# Place each slicer's threshold at the codes trained on the draw, and set the
# scan's map beside the model's
proc run_trained_model {settings name} {
    set root [dict get $settings root]
    set dir [dict get $settings dir]
    set python [file join $root .venv bin python3]
    set ::env(PYTHONPATH) [file join $root model]
    progress "placing the thresholds of the $name training in the model"
    set cpu [run_timed $dir trained_model_$name [list $python -m eyemodel $dir --trained \
        [file join $dir trained_$name.txt]]]
    set figures [read_file_figures [file join $dir trained_model_$name.log] "the model at the $name codes"]
    require_figures $figures {margin_trained_mv trained_ctle_code} "the model at the $name codes"
    dict set figures trained_model_cpu_s $cpu
    return $figures
}

# Train many fixed-seed draws in one run of the logic bench and take the
# share that trains with no failing flag and every threshold inside its eye
proc training_yield {settings} {
    set root [dict get $settings root]
    set dir [dict get $settings dir]
    set out [file join $dir yield.txt]
    file delete -force $out
    progress "training $::yield_draws draws from seed $::yield_first_seed for the trim yield"
    set cpu [run_timed $dir yield_sweep [list [file join $root build logic logic_bench] \
        +params=[file join $dir frontend.params] +yield=$::yield_draws +first_seed=$::yield_first_seed +out=$out]]
    set counts [read_file_figures $out "the yield sweep"]
    require_figures $counts {yield_draws yield_trained yield_inside yield_failed yield_timed_out yield_no_signal} \
        "the yield sweep"
    if {[dict get $counts yield_draws] != $::yield_draws} {
        fail "the yield sweep trained [dict get $counts yield_draws] draws, not $::yield_draws"
    }
    if {[catch {measure::share_pct [dict get $counts yield_inside] [dict get $counts yield_draws]} share]} {
        fail "the yield sweep: $share"
    }
    progress [format "%d of %d draws yield, %d train with no failing flag, %d fail in the dark loop, %d time out" \
        [dict get $counts yield_inside] [dict get $counts yield_draws] [dict get $counts yield_trained] \
        [dict get $counts yield_failed] [dict get $counts yield_timed_out]]
    return [list training_yield_pct $share yield_draws [dict get $counts yield_draws] \
        yield_trained [dict get $counts yield_trained] yield_failed [dict get $counts yield_failed] \
        yield_timed_out [dict get $counts yield_timed_out] yield_no_signal [dict get $counts yield_no_signal] \
        yield_cpu_s $cpu]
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
proc model_figures {model trained_model nominal mismatched} {
    set code [dict get $nominal ctle]
    require_figures $model [list margin_mv_code$code model_inner_eye_mv_code$code pulse_eye_mv_code$code] "the model"
    set figures [list margin_mv [dict get $trained_model margin_trained_mv] \
        margin_centred_mv [dict get $model margin_mv_code$code] \
        model_inner_eye_mv [dict get $model model_inner_eye_mv_code$code] \
        pulse_eye_mv [dict get $model pulse_eye_mv_code$code] \
        ctle_code_model [dict get $model ctle_code_model] \
        margin_mv_model_code [dict get $model margin_mv]]

    # A training that timed out, found no signal or failed in the dark loop
    # has not trained every threshold, so it gives no training time
    set trained 1
    foreach {name run} [list nominal $nominal mismatch $mismatched] {
        if {![dict get $run done] || [dict get $run timed_out] || [dict get $run no_signal]
                || [dict get $run failed]} {
            progress "the $name training did not train every threshold (done [dict get $run done],\
                time-out [dict get $run timed_out] in loop [dict get $run timeout_loop],\
                no signal [dict get $run no_signal], failed in the dark loop [dict get $run failed]),\
                so no training time is printed"
            set trained 0
        }
    }
    if {$trained} {
        lappend figures train_word_clocks [tcl::mathfunc::max [dict get $nominal train_word_clocks] \
            [dict get $mismatched train_word_clocks]]
    }
    lappend figures \
        train_done [expr {[dict get $nominal done] && [dict get $mismatched done]}] \
        train_failed [expr {[dict get $nominal failed] || [dict get $mismatched failed]}] \
        train_flags [expr {[dict get $nominal flags] + [dict get $mismatched flags]}] \
        ctle_code [dict get $nominal ctle] \
        ctle_code_mismatch [dict get $mismatched ctle]
    foreach name {tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5} {
        lappend figures code_$name [dict get $nominal $name]
    }
    foreach name {tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5} {
        lappend figures code_mismatch_$name [dict get $mismatched $name]
    }
    if {![dict exists $trained_model scan_error_mv]} {
        progress "the mismatch training was not scanned, so no scan_error_mv is printed"
    }
    foreach {name value} $trained_model {
        if {$name ni {margin_trained_mv trained_ctle_code}} {
            lappend figures $name $value
        }
    }
    lappend figures logic_cpu_s [expr {[dict get $nominal cpu_s] + [dict get $mismatched cpu_s]}]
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

    lassign [victim_pattern $oma $::decks::total_symbols] currents sent sent_levels
    decks::write_file [file join $dir lane.sp] [decks::lane_deck $settings [dict get $placement codes] \
        [dict get $placement sample_delay] $currents]
    run_deck $dir lane lane.txt
    progress "reading lane.txt"
    lassign [read_received [file join $dir lane.txt] $vdd $ui] table words received
    set times [measure::column $table time]

    # Compare the bits
    lassign $::latency_range minimum maximum
    set comparison [measure::compare_bits $received $sent $::decks::lead_in $::compared $minimum $maximum]
    progress "[llength $words] words, latency [dict get $comparison latency] symbols"

    # Measure the six eyes
    set first $::decks::lead_in
    set last [expr {$::decks::lead_in + $::compared - 1}]
    set eyes [lane_eyes $table $placement $sent_levels $first $last $ui $vdd]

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

# Measure the six eyes at the slicer inputs over symbols first to last
proc lane_eyes {table placement sent_levels first last ui vdd} {
    set times [measure::column $table time]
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
        if {[llength $instants] < ($last - $first) / 2} {
            fail "phase $phase has [llength $instants] sampling instants in the compared window"
        }
        for {set boundary 1} {$boundary <= 3} {incr boundary} {
            set net [lindex {out06 out10 out14} $boundary-1]
            set ref [measure::column $table v(xlane.[decks::level_ref $net])]
            set tap [measure::column $table v(xlane.$net)]
            set difference [lmap a $ref b $tap {expr {$a - $b}}]
            lappend eyes [measure::inner_eye $times $difference $instants $symbol_levels $boundary $ui 50]
        }
        incr phase
    }
    return $eyes
}

proc report {blocks placement result model_figures model} {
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
    # Compare with the model's eye of the same symbols and aggressors, not its
    # peak-distortion eye, which bounds every pattern and every aggressor phase
    set name model_pattern_eye_mv_code$code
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
        model_eye_error_pct $error model_pattern_eye_mv [dict get $model $name] \
        energy_pj_per_bit [expr {1e12 * [dict get $result energy]}] \
        sample_delay_ps [expr {1e12 * [dict get $placement sample_delay]}] \
        aperture_ps [expr {1e12 * [dict get $placement aperture]}] \
        latency_symbols [dict get $comparison latency]
    set slicer 0
    foreach height $heights width $widths {
        lappend figures eye_slicer${slicer}_mv $height eye_slicer${slicer}_ui $width
        incr slicer
    }

    # Compare each eye centre with the model's, moved by the trained coarse code
    set codes [dict get $placement codes]
    set differences {}
    set slicer 0
    foreach eye [dict get $result eyes] {
        set level [expr {$slicer % 3}]
        set name model_centre_mv_code${code}_slicer$slicer
        if {![dict exists $model $name]} {
            fail "the model printed no $name"
        }
        set centre [expr {1e3 * [dict get $eye centre]}]
        set predicted [expr {[dict get $model $name] - [dict get $codes tap$level] * [lindex [dict get $blocks coarse_lsb] $level]}]
        lappend figures eye_centre_mv_slicer$slicer $centre model_centre_mv_slicer$slicer $predicted
        lappend differences [expr {$centre - $predicted}]
        progress [format "slicer %d: eye centre %+.2f mV, model %+.2f mV with coarse code %d" \
            $slicer $centre $predicted [dict get $codes tap$level]]
        incr slicer
    }
    lappend figures model_centre_error_mv [measure::largest_magnitude $differences]
    lappend figures simulation_cpu_s $::cpu_seconds \
        cpu_s_per_bit [expr {$::cpu_seconds / [dict get $comparison bits_compared]}]
    print_figures [concat $figures $model_figures]
}

# Start a deck in the background and copy its output into its log
proc start_deck {dir name outputs} {
    foreach output $outputs {
        file delete -force [file join $dir $output]
    }
    file delete -force [file join $dir $name.log] [file join $dir $name.time]
    progress "starting $name.sp in $dir"
    set here [pwd]
    cd $dir
    set pipe [open |[list /usr/bin/time -f "%U %S" -o $name.time ngspice -b $name.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    set key [list $dir $name]
    set ::running_decks($key) [dict create pipe $pipe log [open [file join $dir $name.log] w] \
        start [clock milliseconds] outputs $outputs]
    fileevent $pipe readable [list deck_output $key]
    return $key
}

proc deck_output {key} {
    set job $::running_decks($key)
    set pipe [dict get $job pipe]
    puts -nonewline [dict get $job log] [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} result options]
    close [dict get $job log]
    set ::finished_decks($key) [list $status $result $options [dict get $job start]]
    unset ::running_decks($key)
    set ::deck_event $key
}

# Wait for the next background deck to end and check it as run_deck does
proc finish_deck {} {
    if {![array size ::finished_decks]} {
        vwait ::deck_event
    }
    set key [lindex [array names ::finished_decks] 0]
    lassign $::finished_decks($key) status result options start
    unset ::finished_decks($key)
    lassign $key dir name
    check_deck $dir $name lane.txt $status $result $options $start
    return $key
}

# End the decks still running, by their own process ids
proc stop_decks {} {
    foreach key [array names ::running_decks] {
        foreach id [pid [dict get $::running_decks($key) pipe]] {
            catch {exec pkill -P $id}
            catch {exec kill $id}
        }
    }
}

# Send the victim's PRBS after the lead-in, as run_lane does, over symbols in all
proc victim_pattern {oma symbols} {
    set bits [measure::prbs7 [expr {$::victim_seed}] [expr {2 * ($symbols - $::decks::lead_in)}]]
    set currents [lrepeat $::decks::lead_in [expr {5 * $oma / 6}]]
    set sent [dict create]
    set sent_levels [dict create]
    set n $::decks::lead_in
    foreach level [measure::pam4_levels $bits] {
        lappend currents [expr {($level + 1) * $oma / 3}]
        dict set sent $n [measure::level_bits $level]
        dict set sent_levels $n $level
        incr n
    }
    return [list $currents $sent $sent_levels]
}

# Write one walk deck: the lead-in and the first code, then a segment a code
# A segment's code steps at its first symbol, half a symbol before that
# symbol's sampling instant, and the tail lets the demux deliver the last
# segment's words.
proc write_walk_deck {settings placement dir name codes} {
    set ui [dict get $settings ui]
    set symbols [expr {$::decks::lead_in + [llength $codes] * $::walk_segment + $::walk_tail}]
    lassign [victim_pattern [dict get $settings oma] $symbols] currents sent sent_levels
    set schedule [list [list 0 [lindex $codes 0]]]
    set starts {}
    set index 0
    foreach code $codes {
        set start [expr {$::decks::lead_in + $index * $::walk_segment}]
        if {$index > 0} {
            lappend schedule [list [expr {($start - 0.5) * $ui + [dict get $placement peak]}] $code]
        }
        lappend starts $start
        incr index
    }
    set walk [dict create symbols $symbols slicer $::walk_slicer schedule $schedule]
    decks::write_file [file join $dir $name.sp] [decks::lane_deck $settings [dict get $placement codes] \
        [dict get $placement sample_delay] $currents $walk]
    return [dict create codes $codes starts $starts sent $sent sent_levels $sent_levels symbols $symbols]
}

# Read a lane deck's table, the demux words in it and the symbols they carry
proc read_received {path vdd ui} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set data {}
    foreach port [decks::data_ports] {
        lappend data [measure::column $table v($port)]
    }
    set words [measure::read_words $times [measure::column $table v(clk250)] $data $vdd]
    return [list $table $words [measure::received_symbols $words $ui]]
}

# Read the received symbols of a finished walk deck, keeping its table apart
proc read_walk_deck {dir name vdd ui} {
    set path [file join $dir $name.txt]
    file rename -force [file join $dir lane.txt] $path
    lassign [read_received $path $vdd $ui] table words received
    return [list $table $received]
}

# Walk one slicer's trim away from its trained code on the transistor lane
# Each direction runs as a chain of decks, each deck stepping the code once a
# segment through walk_codes codes, and the next deck starts where the last
# one stopped until a code counts errors or the trim range ends. A deck a
# code would spend its lead-in and the demux's latency on every code, about
# a third of its time, and one deck over the whole range would run on long
# after the first error. Every deck's first segment holds the last code
# found error-free, the trained code in the first deck. Its errors count
# against that code: 8 decisions of the walked slicer seldom hold the worst
# pattern (a level 0 right after a level 3), so a second window of a code can
# find an error that its first one missed.
proc run_walk {settings placement} {
    set dir [dict get $settings dir]
    set ui [dict get $settings ui]
    set vdd [dict get $settings vdd]
    set slicer $::walk_slicer
    set trained [dict get $placement codes trim$slicer]
    set walks [dict create]
    set latency {}
    set eyes {}

    # Start the first deck of each side with the trained code in front
    foreach side {below above} {
        set folder [file join $dir walk_$side]
        prepare_folder $folder
        dict set walks $side [dict create folder $folder decks 0 codes {} errors {} done 0]
    }
    foreach side {below above} {
        start_walk_deck $settings $placement walks $side $trained
    }

    while {[array size ::running_decks] || [array size ::finished_decks]} {
        set key [finish_deck]
        lassign $key folder name
        set side [expr {[string match *walk_below $folder] ? "below" : "above"}]
        set deck [dict get $walks $side deck]
        lassign [read_walk_deck $folder $name $vdd $ui] table received
        set codes [dict get $deck codes]
        set starts [dict get $deck starts]
        set sent [dict get $deck sent]

        # Check the first segment: the trained code's must be error-free and gives the latency
        set settle_code [lindex $codes 0]
        if {[dict get $walks $side decks] == 1} {
            lassign $::latency_range minimum maximum
            set reference [measure::compare_bits $received $sent [expr {[lindex $starts 0] + $::walk_skip}] \
                [expr {$::walk_segment - $::walk_skip}] $minimum $maximum]
            if {[dict get $reference bit_errors]} {
                error "the lane counted [dict get $reference bit_errors] bit errors at the trained codes\
                    in $folder, so no walk can start there"
            }
            if {$latency ne {} && [dict get $reference latency] != $latency} {
                error "the walks found latencies of $latency and [dict get $reference latency] symbols"
            }
            set latency [dict get $reference latency]
            progress "$side: trained code $trained error-free in\
                [expr {2 * ($::walk_segment - $::walk_skip)}] bits, latency $latency symbols"
        } else {
            set settle [measure::segment_errors $received $sent [lrange $starts 0 0] $::walk_segment \
                $::walk_skip $latency]
            progress [format "%s: code %+d again as the deck settles, %d bit errors in %d bits" $side \
                $settle_code [lindex $settle 0] [expr {2 * ($::walk_segment - $::walk_skip)}]]
            set errors [dict get $walks $side errors]
            dict set walks $side errors [lreplace $errors end end [expr {[lindex $errors end] + [lindex $settle 0]}]]
        }
        set codes [lrange $codes 1 end]
        set starts [lrange $starts 1 end]

        # Measure the eyes once, over every symbol of the first deck below
        if {[dict get $walks $side decks] == 1 && $side eq "below"} {
            set first $::decks::lead_in
            set last [expr {[lindex $starts end] + $::walk_segment - 1}]
            set eyes [lane_eyes $table $placement [dict get $deck sent_levels] $first $last $ui $vdd]
            dict set walks eye_symbols [expr {$last - $first + 1}]
        }
        set counts [measure::segment_errors $received $sent $starts $::walk_segment $::walk_skip $latency]
        foreach code $codes count $counts {
            progress [format "%s: code %+d, %d bit errors in %d bits" $side $code $count \
                [expr {2 * ($::walk_segment - $::walk_skip)}]]
        }
        dict set walks $side codes [concat [dict get $walks $side codes] $codes]
        dict set walks $side errors [concat [dict get $walks $side errors] $counts]
        unset table

        # Go on from the last code unless it erred or ended the range
        set end [dict get $::walk_sides $side end]
        set walked [dict get $walks $side codes]
        if {![llength $walked] || [tcl::mathfunc::max {*}[dict get $walks $side errors]] > 0
                || [lindex $walked end] == $end} {
            dict set walks $side done 1
        } elseif {[dict get $walks $side decks] >= $::walk_decks} {
            error "$side: no error from code [lindex $walked 0] to [lindex $walked end] in\
                $::walk_decks decks of $::walk_codes codes, short of the range end $end"
        } else {
            start_walk_deck $settings $placement walks $side [lindex $walked end]
        }
    }

    set result [dict create latency $latency eyes $eyes eye_symbols [dict get $walks eye_symbols]]
    foreach side {below above} {
        dict set result $side [measure::walk_edge $trained [dict get $walks $side codes] \
            [dict get $walks $side errors] [dict get $::walk_sides $side end]]
        dict set result $side codes [dict get $walks $side codes]
        dict set result $side errors [dict get $walks $side errors]
        dict set result $side decks [dict get $walks $side decks]
    }
    return $result
}

# Write and start a side's next deck, settling at code from and walking on from it
proc start_walk_deck {settings placement walks_name side from} {
    upvar 1 $walks_name walks
    set step [dict get $::walk_sides $side step]
    set end [dict get $::walk_sides $side end]
    set codes [list $from]
    set code $from
    for {set n 0} {$n < $::walk_codes && $code != $end} {incr n} {
        incr code $step
        lappend codes $code
    }
    set number [expr {[dict get $walks $side decks] + 1}]
    set folder [dict get $walks $side folder]
    set name lane$number
    dict set walks $side deck [write_walk_deck $settings $placement $folder $name $codes]
    dict set walks $side decks $number
    progress [format "%s: deck %d walks codes %+d to %+d over %d symbols" $side $number [lindex $codes 0] \
        [lindex $codes end] [dict get $walks $side deck symbols]]
    start_deck $folder $name lane.txt
}

# Print the walk's codes and millivolts beside the model's map of the same slicer
proc scan_report {blocks placement walk trainings models} {
    set slicer $::walk_slicer
    set lsb [dict get $blocks slicer_lsb]
    set figures [list scan_slicer $slicer trained_code [dict get $placement codes trim$slicer] \
        ctle_code [dict get $placement code] slicer_lsb_mv $lsb \
        bits_per_code [expr {2 * ($::walk_segment - $::walk_skip)}] latency_symbols [dict get $walk latency]]
    foreach side {below above} {
        set edge [dict get $walk $side]
        lappend figures lane_${side}_last_free_code [dict get $edge last_free] \
            lane_${side}_range_end [dict get $edge range_end]
        if {[dict get $edge range_end]} {
            progress "$side: the walk reached the range end at code [dict get $edge last_free] with no error,\
                so it gives no margin"
        } else {
            lappend figures lane_${side}_first_failing_code [dict get $edge first_failing] \
                lane_${side}_codes [dict get $edge steps] lane_${side}_mv [expr {[dict get $edge steps] * $lsb}]
        }
        lappend figures lane_${side}_codes_walked [llength [dict get $walk $side codes]] \
            lane_${side}_decks [dict get $walk $side decks]
    }

    # Take the model's map and the logic's scan on the model at the nominal and mismatch codes
    foreach training {nominal mismatch} {
        set codes [dict get $trainings $training]
        set model [dict get $models $training]
        set names {}
        foreach side {below above} {
            lappend names margin_${side}_$slicer margin_end_${side}_$slicer
        }
        require_figures $codes $names "the $training training's scan"
        require_figures $model [list scan_below_mv_slicer$slicer scan_above_mv_slicer$slicer \
            model_below_mv_slicer$slicer model_above_mv_slicer$slicer] "the model at the $training codes"
        lappend figures ${training}_trained_code [dict get $codes trim$slicer]
        foreach side {below above} {
            lappend figures ${training}_logic_${side}_codes [dict get $codes margin_${side}_$slicer] \
                ${training}_logic_${side}_range_end [dict get $codes margin_end_${side}_$slicer] \
                ${training}_logic_${side}_mv [dict get $model scan_${side}_mv_slicer$slicer] \
                ${training}_model_${side}_mv [dict get $model model_${side}_mv_slicer$slicer]
        }
    }

    # Give the eyes of the first deck, to show which slicer's is the smallest
    set heights {}
    set slicer_index 0
    foreach eye [dict get $walk eyes] {
        set height [expr {1e3 * [dict get $eye height]}]
        lappend figures walk_eye_slicer${slicer_index}_mv $height
        lappend heights $height
        incr slicer_index
    }
    set smallest [lsearch -exact -real $heights [tcl::mathfunc::min {*}$heights]]
    if {$smallest != $slicer} {
        progress [format "slicer %d's eye (%.2f mV) is smaller than the walked slicer %d's (%.2f mV)" \
            $smallest [lindex $heights $smallest] $slicer [lindex $heights $slicer]]
    }
    lappend figures walk_eye_symbols [dict get $walk eye_symbols] smallest_eye_slicer $smallest \
        simulation_cpu_s $::cpu_seconds
    print_figures $figures
}

# Write the typical header for the bring-up
proc bringup_header {dir oma} {
    set models [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set text "* typical corner for the bring-up\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_tt\n"
    append text ".lib [file join $models cornerRES.lib] res_typ\n"
    append text ".lib [file join $models cornerCAP.lib] cap_typ\n"
    append text ".temp 27\n.param vdd=1.2\n.param oma=$oma\n"
    decks::write_file [file join $dir header.spice] $text
}

proc bringup_netlist {dir root} {
    set text "* bench models of the lane's cells\n"
    foreach cell {tia ctle taps slicer bias well_bias gray_decoder demux clock_buffer} {
        set path [file join $root benches bringup $cell.spice]
        if {![file isfile $path]} {
            fail "missing $path"
        }
        set channel [open $path r]
        append text [read $channel]
        close $channel
    }
    decks::write_file [file join $dir cells.spice] $text
}

# Choose the role and its settings
set role [lindex $argv 0]
switch -- $role {
    lane - model - scan {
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
        fail "usage: tclsh benches/lane.tcl lane|model|scan|bringup ?oma?"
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

    # Measure the kick offsets at the model's CTLE code and train with them
    set oma [dict get $settings oma]
    set kick {}
    if {$role eq "model" && ($::kick_omas eq "all" || [lsearch -exact -real $::kick_omas $oma] >= 0)} {
        set kick [measure_kick $settings [dict get $model ctle_code_model]]
    }
    write_slicer_offsets $settings $kick [dict get $model ctle_code_model]
    set nominal [train_logic $settings nominal {+seed=0}]
    set mismatched [train_logic $settings mismatch [list +seed=$::training_seed +scan +scan_window=$::scan_window]]
    set trained_model [run_trained_model $settings mismatch]
    set figures [concat [model_figures $model $trained_model $nominal $mismatched] $kick]
    if {$role eq "model" && [lsearch -exact -real $::yield_omas $oma] >= 0} {
        lappend figures {*}[training_yield $settings]
    }
    if {$role eq "model"} {
        lappend figures simulation_cpu_s $::cpu_seconds
        print_figures $figures
    } elseif {$role eq "scan"} {
        set placement [place_sampling $blocks $model $nominal]

        # Scan the nominal codes on the model too, which must train them alike
        set scanned [train_logic $settings nominal_scan [list +seed=0 +scan +scan_window=$::scan_window]]
        foreach name {ctle tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5} {
            if {[dict get $scanned $name] != [dict get $nominal $name]} {
                fail "the nominal training with the scan gave $name = [dict get $scanned $name],\
                    not [dict get $nominal $name]"
            }
        }
        set scanned_model [run_trained_model $settings nominal_scan]
        set walk [run_walk $settings $placement]
        scan_report $blocks $placement $walk [dict create nominal $scanned mismatch $mismatched] \
            [dict create nominal $scanned_model mismatch $trained_model]
    } else {
        set placement [place_sampling $blocks $model $nominal]
        set result [run_lane $settings $placement]
        report $blocks $placement $result $figures $model
    }
} message]} {
    fail $message
}
