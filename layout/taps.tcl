# Threshold taps layout

# Work in um; the kit's KLayout deck judges the GDS, so Magic's own DRC stays off
load taps -silent
units microns
snap internal
drc off

# Place one kit device with its diffusion centre at x y, one cell for each size
proc device {name type x y params} {
    global device_cells
    if {![info exists device_cells($type,$params)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type scratch {*}$params
        set device_cells($type,$params) [instance list celldef scratch]
        select cell scratch
        delete
    }
    getcell $device_cells($type,$params) child 0 0 parent $x $y
    identify $name
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Stack vias from metal a to metal b at x y. Pads between the two ends are
# 0.4 um square to meet the 0.144 um2 minimum area of metal2 to metal4.
proc via {x y a b} {
    for {set n $a} {$n <= $b} {incr n} {
        set h [expr {($n > $a && $n < $b) ? 0.2 : 0.15}]
        rect metal$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set n $a} {$n < $b} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Draw a wire of the given width between two points on one axis
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw substrate and well ties as a diffusion strip round a contact strip
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}
proc pring {x1 y1 x2 y2 width} {
    ptap $x1 $y1 $x2 [expr {$y1 + $width}]
    ptap $x1 [expr {$y2 - $width}] $x2 $y2
    ptap $x1 $y1 [expr {$x1 + $width}] $y2
    ptap [expr {$x2 - $width}] $y1 $x2 $y2
}

# Place a MOS device centred on its diffusion and strap its fingers: gates on
# the generator's metal1 bar, drains (even contacts) on a metal2 bar through
# the diffusion, sources (odd contacts) on a metal1 bar 0.5 um beyond it. side 1
# puts the gate contacts above the diffusion, -1 below. The generator centres
# its cell, so with contacts on one side the diffusion sits 0.095 um off the
# origin, and it spaces contacts at l + 0.38 um.
proc mos {name type w l nf x y side} {
    set params [list w $w l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    if {$side > 0} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    device $name $type $x [expr {$y + 0.095 * $side}] $params
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set gate_y [expr {$y + $side * ($w / 2.0 + 0.22)}]
    set source_y [expr {$y - $side * ($w / 2.0 + 0.5)}]
    if {$nf > 1} {
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$x0 + $i * $pitch}]
            if {$i % 2 == 0} {
                via $cx $y 1 2
            } else {
                vwire metal1 $cx $y $source_y 0.26
            }
        }
        set last_drain [expr {$x0 + 2 * ($nf / 2) * $pitch}]
        hwire metal2 $x0 $last_drain $y 0.3
        set last_source [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
        hwire metal1 [expr {$x0 + $pitch}] $last_source $source_y 0.3
    }
    return [list $x0 $xn $gate_y $source_y]
}

# Draw a poly resistor along y, centred at x y, and return its two terminal y
proc resistor {name w l x y} {
    device $name rppd $x $y [list w $w l $l m 1 b 0 bar 0 guard 0 vias 0]
    set end [expr {$l / 2.0 + 0.28}]
    return [list [expr {$y - $end}] [expr {$y + $end}]]
}

# Draw a MIM capacitor centred at x y. Its top plate is covered with TopMetal1,
# which runs along x or y to a TopVia1 and via stack down to metal4 at top_x top_y.
proc mim {name size x y {top_x ""} {top_y ""}} {
    device $name cap_cmim $x $y [list w $size l $size]
    set half [expr {$size / 2.0 - 0.2}]
    rect metal6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$top_x eq ""} {
        return
    }
    if {$top_y == $y} {
        hwire metal6 $x $top_x $y 2.0
    } else {
        vwire metal6 $top_x $y $top_y 2.0
    }
    rect metal5 [expr {$top_x - 0.85}] [expr {$top_y - 0.85}] [expr {$top_x + 0.85}] [expr {$top_y + 0.85}]
    rect metal6 [expr {$top_x - 0.85}] [expr {$top_y - 0.85}] [expr {$top_x + 0.85}] [expr {$top_y + 0.85}]
    rect via5 [expr {$top_x - 0.31}] [expr {$top_y - 0.31}] [expr {$top_x + 0.31}] [expr {$top_y + 0.31}]
    via $top_x $top_y 4 5
}

