# Lane measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] benches lib]
package require measure
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc near_list {a b tolerance} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {![near $x $y $tolerance]} {
            return 0
        }
    }
    return 1
}

# PRBS7 and Gray mapping

test prbs7-ones {all-ones seed, bits worked from a(n) = a(n-7) xor a(n-6)} -body {
    measure::prbs7 0x7f 14
} -result {0 0 0 0 0 0 1 0 0 0 0 0 1 1}

test prbs7-one {seed 0000001, bits worked from the recurrence} -body {
    measure::prbs7 1 14
} -result {0 0 0 0 0 1 1 0 0 0 0 1 0 1}

test prbs7-recurrence {every bit obeys x^7 + x^6 + 1 and the period is 127} -body {
    set bits [measure::prbs7 0x55 400]
    set bad 0
    for {set n 7} {$n < 400} {incr n} {
        if {[lindex $bits $n] != ([lindex $bits $n-7] ^ [lindex $bits $n-6])} {
            incr bad
        }
    }
    set ones [tcl::mathop::+ {*}[lrange $bits 0 126]]
    list $bad $ones [expr {[lrange $bits 0 126] eq [lrange $bits 127 253]}] \
        [expr {[lrange $bits 0 62] eq [lrange $bits 63 125]}]
} -result {0 64 1 0}

test prbs7-seed-zero {a zero seed locks the register} -body {
    measure::prbs7 0 10
} -returnCodes error -match glob -result {*seed*}

test prbs7-seed-wide {a seed wider than 7 bits is refused} -body {
    measure::prbs7 128 10
} -returnCodes error -match glob -result {*seed*}

test gray-levels {00, 01, 11, 10 are levels 0 to 3} -body {
    list [measure::gray_level 0 0] [measure::gray_level 0 1] \
        [measure::gray_level 1 1] [measure::gray_level 1 0]
} -result {0 1 2 3}

test gray-bits {levels map back to their bit pairs} -body {
    lmap level {0 1 2 3} {measure::level_bits $level}
} -result {{0 0} {0 1} {1 1} {1 0}}

test gray-prbs {first symbols of the all-ones PRBS7, msb first} -body {
    measure::pam4_levels [measure::prbs7 0x7f 14]
} -result {0 0 0 3 0 0 2}

test gray-odd {an odd number of bits makes no symbols} -body {
    measure::pam4_levels {0 1 1}
} -returnCodes error -match glob -result {*odd*}

test gray-garbled {a bit that is not 0 or 1 is refused} -body {
    measure::gray_level 0 x
} -returnCodes error -match glob -result {*Gray*}

# Tables

test table-good {columns come back by name} -body {
    set table [measure::read_table [case table_good.txt]]
    list [dict keys $table] [measure::column $table v(b)]
} -result {{time v(a) v(b)} {-2.0 -2.5 -3.0 -3.5}}

test table-missing {a missing file fails} -body {
    measure::read_table [case no_such_table.txt]
} -returnCodes error -match glob -result {missing table*}

