# Slicer figures: measurement procs and the deck writer

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root benches lib]
package require measure
package require decks

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Decisions at two offsets whose shares of ones are given
proc two_offsets {low high count low_ones high_ones} {
    set offsets {}
    set decisions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets $low $high
        lappend decisions [expr {$i < $low_ones}] [expr {$i < $high_ones}]
    }
    return [list $offsets $decisions]
}

# Resolve points of a slicer whose time is 400 ps less 20 ps an e-fold of input
proc regenerating {{constant 20e-12}} {
    set points {}
    foreach size {3.0 1.0 0.3 0.1} {
        set time [expr {400e-12 - $constant * log($size)}]
        lappend points [list $size set $time] [list -$size reset $time]
    }
    return $points
}

# Normal distribution

test normal-known {Phi(1), Phi(0) and Phi(-2) from the tables} -body {
    list [near [measure::normal_distribution 1.0] 0.8413447 1e-6] \
        [near [measure::normal_distribution 0.0] 0.5 1e-7] \
        [near [measure::normal_distribution -2.0] 0.0227501 1e-6]
} -result {1 1 1}

# Probit

test probit-known {84.13 and 15.87 per cent ones at +-0.5 mV give sigma 0.5 mV about 0} -body {
    lassign [two_offsets -0.5 0.5 10000 1587 8413] offsets decisions
    set fit [measure::probit $offsets $decisions]
    list [near [dict get $fit sigma] 0.5 0.002] [near [dict get $fit centre] 0.0 0.002] \
        [dict get $fit decisions]
} -result {1 1 20000}

test probit-shifted {the same shares at 0.5 and 1.5 mV give sigma 0.5 mV about 1 mV} -body {
    lassign [two_offsets 0.5 1.5 10000 1587 8413] offsets decisions
    set fit [measure::probit $offsets $decisions]
    list [near [dict get $fit sigma] 0.5 0.002] [near [dict get $fit centre] 1.0 0.002]
} -result {1 1}

test probit-error {sigma's standard error falls as the root of the count} -body {
    lassign [two_offsets -0.5 0.5 100 16 84] offsets decisions
    set small [dict get [measure::probit $offsets $decisions] sigma_error]
    lassign [two_offsets -0.5 0.5 400 64 336] offsets decisions
    set large [dict get [measure::probit $offsets $decisions] sigma_error]
    near [expr {$small / $large}] 2.0 0.05
} -result 1

test probit-swapped {decisions that fall as the input rises fail} -body {
    lassign [two_offsets -0.5 0.5 100 84 16] offsets decisions
    measure::probit $offsets $decisions
} -returnCodes error -match glob -result {*fall as the input rises*}

test probit-all-ones {decisions that are all ones fail} -body {
    lassign [two_offsets -0.5 0.5 20 20 20] offsets decisions
    measure::probit $offsets $decisions
} -returnCodes error -match glob -result {*do not reach the noise*}

test probit-separated {decisions that split cleanly at a threshold fail} -body {
    lassign [two_offsets -0.5 0.5 20 0 20] offsets decisions
    measure::probit $offsets $decisions
} -returnCodes error -match glob -result {*separate at a threshold*}

test probit-one-mixed-offset {decisions that mix at one offset alone fail} -body {
    lassign [two_offsets -0.4 0.4 12 1 12] offsets decisions
    lappend offsets {*}[lrepeat 12 -0.65] {*}[lrepeat 12 0.65]
    lappend decisions {*}[lrepeat 12 0] {*}[lrepeat 12 1]
    measure::probit $offsets $decisions
} -returnCodes error -match glob -result {*mix only at one offset*}

test probit-few {fewer than ten decisions fail} -body {
    measure::probit {-1 1 -1 1} {0 1 1 0}
} -returnCodes error -match glob -result {*at least 10*}

test probit-garbled {a decision that is not 0 or 1 fails} -body {
    lassign [two_offsets -0.5 0.5 20 5 15] offsets decisions
    lset decisions 3 x
    measure::probit $offsets $decisions
} -returnCodes error -match glob -result {*not 0 or 1*}

test probit-unpaired {offsets and decisions of different counts fail} -body {
    measure::probit {1 2 3} {0 1}
} -returnCodes error -match glob -result {*3 offsets for 2 decisions*}

# Dead zone

test dead-zone-known {400 ps less 20 ps an e-fold reaches a 500 ps close at exp(-5) mV} -body {
    set zone [measure::dead_zone [regenerating] 500e-12]
    list [near [dict get $zone dead_zone] [expr {exp(-5.0)}] 1e-6] \
        [near [dict get $zone time_constant] 20e-12 1e-15] [near [dict get $zone one_mv] 400e-12 1e-15] \
        [dict get $zone points]
} -result {1 1 1 8}

test dead-zone-slower {40 ps an e-fold reaches the close at exp(-2.5) mV} -body {
    near [dict get [measure::dead_zone [regenerating 40e-12] 500e-12] dead_zone] [expr {exp(-2.5)}] 1e-6
} -result 1

test dead-zone-unresolved {an input of 0.3 mV decided the wrong way sets the dead zone} -body {
    set points [regenerating]
    lset points 5 1 set
    set zone [measure::dead_zone $points 500e-12]
    list [near [dict get $zone dead_zone] 0.3 1e-9] [dict get $zone points]
} -result {1 7}

test dead-zone-late {a decision after the window closes does not resolve} -body {
    set points [regenerating]
    lset points 6 2 520e-12
    dict get [measure::dead_zone $points 500e-12] unresolved
} -result 0.1