# Draw the coarse DAC of one level. Each unit is one row: the P source and its
# switch in the well on the left, then the N switch and sink, in series through
# metal1 between their contacts, with d4 between the two switches. Each bit has
# three rows of logic below its units: a NAND of the bit and the inverted sign
# drives the P switches and a NOR of the two drives the N switches, so a switch
# conducts only while its unit is steered to d4. The node between a unit and its
# switch has a metal2 track along y, which joins that node of all the bit's units.
set row_pitch 2.0  ;# the 4 um gates' poly needs 1.73 um from row to row
set dac_devices {
    up sg13_lv_pmos 1   4    2.9
    bp sg13_lv_pmos 0.3 0.13 7.85
    bn sg13_lv_nmos 0.3 0.13 9.55
    un sg13_lv_nmos 0.5 4    14.5
}
set vdda_edge -1.0
set vss_edge 17.4

# Columns of the logic and its metal2 tracks, from the block's left edge. The
# inverted sign, head and foot tracks run through the unit rows, clear of the
# bias, switch gate and inner node tracks there.
set dac_x(sign_p) 1.6
set dac_x(signb_p) 4.6
set dac_x(head) 5.4      ;# at 5.3 its pad left a Metal1 notch beside the head device's drain
set dac_x(bit_p) 6.3
set dac_x(nand) 7.85     ;# the P switches' gates
set dac_x(nor) 9.55      ;# the N switches' gates
set dac_x(bit_n) 10.3
set dac_x(n_inner) 10.3  ;# not midway between the N switch and sink, which meets the foot track
set dac_x(foot) 11.1
set dac_x(signb_n) 12.0
set dac_x(sign_n) 13.0

# Draw the named devices of a DAC row in series from the left x, with a gate
# via on each, and return the x of each node between them
proc dac_row {bx y prefix names left right} {
    global dac_devices
    set nodes {}
    set from $left
    foreach {key type w l x} $dac_devices {
        if {[lsearch $names $key] < 0} {
            continue
        }
        set x [expr {$bx + $x}]
        set contact [expr {$l / 2.0 + 0.19}]
        mos ${prefix}_$key $type $w $l 1 $x $y 1
        hwire metal1 $from [expr {$x - $contact}] $y 0.2
        lappend nodes [expr {($from + $x - $contact) / 2.0}]
        via $x [expr {$y + $w / 2.0 + 0.32}] 1 2
        set from [expr {$x + $contact}]
    }
    hwire metal1 $from $right $y 0.2
    return [lrange $nodes 1 end]
}

# Place a minimum logic device in a column, with or without a gate via to metal2
proc dac_gate {name type bx column y {gate_via 1}} {
    global dac_x
    set w [expr {$type eq "sg13_lv_pmos" ? 0.5 : 0.3}]
    set x [expr {$bx + $dac_x($column)}]
    mos $name $type $w 0.13 1 $x $y 1
    if {$gate_via} {
        via $x [expr {$y + $w / 2.0 + 0.32}] 1 2
    }
}

# Draw a row's metal1 between pairs of points. A point is a column's track, a
# column and a side (-1 the left contact of its device, 1 the right, 0.255 um
# off a 0.13 um gate), or an x.
proc dac_wires {bx y points} {
    global dac_x
    set xs {}
    foreach point $points {
        lassign $point column side
        if {[info exists dac_x($column)]} {
            set side [expr {$side eq "" ? 0 : $side}]
            lappend xs [expr {$bx + $dac_x($column) + 0.255 * $side}]
        } else {
            lappend xs [expr {$bx + $point}]
        }
    }
    foreach {x1 x2} $xs {
        hwire metal1 $x1 $x2 $y 0.2
    }
}

# Drop a via from a row's metal1 to the track of each named column
proc dac_taps {bx y columns} {
    global dac_x
    foreach column $columns {
        via [expr {$bx + $dac_x($column)}] $y 1 2
    }
}

# Take a row's two gates up to a metal1 bar, which is the input pin. The
# risers are as wide as a gate via's pad, which would leave a notch otherwise.
proc dac_pin {name bx y p_column n_column} {
    global dac_x
    set p [expr {$bx + $dac_x($p_column)}]
    set n [expr {$bx + $dac_x($n_column)}]
    set bar_y [expr {$y + 0.85}]
    rect metal1 [expr {$p - 0.15}] [expr {$y + 0.42}] [expr {$p + 0.15}] $bar_y
    rect metal1 [expr {$n - 0.15}] [expr {$y + 0.32}] [expr {$n + 0.15}] $bar_y
    pin $name metal1 [expr {$p - 0.15}] [expr {$bar_y - 0.1}] [expr {$n + 0.15}] [expr {$bar_y + 0.1}]
    return $bar_y
}

# Metal2 track along a column
proc dac_track {bx column y1 y2} {
    global dac_x
    vwire metal2 [expr {$bx + $dac_x($column)}] $y1 $y2 0.3
}

