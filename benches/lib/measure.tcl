# Lane measurements

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export *

    # Fewest symbols on each side of a slicer for its eye centre
    variable centre_symbols 4
}

# Check a figure before it is printed
proc measure::number {name value} {
    if {![string is double -strict $value]} {
        error "measure $name: not a number: '$value'"
    }
    if {$value != $value || abs($value) == Inf} {
        error "measure $name: $value"
    }
    return $value
}

# Generate PRBS7 bits, x^7 + x^6 + 1
proc measure::prbs7 {seed count} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "PRBS7 seed must be 1 to 127, not '$seed'"
    }
    set state $seed
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Map a Gray bit pair to its level
proc measure::gray_level {msb lsb} {
    switch -- "$msb$lsb" {
        00 {return 0}
        01 {return 1}
        11 {return 2}
        10 {return 3}
    }
    error "not a Gray bit pair: '$msb' '$lsb'"
}

# Map a level to its Gray bit pair
proc measure::level_bits {level} {
    switch -- $level {
        0 {return {0 0}}
        1 {return {0 1}}
        2 {return {1 1}}
        3 {return {1 0}}
    }
    error "not a PAM4 level: '$level'"
}

# Pair up bits, msb first, into levels
proc measure::pam4_levels {bits} {
    if {[llength $bits] % 2} {
        error "odd number of bits for PAM4 symbols"
    }
    set levels {}
    foreach {msb lsb} $bits {
        lappend levels [gray_level $msb $lsb]
    }
    return $levels
}

# Read a wrdata table with one scale column and a header of names
proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "missing table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "table $path has no header"
    }
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "table $path line $row has [llength $fields] fields, not $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field
                    || abs($field) == Inf} {
                error "table $path line $row: not a number: '$field'"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    set scale [dict get $table [lindex $names 0]]
    set previous -Inf
    foreach t $scale {
        if {$t < $previous} {
            error "table $path: scale runs backwards at $t"
        }
        set previous $t
    }
    return $table
}

# Drop every row that repeats the previous row's scale, keeping the later one
# ngspice can write its last time point twice, which a reader that needs a
# strictly rising scale refuses.
proc measure::drop_repeats {table} {
    set names [dict keys $table]
    set scale [dict get $table [lindex $names 0]]
    set keep {}
    set count [llength $scale]
    for {set i 0} {$i < $count} {incr i} {
        if {$i + 1 < $count && [lindex $scale [expr {$i + 1}]] == [lindex $scale $i]} {
            continue
        }
        lappend keep $i
    }
    set result [dict create]
    foreach name $names {
        set column [dict get $table $name]
        dict set result $name [lmap i $keep {lindex $column $i}]
    }
    return $result
}

