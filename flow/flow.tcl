# Receive logic through the stock OpenROAD flow

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set cores 2
set seed 1

proc progress {text} {
    puts stderr "flow: $text"
    flush stderr
}

proc fail {text} {
    puts stderr "flow: error: $text"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Find the flow and the platform's libraries
set flow_home /opt/orfs/flow
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne {}} {
    set flow_home $env(FLOW_HOME)
}
set platform [file join $flow_home platforms ihp-sg13g2]
set libraries [file join $platform lib]
set slow_lib [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach path [list [file join $flow_home Makefile] $slow_lib $fast_lib] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}
set sources {}
foreach name {rx_reset_sync rx_word_pack rx_prbs7_generator rx_prbs7_checker rx_margin_scan rx_trainer rx_registers rx_logic} {
    set path [file join $root logic $name.sv]
    if {![file readable $path]} {
        fail "missing $path"
    }
    lappend sources $path
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set constraints [file join $work rx_logic.sdc]
file copy [file join $root flow rx_logic.sdc] $constraints

# Lay the tracks on the cells' grid, which the platform's tracks miss
set tracks {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_file [file join $work make_tracks.tcl] $tracks

# Hold Metal2 and Metal3 back in global routing, so that fewer routes crowd
# the pins there and detailed routing has fewer violations to repair
write_file [file join $work fastroute.tcl] [join {
    "set_global_routing_layer_adjustment Metal2 0.6"
    "set_global_routing_layer_adjustment Metal3 0.5"
    "set_global_routing_layer_adjustment Metal4-Metal5 0.3"
    "set_routing_layers -signal Metal2-Metal5"
} "\n"]\n

# Time the ports from the built tree before the timing repair after it
write_file [file join $work post_cts.tcl] {set ::clock_tree_built 1
read_sdc $::env(RX_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
}

# Write the design's configuration
write_file [file join $work config.mk] [string map [list \
    @SOURCES@ [join $sources " \\\n    "] \
    @SDC@ $constraints \
    @SLOW@ $slow_lib \
    @FAST@ $fast_lib \
    @WORK@ $work \
    @SEED@ $seed] {export PLATFORM = ihp-sg13g2
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export VERILOG_FILES = @SOURCES@
export SDC_FILE = @SDC@
export SYNTH_HDL_FRONTEND = slang

# Repair and time at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.05
export RX_LOGIC_SDC = @SDC@
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = @WORK@/post_cts.tcl

# Core with room for the power ring
export CORE_UTILIZATION = 40
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.50

# Leaves and root of the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = @WORK@/make_tracks.tcl
export FASTROUTE_TCL = @WORK@/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = @SEED@
}]

# Run the flow to its final report
set log [file join $work flow.log]
set design_config [file join $work config.mk]
set final_log [file join $work logs ihp-sg13g2 rx_logic base 6_report.log]
progress "running the flow in $work with $cores cores, log in $log"
set env(TMPDIR) /tmp
set command [list make -C $flow_home DESIGN_CONFIG=$design_config WORK_HOME=$work \
    NUM_CORES=$cores $final_log]
set cpu_file [file join $work cpu_time.txt]
set status [catch {exec bash -c "[join $command] > $log 2>&1; status=\$?; times > $cpu_file; exit \$status"}]
set times [split [string trim [read_file $cpu_file]] \n]
if {[llength $times] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $times 1] -> \
        user_minutes user_seconds system_minutes system_seconds]} {
    fail "cannot read the flow's CPU time from '$times'"
}
set cpu [expr {60 * ($user_minutes + $system_minutes) + $user_seconds + $system_seconds}]
progress [format "flow CPU time %.0f s" $cpu]
if {$status} {
    fail "the flow failed, see $log"
}

# Read a figure from one of the flow's metric files
proc metric {path name} {
    set text [read_file $path]
    set number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline "\"$name\": ($number)\[,\n\]" $text]
    if {[llength $found] != 2} {
        fail "expected one number for $name in $path"
    }
    return [lindex $found 1]
}

# Count what the detailed router left, from its log and its report
set logs [file join $work logs ihp-sg13g2 rx_logic base]
set reports [file join $work reports ihp-sg13g2 rx_logic base]
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} \
    [read_file [file join $logs 5_2_route.log]]]
if {![llength $counts]} {
    fail "the detailed router's log has no count of violations"
}
set violations [lindex $counts end]
set listed [regexp -all -line {^\s*violation type:} [read_file [file join $reports 5_route_drc.rpt]]]
if {$listed != $violations} {
    fail "the detailed router counted $violations violations but its report lists $listed"
}

# Read the final timing at both corners, and the cells
set final [file join $logs 6_report.json]
set setup [metric $final finish__timing__setup__ws]
set hold [metric $final finish__timing__hold__ws]
set cells [metric $final finish__design__instance__count__stdcell]
set area [metric $final finish__design__instance__area__stdcell]

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "cells = $cells"
puts [format "cell_area_um2 = %.0f" $area]
puts [format "cpu_minutes = %.1f" [expr {$cpu / 60.0}]]