proc dac_level {bx y0 level} {
    global row_pitch vdda_edge vss_edge
    set left $vdda_edge
    set right $vss_edge
    set prefix dac$level

    # The d4 track runs midway between the P and N switches
    set d4_x [expr {$bx + 8.7}]
    set row 0

    # Bit 5 sinks alone through a switch gated by the sign
    set bit5_y [expr {$y0 + 1.0}]
    dac_row $bx $bit5_y ${prefix}_b5 {bn un} $d4_x [expr {$bx + $right}]
    via $d4_x $bit5_y 1 3
    incr row

    # Sign inverter and sign pin
    set sign_y [expr {$y0 + 1.0 + $row * $row_pitch}]
    dac_gate ${prefix}_sp sg13_lv_pmos $bx sign_p $sign_y 0
    dac_gate ${prefix}_sn sg13_lv_nmos $bx sign_n $sign_y 0
    dac_wires $bx $sign_y [list $left {sign_p -1} {sign_p 1} {sign_n -1} {sign_n 1} $right]
    dac_taps $bx $sign_y {signb_p signb_n}
    set bar_y [dac_pin tap${level}_5 $bx $sign_y sign_p sign_n]
    via [expr {$bx + 9.55}] $bar_y 1 2
    vwire metal2 [expr {$bx + 9.55}] [expr {$bit5_y + 0.47}] $bar_y 0.3
    incr row

    # Shared NOR head and NAND foot. The gates that one of them joins are all
    # driven to one level whenever it conducts, so five bits can share it.
    set head_y [expr {$y0 + 1.0 + $row * $row_pitch}]
    dac_gate ${prefix}_head sg13_lv_pmos $bx signb_p $head_y
    dac_gate ${prefix}_foot sg13_lv_nmos $bx signb_n $head_y
    dac_wires $bx $head_y [list $left {signb_p -1} {signb_p 1} head foot {signb_n -1} {signb_n 1} $right]
    dac_taps $bx $head_y {head foot}
    incr row

    for {set bit 0} {$bit < 5} {incr bit} {
        set name ${prefix}_b$bit

        # NAND sign pull-up, bit pull-down
        set nand_y [expr {$y0 + 1.0 + $row * $row_pitch}]
        dac_gate ${name}_nand_s sg13_lv_pmos $bx signb_p $nand_y
        dac_gate ${name}_nand_b sg13_lv_nmos $bx bit_n $nand_y
        dac_wires $bx $nand_y [list $left {signb_p -1} {signb_p 1} {bit_n -1} {bit_n 1} foot]
        dac_taps $bx $nand_y {nand foot}
        incr row

        # Bit inputs and pin
        set bit_y [expr {$y0 + 1.0 + $row * $row_pitch}]
        dac_gate ${name}_nand_p sg13_lv_pmos $bx bit_p $bit_y
        dac_gate ${name}_nor_n sg13_lv_nmos $bx bit_n $bit_y
        dac_wires $bx $bit_y [list $left {bit_p -1} {bit_p 1} nand nor {bit_n -1} {bit_n 1} $right]
        dac_taps $bx $bit_y {nand nor}
        dac_pin tap${level}_$bit $bx $bit_y bit_p bit_n
        incr row

        # NOR bit pull-up, sign pull-down
        set nor_y [expr {$y0 + 1.0 + $row * $row_pitch}]
        dac_gate ${name}_nor_p sg13_lv_pmos $bx bit_p $nor_y
        dac_gate ${name}_nor_s sg13_lv_nmos $bx signb_n $nor_y
        dac_wires $bx $nor_y [list head {bit_p -1} {bit_p 1} {signb_n -1} {signb_n 1} $right]
        dac_taps $bx $nor_y {head nor}
        dac_track $bx bit_p [expr {$bit_y + 0.57}] [expr {$nor_y + 0.57}]
        dac_track $bx bit_n [expr {$nand_y + 0.47}] [expr {$bit_y + 0.47}]
        incr row

        # Draw the bit's 2^bit equal units; bit 0's inner nodes need no track
        set first [expr {$y0 + 1.0 + $row * $row_pitch}]
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            set y [expr {$y0 + 1.0 + $row * $row_pitch}]
            lassign [dac_row $bx $y ${name}u$unit {up bp bn un} [expr {$bx + $left}] [expr {$bx + $right}]] \
                p_inner
            via $d4_x $y 1 3
            if {$bit > 0} {
                via $p_inner $y 1 2
                dac_taps $bx $y n_inner
            }
            incr row
        }

        # Inner node and switch gate tracks
        if {$bit > 0} {
            vwire metal2 $p_inner $first $y 0.3
            dac_track $bx n_inner $first $y
        }
        dac_track $bx nand $nand_y [expr {$y + 0.47}]
        dac_track $bx nor $bit_y [expr {$y + 0.47}]
    }
    set top [expr {$y0 + $row * $row_pitch}]

    # Inverted sign, head and foot tracks
    dac_track $bx signb_p $sign_y [expr {$nand_y + 0.57}]
    dac_track $bx signb_n $sign_y [expr {$nor_y + 0.47}]
    dac_track $bx head $head_y $nor_y
    dac_track $bx foot $head_y $nand_y

    # Run the bias gate tracks down to their buses below the rows
    vwire metal2 [expr {$bx + 2.9}] [expr {$y0 - 1.0}] $top 0.3
    vwire metal2 [expr {$bx + 14.5}] [expr {$y0 - 2.0}] $top 0.3
    via [expr {$bx + 2.9}] [expr {$y0 - 1.0}] 2 3
    via [expr {$bx + 14.5}] [expr {$y0 - 2.0}] 2 3

    # Run d4 on metal3, clear of the metal2 gate tracks beside it, then lift it to metal4
    vwire metal3 $d4_x [expr {$y0 + 1.0}] [expr {$top - 0.3}] 0.3
    via $d4_x [expr {$top - 0.3}] 3 4
    return $top
}