test table-empty {an empty file fails} -body {
    measure::read_table [case empty.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test table-header-only {a header without rows fails} -body {
    measure::read_table [case header_only.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test table-non-numeric {a non-numeric field fails} -body {
    measure::read_table [case non_numeric.txt]
} -returnCodes error -match glob -result {*line 3: not a number: 'oops'}

test table-short-row {a short row fails} -body {
    measure::read_table [case short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test table-nan {a NaN fails} -body {
    measure::read_table [case nan_value.txt]
} -returnCodes error -match glob -result {*not a number: 'nan'}

test table-backwards {a scale that runs backwards fails} -body {
    measure::read_table [case backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

test table-repeats {a repeated time keeps the later row and every other row} -body {
    set table [measure::drop_repeats [measure::read_table [case repeated_time.txt]]]
    list [measure::column $table time] [measure::column $table v(a)] [measure::column $table v(b)]
} -result {{0.0e+00 1.0e-09 2.0e-09 3.0e-09} {1.0 1.5 2.0 2.75} {-2.0 -2.5 -3.0 -3.75}}

test table-no-repeats {a strictly rising table comes back unchanged} -body {
    set table [measure::read_table [case table_good.txt]]
    expr {[measure::drop_repeats $table] eq $table}
} -result 1

test table-write {a written table reads back the same} -setup {
    set path [file join [::tcltest::temporaryDirectory] written_[pid].txt]
} -body {
    set table [measure::read_table [case table_good.txt]]
    measure::write_table $table $path
    set back [measure::read_table $path]
    list [dict keys $back] [lmap v [measure::column $back v(b)] {expr {$v + 0.0}}] \
        [lmap t [measure::column $back time] {expr {$t * 1e9}}]
} -cleanup {
    file delete -force $path
} -result {{time v(a) v(b)} {-2.0 -2.5 -3.0 -3.5} {0.0 1.0 2.0 3.0}}

test table-column {an absent column fails} -body {
    measure::column [measure::read_table [case table_good.txt]] v(c)
} -returnCodes error -match glob -result {no column 'v(c)'*}

# Waveforms

test value-inside {linear interpolation between samples} -body {
    set table [measure::read_table [case table_good.txt]]
    measure::value_at [measure::column $table time] [measure::column $table v(a)] 2.5e-9
} -result 2.25

test value-outside {a time past the waveform fails} -body {
    set table [measure::read_table [case table_good.txt]]
    measure::value_at [measure::column $table time] [measure::column $table v(a)] 3.5e-9
} -returnCodes error -match glob -result {*outside*}

test crossings-rise {rising edges of a clock with 100 ps rise and 200 ps fall} -body {
    set table [measure::read_table [case clock.txt]]
    near_list [measure::crossings [measure::column $table time] \
        [measure::column $table v(clk)] 0.6 rise] {1.05e-9 3.05e-9} 1e-15
} -result 1

test crossings-fall {falling edges are found apart from rising ones} -body {
    set table [measure::read_table [case clock.txt]]
    near_list [measure::crossings [measure::column $table time] \
        [measure::column $table v(clk)] 0.6 fall] {2.1e-9} 1e-15
} -result 1

test number-nan {a NaN figure fails} -body {
    measure::number inner_eye_mv NaN
} -returnCodes error -match glob -result {*inner_eye_mv*}

test number-text {a text figure fails} -body {
    measure::number bit_errors {}
} -returnCodes error -match glob -result {*not a number*}

test number-infinite {an infinite figure fails} -body {
    measure::number energy_pj_per_bit Inf
} -returnCodes error -match glob -result {*energy_pj_per_bit*}

# Words and bits

test words-read {words at the rising edges of clk250, a mid-level bit unknown} -body {
    set table [measure::read_table [case words.txt]]
    set data {}
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend data [measure::column $table v(d$bit)]
    }
    set words [measure::read_words [measure::column $table time] \
        [measure::column $table v(clk250)] $data 1.2]
    list [lmap word $words {format %.2f [expr {1e9 * [lindex $word 0]}]}] \
        [lmap word $words {join [lindex $word 1] ""}]
} -result {{1.50 5.50 9.50} {1011001001111000 0100110110000111 10110010x1111000}}

test words-short {a word needs 16 data columns} -body {
    measure::read_words {0 1} {0 1} {{0 0}} 1.2
} -returnCodes error -match glob -result {*16 data bits*}

# Build words that carry the sent symbols at a given latency, one UI = 1 ns
proc make_words {sent latency count start {flips {}}} {
    set words {}
    for {set w 0} {$w < $count} {incr w} {
        set place [expr {$start + 8 * $w}]
        set bits {}
        for {set j 0} {$j < 8} {incr j} {
            set n [expr {$place - 7 + $j - $latency}]
            if {[dict exists $sent $n]} {
                set pair [dict get $sent $n]
            } else {
                set pair {0 0}
            }
            if {[dict exists $flips $n]} {
                set flip [dict get $flips $n]
                lset pair $flip [expr {1 - [lindex $pair $flip]}]
            }
            lappend bits {*}$pair
        }
        lappend words [list [expr {($place + 0.3) * 1e-9}] $bits]
    }
    return $words
}

proc sent_symbols {} {
    set sent [dict create]
    set n 10
    foreach level [measure::pam4_levels [measure::prbs7 0x7f 340]] {
        dict set sent $n [measure::level_bits $level]
        incr n
    }
    return $sent
}

test bits-latency {known latency and three planted errors} -body {
    set sent [sent_symbols]
    set words [make_words $sent 9 22 20 {15 0 60 1 136 0}]
    set received [measure::received_symbols $words 1e-9]
    measure::compare_bits $received $sent 10 127 0 30
} -result {latency 9 bit_errors 3 bits_compared 254}

test bits-best-first {the best latency at the start of the range} -body {
    set sent [sent_symbols]
    set received [measure::received_symbols [make_words $sent 9 22 20 {40 1}] 1e-9]
    measure::compare_bits $received $sent 10 127 9 25
} -result {latency 9 bit_errors 1 bits_compared 254}

test bits-best-last {the best latency at the end of the range} -body {
    set sent [sent_symbols]
    set received [measure::received_symbols [make_words $sent 9 22 20 {40 1}] 1e-9]
    measure::compare_bits $received $sent 10 127 0 9
} -result {latency 9 bit_errors 1 bits_compared 254}

test bits-unknown {an unknown bit counts as an error} -body {
    set sent [sent_symbols]
    set words [make_words $sent 5 22 20]
    lset words 3 1 4 x
    set received [measure::received_symbols $words 1e-9]
    measure::compare_bits $received $sent 10 127 0 30
} -result {latency 5 bit_errors 1 bits_compared 254}

test bits-start-up {words before a regular word clock are set aside} -body {
    set sent [sent_symbols]
    set words [make_words $sent 5 22 20]
    set early [list [list 6.3e-9 [lrepeat 16 1]]]
    set received [measure::received_symbols [concat $early $words] 1e-9]
    measure::compare_bits $received $sent 10 127 0 30
} -result {latency 5 bit_errors 0 bits_compared 254}

test bits-uncovered {a run too short for the window fails} -body {
    set sent [sent_symbols]
    set received [measure::received_symbols [make_words $sent 9 12 20] 1e-9]
    measure::compare_bits $received $sent 10 127 0 30
} -returnCodes error -match glob -result {no latency*}

test bits-clock-gap {a missing word mid-run leaves the window uncovered} -body {
    set sent [sent_symbols]
    set words [make_words $sent 9 22 20]
    set words [lreplace $words 10 10]
    set received [measure::received_symbols $words 1e-9]
    measure::compare_bits $received $sent 10 127 0 30
} -returnCodes error -match glob -result {no latency*}

# Eyes

test eye-height-orders {worst of unequal values, in both orders} -body {
    list [measure::eye_height {3 2 3 2} {0.05 -0.01 0.04 -0.02} 3] \
        [measure::eye_height {2 3 2 3} {-0.02 0.04 -0.01 0.05} 3]
} -result {0.05 0.05}

test eye-height-closed {an overlap gives a negative height} -body {
    measure::eye_height {0 1 1 0} {-0.02 0.01 -0.03 0.02} 1
} -result -0.05

test eye-height-one-sided {symbols on one side only fail} -body {
    measure::eye_height {2 3} {0.01 0.02} 1
} -returnCodes error -match glob -result {*both sides*}

# The case holds every ordered pair of levels at -30, -10, 10 and 30 mV, linear
# between symbol centres, so each eye is 20 - 80 |x| mV at x UI from the centre.
# Sampling 0.1 UI late gives 12 mV and an opening from -0.35 to +0.15 UI.
proc eye_case {boundary {sign 1} {shift 0}} {
    set table [measure::read_table [case eye.txt]]
    set times [measure::column $table time]
    set values [lmap v [measure::column $table v(diff)] {expr {$sign * $v}}]
    set levels {}
    foreach v [measure::column $table v(diff)] {
        lappend levels [expr {round(($v + 0.03) / 0.02)}]
    }
    set instants {}
    set sampled {}
    for {set i 1} {$i <= 17} {incr i} {
        lappend instants [expr {($i + 0.6) * 1e-9}]
        lappend sampled [lindex $levels [expr {$i + $shift}]]
    }
    return [measure::inner_eye $times $values $instants $sampled $boundary 1e-9 50]
}

test eye-scan {height and width of every level} -body {
    set result {}
    foreach boundary {1 2 3} {
        set eye [eye_case $boundary]
        lappend result [format %.3f [expr {1e3 * [dict get $eye height]}]] \
            [format %.3f [dict get $eye width]]
    }
    set result
} -result {12.000 0.500 12.000 0.500 12.000 0.500}

test eye-inverted {an inverted signal gives a closed eye and no width} -body {
    set eye [eye_case 2 -1]
    list [expr {[dict get $eye height] < 0}] [dict get $eye width]
} -result {1 0.0}

test eye-misplaced {symbols classified one UI off close the eye} -body {
    set eye [eye_case 2 1 1]
    expr {[dict get $eye height] < 0}
} -result 1

test eye-centre-orders {midpoint of the lowest upper and highest lower value, in both orders} -body {
    set levels {2 0 1 3 2 1 0 3 2 1}
    set values {0.031 -0.042 -0.004 0.050 0.026 -0.011 -0.035 0.044 0.029 -0.008}
    set centres [list [measure::eye_centre $levels $values 2] \
        [measure::eye_centre [lreverse $levels] [lreverse $values] 2]]
    near_list $centres {0.011 0.011} 1e-12
} -result 1

test eye-centre-shift {a level's centre moves with the lower side's worst symbol} -body {
    set centres {}
    foreach high {-0.004 -0.012} {
        lappend centres [measure::eye_centre {2 2 2 2 1 1 1 0} [list 0.03 0.04 0.05 0.06 $high -0.02 -0.03 -0.05] 2]
    }
    near_list $centres {0.013 0.009} 1e-12
} -result 1

test eye-centre-sign {an inverted signal moves the centre to the other side} -body {
    set centres [list [measure::eye_centre {0 0 0 0 1 1 1 1} {-0.01 -0.02 -0.03 -0.04 0.03 0.04 0.05 0.06} 1] \
        [measure::eye_centre {0 0 0 0 1 1 1 1} {0.01 0.02 0.03 0.04 -0.03 -0.04 -0.05 -0.06} 1]]
    near_list $centres {0.01 -0.01} 1e-12
} -result 1

test eye-centre-few {three symbols on one side are too few} -body {
    measure::eye_centre {0 0 0 0 1 1 1} {-0.01 -0.02 -0.03 -0.04 0.03 0.04 0.05} 1
} -returnCodes error -match glob -result {*needs 4 symbols on each side*}

test eye-centre-garbled {a value that is not a number fails} -body {
    measure::eye_centre {0 0 0 0 1 1 1 1} {-0.01 -0.02 -0.03 x 0.03 0.04 0.05 0.06} 1
} -returnCodes error -match glob -result {*not a number*}

test eye-centre-pairs {levels and values must pair up} -body {
    measure::eye_centre {0 0 0 0 1 1 1 1} {-0.01 -0.02 -0.03 0.03 0.04 0.05 0.06} 1
} -returnCodes error -match glob -result {*8 symbols for 7 values*}

# Sampling 0.1 UI late lowers the worst upper symbol by 2 mV and raises the
# worst lower one by 6 mV, so the outer centres move 2 mV towards the middle.
test eye-scan-centre {the scan gives each level's centre at the sampling instants} -body {
    set centres [lmap boundary {1 2 3} {expr {1e3 * [dict get [eye_case $boundary] centre]}}]
    near_list $centres {-18 0 18} 1e-9
} -result 1

test eye-mismatch {instants and symbols must pair up} -body {
    measure::inner_eye {0 1} {0 1} {0.5} {1 2} 2 1 50
} -returnCodes error -match glob -result {*sampling instants*}

# Parameter file lines

test replace-parameter {one line takes the new values, every other line stays} -body {
    set text "# comment\ngain_ref 1.4\nslicer_offset_mv 0 0 0 0 0 0\nslicer_lsb_mv 1.2\n"
    measure::replace_parameter $text slicer_offset_mv {0.75 -0.5 1.25 0.75 -0.5 1.25}
} -result "# comment\ngain_ref 1.4\nslicer_offset_mv 0.75 -0.5 1.25 0.75 -0.5 1.25\nslicer_lsb_mv 1.2\n"

test replace-parameter-missing {a file without the line fails} -body {
    measure::replace_parameter "gain_ref 1.4\n" slicer_offset_mv {0 0 0 0 0 0}
} -returnCodes error -match glob -result {*0 lines of slicer_offset_mv*}

test replace-parameter-twice {a file with the line twice fails} -body {
    measure::replace_parameter "slicer_offset_mv 0 0\nslicer_offset_mv 0 0\n" slicer_offset_mv {1 2}
} -returnCodes error -match glob -result {*2 lines of slicer_offset_mv*}

test replace-parameter-count {the count of values must stay} -body {
    measure::replace_parameter "slicer_offset_mv 0 0 0 0 0 0\n" slicer_offset_mv {1 2 3}
} -returnCodes error -match glob -result {*6 values in the file, not 3*}

test replace-parameter-garbled {a value that is not a number fails} -body {
    measure::replace_parameter "slicer_offset_mv 0 0\n" slicer_offset_mv {1 nan}
} -returnCodes error -match glob -result {*slicer_offset_mv*}

# Pulse response

test pulse-eye {cursor, delay and peak-distortion eye of a known pulse} -body {
    set table [measure::read_table [case pulse.txt]]
    set pulse [measure::pulse_eye [measure::column $table time] \
        [measure::column $table v(diff)] 1.0e-9 0.5e-9]
    list [format %.4f [expr {1e3 * [dict get $pulse cursor]}]] \
        [format %.4f [expr {1e9 * [dict get $pulse delay]}]] \
        [format %.4f [expr {1e3 * [dict get $pulse eye]}]]
} -result {30.0000 0.3000 7.5000}

test pulse-tail {a bump a UI after the peak moves the widest eye 100 ps earlier} -body {
    set table [measure::read_table [case pulse_tail.txt]]
    set pulse [measure::pulse_eye [measure::column $table time] \
        [measure::column $table v(diff)] 1.0e-9 0.5e-9]
    list [format %.4f [expr {1e3 * [dict get $pulse cursor]}]] \
        [format %.4f [expr {1e9 * [dict get $pulse delay]}]] \
        [format %.4f [expr {1e3 * [dict get $pulse eye]}]] \
        [format %.4f [expr {1e9 * [dict get $pulse peak_delay]}]]
} -result {29.5000 0.4000 29.5000 0.5000}

test pulse-negative {a pulse with no positive peak fails} -body {
    set table [measure::read_table [case pulse.txt]]
    set values [lmap v [measure::column $table v(diff)] {expr {1.0 - $v}}]
    measure::pulse_eye [measure::column $table time] $values 1.0e-9 0.5e-9
} -returnCodes error -match glob -result {*no positive peak*}

test pulse-short {a pulse cut off after its peak fails} -body {
    set table [measure::read_table [case pulse.txt]]
    measure::pulse_eye [lrange [measure::column $table time] 0 5] \
        [lrange [measure::column $table v(diff)] 0 5] 1.0e-9 0.5e-9
} -returnCodes error -match glob -result {*post-cursors*}

# Aperture from decisions on input steps

test aperture-known {a step seen up to 40 ps and missed from 50 ps places the instant at 45 ps} -body {
    set pairs {}
    for {set d -50} {$d <= 150} {incr d 10} {
        lappend pairs [list [expr {$d * 1e-12}] [expr {$d <= 40}]]
    }
    set result [measure::aperture $pairs]
    list [format %.1f [expr {1e12 * [dict get $result instant]}]] [dict get $result contradictions]
} -result {45.0 0}

test aperture-unordered {pairs in any order and one contradiction} -body {
    set pairs {{60e-12 0} {-20e-12 1} {20e-12 0} {0 1} {40e-12 1} {80e-12 0} {10e-12 1}}
    set result [measure::aperture $pairs]
    list [format %.1f [expr {1e12 * [dict get $result instant]}]] [dict get $result contradictions]
} -result {15.0 1}

test aperture-reversed {decisions of the wrong sense fail} -body {
    measure::aperture {{-20e-12 0} {0 0} {20e-12 1} {40e-12 1}}
} -returnCodes error -match glob -result {*do not bracket*}

test aperture-short {too few decisions fail} -body {
    measure::aperture {{-20e-12 1} {40e-12 0}}
} -returnCodes error -match glob -result {*at least four*}

test aperture-garbled {a decision that is not a bit fails} -body {
    measure::aperture {{-20e-12 1} {0 x} {20e-12 0} {40e-12 0}}
} -returnCodes error -match glob -result {*not 0 or 1*}

test best-orders {the widest eye wherever it stands} -body {
    list [measure::best_index {1 3 2}] [measure::best_index {3 1 2}] \
        [measure::best_index {1 2 3}] [measure::best_index {-2 -1 -3}]
} -result {1 0 2 1}

test best-empty {no eyes fail} -body {
    measure::best_index {}
} -returnCodes error -match glob -result {*no eyes*}

test best-nan {a NaN eye fails} -body {
    measure::best_index {1 NaN 2}
} -returnCodes error -match glob -result {*NaN*}

# Energy

proc supply_case {start stop} {
    set table [measure::read_table [case supply.txt]]
    set energy [measure::energy_per_bit [measure::column $table time] \
        [measure::column $table power] $start $stop 4e9]
    return [format %.4f [expr {1e12 * $energy}]]
}

test energy-ramp {10 mW, a ramp and 30 mW at 4 Gb/s} -body {
    supply_case 2e-9 8e-9
} -result 5.0000

test energy-late {a window that starts on the ramp} -body {
    supply_case 5e-9 9e-9
} -result 7.1875

test energy-inside {a window inside one sample interval} -body {
    supply_case 4.5e-9 5.5e-9
} -result 5.0000

test energy-flat {a window before the ramp} -body {
    supply_case 1e-9 3e-9
} -result 2.5000

test energy-reversed {a window that ends before it starts fails} -body {
    supply_case 8e-9 2e-9
} -returnCodes error -match glob -result {*empty*}

test energy-outside {a window past the waveform fails} -body {
    supply_case 2e-9 12e-9
} -returnCodes error -match glob -result {*outside*}

test code-bits-positive {a positive code, most significant bit first} -body {
    measure::code_bits 5 7
} -result {0 0 0 0 1 0 1}

test code-bits-negative {a negative code in two's complement} -body {
    measure::code_bits -2 6
} -result {1 1 1 1 1 0}

test code-bits-ends {both ends of a 6-bit range} -body {
    list [measure::code_bits -32 6] [measure::code_bits 31 6]
} -result {{1 0 0 0 0 0} {0 1 1 1 1 1}}

test code-bits-range {a code past the range fails} -body {
    measure::code_bits 32 6
} -returnCodes error -match glob -result {*does not fit*}

test code-bits-garbled {a garbled code fails} -body {
    measure::code_bits 3.5 6
} -returnCodes error -match glob -result {*not a code*}

test rms-known {deviations of 3 and -3 and 0 about 1} -body {
    format %.6f [measure::rms_deviation {4 -2 1} 1]
} -result [format %.6f [expr {sqrt(6.0)}]]

test rms-reference {the reference is subtracted, not added} -body {
    format %.6f [measure::rms_deviation {12 8} 10]
} -result 2.000000

test rms-empty {no values fails} -body {
    measure::rms_deviation {} 0
} -returnCodes error -match glob -result {*no values*}

test rms-garbled {a value that is not a number fails} -body {
    measure::rms_deviation {1 x} 0
} -returnCodes error -match glob -result {*not a number*}

test figures-read {figures in order with spaces} -body {
    measure::read_figures "margin_mv = 5.5\n\ntrain_word_clocks=13901\n"
} -result {margin_mv 5.5 train_word_clocks 13901}

test figures-garbled {a line that is no figure fails} -body {
    measure::read_figures "margin_mv = 5.5\neyemodel: done\n"
} -returnCodes error -match glob -result {*not a figure*}

test figures-nan {a NaN figure fails} -body {
    measure::read_figures "margin_mv = nan\n"
} -returnCodes error -match glob -result {*not a figure*}

test figures-twice {a figure given twice fails} -body {
    measure::read_figures "a = 1\na = 2\n"
} -returnCodes error -match glob -result {*twice*}

# Flip points of a search and the largest offset

test flip-known {the middle of the last window, 4.75 to 5.0 mV in 32 mV} -body {
    format %.6f [measure::search_flip 4.75e-3 5.0e-3 32e-3]
} -result 0.004875

test flip-negative {a negative flip point keeps its sign} -body {
    format %.6f [measure::search_flip -3.0e-3 -2.75e-3 32e-3]
} -result -0.002875

test flip-low-edge {a window that never left the low edge fails} -body {
    measure::search_flip -32e-3 -31.75e-3 32e-3
} -returnCodes error -match glob -result {*edge*}

test flip-high-edge {a window that never left the high edge fails} -body {
    measure::search_flip 31.75e-3 32e-3 32e-3
} -returnCodes error -match glob -result {*edge*}

test flip-swapped {a low end above the high end fails} -body {
    measure::search_flip 5.0e-3 4.75e-3 32e-3
} -returnCodes error -match glob -result {*inside*}

test flip-outside {a window past the span fails} -body {
    measure::search_flip 40e-3 41e-3 32e-3
} -returnCodes error -match glob -result {*inside*}

test flip-garbled {a garbled end fails} -body {
    measure::search_flip 1e-3 x 32e-3
} -returnCodes error -match glob -result {*not a number*}

test largest-negative-last {a negative largest after a smaller positive} -body {
    measure::largest_magnitude {1.5 0.2 -6.25}
} -result 6.25

test largest-negative-first {the same values in the other order} -body {
    measure::largest_magnitude {-6.25 0.2 1.5}
} -result 6.25

test largest-positive {a positive largest beside a smaller negative, both orders} -body {
    list [measure::largest_magnitude {-2.5 4.0}] [measure::largest_magnitude {4.0 -2.5}]
} -result {4.0 4.0}

test largest-empty {no values fails} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled {a value that is not a number fails} -body {
    measure::largest_magnitude {1.0 x}
} -returnCodes error -match glob -result {*not a number*}

test share-known {130 of 200 draws is 65 percent} -body {
    measure::share_pct 130 200
} -result 65.0

test share-ends {none and all of 3} -body {
    list [measure::share_pct 0 3] [measure::share_pct 3 3]
} -result {0.0 100.0}

test share-more-than-total {a count above its total fails} -body {
    measure::share_pct 201 200
} -returnCodes error -match glob -result {*not a share*}

test share-empty {a total of zero fails} -body {
    measure::share_pct 0 0
} -returnCodes error -match glob -result {*not a share*}

test share-garbled {a count that is not a whole number fails} -body {
    measure::share_pct 12.5 200
} -returnCodes error -match glob -result {*not a whole number*}

test kick-split-known {flips of -1.875 after a high and -0.125 after a low give -1.0 and a swing of -0.875} -body {
    lassign [measure::kick_split {-1.875 6.0} {-0.125 5.0}] means swings
    list $means $swings
} -result {{-1.0 5.5} {-0.875 0.5}}

test kick-split-unpaired {lists of different lengths fail} -body {
    measure::kick_split {1 2 3} {1 2}
} -returnCodes error -match glob -result {*pair*}

test kick-split-empty {no flip points fail} -body {
    measure::kick_split {} {}
} -returnCodes error -match glob -result {*pair*}

test kick-split-garbled {a flip that is not a number fails} -body {
    measure::kick_split {1 2} {1 y}
} -returnCodes error -match glob -result {*not a number*}

test change-window-known {changes 2.0, 2.1 and 1.9 after rises 4 apart, none on the falling edges at 2, 6 and 10} -body {
    near_list [measure::change_window {0 4 8 12} {2.0 6.1 9.9}] {1.9 2.1} 1e-9
} -result 1

test change-window-orders {the earliest and latest do not depend on the order of changes or rises} -body {
    list [near_list [measure::change_window {0 4 8 12} {9.9 6.1}] {1.9 2.1} 1e-9] \
        [near_list [measure::change_window {12 8 4 0} {6.1 9.9}] {1.9 2.1} 1e-9]
} -result {1 1}

test change-window-outside {changes before the first rise and after the last are left out} -body {
    measure::change_window {0 4 8} {-1.0 3.5 5.0 9.0}
} -result {1.0 3.5}

test change-window-no-change {no change between two rises fails} -body {
    measure::change_window {0 4} {5.0}
} -returnCodes error -match glob -result {*no change*}

test change-window-one-rise {a single clock rise fails} -body {
    measure::change_window {0} {1.0}
} -returnCodes error -match glob -result {*two clock rises*}

test change-window-garbled {a time that is not a number fails} -body {
    measure::change_window {0 4 x} {1.0}
} -returnCodes error -match glob -result {*not a number*}

# Margin walk

test walk-edge-down {a walk down from 3 that first errs at -2 passes 4 codes and ends at -1} -body {
    measure::walk_edge 3 {2 1 0 -1 -2 -3} {0 0 0 0 5 9} -64
} -result {steps 4 last_free -1 first_failing -2 range_end 0}

test walk-edge-up {a walk up from -3 that first errs at 0 passes 2 codes and ends at -1} -body {
    measure::walk_edge -3 {-2 -1 0} {0 0 1} 63
} -result {steps 2 last_free -1 first_failing 0 range_end 0}

test walk-edge-first {an error at the first step passes no code} -body {
    measure::walk_edge 10 {11 12} {2 0} 63
} -result {steps 0 last_free 10 first_failing 11 range_end 0}

test walk-edge-range-end {a walk that reaches 63 without error gives no failing code} -body {
    measure::walk_edge 60 {61 62 63} {0 0 0} 63
} -result {steps 3 last_free 63 first_failing {} range_end 1}

test walk-edge-at-end {a trained code at the range end walks nowhere} -body {
    measure::walk_edge -64 {} {} -64
} -result {steps 0 last_free -64 first_failing {} range_end 1}

test walk-edge-short {a walk that stops short of both an error and the range end fails} -body {
    measure::walk_edge 0 {-1 -2} {0 0} -64
} -returnCodes error -match glob -result {*short of the range end*}

test walk-edge-gap {a skipped code fails} -body {
    measure::walk_edge 0 {1 3} {0 1} 63
} -returnCodes error -match glob -result {*where 2 comes next*}

test walk-edge-wrong-way {codes that walk away from the range end fail} -body {
    measure::walk_edge 0 {1 2} {0 1} -64
} -returnCodes error -match glob -result {*where -1 comes next*}

test walk-edge-garbled {an error count that is not a whole number fails} -body {
    measure::walk_edge 0 {1 2} {0 x} 63
} -returnCodes error -match glob -result {*counted 'x' errors*}

test walk-edge-lengths {codes and counts of different lengths fail} -body {
    measure::walk_edge 0 {1 2} {0} 63
} -returnCodes error -match glob -result {*2 codes for 1 error counts*}

proc walk_symbols {levels} {
    set symbols [dict create]
    set n 0
    foreach level $levels {
        dict set symbols $n [measure::level_bits $level]
        incr n
    }
    return $symbols
}

test segment-errors-known {one wrong LSB in the second segment and a level read two away in the third} -body {
    set sent [walk_symbols {0 1 2 3 0 1 2 3 0 1 2 3}]
    set received [dict create]
    dict for {n bits} $sent {
        dict set received [expr {$n + 2}] $bits
    }
    dict set received [expr {5 + 2}] {0 0}
    dict set received [expr {10 + 2}] {0 0}
    measure::segment_errors $received $sent {0 4 8} 4 1 2
} -result {0 1 2}

test segment-errors-skip {an error in a left-out symbol is not counted} -body {
    set sent [walk_symbols {0 1 2 3 0 1 2 3}]
    set received $sent
    dict set received 4 {1 0}
    measure::segment_errors $received $sent {0 4} 4 1 0
} -result {0 0}

test segment-errors-latency {the wrong latency counts errors} -body {
    set sent [walk_symbols {0 1 2 3 0 1 2 3}]
    set received [dict create]
    dict for {n bits} $sent {
        dict set received [expr {$n + 1}] $bits
    }
    dict set received 0 {0 0}
    dict set received 9 {0 0}
    measure::segment_errors $received $sent {0 4} 4 0 0
} -result {3 4}

test segment-errors-missing {a segment past the received words fails} -body {
    set sent [walk_symbols {0 1 2 3 0 1 2 3}]
    measure::segment_errors [walk_symbols {0 1 2 3}] $sent {0 4} 4 0 0
} -returnCodes error -match glob -result {*no latency*}

test segment-errors-none-left {leaving out a whole segment fails} -body {
    set sent [walk_symbols {0 1 2 3}]
    measure::segment_errors $sent $sent {0} 4 4 0
} -returnCodes error -match glob -result {*leaves none*}

cleanupTests
