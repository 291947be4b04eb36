# Demux bit order against rst release

# Release times in ns. The bench clk0 crosses half supply at 1 ns + n and the
# buffered clock about 60 ps later, so these sit mid-way in its high and low halves.
set releases {{3.3 "first half"} {3.8 "second half"}}

set clock0_first 1.0
set clock_period 1.0
set slicer_delay 0.25
set edge_time 0.04
set symbol_count 48
set minimum_words 5

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] benches lib]
package require measure

proc fail {message} {
    puts stderr "demux_order: FAIL: $message"
    exit 1
}

proc note {message} {
    puts "demux_order: $message"
    flush stdout
}

# Read the corner
set usage "usage: tclsh tests/demux_order.tcl tt|ss|ff, or NAME MOS_LIB RES_LIB CAP_LIB TEMP VDD"
if {[llength $argv] != 1 && [llength $argv] != 6} {
    fail $usage
}
set corner [lindex $argv 0]
array set corners {
    tt {mos_tt res_typ cap_typ 27 1.20}
    ss {mos_ss res_wcs cap_wcs 95 1.14}
    ff {mos_ff res_bcs cap_bcs -10 1.26}
}
if {[llength $argv] == 1} {
    if {![info exists corners($corner)]} {
        fail "unknown corner '$corner', expected tt, ss or ff"
    }
    lassign $corners($corner) mos_lib res_lib cap_lib temperature vdd
} else {
    # Check a corner given by its kit sections
    lassign [lrange $argv 1 end] mos_lib res_lib cap_lib temperature vdd
    if {[info exists corners($corner)] || ![regexp {^[a-z][a-z0-9_]*$} $corner]} {
        fail "corner name '$corner' must be a lower-case word other than tt, ss or ff"
    }
    if {![regexp {^mos_(tt|ss|ff|sf|fs)$} $mos_lib]} {
        fail "unknown transistor section '$mos_lib', expected mos_tt, mos_ss, mos_ff, mos_sf or mos_fs"
    }
    if {![regexp {^res_(typ|bcs|wcs)$} $res_lib]} {
        fail "unknown resistor section '$res_lib', expected res_typ, res_bcs or res_wcs"
    }
    if {![regexp {^cap_(typ|bcs|wcs)$} $cap_lib]} {
        fail "unknown capacitor section '$cap_lib', expected cap_typ, cap_bcs or cap_wcs"
    }
    if {![string is double -strict $temperature] || $temperature < -55 || $temperature > 150} {
        fail "temperature '$temperature' is not a number of degrees from -55 to 150"
    }
    if {![string is double -strict $vdd] || $vdd < 0.9 || $vdd > 1.5} {
        fail "supply '$vdd' is not a number of volts from 0.9 to 1.5"
    }
}

# Check the inputs
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set root [pwd]
set deck [file join $root benches demux.sp]
set cells {clock_buffer gray_decoder demux}
set required [list $deck [file join $kit .spiceinit] [file join $kit models cornerMOSlv.lib] \
    [file join $kit models cornerRES.lib] [file join $kit models cornerCAP.lib]]
foreach cell $cells {
    lappend required [file join $root build $cell.spice]
}
foreach path $required {
    if {![file readable $path]} {
        fail "missing $path (run from the project root after make cells)"
    }
}
if {[catch {exec which ngspice}]} {
    fail "ngspice is not on the path"
}

# Make the symbol stream, PRBS7 mapped to Gray PAM4
proc gray_level {msb lsb} {
    return [lindex {0 1 3 2} [expr {2 * $msb + $lsb}]]
}
set state 0x7f
set symbols {}
for {set n 0} {$n < $symbol_count} {incr n} {
    set bits {}
    for {set k 0} {$k < 2} {incr k} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    lappend symbols $bits
}

# Check that every window of eight symbols is unique
set windows [dict create]
for {set k 0} {$k + 8 <= $symbol_count} {incr k} {
    set window [lrange $symbols $k [expr {$k + 7}]]
    if {[dict exists $windows $window]} {
        fail "symbol stream repeats a word at $k, choose another seed"
    }
    dict set windows $window $k
}

# Write the slicer outputs of one phase as PWL sources
proc phase_sources {phase first} {
    global symbols symbol_count clock_period slicer_delay edge_time vdd
    set text ""
    foreach {line threshold} {lo 1 mid 2 hi 3} {
        set points [list 0 0]
        set previous 0
        for {set n $first} {$n < $symbol_count} {incr n 2} {
            lassign [lindex $symbols $n] msb lsb
            set value [expr {[gray_level $msb $lsb] >= $threshold ? $vdd : 0}]
            if {$value != $previous} {
                set start [expr {[symbol_time $n] + $slicer_delay - $edge_time / 2}]
                lappend points [format %.4fn $start] $previous [format %.4fn [expr {$start + $edge_time}]] $value
                set previous $value
            }
        }
        append text "v${line}_$phase ${line}_${phase}_source 0 PWL([join $points { }])\n"
    }
    return $text
}

