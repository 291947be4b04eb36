# Kick deck tests on bench models

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set slicer_model [file join $here cases offset_slicer.spice]

# Run the kick deck of the lane bench in a child process on the bench models
# with the test slicer, which flips at a known offset, and return its figures
proc kick_figures {offset} {
    set dir [file join [::tcltest::temporaryDirectory] kick_[pid]_[clock clicks]]
    file mkdir $dir
    set script [file join $dir run.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT $::root @DIR $dir @MODEL $::slicer_model @OFFSET $offset] {
        set channel [open [file join @ROOT benches lane.tcl] r]
        set text [read $channel]
        close $channel
        set text [string range $text 0 [string first "# Choose the role" $text]-1]
        set text [string map [list {[info script]} [file join @ROOT benches lane.tcl]] $text]
        eval $text
        set dir @DIR
        bringup_header $dir 4.0e-4
        set channel [open [file join $dir header.spice] a]
        puts $channel ".param slicer_offset = @OFFSET"
        close $channel
        set cells ""
        foreach cell {tia ctle taps bias well_bias gray_decoder demux clock_buffer} {
            set channel [open [file join @ROOT benches bringup $cell.spice] r]
            append cells [read $channel]
            close $channel
        }
        set channel [open @MODEL r]
        append cells [read $channel]
        close $channel
        decks::write_file [file join $dir cells.spice] $cells
        set settings [dict create root @ROOT dir $dir header [file join $dir header.spice] \
            netlist [file join $dir cells.spice] vdd 1.2 oma 4.0e-4 baud 2e9 ui 5e-10 \
            wiring [slicer_wiring @ROOT]]
        prepare_folder $dir
        foreach {name value} [measure_kick $settings 0] {
            puts "$name = $value"
        }
    }]
    close $channel
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    file delete -force $dir
    if {$code} {
        error "kick deck failed: [string range $output end-300 end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Search resolution is 32 mV in 128 steps, so a flip lies within 0.125 mV
test kick-positive {a slicer that flips 3.1 mV above zero gives +3.1 mV on all six} -body {
    set figures [kick_figures 3.1m]
    set good 0
    for {set slicer 0} {$slicer < 6} {incr slicer} {
        incr good [near [dict get $figures systematic_offset_mv_slicer$slicer] 3.1 0.13]
    }
    list $good [near [dict get $figures systematic_offset_mv] 3.1 0.13]
} -result {6 1}

test kick-negative {a slicer that flips 4.4 mV below zero gives -4.4 mV and a worst of 4.4 mV} -body {
    set figures [kick_figures -4.4m]
    list [near [dict get $figures systematic_offset_mv_slicer0] -4.4 0.13] \
        [near [dict get $figures systematic_offset_mv_slicer5] -4.4 0.13] \
        [near [dict get $figures systematic_offset_mv] 4.4 0.13] \
        [near [dict get $figures kick_swing_mv] 0 0.13]
} -result {1 1 1 1}

test kick-outside {an offset past the search window fails the bench} -body {
    kick_figures 20m
} -returnCodes error -match glob -result {*edge of the search*}

test kick-not-held {an offset past the held input leaves the other slicer undecided as held, which fails} -body {
    kick_figures 45m
} -returnCodes error -match glob -result {*held high, ended at*}

cleanupTests