# Write a table as wrdata does, one row a sample
proc measure::write_table {table path} {
    set names [dict keys $table]
    set text [join [lmap name $names {format %-16s $name}] " "]\n
    set columns [lmap name $names {dict get $table $name}]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        append text [join [lmap column $columns {format %.9e [lindex $column $i]}] " "]\n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Fetch one column of a table
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Find the sample interval that holds t
proc measure::locate {times t} {
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || $t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a waveform at time t
proc measure::value_at {times values t} {
    set i [locate $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# List the times where a waveform crosses a level
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall"
    }
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set current [expr {$v - $level}]
        if {($direction eq "rise" && $previous < 0 && $current >= 0)
                || ($direction eq "fall" && $previous > 0 && $current <= 0)} {
            lappend result [expr {$previous_time
                + ($t - $previous_time) * $previous / ($previous - $current)}]
        }
        set previous_time $t
        set previous $current
    }
    return $result
}

# Read the data words at the rising edges of the word clock
proc measure::read_words {times clock data supply} {
    if {[llength $data] != 16} {
        error "a word has 16 data bits, not [llength $data]"
    }
    set half [expr {$supply / 2.0}]
    set words {}
    foreach edge [crossings $times $clock $half rise] {
        set bits {}
        foreach values $data {
            set v [value_at $times $values $edge]
            if {$v > 0.75 * $supply} {
                lappend bits 1
            } elseif {$v < 0.25 * $supply} {
                lappend bits 0
            } else {
                lappend bits x
            }
        }
        lappend words [list $edge $bits]
    }
    return $words
}

# Number the received symbols by their place in time
proc measure::received_symbols {words ui} {
    if {[llength $words] < 2} {
        error "fewer than two data words"
    }
    set received [dict create]
    set previous {}
    foreach word $words {
        lassign $word edge bits
        if {$previous eq {} || abs(($edge - $previous) / $ui - 8) > 0.5} {

            # Start afresh after an irregular word clock, as while the divider leaves reset
            set received [dict create]
            set first $edge
            set base [expr {int(floor($first / $ui))}]
        }
        set previous $edge
        set place [expr {$base + round(($edge - $first) / $ui)}]
        for {set j 0} {$j < 8} {incr j} {
            set msb [lindex $bits [expr {2 * $j}]]
            set lsb [lindex $bits [expr {2 * $j + 1}]]
            dict set received [expr {$place - 7 + $j}] [list $msb $lsb]
        }
    }
    return $received
}

# Compare received and sent bits over a range of latencies
proc measure::compare_bits {received sent first count minimum maximum} {
    if {$count < 1} {
        error "no symbols to compare"
    }
    set best {}
    for {set latency $minimum} {$latency <= $maximum} {incr latency} {
        set errors 0
        set covered 1
        for {set n $first} {$n < $first + $count} {incr n} {
            if {![dict exists $sent $n]} {
                error "symbol $n was not sent"
            }
            set place [expr {$n + $latency}]
            if {![dict exists $received $place]} {
                set covered 0
                break
            }
            foreach got [dict get $received $place] want [dict get $sent $n] {
                if {$got ne $want} {
                    incr errors
                }
            }
        }
        if {$covered && ($best eq {} || $errors < [dict get $best bit_errors])} {
            set best [dict create latency $latency bit_errors $errors \
                bits_compared [expr {2 * $count}]]
        }
    }
    if {$best eq {}} {
        error "no latency from $minimum to $maximum covers symbols $first to [expr {$first + $count - 1}]"
    }
    return $best
}

# Take the eye height at one decision level
proc measure::eye_height {levels values boundary} {
    set upper {}
    set lower {}
    foreach level $levels v $values {
        if {$level >= $boundary} {
            lappend upper $v
        } else {
            lappend lower $v
        }
    }
    if {![llength $upper] || ![llength $lower]} {
        error "eye at level $boundary needs symbols on both sides"
    }
    return [expr {[tcl::mathfunc::min {*}$upper] - [tcl::mathfunc::max {*}$lower]}]
}

# Take the eye centre at one decision level
# The centre is the midpoint of the lowest value of a symbol above the level
# and the highest of a symbol at or below it, the sets of eye_height.
proc measure::eye_centre {levels values boundary} {
    if {[llength $levels] != [llength $values]} {
        error "[llength $levels] symbols for [llength $values] values"
    }
    set upper {}
    set lower {}
    foreach level $levels v $values {
        number value $v
        if {$level >= $boundary} {
            lappend upper $v
        } else {
            lappend lower $v
        }
    }
    variable centre_symbols
    if {[llength $upper] < $centre_symbols || [llength $lower] < $centre_symbols} {
        error "eye centre at level $boundary needs $centre_symbols symbols on each side,\
            has [llength $lower] below and [llength $upper] above"
    }
    return [expr {([tcl::mathfunc::min {*}$upper] + [tcl::mathfunc::max {*}$lower]) / 2.0}]
}

# Scan the eye of one slicer around its sampling instants
proc measure::inner_eye {times values instants levels boundary ui steps} {
    if {[llength $instants] != [llength $levels]} {
        error "[llength $instants] sampling instants for [llength $levels] symbols"
    }
    set half [expr {$steps / 2}]
    set heights [dict create]
    for {set j -$half} {$j <= $half} {incr j} {
        set offset [expr {$j * $ui / $steps}]
        set samples {}
        foreach t $instants {
            lappend samples [value_at $times $values [expr {$t + $offset}]]
        }
        dict set heights $j [eye_height $levels $samples $boundary]
        if {$j == 0} {
            set centre [eye_centre $levels $samples $boundary]
        }
    }
    set height [dict get $heights 0]
    if {$height <= 0} {
        return [dict create height $height width 0.0 centre $centre]
    }
    set edges {}
    foreach step {1 -1} {
        set j 0
        set edge [expr {$step * $half}]
        while {abs($j) < $half} {
            set next [expr {$j + $step}]
            set inside [dict get $heights $j]
            set outside [dict get $heights $next]
            if {$outside <= 0} {
                set edge [expr {$j + $step * $inside / ($inside - $outside)}]
                break
            }
            set j $next
        }
        lappend edges $edge
    }
    lassign $edges right left
    return [dict create height $height width [expr {($right - $left) / double($steps)}] centre $centre]
}

# Sum a pulse's cursors a whole number of UI from t
proc measure::intersymbol {times values baseline t ui} {
    set start [lindex $times 0]
    set stop [lindex $times end]
    set isi 0.0
    for {set i 1} {$t - $i * $ui >= $start} {incr i} {
        set isi [expr {$isi + abs([value_at $times $values [expr {$t - $i * $ui}]] - $baseline)}]
    }
    set posts 0
    for {set i 1} {$t + $i * $ui <= $stop} {incr i} {
        set isi [expr {$isi + abs([value_at $times $values [expr {$t + $i * $ui}]] - $baseline)}]
        incr posts
    }
    return [list $isi $posts]
}

# Analyse a pulse response by peak distortion, from its settled start
# The phase is scanned over a UI around the peak, because a tail that rises
# a UI after the peak can make an earlier or later phase the wider eye.
proc measure::pulse_eye {times values launch ui {steps 50}} {
    set baseline [lindex $values 0]
    set peak_time {}
    set peak -Inf
    set undershoot 0.0
    foreach t $times v $values {
        if {$t >= $launch && $v - $baseline > $peak} {
            set peak [expr {$v - $baseline}]
            set peak_time $t
        }
        set undershoot [expr {max($undershoot, $baseline - $v)}]
    }
    if {$peak_time eq {} || $peak <= $undershoot} {
        error [format "pulse response has no positive peak (rise %.3g mV, fall %.3g mV), so its polarity is wrong" \
            [expr {1e3 * $peak}] [expr {1e3 * $undershoot}]]
    }
    lassign [intersymbol $times $values $baseline $peak_time $ui] isi posts
    if {$posts < 4} {
        error "pulse response holds only $posts post-cursors"
    }

    # Scan the phase, keeping the peak where no other phase is wider
    set best_time $peak_time
    set best_cursor $peak
    set best_eye [expr {$peak - 3 * $isi}]
    set half [expr {$steps / 2}]
    for {set j -$half} {$j <= $half} {incr j} {
        set t [expr {$peak_time + $j * $ui / $steps}]
        if {$t < $launch || $t + 4 * $ui > [lindex $times end]} {
            continue
        }
        set cursor [expr {[value_at $times $values $t] - $baseline}]
        set isi [lindex [intersymbol $times $values $baseline $t $ui] 0]
        set eye [expr {$cursor - 3 * $isi}]
        if {$eye > $best_eye} {
            set best_time $t
            set best_cursor $cursor
            set best_eye $eye
        }
    }
    return [dict create delay [expr {$best_time - $launch}] cursor $best_cursor eye $best_eye \
        peak_delay [expr {$peak_time - $launch}]]
}

# Place a slicer's sampling instant from decisions on steps of its input
# Each pair is the step's delay after the clock crossing and whether the
# slicer saw the step. The instant is the boundary that the fewest pairs
# contradict, and the count of those pairs is returned with it.
proc measure::aperture {pairs} {
    if {[llength $pairs] < 4} {
        error "aperture needs at least four decisions, not [llength $pairs]"
    }
    set sorted {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "aperture decision is not a delay and a bit: '$pair'"
        }
        lassign $pair delay seen
        number delay $delay
        if {$seen ni {0 1}} {
            error "aperture decision is not 0 or 1: '$seen'"
        }
        lappend sorted [list $delay $seen]
    }
    set sorted [lsort -real -index 0 $sorted]
    if {[lindex $sorted 0 1] != 1 || [lindex $sorted end 1] != 0} {
        error "the steps do not bracket the sampling instant: the earliest was [expr {[lindex $sorted 0 1] ? {seen} : {missed}}] and the latest was [expr {[lindex $sorted end 1] ? {seen} : {missed}}]"
    }

    # Count the contradictions of a boundary after each pair
    set best {}
    set count [llength $sorted]
    for {set k 0} {$k < $count - 1} {incr k} {
        set wrong 0
        set i 0
        foreach pair $sorted {
            set expected [expr {$i <= $k ? 1 : 0}]
            if {[lindex $pair 1] != $expected} {
                incr wrong
            }
            incr i
        }
        if {$best eq {} || $wrong < [lindex $best 1]} {
            set boundary [expr {([lindex $sorted $k 0] + [lindex $sorted $k+1 0]) / 2.0}]
            set best [list $boundary $wrong]
        }
    }
    return [dict create instant [lindex $best 0] contradictions [lindex $best 1]]
}

