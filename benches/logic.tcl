# Logic bench

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build logic]
set bench [file join $build logic_bench]
set reset_test [file join $build reset_test.vvp]
set agreement [file join $build model_agreement.vvp]
set garbled [file join $root tests cases logic frontend_garbled.params]
set listed [file join $root tests cases logic listed_misses.txt]

proc progress {text} {
    puts stderr "logic: $text"
    flush stderr
}

proc fail {text} {
    puts stderr "logic: error: $text"
    exit 1
}

# Check that make logic has built both simulations
foreach file [list $bench $reset_test $agreement] {
    if {![file exists $file]} {
        fail "$file is missing; run make logic first"
    }
}
cd $root

# Run a simulation, echo its output and return it with the exit status
proc simulate {command} {
    progress "running [join $command]"
    set status [catch {exec {*}$command 2>@1} output options]
    foreach line [split $output \n] {
        puts stderr "  | $line"
    }
    set code 0
    if {$status} {
        set code 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
    }
    return [list $code $output]
}

# Read the cases that are known to fail, each with its reason
set misses [dict create]
if {![file isfile $listed]} {
    fail "$listed is missing"
}
set channel [open $listed r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        fail "a listed miss needs a case name and a reason: $line"
    }
    dict set misses $name $reason
}
close $channel

# Self-checking cases around the front-end model
lassign [simulate [list $bench]] code output
if {$code != 0} {
    fail "the logic bench exited with status $code"
}
set failures {}
set cases 0
set case_failures 0
set unlisted_failures 0
set listed_failures 0
set seen {}
foreach line [split $output \n] {
    set line [string trim $line]
    if {$line eq {}} {
        continue
    }
    if {[regexp {^case (\S+): (PASS|FAIL) } $line -> name verdict]} {
        incr cases
        lappend seen $name
        if {$verdict eq "FAIL"} {
            incr case_failures
            if {[dict exists $misses $name]} {
                progress "case $name fails as listed: [dict get $misses $name]"
                incr listed_failures
            } else {
                incr unlisted_failures
            }
        } elseif {[dict exists $misses $name]} {
            progress "case $name is listed as a miss but passes, so the list is out of date"
            incr unlisted_failures
        }
    } elseif {[regexp {^failures = (\d+)$} $line -> value]} {
        if {$failures ne {}} {
            fail "the logic bench printed its failures twice"
        }
        set failures $value
    } elseif {[regexp {^cases = (\d+)$} $line]} {
    } elseif {[regexp {^- } $line]} {
    } else {
        fail "cannot parse this line of the logic bench: $line"
    }
}
if {$failures eq {}} {
    fail "the logic bench printed no failures line"
}
if {$cases == 0 || $failures != $case_failures} {
    fail "the logic bench counted $failures failures in $cases cases, its lines show $case_failures"
}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        fail "listed miss $name is not a case of the logic bench"
    }
}
set failures $unlisted_failures

# A garbled parameter file must stop the model
set scratch [file join $build garbled.out]
file delete $scratch
lassign [simulate [list $bench +params=$garbled +out=$scratch]] code output
if {$code == 0 || [file exists $scratch]} {
    progress "case garbled_params: FAIL the model accepted a garbled parameter file"
    incr failures
} else {
    progress "case garbled_params: PASS the model refused the garbled parameter file"
}

# The lane script's entry point: one training with nominal devices, every code written
set nominal [file join $root tests cases logic frontend_nominal.params]
set codes [file join $build single_training.out]
file delete $codes
lassign [simulate [list $bench +params=$nominal +oma=100 +seed=0 +out=$codes]] code output
set expected_names {ctle tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5 train_word_clocks
    done timed_out timeout_loop no_signal range_flags tap_range_flags sweep_end_flags failed
    chain_mv_0 chain_mv_1 chain_mv_2 slicer_mv_0 slicer_mv_1 slicer_mv_2 slicer_mv_3 slicer_mv_4 slicer_mv_5}

# Read a file of "name = number" lines, or nothing where the run failed
proc read_values {code path} {
    set values [dict create]
    if {$code == 0 && [file exists $path]} {
        set handle [open $path r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^(\w+) = (-?\d+(\.\d+)?)$} $line -> name value]} {
                dict set values $name $value
            } elseif {[string trim $line] ne {}} {
                fail "cannot parse this line of $path: $line"
            }
        }
        close $handle
    }
    return $values
}

proc missing_names {values names} {
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    return $missing
}

set values [read_values $code $codes]
set missing [missing_names $values $expected_names]
if {$code != 0 || [llength $missing] || [dict get $values done] != 1 || [dict get $values failed] != 0 ||
        [dict get $values timed_out] != 0 || [dict get $values train_word_clocks] > 65536 ||
        [dict get $values chain_mv_0] != 0 || [dict get $values slicer_mv_5] != 0} {
    progress "case single_training: FAIL status $code, missing {$missing}, values {$values}"
    incr failures
} else {
    progress "case single_training: PASS ctle [dict get $values ctle], [dict get $values train_word_clocks] word clocks, nominal devices at 100 uA"
}