# Draw the well and supply strips of one DAC or bias block, from y0 to top
proc dac_supplies {bx y0 top} {
    rect nwell [expr {$bx - 2.0}] [expr {$y0 - 0.5}] [expr {$bx + 8.7}] [expr {$top + 0.5}]
    ntap [expr {$bx - 1.6}] $y0 [expr {$bx - 0.4}] $top
    vwire metal1 [expr {$bx - 1.0}] $top [expr {$top + 1.7}] 1.2
    via [expr {$bx - 1.0}] [expr {$top + 1.7}] 1 3
    ptap [expr {$bx + 17.2}] $y0 [expr {$bx + 18.4}] $top
    vwire metal1 [expr {$bx + 17.8}] [expr {$y0 - 3.5}] $y0 1.2
    via [expr {$bx + 17.8}] [expr {$y0 - 3.5}] 1 3
}

# Draw the bias mirror in DAC rows with the DAC's own unit cells: the P diode
# with the N mirror that feeds it, alternating with the N diode
proc bias_block {bx y0} {
    global row_pitch
    for {set row 0} {$row < 32} {incr row} {
        set y [expr {$y0 + 1.0 + $row * $row_pitch}]
        set unit [expr {$row / 2}]
        if {$row % 2 == 0} {
            mos bias_p$unit sg13_lv_pmos 1 4 1 [expr {$bx + 2.9}] $y 1
            mos bias_m$unit sg13_lv_nmos 0.5 4 1 [expr {$bx + 14.5}] $y 1
            hwire metal1 [expr {$bx - 1.0}] [expr {$bx + 0.71}] $y 0.2
            hwire metal1 [expr {$bx + 5.09}] [expr {$bx + 12.31}] $y 0.2
            rect metal1 [expr {$bx + 4.83}] [expr {$y + 0.3}] [expr {$bx + 5.22}] [expr {$y + 0.8}]  ;# drain to gate
            via [expr {$bx + 2.9}] [expr {$y + 0.77}] 1 2
        } else {
            mos bias_n$unit sg13_lv_nmos 0.5 4 1 [expr {$bx + 14.5}] $y 1
            rect metal1 [expr {$bx + 12.18}] [expr {$y + 0.1}] [expr {$bx + 12.6}] [expr {$y + 0.55}]  ;# drain to gate
        }
        hwire metal1 [expr {$bx + 16.69}] [expr {$bx + 17.4}] $y 0.2
        via [expr {$bx + 14.5}] [expr {$y + 0.57}] 1 2
    }
    set top [expr {$y0 + 32 * $row_pitch}]
    vwire metal2 [expr {$bx + 2.9}] [expr {$y0 - 1.0}] $top 0.3
    vwire metal2 [expr {$bx + 14.5}] [expr {$y0 - 2.0}] $top 0.3
    via [expr {$bx + 2.9}] [expr {$y0 - 1.0}] 2 3
    via [expr {$bx + 14.5}] [expr {$y0 - 2.0}] 2 3
    return $top
}

# Set the floor plan: the DAC rows at the bottom, the stage 4 loads above them,
# then the four stage 4 and 5 slices, then the MIM capacitors
set y0 30.0                     ;# room for the bias capacitors below the DAC
set blocks {6.0 27.5 49.0 70.5} ;# bias mirror, then the tap0, tap1 and tap2 DACs
set cell_left -3.5
set cell_right 93.5

