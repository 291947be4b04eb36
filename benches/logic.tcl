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
    done timed_out timeout_loop no_signal range_flags tap_range_flags sweep_end_flags}
set values [dict create]
if {$code == 0 && [file exists $codes]} {
    set handle [open $codes r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {[string trim $line] ne {}} {
            fail "cannot parse this line of the trained codes: $line"
        }
    }
    close $handle
}
set missing {}
foreach name $expected_names {
    if {![dict exists $values $name]} {
        lappend missing $name
    }
}
if {$code != 0 || [llength $missing] || [dict get $values done] != 1 ||
        [dict get $values timed_out] != 0 || [dict get $values train_word_clocks] > 65536} {
    progress "case single_training: FAIL status $code, missing {$missing}, values {$values}"
    incr failures
} else {
    progress "case single_training: PASS ctle [dict get $values ctle], [dict get $values train_word_clocks] word clocks, nominal devices at 100 uA"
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
