# Merged extraction of a drawn cell

# Run by the Makefile as: magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl
# with CELL, GDS, SCHEMATIC and NETLIST in the environment. The lane simulates
# this netlist, so parallel fingers are merged into one device with a
# multiplier; the drawn cells' own sign-off keeps signoff's extraction, one
# device a finger.
crashbackups stop
drc off
set cell $env(CELL)
set folder [file dirname $env(NETLIST)]
file mkdir $folder

proc give_up {text} {
    puts "extract: error: $text"
    quit -noprompt
}

# Read the schematic's port order
set channel [open $env(SCHEMATIC) r]
set header {}
set inside 0
foreach line [split [read $channel] \n] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
        set inside 1
        set header [lrange $line 2 end]
    } elseif {$inside && [string match +* $line]} {
        lappend header {*}[lrange $line 1 end]
    } elseif {$inside} {
        break
    }
}
close $channel
set ports [lsearch -all -inline -not -glob $header *=*]
if {![llength $ports]} {
    give_up "no .subckt $cell in $env(SCHEMATIC)"
}

# Flatten the GDS so the extraction sees one cell
gds read $env(GDS)
if {[cellname list exists $cell] eq 0} {
    give_up "$env(GDS) holds no cell $cell"
}
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Number the ports as the schematic does
set index 1
foreach port $ports {
    if {[catch {port $port index $index}]} {
        give_up "the layout has no port $port"
    }
    incr index
}

# Extract capacitance only, parallel devices merged
# Magic writes its .ext files beside the netlist, so work from there
cd $folder
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
set raw ${cell}_raw.spice
ext2spice -o $raw

# Read each poly resistor's body net and its two terminals
# Magic extracts an rppd body as a net of its own, held only by capacitors,
# which would stop the operating point on a singular matrix. Its capacitance
# is split evenly between the resistor's two ends, as a lumped model of the
# distributed body.
set channel [open ${cell}_flat.ext r]
array set body {}
foreach line [split [read $channel] \n] {
    if {[regexp {^device rsubckt rppd } $line]} {
        set names [regexp -all -inline {"[^"]*"} $line]
        lassign [lmap name $names {string trim $name \"}] substrate net first second
        set body($net) [list $first $second]
    }
}
close $channel

# Join continuation lines
set channel [open $raw r]
set joined {}
foreach line [split [read $channel] \n] {
    if {[string match +* $line] && [llength $joined]} {
        lset joined end "[lindex $joined end] [string range $line 1 end]"
    } else {
        lappend joined $line
    }
}
close $channel

# Collect the nets that a device or a port touches
array set used {}
foreach port $ports {
    set used($port) 1
}
foreach line $joined {
    if {[regexp -nocase {^x} $line]} {
        set words [lrange $line 1 end]
        set first [lsearch -glob $words *=*]
        foreach net [lrange $words 0 [expr {$first - 2}]] {
            set used($net) 1
        }
    }
}

# Give each end of a capacitor its nets and weights
proc ends {net} {
    global body used
    if {[info exists body($net)]} {
        return [list [lindex $body($net) 0] 0.5 [lindex $body($net) 1] 0.5]
    }
    if {[info exists used($net)]} {
        return [list $net 1.0]
    }
    return {}
}

proc farads {text} {
    if {![regexp {^([-+0-9.eE]+)([afpn]?)$} $text -> number unit]} {
        give_up "capacitance '$text' cannot be read"
    }
    return [expr {$number * [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 {} 1.0} $unit]}]
}

# Keep device nets' capacitors, move resistor bodies' to their ends
# Magic writes the capacitors in a different order from run to run, and the
# order moves ngspice's results by rounding, so they are written sorted
set kept {}
set caps {}
array set moved {}
set lost 0.0
foreach line $joined {
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
        if {[info exists used($a)] && [info exists used($b)]} {
            lappend caps [list {*}[lsort [list $a $b]] $value]
            continue
        }
        set farad [farads $value]
        set left [ends $a]
        set right [ends $b]
        if {![llength $left] || ![llength $right]} {
            set lost [expr {$lost + $farad}]
            continue
        }
        foreach {p wp} $left {
            foreach {q wq} $right {
                if {$p ne $q} {
                    set key [lsort [list $p $q]]
                    lappend moved($key) [expr {$wp * $wq * $farad}]
                }
            }
        }
        continue
    }
    if {[regexp -nocase "^\\.subckt\\s+${cell}_flat\\s" $line]} {
        if {[lrange $line 2 end] ne $ports} {
            give_up "the extracted ports [lrange $line 2 end] are not the schematic's $ports"
        }
        set line ".subckt $cell [join $ports]"
    }
    if {[string match -nocase .ends* $line]} {
        set index 0
        foreach cap [lsort -index 0 [lsort -index 1 [lsort -index 2 $caps]]] {
            lappend kept [format "Cw%d %s %s %s" $index {*}$cap]
            incr index
        }
        set index 0
        foreach key [lsort [array names moved]] {
            set sum 0.0
            foreach part [lsort -real $moved($key)] {
                set sum [expr {$sum + $part}]
            }
            lappend kept [format "Cbody%d %s %s %.5gf" $index {*}$key [expr {1e15 * $sum}]]
            incr index
        }
    }
    lappend kept $line
}
set channel [open [file tail $env(NETLIST)] w]
puts $channel "* $cell, extracted by Magic with parallel devices merged, capacitance only"
puts $channel "* written by layout/extract.tcl from $env(GDS)"
puts $channel [join $kept \n]
close $channel
puts [format "extract: %s written to %s, %d resistor bodies moved to their ends, %.2f fF on other floating nets dropped" \
    $cell $env(NETLIST) [array size body] [expr {1e15 * $lost}]]
quit -noprompt
