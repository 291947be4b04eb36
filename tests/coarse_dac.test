# Coarse trim measurement tests of the frontend bench

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
configure -tmpdir [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]

# Run the frontend bench on the ideal front end with the given gains (ohm) and steps (V)
proc run_bench {name gains steps {sign 1}} {
    set dir [makeDirectory coarse_[pid]_$name]
    set channel [open [file join $::root benches frontend.sp]]
    set text [read $channel]
    close $channel
    set include ".include spice/frontend.spice"
    if {[string first $include $text] < 0} {
        error "frontend.sp no longer includes spice/frontend.spice"
    }
    set model [file join $::here cases frontend_ideal.spice]
    lassign $gains gain06 gain10 gain14
    lassign $steps step06 step10 step14
    set params ".param vdd=1.2 oma=1e-4 sign=$sign gain06=$gain06 gain10=$gain10 gain14=$gain14"
    append params " step06=$step06 step10=$step10 step14=$step14\n.include $model"
    set text [string map [list $include $params] $text]
    set channel [open [file join $dir bench.sp] w]
    puts $channel $text
    close $channel
    set status [catch {exec ngspice -b [file join $dir bench.sp] 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(coarse_\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Steps of 1.5, 1 and 0.5 mV at gains of 2000, 1400 and 1000 ohm
test coarse-worst-bottom {worst step at the bottom level, smallest range at the top} -body {
    lassign [run_bench bottom {2000 1400 1000} {1.5e-3 1e-3 0.5e-3}] status figures
    list $status [near [dict get $figures coarse_lsb_mv] 1.5 0.015] \
        [near [dict get $figures coarse_lsb_ua] 0.75 0.01] \
        [near [dict get $figures coarse_range_mv] 31.5 0.3] \
        [near [dict get $figures coarse_range_ua] 31.5 0.3]
} -result {0 1 1 1 1}

# The same steps in the other order, which also takes the top threshold past the sweep
test coarse-worst-top {worst step at the top level, smallest range at the bottom} -body {
    lassign [run_bench top {2000 1400 1000} {0.5e-3 1e-3 1.5e-3}] status figures
    list $status [near [dict get $figures coarse_lsb_mv] 1.5 0.015] \
        [near [dict get $figures coarse_lsb_ua] 1.5 0.015] \
        [near [dict get $figures coarse_range_mv] 31.5 0.3] \
        [near [dict get $figures coarse_range_ua] 15.75 0.2]
} -result {0 1 1 1 1}

test coarse-sign {a positive code that lowers the threshold fails the bench} -body {
    lassign [run_bench sign {2000 1400 1000} {1.5e-3 1e-3 0.5e-3} -1] status figures output
    list $status [regexp {moves the threshold of out\d+ the wrong way} $output] [dict size $figures]
} -result {1 1 0}

test coarse-no-step {a DAC that does nothing fails the bench} -body {
    lassign [run_bench none {2000 1400 1000} {0 0 0}] status figures output
    list $status [dict size $figures]
} -result {1 0}

cleanupTests