# Draw the DAC rows, the bias rows and their supplies
set bias_top [bias_block [lindex $blocks 0] $y0]
set d4_nets {d4_06 d4_10 d4_14}
for {set level 0} {$level < 3} {incr level} {
    set dac_top [dac_level [lindex $blocks [expr {$level + 1}]] $y0 $level]
}
foreach bx $blocks {
    dac_supplies $bx $y0 $dac_top
}

# Run the DAC rails and bias buses across the blocks
hwire metal3 $cell_left $cell_right [expr {$dac_top + 1.7}] 1.0
hwire metal3 $cell_left $cell_right [expr {$y0 - 3.5}] 1.0
hwire metal3 [expr {[lindex $blocks 0] + 2.0}] [expr {[lindex $blocks 3] + 15.0}] [expr {$y0 - 1.0}] 0.4
hwire metal3 [expr {[lindex $blocks 0] + 2.0}] [expr {[lindex $blocks 3] + 15.0}] [expr {$y0 - 2.0}] 0.4
pring 2.2 [expr {$y0 - 5.4}] 90.2 [expr {$dac_top + 3.4}] 0.8

# Draw the stage 4 loads: 20 equal units in one row, each an inverter with its
# feedback resistor below it. The order puts each level's centroid within 0.17
# of a unit pitch of the row's centre (06 x3, 10 x5, 14 x7, dummy x5); odd
# counts cannot all share one centre. A resistor-only dummy closes each end.
set load_order {10 06 14 d 14 14 d d 10 14 10 14 06 10 d 06 14 10 d 14}
set load_pitch 2.5  ;# 1 um resistors 1.5 um apart, with room for two tracks a unit
set load_x0 20.0
set l0 [expr {$dac_top + 5.0}]
set bus_y0 [expr {$l0 + 35.0}]
set load_buses {a4_06 a4_10 a4_14 a4_d d4_06 d4_10 d4_14 d4_d}
proc bus_y {net} {
    global load_buses bus_y0
    return [expr {$bus_y0 + 0.8 * [lsearch $load_buses $net]}]  ;# 0.5 um gaps cut the coupling between levels
}

# Note each bus tap, so that a bus spans its own taps alone
proc bus_tap {net x layer} {
    global bus_taps
    via $x [bus_y $net] $layer 3
    lappend bus_taps($net) $x
}

set n_units [llength $load_order]
for {set i -1} {$i <= $n_units} {incr i} {
    set ux [expr {$load_x0 + $i * $load_pitch}]

    # Stack the unit: its resistor inside the p-tap guard, then the N device,
    # the gates, and the P device in the well, all centred on one x
    lassign [resistor load_r[expr {$i + 1}] 1 17.72 $ux [expr {$l0 + 11.0}]] r_bottom r_top
    if {$i < 0 || $i == $n_units} {
        # Tie both ends of an end dummy's resistor to vss
        vwire metal1 $ux $r_top [expr {$l0 + 21.5}] 0.6
        vwire metal1 $ux $l0 $r_bottom 0.6
        continue
    }
    set tag [lindex $load_order $i]
    mos load_n$i sg13_lv_nmos 3 0.13 1 $ux [expr {$l0 + 24.4}] 1
    mos load_p$i sg13_lv_pmos 4.8 0.13 1 $ux [expr {$l0 + 29.8}] -1

    # Join the gates between the two devices and take them to the resistor top
    rect metal1 [expr {$ux - 0.13}] [expr {$l0 + 26.12}] [expr {$ux + 0.13}] [expr {$l0 + 27.18}]
    hwire metal1 $ux [expr {$ux + 1.0}] [expr {$l0 + 26.65}] 0.3
    via [expr {$ux + 1.0}] [expr {$l0 + 26.65}] 1 2
    hwire metal1 $ux [expr {$ux + 1.0}] $r_top 0.3
    via [expr {$ux + 1.0}] $r_top 1 2
    vwire metal2 [expr {$ux + 1.0}] $r_top [bus_y d4_$tag] 0.3
    bus_tap d4_$tag [expr {$ux + 1.0}] 2

    # Join the drains and the resistor bottom on one metal2 track
    set drain_x [expr {$ux - 0.255}]
    via $drain_x [expr {$l0 + 24.4}] 1 2
    via $drain_x [expr {$l0 + 29.8}] 1 2
    via $drain_x $r_bottom 1 2
    vwire metal2 $drain_x $r_bottom [bus_y a4_$tag] 0.3
    bus_tap a4_$tag $drain_x 2

    # Take the sources to the rails
    vwire metal1 [expr {$ux + 0.255}] [expr {$l0 + 21.7}] [expr {$l0 + 24.4}] 0.26
    vwire metal1 [expr {$ux + 0.255}] [expr {$l0 + 29.8}] [expr {$l0 + 33.3}] 0.26
}