# Even symbol 2n is decided at clk0 edge n, odd symbol 2n+1 at clk180 edge n
proc symbol_time {index} {
    global clock0_first clock_period
    return [expr {$clock0_first + $index * $clock_period / 2.0}]
}

# Read a wrdata file with a header line into columns
proc read_waves {path} {
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 100} {
        fail "$path has only [llength $lines] lines"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path: unparsed line '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path: unparsed value '$field'"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# Find the times where a column crosses half supply in one direction
proc crossings {rows column direction} {
    global vdd
    set level [expr {$vdd / 2.0}]
    set times {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set up [expr {$v0 < $level && $v >= $level}]
            set down [expr {$v0 > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend times [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return $times
}

# Sample columns at a time and turn them into bits
proc sample_bits {rows columns time} {
    global vdd
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$previous eq {}} {
                fail "sample at $time s lies before the first point"
            }
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set weight [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
            set bits {}
            foreach column $columns {
                set v0 [lindex $previous $column]
                set v [expr {$v0 + $weight * ([lindex $row $column] - $v0)}]
                if {$v < 0.3 * $vdd} {
                    lappend bits 0
                } elseif {$v > 0.7 * $vdd} {
                    lappend bits 1
                } else {
                    return [list error [format "%.3f V" $v]]
                }
            }
            return $bits
        }
        set previous $row
    }
    fail "sample at $time s lies after the last point"
}

proc word_text {word} {
    set text {}
    foreach symbol $word {
        lappend text [join $symbol {}]
    }
    return [join $text { }]
}

# Run one release time and return its words as symbol start indices
proc run_release {release half} {
    global root corner kit deck cells mos_lib res_lib cap_lib temperature vdd env
    global symbols symbol_count clock0_first clock_period minimum_words

    set folder [file join $root build tests demux $corner [format "release_%.0fps" [expr {$release * 1000}]]]
    file delete -force $folder
    file mkdir $folder

    # Copy the kit's init with one thread
    file copy [file join $kit .spiceinit] [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle

    # Write the stimulus
    set handle [open [file join $folder stimulus.spice] w]
    puts $handle "* slicer outputs and rst release at $release ns"
    puts -nonewline $handle [phase_sources even 0]
    puts -nonewline $handle [phase_sources odd 1]
    set fall [format %.4fn [expr {$release - 0.02}]]
    set low [format %.4fn [expr {$release + 0.02}]]
    puts $handle "vrst rst_source 0 PWL(0 $vdd $fall $vdd $low 0)"
    close $handle

    # Write the deck with the corner's headers
    set handle [open $deck r]
    set body [split [read $handle] "\n"]
    close $handle
    set handle [open [file join $folder demux.sp] w]
    puts $handle "* demux bit order, $corner, rst released at $release ns"
    puts $handle ".lib [file join $kit models cornerMOSlv.lib] $mos_lib"
    puts $handle ".lib [file join $kit models cornerRES.lib] $res_lib"
    puts $handle ".lib [file join $kit models cornerCAP.lib] $cap_lib"
    puts $handle ".temp $temperature"
    puts $handle ".param vdd=$vdd"
    foreach cell $cells {
        puts $handle ".include [file join $root build $cell.spice]"
    }
    puts $handle [join [lrange $body 1 end] "\n"]
    close $handle

    # Run ngspice in the run folder
    note "$corner: rst released at $release ns ($half of clk0), running ngspice in $folder"
    set env(PDK) ihp-sg13g2
    set status [catch {exec sh -c "cd '$folder' && ngspice -b demux.sp > ngspice.log 2>&1"} result]
    set handle [open [file join $folder ngspice.log] r]
    set log [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed at $release ns, see [file join $folder ngspice.log]"
    }
    foreach pattern {{[Ee]rror} {[Tt]imestep too small} {simulation interrupted} {[Aa]borted}} {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            fail "ngspice at $release ns reported '$line'"
        }
    }

    # Read the supply currents
    foreach name {current_digital current_clock} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            fail "measure $name is missing at $release ns"
        }
        set power($name) [expr {-$value * $vdd * 1e3}]
    }
    note [format "%s: decoders and demux %.3f mW, two clock buffers %.3f mW" \
        $corner $power(current_digital) $power(current_clock)]

    lassign [read_waves [file join $folder demux_waves.txt]] names rows
    set expected {time v(clk0) v(clk180) v(clk250) v(e1) v(e0) v(o1) v(o0)}
    for {set i 15} {$i >= 0} {incr i -1} {
        lappend expected v(d$i)
    }
    if {$names ne $expected} {
        fail "unexpected columns in demux_waves.txt: $names"
    }

    # Check the decoders at the capture edges
    set checked 0
    foreach {phase clock msb_column first} {even 1 4 0 odd 2 6 1} {
        foreach time [crossings $rows $clock fall] {
            set n [expr {int(floor(($time * 1e9 - [symbol_time $first] - 0.25) / $clock_period))}]
            set index [expr {$first + 2 * $n}]
            if {$n < 0 || $index >= $symbol_count} {
                continue
            }
            set bits [sample_bits $rows [list $msb_column [expr {$msb_column + 1}]] $time]
            if {[lindex $bits 0] eq "error"} {
                fail "$phase decoder output at [lindex $bits 1] at [format %.3f [expr {$time * 1e9}]] ns"
            }
            if {$bits ne [lindex $symbols $index]} {
                fail "$phase decoder gave [join $bits {}] for symbol $index ([join [lindex $symbols $index] {}])"
            }
            incr checked
        }
    }
    if {$checked < $symbol_count / 2} {
        fail "only $checked decoder outputs checked at $release ns"
    }
    note "$corner: $checked decoder outputs match the symbol stream"

    # Sample the words at the rising edges of clk250 after the release
    set data_columns {}
    for {set i 15} {$i >= 0} {incr i -1} {
        lappend data_columns [expr {23 - $i}]
    }
    # The clk0 edge after the release is edge n, so the even strobe loads at edge n + 3.
    # Each decision is captured one edge after it is made, so the first word starts
    # with the even symbol decided at edge n - 2.
    set first_edge [expr {ceil(($release - $clock0_first) / $clock_period - 1e-9)}]
    set start [expr {2 * int($first_edge) - 4}]
    set words {}
    foreach time [crossings $rows 3 rise] {
        if {$time < ($release + 1.0) * 1e-9} {
            continue
        }
        if {$start + 8 > $symbol_count} {
            break
        }
        set bits [sample_bits $rows $data_columns $time]
        if {[lindex $bits 0] eq "error"} {
            fail "data at [lindex $bits 1] at the clk250 edge at [format %.3f [expr {$time * 1e9}]] ns"
        }
        set word {}
        foreach {msb lsb} $bits {
            lappend word [list $msb $lsb]
        }
        set wanted [lrange $symbols $start [expr {$start + 7}]]
        if {$word ne $wanted} {
            set found "no symbol window"
            if {[dict exists $::windows $word]} {
                set found "symbols from [dict get $::windows $word]"
            }
            fail [format "word at %.3f ns is %s (%s), expected symbols %d to %d: %s" \
                [expr {$time * 1e9}] [word_text $word] $found $start [expr {$start + 7}] [word_text $wanted]]
        }
        lappend words [list [format %.2f [expr {$time * 1e9}]] $start]
        incr start 8
    }
    if {[llength $words] < $minimum_words} {
        fail "only [llength $words] words at $release ns, expected at least $minimum_words"
    }
    note "$corner: [llength $words] words in order, the first holds symbols [lindex $words 0 1] to [expr {[lindex $words 0 1] + 7}]"

    # Time every change of data after the clk250 rise before it, once the divider runs
    set rises {}
    foreach time [crossings $rows 3 rise] {
        if {$time > $release * 1e-9} {
            lappend rises [expr {$time * 1e9}]
        }
    }
    set changes {}
    foreach column $data_columns {
        foreach direction {rise fall} {
            foreach time [crossings $rows $column $direction] {
                lappend changes [expr {$time * 1e9}]
            }
        }
    }
    if {[catch {measure::change_window $rises $changes} window]} {
        fail "cannot time the data changes at $release ns: $window"
    }
    lappend ::change_windows $window
    note [format "%s: data changes %.3f to %.3f ns after the clk250 rise" $corner {*}$window]
    return $words
}

# Read the logic's input delays from the flow's constraints
proc sdc_bound {text name} {
    if {![regexp -line "^set $name (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no number for $name in the flow's constraints"
    }
    return $value
}
set constraints [file join $root flow rx_logic.sdc]
if {![file readable $constraints]} {
    fail "missing $constraints"
}
set handle [open $constraints r]
set text [read $handle]
close $handle
set data_delay_min [sdc_bound $text data_delay_min]
set data_delay_max [sdc_bound $text data_delay_max]

# Run both releases and compare
note "corner $corner: $mos_lib, $res_lib, $cap_lib, $temperature C, $vdd V"
set change_windows {}
set results {}
foreach release $releases {
    lassign $release time half
    lappend results [run_release $time $half]
}
set reference [lindex $results 0]
foreach result [lrange $results 1 end] release [lrange $releases 1 end] {
    if {$result ne $reference} {
        fail "bit order at [lindex $release 0] ns differs: $result against $reference"
    }
}

# Hold the data changes to the flow's input delays
set earliest [tcl::mathfunc::min {*}[lmap window $change_windows {lindex $window 0}]]
set latest [tcl::mathfunc::max {*}[lmap window $change_windows {lindex $window 1}]]
note [format "%s: data_change_earliest_ns = %.3f, data_change_latest_ns = %.3f, flow input delays %s to %s ns" \
    $corner $earliest $latest $data_delay_min $data_delay_max]
if {$earliest < $data_delay_min || $latest > $data_delay_max} {
    fail [format "data changes %.3f to %.3f ns after the clk250 rise, outside the flow's input delays of %s to %s ns" \
        $earliest $latest $data_delay_min $data_delay_max]
}
note "$corner: PASS, the same words and order for rst released at [join [lmap r $releases {lindex $r 0}] { and }] ns"
exit 0