# Pick the index of the widest eye
proc measure::best_index {eyes} {
    if {![llength $eyes]} {
        error "no eyes to choose from"
    }
    set best 0
    set index 0
    foreach eye $eyes {
        number eye $eye
        if {$eye > [lindex $eyes $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Integrate supply power over a window, per bit
proc measure::energy_per_bit {times power start stop bitrate} {
    if {$stop <= $start} {
        error "energy window is empty"
    }
    set energy 0.0
    set previous_time $start
    set previous [value_at $times $power $start]
    set last [value_at $times $power $stop]
    foreach t $times p $power {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set energy [expr {$energy + 0.5 * ($p + $previous) * ($t - $previous_time)}]
        set previous_time $t
        set previous $p
    }
    set energy [expr {$energy + 0.5 * ($last + $previous) * ($stop - $previous_time)}]
    return [expr {$energy / (($stop - $start) * $bitrate)}]
}

# Give a two's complement code's bits, most significant first
proc measure::code_bits {code width} {
    if {![string is integer -strict $code] || ![string is integer -strict $width] || $width < 2} {
        error "not a code and a width: '$code' '$width'"
    }
    set low [expr {-(1 << ($width - 1))}]
    set high [expr {(1 << ($width - 1)) - 1}]
    if {$code < $low || $code > $high} {
        error "code $code does not fit $width bits of two's complement"
    }
    set word [expr {$code & ((1 << $width) - 1)}]
    set bits {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($word >> $bit) & 1}]
    }
    return $bits
}

# Take the root mean square of deviations from a reference
proc measure::rms_deviation {values reference} {
    if {![llength $values]} {
        error "no values for a root mean square"
    }
    number reference $reference
    set sum 0.0
    foreach value $values {
        number value $value
        set sum [expr {$sum + ($value - $reference) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Read "name = number" lines, refusing any other line
proc measure::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
                || ![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "not a figure: '$line'"
        }
        if {[dict exists $figures $name]} {
            error "figure $name given twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Take the flip point from the last window of a search over -span to +span
proc measure::search_flip {low high span} {
    foreach {name value} [list low $low high $high span $span] {
        number $name $value
    }
    if {$span <= 0} {
        error "search span is not positive: $span"
    }
    if {$low >= $high || $low < -$span || $high > $span} {
        error "search window $low to $high does not lie inside -$span to $span"
    }
    if {$low == -$span || $high == $span} {
        error "flip point at the edge of the search, $low to $high"
    }
    return [expr {($low + $high) / 2.0}]
}

# Pick the largest magnitude
proc measure::largest_magnitude {values} {
    if {![llength $values]} {
        error "no values to choose from"
    }
    set largest 0.0
    foreach value $values {
        number value $value
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    return $largest
}

# Share of a count in a total, in percent
proc measure::share_pct {count total} {
    foreach {name value} [list count $count total $total] {
        if {![string is integer -strict $value]} {
            error "measure share: $name is not a whole number: '$value'"
        }
    }
    if {$total < 1 || $count < 0 || $count > $total} {
        error "measure share: $count of $total is not a share"
    }
    return [expr {100.0 * $count / $total}]
}

# Put new values on a parameter file's one line of that name
proc measure::replace_parameter {text name values} {
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "the parameter file holds [llength $found] lines of $name, not one"
    }
    set old [lrange [regexp -all -inline {\S+} [lindex $lines $found]] 1 end]
    if {[llength $old] != [llength $values]} {
        error "$name has [llength $old] values in the file, not [llength $values]"
    }
    foreach value $values {
        number $name $value
    }
    lset lines $found [join [concat $name [lmap value $values {format %.6g $value}]]]
    return [join $lines \n]
}

# Split flip points after a high and after a low into the mean and half the difference
proc measure::kick_split {after_high after_low} {
    if {[llength $after_high] != [llength $after_low] || ![llength $after_high]} {
        error "flip points after a high and after a low do not pair up"
    }
    set means {}
    set swings {}
    foreach high $after_high low $after_low {
        number flip $high
        number flip $low
        lappend means [expr {($high + $low) / 2.0}]
        lappend swings [expr {($high - $low) / 2.0}]
    }
    return [list $means $swings]
}

# Earliest and latest change of a signal after the clock rise before it.
# Only changes with a clock rise on both sides count, so every offset lies
# within one clock period.
proc measure::change_window {rises changes} {
    foreach name {rises changes} {
        foreach t [set $name] {
            number $name $t
        }
    }
    set rises [lsort -real $rises]
    if {[llength $rises] < 2} {
        error "change window needs at least two clock rises, not [llength $rises]"
    }
    set earliest {}
    set latest {}
    foreach t $changes {
        if {$t < [lindex $rises 0] || $t >= [lindex $rises end]} {
            continue
        }
        set offset [expr {$t - [lindex $rises [locate $rises $t]]}]
        if {$earliest eq {} || $offset < $earliest} {
            set earliest $offset
        }
        if {$latest eq {} || $offset > $latest} {
            set latest $offset
        }
    }
    if {$earliest eq {}} {
        error "no change lies between two clock rises"
    }
    return [list $earliest $latest]
}

# Standard normal density and distribution
# The distribution follows Abramowitz and Stegun 26.2.17, within 7.5e-8.
proc measure::normal_density {x} {
    return [expr {exp(-0.5 * $x * $x) / sqrt(2 * acos(-1))}]
}

proc measure::normal_distribution {x} {
    set t [expr {1.0 / (1.0 + 0.2316419 * abs($x))}]
    set poly [expr {$t * (0.319381530 + $t * (-0.356563782 + $t * (1.781477937
        + $t * (-1.821255978 + $t * 1.330274429))))}]
    set tail [expr {[normal_density $x] * $poly}]
    return [expr {$x >= 0 ? 1.0 - $tail : $tail}]
}

# Rising crossings of a clock with the falling crossing that follows each
proc measure::clock_phases {times clock supply} {
    set half [expr {$supply / 2.0}]
    set rises [crossings $times $clock $half rise]
    set falls [crossings $times $clock $half fall]
    set phases {}
    foreach rise $rises {
        set fall {}
        foreach t $falls {
            if {$t > $rise} {
                set fall $t
                break
            }
        }
        if {$fall ne {}} {
            lappend phases [list $rise $fall]
        }
    }
    return $phases
}

# Which SR latch input falls first after a clock rise, and when
# set_n and reset_n are the latch's active-low inputs. The result is set,
# reset or none, with the time after the rise, within the period given.
proc measure::latch_input {times set_n reset_n supply rise period} {
    set half [expr {$supply / 2.0}]
    set first none
    set when {}
    foreach side {set reset} values [list $set_n $reset_n] {
        foreach t [crossings $times $values $half fall] {
            if {$t > $rise && $t < $rise + $period} {
                if {$when eq {} || $t < $when} {
                    set first $side
                    set when $t
                }
                break
            }
        }
    }
    return [list $first [expr {$when eq {} ? {} : $when - $rise}]]
}

# Read a decision from a slicer output as 0 or 1
proc measure::decision {value supply} {
    number decision $value
    if {$value > 0.75 * $supply} {
        return 1
    }
    if {$value < 0.25 * $supply} {
        return 0
    }
    error [format "slicer output %.3f V is neither high nor low" $value]
}

# Width of a sampling window from the delays at which a step counts 0.9 and 0.1
# Each is the last bisection interval, low and high, within the searched span.
proc measure::window_width {ninety ten span} {
    lassign $span first last
    set centres {}
    foreach name {ninety ten} interval [list $ninety $ten] {
        if {[llength $interval] != 2} {
            error "the $name per cent interval is not a low and a high delay: '$interval'"
        }
        lassign $interval low high
        number $name $low
        number $name $high
        if {$low >= $high} {
            error "the $name per cent interval runs from $low to $high s"
        }
        if {$low <= $first || $high >= $last} {
            error "the $name per cent delay lies at the edge of the search, $low to $high s"
        }
        lappend centres [expr {($low + $high) / 2.0}]
    }
    lassign $centres early late
    if {$late <= $early} {
        error [format "the step counts 0.1 at %.1f ps, not after it counts 0.9 at %.1f ps" \
            [expr {1e12 * $late}] [expr {1e12 * $early}]]
    }
    return [expr {$late - $early}]
}

# Fit the resolve time against the log of the input and find the dead zone
# Each point is an input in mV from the flip point, the SR latch input that
# fell first (set, reset or none) and its time after the clock rise. A point
# resolves when the side matches the input's sign before the window closes.
# The dead zone is the input at which the fitted time reaches the close, or
# the largest input that did not resolve where that is larger.
proc measure::dead_zone {points close {smallest 0.1} {largest 5.0}} {
    number close $close
    set fitted {}
    set unresolved 0.0
    foreach point $points {
        if {[llength $point] != 3} {
            error "a resolve point is not an input, a side and a time: '$point'"
        }
        lassign $point input side time
        number input $input
        if {$side ni {set reset none}} {
            error "a resolve point's side is '$side', not set, reset or none"
        }
        set size [expr {abs($input)}]
        if {$size < $smallest || $size > $largest} {
            continue
        }
        set expected [expr {$input > 0 ? "set" : "reset"}]
        if {$side eq $expected && $time ne {} && [number time $time] < $close} {
            lappend fitted [list [expr {log($size)}] $time]
        } elseif {$size > $unresolved} {
            set unresolved $size
        }
    }
    if {[llength $fitted] < 3} {
        error "only [llength $fitted] inputs from $smallest to $largest mV resolved before the window closed"
    }
    set logs [lmap point $fitted {lindex $point 0}]
    set spread [expr {[tcl::mathfunc::max {*}$logs] - [tcl::mathfunc::min {*}$logs]}]
    if {$spread < log(3.0)} {
        error "the resolved inputs span less than a factor of 3"
    }

    # Least squares of time = intercept - slope * log(input)
    set n [llength $fitted]
    set mean_x [expr {[tcl::mathop::+ {*}$logs] / $n}]
    set mean_y [expr {[tcl::mathop::+ {*}[lmap point $fitted {lindex $point 1}]] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach point $fitted {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {-$sxy / $sxx}]
    if {$slope <= 0} {
        error "the resolve time does not grow as the input falls (slope [format %.3g $slope] s)"
    }
    set intercept [expr {$mean_y + $slope * $mean_x}]
    set fit [expr {exp(($intercept - $close) / $slope)}]
    return [dict create dead_zone [expr {max($fit, $unresolved)}] fit $fit unresolved $unresolved \
        time_constant $slope one_mv $intercept points $n]
}

# Fit a probit to decisions against input offsets by maximum likelihood
# Returns the centre, sigma and sigma's standard error, all in the offsets'
# unit, and the count of decisions.
proc measure::probit {offsets decisions} {
    if {[llength $offsets] != [llength $decisions]} {
        error "[llength $offsets] offsets for [llength $decisions] decisions"
    }
    if {[llength $offsets] < 10} {
        error "a probit needs at least 10 decisions, not [llength $offsets]"
    }
    foreach x $offsets y $decisions {
        number offset $x
        if {$y ni {0 1}} {
            error "a decision is '$y', not 0 or 1"
        }
    }
    set ones [tcl::mathop::+ {*}$decisions]
    if {$ones == 0 || $ones == [llength $decisions]} {
        error "every decision is $ones of [llength $decisions]: the offsets do not reach the noise"
    }
    set highest_zero -Inf
    set lowest_one Inf
    foreach x $offsets y $decisions {
        if {$y} {
            set lowest_one [expr {min($lowest_one, $x)}]
        } else {
            set highest_zero [expr {max($highest_zero, $x)}]
        }
    }
    if {$highest_zero < $lowest_one} {
        error "the decisions separate at a threshold: the noise is below the offsets' resolution"
    }

    # Refuse decisions that mix at one offset alone, where the likelihood
    # keeps rising with the slope and the fit has no finite sigma
    if {$highest_zero == $lowest_one} {
        error "the decisions mix only at one offset: the noise is below the offsets' resolution"
    }

    # Iteratively reweighted least squares on probability = Phi(a x + b)
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double([llength $offsets])}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap x $offsets {expr {($x - $mean) ** 2}}]] / [llength $offsets])}]
    if {$spread <= 0} {
        error "a probit needs more than one offset"
    }
    set a [expr {1.0 / $spread}]
    set b [expr {-$a * $mean}]
    set converged 0
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set s00 0.0
        set s01 0.0
        set s11 0.0
        set r0 0.0
        set r1 0.0
        foreach x $offsets y $decisions {
            set eta [expr {max(-8.0, min(8.0, $a * $x + $b))}]
            set p [expr {min(1.0 - 1e-12, max(1e-12, [normal_distribution $eta]))}]
            set d [normal_density $eta]
            set w [expr {$d * $d / ($p * (1.0 - $p))}]
            set z [expr {$eta + ($y - $p) / $d}]
            set s00 [expr {$s00 + $w * $x * $x}]
            set s01 [expr {$s01 + $w * $x}]
            set s11 [expr {$s11 + $w}]
            set r0 [expr {$r0 + $w * $x * $z}]
            set r1 [expr {$r1 + $w * $z}]
        }
        set det [expr {$s00 * $s11 - $s01 * $s01}]
        if {$det <= 0} {
            error "the probit's information matrix is singular"
        }
        set next_a [expr {($s11 * $r0 - $s01 * $r1) / $det}]
        set next_b [expr {($s00 * $r1 - $s01 * $r0) / $det}]
        set change [expr {abs($next_a - $a) / abs($a) + abs($next_b - $b) / (1.0 + abs($b))}]
        set a $next_a
        set b $next_b
        if {$change < 1e-10} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "the probit fit did not converge in 100 iterations"
    }
    if {$a <= 0} {
        error "the decisions fall as the input rises"
    }
    set sigma [expr {1.0 / $a}]
    return [dict create centre [expr {-$b / $a}] sigma $sigma \
        sigma_error [expr {sqrt($s11 / $det) / ($a * $a)}] decisions [llength $decisions]]
}

# Read where a margin walk first counts errors
# The walk starts from the trained code and steps one code at a time towards
# the end of the trim range, with the error count of each code walked. The
# codes passed before the first code with errors are the margin, as MARGINn
# counts them. A walk that reaches the range end with no error gives no
# failing code, and one that stops short of both gives no result.
proc measure::walk_edge {trained codes errors range_end} {
    foreach {name value} [list trained $trained "range end" $range_end] {
        if {![string is integer -strict $value]} {
            error "margin walk: $name is not a code: '$value'"
        }
    }
    if {$range_end == $trained} {
        return [dict create steps 0 last_free $trained first_failing {} range_end 1]
    }
    if {![llength $codes] || [llength $codes] != [llength $errors]} {
        error "margin walk: [llength $codes] codes for [llength $errors] error counts"
    }
    set direction [expr {$range_end > $trained ? 1 : -1}]
    set expected $trained
    set last_free $trained
    foreach code $codes count $errors {
        incr expected $direction
        if {![string is integer -strict $code] || $code != $expected} {
            error "margin walk: code '$code' where $expected comes next"
        }
        if {![string is integer -strict $count] || $count < 0} {
            error "margin walk: code $code counted '$count' errors"
        }
        if {$count > 0} {
            return [dict create steps [expr {abs($last_free - $trained)}] last_free $last_free \
                first_failing $code range_end 0]
        }
        set last_free $code
        if {$code == $range_end} {
            return [dict create steps [expr {abs($code - $trained)}] last_free $code first_failing {} \
                range_end 1]
        }
    }
    error "margin walk: no error from [lindex $codes 0] to [lindex $codes end], short of the range end $range_end"
}

# Count bit errors in each segment of a walk at one latency
# Each segment starts at a symbol of starts and holds length symbols, of
# which the first skip are left out while the new code settles.
proc measure::segment_errors {received sent starts length skip latency} {
    foreach {name value} [list length $length skip $skip latency $latency] {
        if {![string is integer -strict $value] || $value < 0} {
            error "segment errors: $name is not a count: '$value'"
        }
    }
    if {$skip >= $length} {
        error "segment errors: $skip of $length symbols left out leaves none"
    }
    set counts {}
    foreach start $starts {
        set comparison [compare_bits $received $sent [expr {$start + $skip}] [expr {$length - $skip}] \
            $latency $latency]
        lappend counts [dict get $comparison bit_errors]
    }
    return $counts
}