# Add the load row's rails, well and guard
set load_left [expr {$load_x0 - 2 * $load_pitch}]
set load_right [expr {$load_x0 + ($n_units + 1) * $load_pitch}]
ptap $load_left $l0 $load_right [expr {$l0 + 0.8}]
ptap $load_left [expr {$l0 + 21.2}] $load_right [expr {$l0 + 22.2}]
ptap $load_left $l0 [expr {$load_left + 0.8}] [expr {$l0 + 22.2}]
ptap [expr {$load_right - 0.8}] $l0 $load_right [expr {$l0 + 22.2}]
rect nwell [expr {$load_left - 0.4}] [expr {$l0 + 26.7}] [expr {$load_right + 0.4}] [expr {$l0 + 34.2}]
ntap $load_left [expr {$l0 + 32.8}] $load_right [expr {$l0 + 33.8}]
via [expr {$load_left + 0.4}] [expr {$l0 + 33.3}] 1 3
hwire metal3 $cell_left [expr {$load_left + 0.4}] [expr {$l0 + 33.3}] 1.0
via [expr {$load_right - 0.4}] [expr {$l0 + 21.7}] 1 3
hwire metal3 [expr {$load_right - 0.4}] $cell_right [expr {$l0 + 21.7}] 1.0

# Bring each level's DAC output up to its d4 bus on metal4
for {set level 0} {$level < 3} {incr level} {
    set x [expr {[lindex $blocks [expr {$level + 1}]] + 8.7}]
    vwire metal4 $x [expr {$dac_top - 0.3}] [bus_y [lindex $d4_nets $level]] 0.3
    via $x [bus_y [lindex $d4_nets $level]] 3 4
    lappend bus_taps([lindex $d4_nets $level]) $x
}