# The same with a drawn device and the margin scan, as the lane script runs it
set scanned [file join $build single_scan.out]
file delete $scanned
lassign [simulate [list $bench +params=$nominal +oma=100 +seed=7 +scan +scan_window=32 +out=$scanned]] code output
set values [read_values $code $scanned]
set scan_names {scan_window_words scan_word_clocks}
for {set n 0} {$n < 6} {incr n} {
    lappend scan_names margin_below_$n margin_end_below_$n margin_above_$n margin_end_above_$n
}
set missing [missing_names $values [concat $expected_names $scan_names]]
set closed {}
if {![llength $missing]} {
    for {set n 0} {$n < 6} {incr n} {
        if {[dict get $values margin_below_$n] == 0 || [dict get $values margin_above_$n] == 0} {
            lappend closed $n
        }
    }
}
if {$code != 0 || [llength $missing] || [dict get $values scan_window_words] != 32 || [llength $closed] ||
        [dict get $values chain_mv_0] == 0} {
    progress "case single_scan: FAIL status $code, missing {$missing}, closed slicers {$closed}, values {$values}"
    incr failures
} else {
    progress "case single_scan: PASS seed 7 scanned in [dict get $values scan_word_clocks] word clocks at 32 words a code"
}

# Yield sweeps of known outcome: no mismatch yields every draw, a chain
# offset far beyond every range fails every draw in the dark loop
proc params_with {path changes} {
    set handle [open [file join $::root tests cases logic frontend_nominal.params] r]
    set text [read $handle]
    close $handle
    foreach {name value} $changes {
        if {![regsub -line "^$name .*\$" $text "$name $value" text]} {
            fail "frontend_nominal.params has no $name line"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set yield_names {yield_draws yield_first_seed yield_trained yield_inside yield_failed yield_timed_out yield_no_signal}
foreach {case changes draws expected} {
    yield_without_mismatch {chain_sigma_mv {0 0 0} slicer_sigma_mv 0} 3 {yield_inside 3 yield_failed 0}
    yield_beyond_ranges {chain_sigma_mv {2000 2000 2000}} 3 {yield_inside 0 yield_failed 3}
} {
    set file [file join $build $case.params]
    set out [file join $build $case.out]
    file delete $out
    params_with $file $changes
    lassign [simulate [list $bench +params=$file +yield=$draws +first_seed=500 +out=$out]] code output
    set values [read_values $code $out]
    set missing [missing_names $values $yield_names]
    set right [expr {$code == 0 && ![llength $missing] && [dict get $values yield_draws] == $draws}]
    foreach {name value} $expected {
        if {$right && [dict get $values $name] != $value} {
            set right 0
        }
    }
    if {$right} {
        progress "case $case: PASS $expected of $draws draws"
    } else {
        progress "case $case: FAIL status $code, missing {$missing}, values {$values}, expected {$expected}"
        incr failures
    }
}

# A yield sweep with no draws must stop
set out [file join $build yield_empty.out]
file delete $out
lassign [simulate [list $bench +params=$nominal +yield=0 +out=$out]] code output
if {$code == 0 || [file exists $out]} {
    progress "case yield_empty: FAIL a sweep of no draws ran"
    incr failures
} else {
    progress "case yield_empty: PASS a sweep of no draws stops"
}

# The same model run in both simulators must give the same decisions
proc agreement_line {output who} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[regexp {^agreement: words=\d+ checksum=[0-9a-f]{8} ones=\d+ } $line]} {
            set found $line
        } elseif {[regexp {^- } $line] || [regexp {\$finish called at} $line]} {
        } else {
            fail "cannot parse this line of the $who model run: $line"
        }
    }
    if {$found eq {}} {
        fail "the $who model run printed no agreement line"
    }
    return $found
}
lassign [simulate [list $bench +agreement]] code output
if {$code != 0} {
    fail "the Verilator model run exited with status $code"
}
set verilator_line [agreement_line $output Verilator]
lassign [simulate [list vvp -n $agreement]] code output
if {$code != 0} {
    fail "the Icarus model run exited with status $code"
}
set icarus_line [agreement_line $output Icarus]
if {$verilator_line ne $icarus_line} {
    progress "case model_agreement: FAIL Verilator and Icarus differ"
    incr failures
} else {
    progress "case model_agreement: PASS Verilator and Icarus give the same words, mean and offsets"
}

# Reset test in Icarus
lassign [simulate [list vvp -n $reset_test]] code output
if {$code != 0} {
    fail "the reset test exited with status $code"
}
set unknowns {}
foreach line [split $output \n] {
    set line [string trim $line]
    if {$line eq {}} {
        continue
    }
    if {[regexp {^reset_unknowns = (\d+)$} $line -> value]} {
        set unknowns $value
    } elseif {[regexp {^reset_test: \d+ unknown output bits } $line]} {
    } elseif {[regexp {\$finish called at} $line]} {
    } else {
        fail "cannot parse this line of the reset test: $line"
    }
}
if {$unknowns eq {}} {
    fail "the reset test printed no reset_unknowns line"
}

puts "failures = $failures"
puts "listed_misses = $listed_failures"
puts "reset_unknowns = $unknowns"
