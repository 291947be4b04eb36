# Slicer offsets written into the sampled front end's parameters

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Write a parameter file, run the lane bench's writer on it in a child
# process and return its exit code, the file and the bench's messages
proc write_offsets {params wiring kick} {
    set dir [file join [::tcltest::temporaryDirectory] offsets_[pid]_[clock clicks]]
    file mkdir $dir
    set channel [open [file join $dir frontend.params] w]
    puts -nonewline $channel $params
    close $channel
    set script [file join $dir run.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT $::root @DIR $dir @WIRING [list $wiring] @KICK [list $kick]] {
        set channel [open [file join @ROOT benches lane.tcl] r]
        set text [read $channel]
        close $channel
        set text [string range $text 0 [string first "# Choose the role" $text]-1]
        set text [string map [list {[info script]} [file join @ROOT benches lane.tcl]] $text]
        eval $text
        set kick_omas {1.0e-4 4.0e-4}
        write_slicer_offsets [dict create dir @DIR wiring @WIRING] @KICK 1
    }]
    close $channel
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    set channel [open [file join $dir frontend.params] r]
    set text [read $channel]
    close $channel
    file delete -force $dir
    return [list $code $text $output]
}

set lane_wiring {0 {ref out06} 1 {ref out10} 2 {ref out14} 3 {ref out06} 4 {ref out10} 5 {ref out14}}
set params "gain_ref 1.4\nslicer_offset_mv 0 0 0 0 0 0\nslicer_lsb_mv 1.2\n"

proc kick {values} {
    set figures {}
    foreach value $values slicer {0 1 2 3 4 5} {
        lappend figures systematic_offset_mv_slicer$slicer $value
    }
    return $figures
}

proc offsets {text} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "slicer_offset_mv"} {
            return [lrange $line 1 end]
        }
    }
    return {}
}

test offsets-lane-wiring {ref on the positive input keeps each flip point's sign} -body {
    lassign [write_offsets $::params $::lane_wiring [kick {0.75 -0.5 1.25 0.75 -0.5 1.25}]] code text
    list $code [offsets $text] [string match "# slicer_offset_mv from the kick deck at CTLE code 1*" $text]
} -result {0 {0.75 -0.5 1.25 0.75 -0.5 1.25} 1}

test offsets-reversed-slicer {a slicer with its tap on the positive input turns the sign} -body {
    set wiring [dict replace $::lane_wiring 4 {out10 ref}]
    lassign [write_offsets $::params $wiring [kick {0.75 -0.5 1.25 0.75 -0.5 1.25}]] code text
    list $code [offsets $text]
} -result {0 {0.75 -0.5 1.25 0.75 0.5 1.25}}

test offsets-no-kick {a point without the kick deck writes zeros and says so} -body {
    lassign [write_offsets $::params $::lane_wiring {}] code text output
    list $code [offsets $text] [string match "*has no kick offset*" $output] \
        [string match "# slicer_offset_mv is zero*" $text]
} -result {0 {0 0 0 0 0 0} 1 1}

test offsets-missing-line {a parameter file without the line fails the bench} -body {
    lassign [write_offsets "gain_ref 1.4\n" $::lane_wiring [kick {1 1 1 1 1 1}]] code text output
    list $code [string match "*0 lines of slicer_offset_mv*" $output]
} -result {1 1}

cleanupTests