# Draw the stage 4 inputs and stage 5 of the four outputs, each slice alike: N
# devices with their sources on one bar below, P devices with their sources on
# one bar above, gates meeting in between
set s0 [expr {$l0 + 42.0}]
set slices {06 16.0  10 32.0  d 48.0  14 64.0}  ;# the dummy inside the row, not at an end
foreach {tag sx} $slices {
    set x4 [expr {$sx + 2.0}]
    set x5 [expr {$sx + 7.0}]
    set x5l [expr {$sx + 12.0}]
    set nbar [expr {$s0 + 7.0}]
    set pbar [expr {$s0 + 18.0}]

    # Place the stage 4 pair, its degeneration resistors and stage 5 with its diode loads
    mos st4n_$tag sg13_lv_nmos 2.5 0.13 7 $x4 [expr {$nbar + 1.75}] 1
    mos st5n_$tag sg13_lv_nmos 2.5 0.13 10 $x5 [expr {$nbar + 1.75}] 1
    mos st5ln_$tag sg13_lv_nmos 1.7 0.13 4 $x5l [expr {$nbar + 1.35}] 1
    mos st4p_$tag sg13_lv_pmos 3.25 0.13 2 $x4 [expr {$pbar - 2.125}] -1
    mos st5p_$tag sg13_lv_pmos 4 0.13 10 $x5 [expr {$pbar - 2.5}] -1
    mos st5lp_$tag sg13_lv_pmos 2.72 0.13 4 $x5l [expr {$pbar - 1.86}] -1
    lassign [resistor st4rn_$tag 2 2.816 $x4 [expr {$s0 + 3.0}]] rn_bottom rn_top
    lassign [resistor st4rp_$tag 4 1.271 $x4 [expr {$s0 + 21.5}]] rp_bottom rp_top

    # Join each pair's gates between the rows
    rect metal1 [expr {$x4 - 0.15}] [expr {$s0 + 10.22}] [expr {$x4 + 0.15}] [expr {$s0 + 14.03}]
    rect metal1 [expr {$x5 - 0.15}] [expr {$s0 + 10.22}] [expr {$x5 + 0.15}] [expr {$s0 + 13.28}]

    # Join the drains: d4 at the input pair, the output at stage 5 and its loads
    vwire metal2 [expr {$sx + 1.49}] [expr {$nbar + 1.75}] [expr {$pbar - 2.125}] 0.3
    vwire metal2 [expr {$sx + 9.55}] [expr {$nbar + 1.75}] [expr {$pbar - 2.5}] 0.3
    rect metal2 [expr {$sx + 9.55}] [expr {$nbar + 1.2}] [expr {$sx + 10.98}] [expr {$nbar + 1.9}]
    rect metal2 [expr {$sx + 9.55}] [expr {$pbar - 2.65}] [expr {$sx + 10.98}] [expr {$pbar - 1.71}]

    # Tie each diode load's gates to its drains
    via [expr {$sx + 12.765}] [expr {$s0 + 9.52}] 1 2
    vwire metal2 [expr {$sx + 12.765}] [expr {$nbar + 1.35}] [expr {$s0 + 9.52}] 0.3
    via [expr {$sx + 12.765}] [expr {$s0 + 14.46}] 1 2
    vwire metal2 [expr {$sx + 12.765}] [expr {$s0 + 14.46}] [expr {$pbar - 1.86}] 0.3

    # Take stage 5's sources to the rails and the input pair's to its resistors
    hwire metal1 [expr {$sx + 4.96}] [expr {$sx + 12.51}] $nbar 0.3
    vwire metal1 [expr {$sx + 8.0}] [expr {$s0 + 6.0}] $nbar 0.3
    hwire metal1 [expr {$sx + 4.96}] [expr {$sx + 12.51}] $pbar 0.3
    vwire metal1 [expr {$sx + 8.0}] $pbar [expr {$s0 + 19.0}] 0.3
    hwire metal1 [expr {$sx + 0.3}] [expr {$sx + 3.785}] $nbar 0.3
    via $x4 $rn_top 1 2
    via $x4 $nbar 1 2
    vwire metal2 $x4 $rn_top $nbar 0.3
    vwire metal1 $x4 [expr {$s0 + 0.4}] $rn_bottom 0.6
    via $x4 $rp_bottom 1 2
    via $x4 $pbar 1 2
    vwire metal2 $x4 $pbar $rp_bottom 0.3
    via $x4 $rp_top 1 3

    # Take d4, a4 and the output to the buses and the pin
    via [expr {$sx + 1.49}] [expr {$s0 + 11.9}] 2 4
    vwire metal4 [expr {$sx + 1.49}] [bus_y d4_$tag] [expr {$s0 + 11.9}] 0.3
    via [expr {$sx + 1.49}] [bus_y d4_$tag] 3 4
    lappend bus_taps(d4_$tag) [expr {$sx + 1.49}]
    via $x5 [expr {$s0 + 11.9}] 1 4
    vwire metal4 $x5 [bus_y a4_$tag] [expr {$s0 + 11.9}] 0.3
    via $x5 [bus_y a4_$tag] 3 4
    lappend bus_taps(a4_$tag) $x5
    set out_net [expr {$tag eq "d" ? "ref" : "out$tag"}]
    pin $out_net metal2 [expr {$sx + 9.4}] [expr {$s0 + 11.0}] [expr {$sx + 9.7}] [expr {$s0 + 13.0}]

    # Lift the stage 4 source node to its bypass capacitor; the dummy has none
    if {$tag ne "d"} {
        via [expr {$sx + 0.3}] $nbar 1 4
        vwire metal4 [expr {$sx + 0.3}] $nbar [expr {$s0 + 27.0}] 0.3
    }
}

# Draw each load bus from its first tap to its last
foreach net $load_buses {
    set taps [lsort -real $bus_taps($net)]
    hwire metal3 [lindex $taps 0] [lindex $taps end] [bus_y $net] 0.3
}

# Feed the three main slices on metal3 and the dummy on metal4
hwire metal3 16.0 [expr {64.0 + 2.3}] [expr {$s0 + 11.2}] 0.4
foreach sx {16.0 32.0 64.0} {
    via [expr {$sx + 2.1}] [expr {$s0 + 11.2}] 1 3
}
pin main metal3 16.0 [expr {$s0 + 11.0}] 17.0 [expr {$s0 + 11.4}]
via 50.1 [expr {$s0 + 12.6}] 1 4
pin dummy metal4 49.95 [expr {$s0 + 12.45}] 50.25 [expr {$s0 + 13.6}]

# Add the slices' rails, well and guard
ptap 14.5 [expr {$s0 + 5.6}] 81.5 [expr {$s0 + 6.4}]
pring 14.5 $s0 81.5 [expr {$s0 + 24.8}] 0.8
rect nwell 15.8 [expr {$s0 + 12.9}] 80.2 [expr {$s0 + 19.8}]
ntap 16.2 [expr {$s0 + 18.6}] 79.8 [expr {$s0 + 19.4}]
hwire metal3 $cell_left $cell_right [expr {$s0 + 22.8}] 1.0
foreach sx {16.0 32.0 48.0 64.0} {
    via [expr {$sx + 12.0}] [expr {$s0 + 19.0}] 1 3
    vwire metal3 [expr {$sx + 12.0}] [expr {$s0 + 19.0}] [expr {$s0 + 22.8}] 0.3
}
via 81.1 [expr {$s0 + 3.0}] 1 3
hwire metal3 81.1 $cell_right [expr {$s0 + 3.0}] 1.0

