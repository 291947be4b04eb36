# TIA mirror error deck tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set model [file join $here cases tia_mirror_model.spice]

# Run the deck on the test model with the given parameters, return exit code and figures
proc run_deck {parameters {model {}}} {
    if {$model eq {}} {
        set model $::model
    }
    set values [dict merge {vdd 1.2 mirror_low 0 mirror_high 0} $parameters]
    set channel [open [file join $::root benches tia_mirror.sp] r]
    set text [read $channel]
    close $channel
    set params {}
    dict for {name value} $values {
        append params ".param $name = $value\n"
    }
    if {![string match "*\nxtia pd_in pd_bias main dummy vdda vdda 0 tia\n*" $text]} {
        error "tia_mirror.sp does not instantiate the TIA pair"
    }
    set text [string map [list "\n.control\n" "\n.include $model\n$params.control\n"] $text]
    set dir [file join [::tcltest::temporaryDirectory] tia_mirror_[pid]_[clock clicks]]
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

# Take the worst level whichever end and sign it has
test worst-low-end {+0.4 % at 83 uA and -0.1 % at 333 uA give 0.4} -body {
    near [figure [run_deck {mirror_low 0.4 mirror_high -0.1}] mirror_error_pct] 0.4 0.01
} -result 1

test worst-high-end {+0.1 % at 83 uA and -0.45 % at 333 uA give 0.45} -body {
    near [figure [run_deck {mirror_low 0.1 mirror_high -0.45}] mirror_error_pct] 0.45 0.01
} -result 1

test exact {an exact mirror gives no error} -body {
    near [figure [run_deck {}] mirror_error_pct] 0.0 0.005
} -result 1

# Fail with no figure on a missing crossing or a missing cell
test out-of-range {a 5 % error lies outside the sweep and fails} -body {
    lassign [run_deck {mirror_low 5 mirror_high 5}] code figures output
    list [expr {$code != 0}] [dict exists $figures mirror_error_pct]
} -result {1 0}

test one-level-out {a 5 % error at the top level alone fails} -body {
    lassign [run_deck {mirror_low 0.4 mirror_high 5}] code figures output
    list [expr {$code != 0}] [dict exists $figures mirror_error_pct]
} -result {1 0}

test missing-cell {a deck with no TIA pair fails} -body {
    set empty [file join [::tcltest::temporaryDirectory] empty_[pid].spice]
    set channel [open $empty w]
    puts $channel "* no cell"
    close $channel
    lassign [run_deck {} $empty] code figures output
    file delete $empty
    list [expr {$code != 0}] [dict exists $figures mirror_error_pct]
} -result {1 0}

cleanupTests
