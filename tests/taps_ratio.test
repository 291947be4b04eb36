# Stage 4 ratio deck tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set model [file join $here cases taps_ideal.spice]

# Run the ratio deck on the ideal taps with the given errors, return exit code, figures and output
proc run_ratio {parameters} {
    set defaults {vdd 1.2 pivot 0.55 error06 0 error10 0 error14 0 level14 1.4}
    set values [dict merge $defaults $parameters]
    set channel [open [file join $::root benches taps_ratio.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set header [list [lindex $lines 0] ".include $::model"]
    dict for {name value} $values {
        lappend header ".param $name = $value"
    }
    set text [join [concat $header [lrange $lines 1 end]] \n]
    set dir [file join [::tcltest::temporaryDirectory] ratio_[pid]_[clock clicks]]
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
        if {[regexp {^ratio error at (out\d+), mean 83.333e-6 A: (\S+) %$} $line -> tag value]} {
            dict set figures $tag $value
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

# A level gain high by e% gives an error of 100 (1 / (1 + e / 100) - 1)
test exact-ratios {exact ratios give no error and find the pivot} -body {
    set result [run_ratio {}]
    list [near [figure $result ratio_error_pct] 0.0 0.01] [near [figure $result pivot_v] 0.55 0.001]
} -result {1 1}

test high-gain-sign {a 06 gain 2 % high reads -1.961 % at out06 and 1.961 % worst} -body {
    set result [run_ratio {error06 2}]
    list [near [figure $result out06] -1.961 0.01] [near [figure $result ratio_error_pct] 1.961 0.01] \
        [near [figure $result out14] 0.0 0.01]
} -result {1 1 1}

test worst-last {errors of +1 % at 06 and -3 % at 14 give 3.093 %} -body {
    near [figure [run_ratio {error06 1 error14 -3}] ratio_error_pct] 3.093 0.01
} -result 1

test worst-first {errors of -3 % at 06 and +1 % at 14 give 3.093 %} -body {
    near [figure [run_ratio {error06 -3 error14 1}] ratio_error_pct] 3.093 0.01
} -result 1

test large-error {a 14 gain 20 % high reads 16.667 %} -body {
    near [figure [run_ratio {error14 20}] ratio_error_pct] 16.667 0.02
} -result 1

test factor-two {a 14 level at twice its gain fails, its decision beyond the sweep} -body {
    lassign [run_ratio {level14 0.7}] code figures output
    list $code [string match {*out14 and ref do not cross once*} $output]
} -result {1 1}

test no-pivot {loads that never cross fail} -body {
    lassign [run_ratio {pivot 1.5}] code figures output
    list $code [string match {*do not cross once*} $output]
} -result {1 1}

test no-decision {a level whose decision lies beyond the sweep fails} -body {
    lassign [run_ratio {error10 -60}] code figures output
    list $code [string match {*do not cross once within 30 %*} $output]
} -result {1 1}

cleanupTests