# Place the capacitors above the slices: the three stage 4 bypasses, then the
# four units of the dummy output's decoupling, all with vss bottom plates. They
# sit over no circuit, so no signal wire runs under a plate.
set cap_x {14.0 43.5 73.0}
set row0 [expr {$s0 + 42.1}]
set cap_pitch 31.0  ;# room for the ref TopVia1 between rows, 1.64 um from both plates' TopMetal1
foreach tag {06 10 14} x $cap_x sx {16.0 32.0 64.0} {
    mim cap_s4n_$tag 25.8 $x $row0 [expr {$sx + 0.3}] [expr {$s0 + 27.0}]
}
set row1 [expr {$row0 + $cap_pitch}]
set row2 [expr {$row1 + $cap_pitch}]
set ref_y [expr {$row0 + $cap_pitch / 2.0}]
mim cap_ref0 26 [lindex $cap_x 2] $row1 60.5 $ref_y
mim cap_ref1 26 [lindex $cap_x 1] $row1
mim cap_ref2 26 [lindex $cap_x 0] $row1
mim cap_ref3 26 [lindex $cap_x 0] $row2
hwire metal6 [lindex $cap_x 0] [lindex $cap_x 2] $row1 2.0
vwire metal6 [lindex $cap_x 0] $row1 $row2 2.0

# Bring ref from the dummy slice's output up under the capacitors
via 57.55 [expr {$s0 + 14.0}] 2 4
vwire metal4 57.55 [expr {$s0 + 14.0}] [expr {$s0 + 26.0}] 0.3
hwire metal4 57.55 60.5 [expr {$s0 + 26.0}] 0.3
vwire metal4 60.5 [expr {$s0 + 26.0}] $ref_y 0.3

# Join the bottom plates to the vss strap
foreach y [list $row0 $row1 $row2] {
    hwire metal5 0.4 $cell_right $y 4.0
    foreach x {91.5 92.25 93.0} {
        via $x $y 4 5
    }
}

# Draw the DAC bias resistor from vdda to the N diode, up the left side
lassign [resistor bias_r 0.5 101 0.8 [expr {$y0 - 2.0 + 50.78}]] r_bottom r_top
hwire metal3 0.8 8.0 [expr {$y0 - 2.0}] 0.4
via 0.8 $r_bottom 1 3
via 0.8 $r_top 1 4
hwire metal4 $cell_left 0.8 $r_top 0.6

# Decouple the bias below the DAC: CDP from vdda to pbias, CDN from nbias to vss
mim bias_cap_p 18.3 14.0 12.5 27.5 12.5
vwire metal4 27.5 1.0 12.5 0.6
hwire metal4 $cell_left 27.5 1.0 0.6
via 14.0 20.0 4 5
vwire metal4 14.0 20.0 [expr {$y0 - 1.0}] 0.3
via 14.0 [expr {$y0 - 1.0}] 3 4
mim bias_cap_n 18.3 46.0 12.5 32.5 12.5
vwire metal4 32.5 12.5 [expr {$y0 - 2.0}] 0.3
via 32.5 [expr {$y0 - 2.0}] 3 4
via 46.0 4.0 4 5
hwire metal4 46.0 $cell_right 4.0 0.6

# Run 2.5 um supply straps down both sides and tie every rail to them
set top [expr {$row2 + 14.0}]
pin vdda metal4 $cell_left 0.0 -1.0 $top
pin vss metal4 91.0 0.0 $cell_right $top
foreach y [list [expr {$dac_top + 1.7}] [expr {$l0 + 33.3}] [expr {$s0 + 22.8}]] {
    foreach x {-3.0 -2.25 -1.5} {
        via $x $y 3 4
    }
}
foreach y [list [expr {$y0 - 3.5}] [expr {$l0 + 21.7}] [expr {$s0 + 3.0}]] {
    foreach x {91.5 92.25 93.0} {
        via $x $y 3 4
    }
}

# Mark the supplies, then write the GDS and the LEF abstract with all but the pins hidden
foreach {net use} {vdda power vss ground} {
    port $net use $use
    port $net class bidirectional
}
select top cell
gds write build/gds/taps.gds
lef write build/lef/taps.lef -hide
quit -noprompt
