# Front-end deck measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set model [file join $here cases frontend_model.spice]

# Run a bench deck on the test model with the given parameters, return exit code and figures
proc run_deck {deck parameters} {
    set defaults {oma 4e-4 vdd 1.2 mirror_low 0 mirror_high 0 slope_sign 1 offset06 0 offset10 0 offset14 0}
    set values [dict merge $defaults $parameters]
    set channel [open [file join $::root benches $deck] r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set params {}
    dict for {name value} $values {
        append params ".param $name = $value\n"
    }
    set include ".include spice/frontend.spice"
    if {[lsearch -exact $lines $include] < 0} {
        error "$deck does not include the front end"
    }
    set text [string map [list $include ".include $::model\n$params"] $text]
    set dir [file join [::tcltest::temporaryDirectory] deck_[pid]_[clock clicks]]
    file mkdir $dir
    set path [file join $dir run.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set code [catch {exec ngspice -b $path 2>@1} output]
    file delete -force $dir
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc figure {result name} {
    lassign $result code figures output
    if {$code} {
        error "deck failed: [string range $output end-400 end]"
    }
    return [dict get $figures $name]
}

# Photodiode bias: 0.7 V less 100 ohm times the mean against 0.55 V plus 50 ohm times the peak
test reverse-bias-400ua {90 mV at 400 uA, from 0.6667 V and 0.5767 V} -body {
    near [figure [run_deck frontend.sp {oma 4e-4}] pd_reverse_bias_mv] 90.0 0.5
} -result 1

test reverse-bias-100ua {135 mV at 100 uA, from 0.6917 V and 0.5567 V} -body {
    near [figure [run_deck frontend.sp {oma 1e-4}] pd_reverse_bias_mv] 135.0 0.5
} -result 1

# Mirror error: the worst end is taken whichever end it is at
test mirror-worst-low {+0.8 % at 83 uA and -0.3 % at 333 uA give 0.8} -body {
    near [figure [run_deck frontend.sp {mirror_low 0.8 mirror_high -0.3}] mirror_error_pct] 0.8 0.01
} -result 1

test mirror-worst-high {+0.3 % at 83 uA and -0.6 % at 333 uA give 0.6} -body {
    near [figure [run_deck frontend.sp {mirror_low 0.3 mirror_high -0.6}] mirror_error_pct] 0.6 0.01
} -result 1

test mirror-exact {an exact mirror gives no error} -body {
    near [figure [run_deck frontend.sp {}] mirror_error_pct] 0.0 0.005
} -result 1

test mirror-out-of-range {a dummy level beyond the reference sweep fails} -body {
    lassign [run_deck frontend.sp {mirror_low 0 mirror_high 10}] code figures output
    list $code [string match {*outside the main chain's range*} $output]
} -result {1 1}

# Chain offset: each level referred through its own transimpedance, the worst kept with its sign
test chain-worst-last {offsets of +1, +2 and -7 uA give -7 uA} -body {
    set result [run_deck chain.sp {offset06 1e-6 offset10 2e-6 offset14 -7e-6}]
    list [near [figure $result offset_ua] -7.0 0.01] [near [figure $result offset06_ua] 1.0 0.01] \
        [near [figure $result z14_ohm] [expr {900 / 1.4}] 1.0]
} -result {1 1 1}

test chain-worst-first {offsets of -7, +2 and +1 uA give -7 uA} -body {
    near [figure [run_deck chain.sp {offset06 -7e-6 offset10 2e-6 offset14 1e-6}] offset_ua] -7.0 0.01
} -result 1

test chain-positive {offsets of +3, -1 and +2 uA give +3 uA} -body {
    near [figure [run_deck chain.sp {offset06 3e-6 offset10 -1e-6 offset14 2e-6}] offset_ua] 3.0 0.01
} -result 1

test chain-rising-output {a chain whose output rises with photocurrent fails} -body {
    lassign [run_deck chain.sp {slope_sign -1}] code figures output
    list $code [string match {*does not fall with photocurrent*} $output]
} -result {1 1}

cleanupTests