test dead-zone-range {inputs below 0.1 mV and above 5 mV stay out of the fit} -body {
    set points [concat [regenerating] {{0.05 reset 500e-12} {8.0 reset 300e-12}}]
    dict get [measure::dead_zone $points 500e-12] points
} -result 8

test dead-zone-swapped {sides swapped against the inputs' signs fail} -body {
    set points [lmap point [regenerating] {
        lreplace $point 1 1 [expr {[lindex $point 1] eq "set" ? "reset" : "set"}]
    }]
    measure::dead_zone $points 500e-12
} -returnCodes error -match glob -result {*only 0 inputs*}

test dead-zone-faster-when-smaller {a time that falls with the input fails} -body {
    measure::dead_zone [regenerating -20e-12] 500e-12
} -returnCodes error -match glob -result {*does not grow*}

test dead-zone-narrow {inputs within a factor of 3 fail} -body {
    measure::dead_zone {{1.0 set 300e-12} {-1.0 reset 300e-12} {1.5 set 290e-12}} 500e-12
} -returnCodes error -match glob -result {*factor of 3*}

test dead-zone-garbled {a side that is neither set, reset nor none fails} -body {
    set points [regenerating]
    lset points 0 1 up
    measure::dead_zone $points 500e-12
} -returnCodes error -match glob -result {*not set, reset or none*}

test dead-zone-missing-time {a resolved side without a time fails} -body {
    set points [regenerating]
    lset points 0 2 x
    measure::dead_zone $points 500e-12
} -returnCodes error -match glob -result {*not a number*}

# Sampling window

test window-known {a step counts 0.9 at 96.5 ps and 0.1 at 194.9 ps, 98.4 ps apart} -body {
    near [measure::window_width {95e-12 98e-12} {193.3e-12 196.5e-12} {-20e-12 400e-12}] 98.4e-12 1e-15
} -result 1

test window-reversed {0.1 counted before 0.9 fails} -body {
    measure::window_width {193e-12 196e-12} {95e-12 98e-12} {-20e-12 400e-12}
} -returnCodes error -match glob -result {*not after*}

test window-edge {a delay at the edge of the search fails} -body {
    measure::window_width {95e-12 98e-12} {396e-12 400e-12} {-20e-12 400e-12}
} -returnCodes error -match glob -result {*edge of the search*}

test window-garbled {an interval that is not two delays fails} -body {
    measure::window_width {95e-12} {193e-12 196e-12} {-20e-12 400e-12}
} -returnCodes error -match glob -result {*not a low and a high*}

# Waveforms

test latch-input-known {set_n falls 300 ps after the rise and reset_n 350 ps after it} -body {
    set times {0 100e-12 400e-12 450e-12 500e-12 1e-9}
    set set_n {1.2 1.2 1.2 0.0 0.0 1.2}
    set reset_n {1.2 1.2 1.2 1.2 0.0 1.2}
    lassign [measure::latch_input $times $set_n $reset_n 1.2 100e-12 1e-9] side time
    list $side [near $time 325e-12 1e-15]
} -result {set 1}

test latch-input-none {neither input falling gives none} -body {
    measure::latch_input {0 1e-9} {1.2 1.2} {1.2 1.2} 1.2 0.0 1e-9
} -result {none {}}

test clock-phases-known {a clock high from 100 to 600 ps of each ns gives its rises and falls} -body {
    set phases [measure::clock_phases {0 90e-12 110e-12 590e-12 610e-12 1.09e-9 1.11e-9 1.59e-9 1.61e-9} \
        {0 0 1.2 1.2 0 0 1.2 1.2 0} 1.2]
    lmap phase $phases {lmap t $phase {expr {round($t * 1e12)}}}
} -result {{100 600} {1100 1600}}

test decision-known {high, low and in between} -body {
    list [measure::decision 1.1 1.2] [measure::decision 0.1 1.2] [catch {measure::decision 0.6 1.2}]
} -result {1 0 1}

# Deck writer

proc figures_deck {} {
    set settings [dict create root $::root header /dev/null netlist /dev/null vdd 1.2 ui 5e-10]
    proc decks::includes {settings} {return ""}
    return [decks::slicer_figures_deck $settings 0.49]
}

test deck-noise-decisions {the noise cycles give at least the decisions asked for} -body {
    lassign [figures_deck] text schedule
    set count 0
    dict for {slicer cycles} [dict get $schedule roles] {
        dict for {cycle role} $cycles {
            if {$role eq "noise"} {
                incr count
            }
        }
    }
    expr {$count >= $::decks::noise_decisions}
} -result 1

test deck-echoes-every-input {every slicer's input is echoed in every cycle after the first} -body {
    lassign [figures_deck] text schedule
    set missing {}
    for {set cycle 1} {$cycle <= [dict get $schedule last]} {incr cycle} {
        foreach slicer {0 1 2} {
            if {[string first "figure level${slicer}_$cycle = " $text] < 0} {
                lappend missing ${slicer}_$cycle
            }
        }
    }
    set missing
} -result {}

test deck-seeded {the deck, its noise included, is the same on every call} -body {
    expr {[lindex [figures_deck] 0] eq [lindex [figures_deck] 0]}
} -result 1

test deck-noise-before-klu {the .noise runs come before the transient solver is set} -body {
    lassign [figures_deck] text schedule
    expr {[string last "noise v(" $text] < [string first "option klu" $text]}
} -result 1

test deck-reads-before-edges {each read falls between a cycle's edge and the next} -body {
    lassign [figures_deck] text schedule
    set bad 0
    foreach edge [dict get $schedule edges] read [dict get $schedule reads] {
        if {$read <= $edge || $read >= $edge + [dict get $schedule period]} {
            incr bad
        }
    }
    set bad
} -result 0

cleanupTests
