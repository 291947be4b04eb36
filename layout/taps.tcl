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

# Draw the coarse DAC of one level in a column, from the bottom: the logic
# rows, the unit rows, then one row of switches for each bit. Only the switch
# rows touch d4, so d4 stays short and leaves the column's top for the stage 4
# above it. Each unit row holds a P source on the left in the well and an N sink
# on the right, and each unit's inner node rises on its bit's metal4 track to
# the bit's switches. A NAND of the bit and the inverted sign drives the P switch
# and a NOR of the two the N switch, so a switch conducts only while its units
# are steered to d4; their gates also rise on metal4 tracks.
set row_pitch 2.0     ;# the 4 um gates' poly needs 1.73 um from row to row
set switch_pitch 3.2  ;# a switch row's gate and source vias clear the rows beside it
set vdda_edge -0.55
set vss_edge 17.4

# Columns of the logic and its metal2 tracks, from the block's left edge
set dac_x(sign_p) 1.6
set dac_x(signb_p) 4.6
set dac_x(head) 5.4      ;# at 5.3 its pad left a Metal1 notch beside the head device's drain
set dac_x(bit_p) 6.3
set dac_x(nand) 7.85
set dac_x(nor) 9.55
set dac_x(bit_n) 10.3
set dac_x(foot) 11.1
set dac_x(signb_n) 12.0
set dac_x(sign_n) 13.0

# Metal4 tracks of the inner nodes (ps, ns; ns 6 is the sign unit's) and of the
# switch gates (pg, ng, sg), by bit. The inner node vias keep 0.56 um from the
# bias tracks at 2.9 and 14.5 and 0.35 um from the d4 track at 8.7, and the
# tracks beside d4 belong to the lowest switch rows, so they run along it least.
set track_x(ps) {8.05 7.5 6.95 6.4 5.85 5.3}
set track_x(ns) {9.3 9.85 10.4 10.95 11.5 12.05 12.8}
set track_x(pg) {0.9 1.45 2.0 2.55 3.1 3.65}
set track_x(ng) {13.85 14.4 14.95 15.5 16.05 16.6}
set track_x(sg) 13.3
set d4_column 8.7

# Switch sizes by bit: total width 0.3 um a unit, in 1.2 um fingers from bit 2 up
set switch_size {0 {0.3 1} 1 {0.6 1} 2 {1.2 1} 3 {1.2 2} 4 {1.2 4} 5 {1.2 8} 6 {0.3 1}}
set switch_p_x 3.3
set switch_n_x 11.6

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

# Take a node from a row's metal1 at a column up to its metal4 track through a metal3 jog
proc dac_rise {bx y column track_x} {
    global dac_x
    set x [expr {$bx + $dac_x($column)}]
    via $x $y 2 3
    hwire metal3 $x [expr {$bx + $track_x}] $y 0.3
    via [expr {$bx + $track_x}] $y 3 4
}

# Draw one unit row: a P source from vdda and an N sink to vss, each with its
# drain on its bit's metal4 track. The sign unit has no P source.
proc dac_unit {bx y prefix wp wn p_track n_track} {
    global vdda_edge vss_edge
    if {$p_track ne ""} {
        set x [expr {$bx + 2.9}]
        mos ${prefix}_up sg13_lv_pmos $wp 4 1 $x $y 1
        via $x [expr {$y + $wp / 2.0 + 0.32}] 1 2
        hwire metal1 [expr {$bx + $vdda_edge}] [expr {$x - 2.19}] $y 0.2
        hwire metal1 [expr {$x + 2.19}] [expr {$bx + $p_track}] $y 0.2
        via [expr {$bx + $p_track}] $y 1 4
    }
    set x [expr {$bx + 14.5}]
    mos ${prefix}_un sg13_lv_nmos $wn 4 1 $x $y 1
    via $x [expr {$y + $wn / 2.0 + 0.32}] 1 2
    hwire metal1 [expr {$x + 2.19}] [expr {$bx + $vss_edge}] $y 0.2
    hwire metal1 [expr {$x - 2.19}] [expr {$bx + $n_track}] $y 0.2
    via [expr {$bx + $n_track}] $y 1 4
}

# Draw one switch of a switch row with its gates below and its sources on a bar
# above. Its drain end toward the column's middle (inward 1 to the right, -1 to
# the left) takes d4 up to metal3; the gate and the sources jog on metal1 to
# their metal4 tracks. Return the x of the d4 via.
proc dac_switch {name type w nf x y inward gate_x source_x} {
    lassign [mos $name $type $w 0.13 $nf $x $y -1] x0 xn gate_y source_y
    if {$nf > 1} {
        set drain [expr {$inward > 0 ? $x0 + 2 * ($nf / 2) * 0.51 : $x0}]
        via $drain $y 2 3
        set source [expr {$x0 + 0.51}]
    } else {
        # A single finger has its drain toward the middle and its source away
        set contact [expr {$x + 0.255 * $inward}]
        set drain [expr {$contact + 0.6 * $inward}]
        hwire metal1 $contact $drain $y 0.2
        via $drain $y 1 3
        set source [expr {$x - 0.255 * $inward}]
        vwire metal1 $source [expr {$y + 0.13}] $source_y 0.26
    }
    hwire metal1 $source $source_x $source_y 0.3
    via $source_x $source_y 1 4

    # Leave the gate bar downward, away from the diffusion, then jog to the track
    set jog_y [expr {$gate_y - 0.45}]
    rect metal1 [expr {$x - 0.15}] $jog_y [expr {$x + 0.15}] $gate_y
    hwire metal1 $x $gate_x $jog_y 0.3
    via $gate_x $jog_y 1 4
    return [list $drain $jog_y $source_y]
}

proc dac_level {bx y0 level wp wn} {
    global row_pitch switch_pitch vdda_edge vss_edge track_x d4_column switch_size switch_p_x switch_n_x dac_x
    set left $vdda_edge
    set right $vss_edge
    set prefix dac$level
    set y [expr {$y0 + 1.0}]

    # Sign inverter and sign pin, whose bar rises to the sign switch
    set sign_y $y
    dac_gate ${prefix}_sp sg13_lv_pmos $bx sign_p $sign_y 0
    dac_gate ${prefix}_sn sg13_lv_nmos $bx sign_n $sign_y 0
    dac_wires $bx $sign_y [list $left {sign_p -1} {sign_p 1} {sign_n -1} {sign_n 1} $right]
    dac_taps $bx $sign_y {signb_p signb_n}
    set bar_y [dac_pin tap${level}_6 $bx $sign_y sign_p sign_n]
    hwire metal1 [expr {$bx + $dac_x(sign_n)}] [expr {$bx + $track_x(sg)}] $bar_y 0.2
    via [expr {$bx + $track_x(sg)}] $bar_y 1 4
    set start(sg) $bar_y
    set y [expr {$y + $row_pitch}]

    # Shared NOR head and NAND foot. The gates that one of them joins are all
    # driven to one level whenever it conducts, so six bits can share it.
    set head_y $y
    dac_gate ${prefix}_head sg13_lv_pmos $bx signb_p $head_y
    dac_gate ${prefix}_foot sg13_lv_nmos $bx signb_n $head_y
    dac_wires $bx $head_y [list $left {signb_p -1} {signb_p 1} head foot {signb_n -1} {signb_n 1} $right]
    dac_taps $bx $head_y {head foot}
    set y [expr {$y + $row_pitch}]

    for {set bit 0} {$bit < 6} {incr bit} {
        set name ${prefix}_b$bit

        # NAND sign pull-up, bit pull-down
        set nand_y $y
        dac_gate ${name}_nand_s sg13_lv_pmos $bx signb_p $nand_y
        dac_gate ${name}_nand_b sg13_lv_nmos $bx bit_n $nand_y
        dac_wires $bx $nand_y [list $left {signb_p -1} {signb_p 1} {bit_n -1} {bit_n 1} foot]
        dac_taps $bx $nand_y {nand foot}
        set y [expr {$y + $row_pitch}]

        # Bit inputs and pin; the NAND output rises to its track here
        set bit_y $y
        dac_gate ${name}_nand_p sg13_lv_pmos $bx bit_p $bit_y
        dac_gate ${name}_nor_n sg13_lv_nmos $bx bit_n $bit_y
        dac_wires $bx $bit_y [list $left {bit_p -1} {bit_p 1} nand nor {bit_n -1} {bit_n 1} $right]
        dac_taps $bx $bit_y {nand nor}
        dac_pin tap${level}_$bit $bx $bit_y bit_p bit_n
        dac_rise $bx $bit_y nand [lindex $track_x(pg) $bit]
        set start(pg$bit) $bit_y
        set y [expr {$y + $row_pitch}]

        # NOR bit pull-up, sign pull-down; the NOR output rises here
        set nor_y $y
        dac_gate ${name}_nor_p sg13_lv_pmos $bx bit_p $nor_y
        dac_gate ${name}_nor_s sg13_lv_nmos $bx signb_n $nor_y
        dac_wires $bx $nor_y [list head {bit_p -1} {bit_p 1} {signb_n -1} {signb_n 1} $right]
        dac_taps $bx $nor_y {head nor}
        dac_rise $bx $nor_y nor [lindex $track_x(ng) $bit]
        set start(ng$bit) $nor_y
        dac_track $bx bit_p [expr {$bit_y + 0.57}] [expr {$nor_y + 0.57}]
        dac_track $bx bit_n [expr {$nand_y + 0.47}] [expr {$bit_y + 0.47}]
        dac_track $bx nand $nand_y $bit_y
        dac_track $bx nor $bit_y $nor_y
        set y [expr {$y + $row_pitch}]
    }

    # Inverted sign, head and foot tracks
    dac_track $bx signb_p $sign_y [expr {$nand_y + 0.57}]
    dac_track $bx signb_n $sign_y [expr {$nor_y + 0.47}]
    dac_track $bx head $head_y $nor_y
    dac_track $bx foot $head_y $nand_y

    # Unit rows, the largest bit lowest, so the bits that switch most often
    # have the shortest inner node tracks; the sign unit last
    set units_y0 $y
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set start(ps$bit) $y
        set start(ns$bit) $y
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            dac_unit $bx $y ${prefix}_b${bit}u$unit $wp $wn \
                [lindex $track_x(ps) $bit] [lindex $track_x(ns) $bit]
            set y [expr {$y + $row_pitch}]
        }
    }
    set start(ns6) $y
    dac_unit $bx $y ${prefix}_b6u0 $wp $wn "" [lindex $track_x(ns) 6]
    set units_top $y
    set y [expr {$y + $row_pitch + 0.6}]

    # Switch rows: the sign's sink, then bits 0 to 5
    set first_switch $y
    foreach bit {6 0 1 2 3 4 5} {
        lassign [dict get $switch_size $bit] w nf
        set n_gate [expr {$bit == 6 ? $track_x(sg) : [lindex $track_x(ng) $bit]}]
        lassign [dac_switch ${prefix}_s${bit}n sg13_lv_nmos $w $nf [expr {$bx + $switch_n_x}] $y -1 \
            [expr {$bx + $n_gate}] [expr {$bx + [lindex $track_x(ns) $bit]}]] n_drain n_gate_y n_source_y
        set gate_key [expr {$bit == 6 ? "sg" : "ng$bit"}]
        vwire metal4 [expr {$bx + $n_gate}] $start($gate_key) $n_gate_y 0.2
        vwire metal4 [expr {$bx + [lindex $track_x(ns) $bit]}] $start(ns$bit) $n_source_y 0.2
        set p_drain [expr {$bx + $d4_column}]
        if {$bit < 6} {
            lassign [dac_switch ${prefix}_s${bit}p sg13_lv_pmos $w $nf [expr {$bx + $switch_p_x}] $y 1 \
                [expr {$bx + [lindex $track_x(pg) $bit]}] [expr {$bx + [lindex $track_x(ps) $bit]}]] \
                p_drain p_gate_y p_source_y
            vwire metal4 [expr {$bx + [lindex $track_x(pg) $bit]}] $start(pg$bit) $p_gate_y 0.2
            vwire metal4 [expr {$bx + [lindex $track_x(ps) $bit]}] $start(ps$bit) $p_source_y 0.2
        }
        hwire metal3 $p_drain $n_drain $y 0.3
        set last_switch $y
        set y [expr {$y + $switch_pitch}]
    }

    # d4 joins the switch rows on metal3 and leaves the top on metal4
    set d4_x [expr {$bx + $d4_column}]
    set top [expr {$last_switch + 1.8}]
    vwire metal3 $d4_x $first_switch [expr {$top - 0.4}] 0.3
    via $d4_x [expr {$top - 0.4}] 3 4

    # Run the bias gate tracks through the logic to their buses below the rows
    vwire metal2 [expr {$bx + 2.9}] [expr {$y0 - 1.0}] [expr {$units_top + 0.8}] 0.3
    vwire metal2 [expr {$bx + 14.5}] [expr {$y0 - 2.0}] [expr {$units_top + 0.8}] 0.3
    via [expr {$bx + 2.9}] [expr {$y0 - 1.0}] 2 3
    via [expr {$bx + 14.5}] [expr {$y0 - 2.0}] 2 3
    return $top
}

# Draw the well and supply strips of one DAC or bias column, from y0 to top.
# The bias column's well stops at well_top, leaving room for NMOS above it.
# The well's tap strip drops to the vnw rail below the column, and the vdda
# strip beside it rises to the vdda rail above.
proc dac_supplies {bx y0 top {well_top ""}} {
    global vdda_edge
    if {$well_top eq ""} {
        set well_top $top
    }
    rect nwell [expr {$bx - 2.0}] [expr {$y0 - 0.5}] [expr {$bx + 8.7}] [expr {$well_top + 0.5}]
    ntap [expr {$bx - 1.7}] $y0 [expr {$bx - 1.0}] $well_top
    vwire metal1 [expr {$bx - 1.35}] [expr {$y0 - 2.6}] $y0 0.7
    via [expr {$bx - 1.35}] [expr {$y0 - 2.6}] 1 2
    vwire metal1 [expr {$bx + $vdda_edge}] $y0 [expr {$top + 1.7}] 0.44  ;# 0.23 um from the tap's 0.7 um Metal1 (M1.e: 0.22 um)
    via [expr {$bx + $vdda_edge}] [expr {$top + 1.7}] 1 3
    ptap [expr {$bx + 17.2}] $y0 [expr {$bx + 18.4}] $top
    vwire metal1 [expr {$bx + 17.8}] [expr {$y0 - 3.5}] $y0 1.2
    via [expr {$bx + 17.8}] [expr {$y0 - 3.5}] 1 3
}

# Draw the bias mirror in DAC rows with the DAC's own unit cells: the P diode
# with the N mirror that feeds it, alternating with the N diode
proc bias_block {bx y0} {
    global row_pitch vdda_edge
    for {set row 0} {$row < 32} {incr row} {
        set y [expr {$y0 + 1.0 + $row * $row_pitch}]
        set unit [expr {$row / 2}]
        if {$row % 2 == 0} {
            mos bias_p$unit sg13_lv_pmos 1 4 1 [expr {$bx + 2.9}] $y 1
            mos bias_m$unit sg13_lv_nmos 0.5 4 1 [expr {$bx + 14.5}] $y 1
            hwire metal1 [expr {$bx + $vdda_edge}] [expr {$bx + 0.71}] $y 0.2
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

# Set the floor plan: each level's DAC column directly below its stage 4 and 5
# slice, the bias mirror below the dummy slice, the load buses and the mirrored
# stage 4 load row above the slices, then the MIM capacitors
set y0 30.0                                ;# room for the bias capacitors below the DAC
set blocks {06 6.0 10 27.5 d 49.0 14 70.5} ;# the dummy inside the row, not at an end
set cell_left -3.5
set cell_right 100.5
set well_strap [expr {$cell_left + 0.25}]  ;# vnw on metal2, under the vdda strap
set units {06 5 10 3 d 3 14 3}             ;# unit drivers of each stage 4
set unit_wp {06 0.84 10 0.84 14 1.0}       ;# DAC unit widths, as in the schematic
set unit_wn {06 0.42 10 0.42 14 0.5}

# Draw the DAC columns, the bias rows and their supplies
set level_of {06 0 10 1 14 2}
foreach {tag bx} $blocks {
    if {$tag eq "d"} {
        set bias_bx $bx
        set bias_top [bias_block $bx $y0]
    } else {
        set dac_top [dac_level $bx $y0 [dict get $level_of $tag] [dict get $unit_wp $tag] [dict get $unit_wn $tag]]
    }
}
foreach {tag bx} $blocks {
    if {$tag eq "d"} {
        dac_supplies $bx $y0 $dac_top [expr {$bias_top + 1.0}]
    } else {
        dac_supplies $bx $y0 $dac_top
    }
}

# Run the DAC rails and bias buses across the blocks
set first_bx [lindex $blocks 1]
set last_bx [lindex $blocks end]
hwire metal3 $cell_left $cell_right [expr {$dac_top + 1.7}] 1.0
hwire metal3 $cell_left $cell_right [expr {$y0 - 3.5}] 1.0
hwire metal3 [expr {$first_bx + 2.0}] [expr {$last_bx + 15.0}] [expr {$y0 - 1.0}] 0.4
hwire metal3 [expr {$first_bx + 2.0}] [expr {$last_bx + 15.0}] [expr {$y0 - 2.0}] 0.4
hwire metal2 $well_strap [expr {$last_bx - 1.35}] [expr {$y0 - 2.6}] 0.3
pring 2.2 [expr {$y0 - 5.4}] [expr {$last_bx + 20.2}] [expr {$dac_top + 3.4}] 0.8

# Place each slice so that its stage 4 drain track lies over its DAC's d4 column
set s0 [expr {$dac_top + 5.0}]
set x4_offset 4.5
set x5_offset 10.5
set x5l_offset 15.5
foreach {tag bx} $blocks {
    set m [dict get $units $tag]
    set slice_x($tag) [expr {$bx + $d4_column - $x4_offset + 0.255 * $m}]
}
set slices_left [expr {$slice_x(06) - 3.0}]
set slices_right [expr {$slice_x(14) + 19.0}]

# Load buses between the slices and the load row, each spanning its own taps alone
set bus_y0 [expr {$s0 + 26.6}]
set load_buses {a4_06 a4_10 a4_14 a4_d d4_06 d4_10 d4_14 d4_d}
proc bus_y {net} {
    global load_buses bus_y0
    return [expr {$bus_y0 + 1.2 * [lsearch $load_buses $net]}]  ;# 0.9 um gaps cut the coupling between levels
}
proc bus_tap {net x layer} {
    global bus_taps
    via $x [bus_y $net] $layer [expr {$layer < 3 ? 3 : 4}]
    lappend bus_taps($net) $x
}

# Draw stage 4 and stage 5 of the four outputs, each slice alike but for stage
# 4's unit count: N devices with their sources on one bar below, P devices with
# their sources on one bar above, gates meeting in between. Stage 4 is m unit
# drivers drawn as one device of 2m N fingers and m P fingers, with m unit
# resistors in a row under and over it.
set nbar [expr {$s0 + 7.0}]
set pbar [expr {$s0 + 18.0}]
foreach {tag bx} $blocks {
    set sx $slice_x($tag)
    set m [dict get $units $tag]
    set x4 [expr {$sx + $x4_offset}]
    set x5 [expr {$sx + $x5_offset}]
    set x5l [expr {$sx + $x5l_offset}]

    # Place the stage 4 pair, stage 5 and its diode loads
    lassign [mos st4n_$tag sg13_lv_nmos 2.92 0.13 [expr {2 * $m}] $x4 [expr {$nbar + 1.96}] 1] n4_x0
    lassign [mos st4p_$tag sg13_lv_pmos 2.24 0.13 $m $x4 [expr {$pbar - 1.62}] -1] p4_x0
    mos st5n_$tag sg13_lv_nmos 2.5 0.13 10 $x5 [expr {$nbar + 1.75}] 1
    mos st5ln_$tag sg13_lv_nmos 1.7 0.13 4 $x5l [expr {$nbar + 1.35}] 1
    mos st5p_$tag sg13_lv_pmos 4 0.13 10 $x5 [expr {$pbar - 2.5}] -1
    mos st5lp_$tag sg13_lv_pmos 2.72 0.13 4 $x5l [expr {$pbar - 1.86}] -1

    # Degeneration resistors, m units in a row each, joined at both ends
    set rn_pitch 2.0
    set rp_pitch 2.6
    for {set k 0} {$k < $m} {incr k} {
        set dx [expr {$k - ($m - 1) / 2.0}]
        lassign [resistor st4rn_${tag}_$k 0.67 2.816 [expr {$x4 + $dx * $rn_pitch}] [expr {$s0 + 3.0}]] rn_bottom rn_top
        lassign [resistor st4rp_${tag}_$k 1.34 1.271 [expr {$x4 + $dx * $rp_pitch}] [expr {$s0 + 21.5}]] rp_bottom rp_top
    }
    set rn_half [expr {($m - 1) / 2.0 * $rn_pitch}]
    set rp_half [expr {($m - 1) / 2.0 * $rp_pitch}]
    hwire metal1 [expr {$x4 - $rn_half}] [expr {$x4 + $rn_half}] $rn_bottom 0.3
    hwire metal1 [expr {$x4 - $rn_half}] [expr {$x4 + $rn_half}] $rn_top 0.3
    hwire metal1 [expr {$x4 - $rp_half}] [expr {$x4 + $rp_half}] $rp_bottom 0.3
    hwire metal1 [expr {$x4 - $rp_half}] [expr {$x4 + $rp_half}] $rp_top 0.3

    # Join each pair's gates between the rows
    rect metal1 [expr {$x4 - 0.15}] [expr {$nbar + 3.64}] [expr {$x4 + 0.15}] [expr {$pbar - 2.96}]
    rect metal1 [expr {$x5 - 0.15}] [expr {$s0 + 10.22}] [expr {$x5 + 0.15}] [expr {$s0 + 13.28}]

    # Join the drains: d4 at the input pair, the output at stage 5 and its loads
    set d4_x [expr {$x4 - 0.255 * $m}]
    vwire metal2 $d4_x [expr {$nbar + 1.96}] [expr {$pbar - 1.62}] 0.3
    vwire metal2 [expr {$x5 + 2.55}] [expr {$nbar + 1.75}] [expr {$pbar - 2.5}] 0.3
    rect metal2 [expr {$x5 + 2.55}] [expr {$nbar + 1.2}] [expr {$x5l - 1.02}] [expr {$nbar + 1.9}]
    rect metal2 [expr {$x5 + 2.55}] [expr {$pbar - 2.65}] [expr {$x5l - 1.02}] [expr {$pbar - 1.71}]

    # Tie each diode load's gates to its drains
    via [expr {$x5l + 0.765}] [expr {$s0 + 9.52}] 1 2
    vwire metal2 [expr {$x5l + 0.765}] [expr {$nbar + 1.35}] [expr {$s0 + 9.52}] 0.3
    via [expr {$x5l + 0.765}] [expr {$s0 + 14.46}] 1 2
    vwire metal2 [expr {$x5l + 0.765}] [expr {$s0 + 14.46}] [expr {$pbar - 1.86}] 0.3

    # Take stage 5's sources to the rails and the input pair's to its resistors
    hwire metal1 [expr {$x5 - 2.04}] [expr {$x5l + 0.51}] $nbar 0.3
    vwire metal1 [expr {$x5 + 1.0}] [expr {$s0 + 6.0}] $nbar 0.3
    hwire metal1 [expr {$x5 - 2.04}] [expr {$x5l + 0.51}] $pbar 0.3
    via $x4 $rn_top 1 2
    via $x4 $nbar 1 2
    vwire metal2 $x4 $rn_top $nbar 0.3
    vwire metal1 $x4 [expr {$s0 + 0.4}] $rn_bottom 0.6
    via $x4 $rp_bottom 1 2
    via $x4 $pbar 1 2
    vwire metal2 $x4 $pbar $rp_bottom 0.3
    via $x4 $rp_top 1 3

    # Take d4 and a4 up to their buses on metal4; a main level's d4 comes up
    # from its DAC on the same track
    via $d4_x [expr {$s0 + 11.9}] 2 4
    set d4_from [expr {$tag eq "d" ? $s0 + 11.9 : $dac_top - 0.4}]
    vwire metal4 $d4_x $d4_from [bus_y d4_$tag] 0.3
    bus_tap d4_$tag $d4_x 3
    via $x5 [expr {$s0 + 11.9}] 1 4
    vwire metal4 $x5 [expr {$s0 + 11.9}] [bus_y a4_$tag] 0.3
    bus_tap a4_$tag $x5 3
    set out_net [expr {$tag eq "d" ? "ref" : "out$tag"}]
    pin $out_net metal2 [expr {$x5 + 2.4}] [expr {$s0 + 11.0}] [expr {$x5 + 2.7}] [expr {$s0 + 13.0}]

    # Take the stage 4 source node left of the pair and on metal4 to the
    # slice's edge, clear of d4, where it rises to its bypass capacitors; the
    # dummy has none
    if {$tag ne "d"} {
        set s4n_via [expr {$n4_x0 - 0.5}]
        set s4n_x($tag) [expr {$sx - 1.6}]
        hwire metal1 $s4n_via [expr {$n4_x0 + 0.51}] $nbar 0.3
        via $s4n_via $nbar 1 4
        hwire metal4 $s4n_x($tag) $s4n_via $nbar 0.3
    }
    set x4_of($tag) $x4
    set x5_of($tag) $x5
}

# Feed the three main slices on metal3 and the dummy on metal4
set main_y [expr {$s0 + 11.2}]
hwire metal3 $x4_of(06) $x4_of(14) $main_y 0.4
foreach tag {06 10 14} {
    via $x4_of($tag) $main_y 1 3
}
pin main metal3 [expr {$x4_of(06) - 0.5}] [expr {$main_y - 0.2}] [expr {$x4_of(06) + 0.5}] [expr {$main_y + 0.2}]
via [expr {$x4_of(d) + 0.1}] [expr {$s0 + 12.6}] 1 4
pin dummy metal4 [expr {$x4_of(d) - 0.05}] [expr {$s0 + 12.45}] [expr {$x4_of(d) + 0.25}] [expr {$s0 + 13.6}]

# Add the slices' rails, well and guard
ptap $slices_left [expr {$s0 + 5.6}] $slices_right [expr {$s0 + 6.4}]
pring $slices_left $s0 $slices_right [expr {$s0 + 24.8}] 0.8
rect nwell [expr {$slices_left + 1.3}] [expr {$s0 + 12.9}] [expr {$slices_right - 1.3}] [expr {$s0 + 19.8}]
ntap [expr {$slices_left + 1.7}] [expr {$s0 + 18.6}] [expr {$slices_right - 1.7}] [expr {$s0 + 19.4}]
via [expr {$slices_left + 2.1}] [expr {$s0 + 19.0}] 1 2
hwire metal2 $well_strap [expr {$slices_left + 2.1}] [expr {$s0 + 19.0}] 0.3
hwire metal3 $cell_left $cell_right [expr {$s0 + 22.8}] 1.0
foreach {tag bx} $blocks {
    set x [expr {$slice_x($tag) + 12.0}]
    via $x $pbar 1 3
    vwire metal3 $x $pbar [expr {$s0 + 22.8}] 0.3
}
via [expr {$slices_right - 0.4}] [expr {$s0 + 3.0}] 1 3
hwire metal3 [expr {$slices_right - 0.4}] $cell_right [expr {$s0 + 3.0}] 1.0

# Draw the stage 4 loads above the buses: 22 equal units in one row, each an
# inverter with its feedback resistor above it, mirrored so that both its ends
# face the buses. The order puts each level's centroid within 0.1 of a unit
# pitch of the row's centre (06 x5, 10 x5, 14 x7, dummy x5). A resistor-only
# dummy closes each end.
set load_order {14 d 10 14 06 d 10 d 06 14 10 14 06 06 14 10 06 14 d 14 10 d}
set load_pitch 2.5  ;# 1 um resistors 1.5 um apart, with room for two tracks a unit
set n_units [llength $load_order]
set load_x0 [expr {($slices_left + $slices_right) / 2.0 - ($n_units - 1) / 2.0 * $load_pitch}]
set yl [expr {$bus_y0 + 9.8}]
set load_vdda [expr {$yl + 1.45}]  ;# 0.25 um above the well tap's 0.7 um Metal1 (M1.e: 0.22 um)
for {set i -1} {$i <= $n_units} {incr i} {
    set ux [expr {$load_x0 + $i * $load_pitch}]

    # Stack the unit from the buses up: the P device in the well, the gates,
    # the N device, and its resistor inside the p-tap guard, all on one x
    lassign [resistor load_r[expr {$i + 1}] 1 17.72 $ux [expr {$yl + 23.2}]] r_d4 r_a4
    if {$i < 0 || $i == $n_units} {
        # Tie both ends of an end dummy's resistor to vss
        vwire metal1 $ux [expr {$yl + 12.7}] $r_d4 0.6
        vwire metal1 $ux $r_a4 [expr {$yl + 34.2}] 0.6
        continue
    }
    set tag [lindex $load_order $i]
    mos load_n$i sg13_lv_nmos 3 0.13 1 $ux [expr {$yl + 9.8}] -1
    mos load_p$i sg13_lv_pmos 4.8 0.13 1 $ux [expr {$yl + 4.4}] 1

    # Join the gates between the two devices and take them to the resistor's near end
    rect metal1 [expr {$ux - 0.13}] [expr {$yl + 7.02}] [expr {$ux + 0.13}] [expr {$yl + 8.08}]
    hwire metal1 $ux [expr {$ux + 1.0}] [expr {$yl + 7.55}] 0.3
    via [expr {$ux + 1.0}] [expr {$yl + 7.55}] 1 2
    hwire metal1 $ux [expr {$ux + 1.0}] $r_d4 0.3
    via [expr {$ux + 1.0}] $r_d4 1 2
    vwire metal2 [expr {$ux + 1.0}] $r_d4 [bus_y d4_$tag] 0.3
    bus_tap d4_$tag [expr {$ux + 1.0}] 2

    # Join the drains and the resistor's far end on one metal2 track
    set drain_x [expr {$ux - 0.255}]
    via $drain_x [expr {$yl + 9.8}] 1 2
    via $drain_x [expr {$yl + 4.4}] 1 2
    via $drain_x $r_a4 1 2
    vwire metal2 $drain_x $r_a4 [bus_y a4_$tag] 0.3
    bus_tap a4_$tag $drain_x 2

    # Take the sources to the rails
    vwire metal1 [expr {$ux + 0.255}] [expr {$yl + 9.8}] [expr {$yl + 12.5}] 0.26
    vwire metal1 [expr {$ux + 0.255}] $load_vdda [expr {$yl + 4.4}] 0.26
}

# Add the load row's rails, well and guard
set load_left [expr {$load_x0 - 2 * $load_pitch}]
set load_right [expr {$load_x0 + ($n_units + 1) * $load_pitch}]
ptap $load_left [expr {$yl + 33.4}] $load_right [expr {$yl + 34.2}]
ptap $load_left [expr {$yl + 12.0}] $load_right [expr {$yl + 13.0}]
ptap $load_left [expr {$yl + 12.0}] [expr {$load_left + 0.8}] [expr {$yl + 34.2}]
ptap [expr {$load_right - 0.8}] [expr {$yl + 12.0}] $load_right [expr {$yl + 34.2}]
rect nwell [expr {$load_left - 0.4}] $yl [expr {$load_right + 0.4}] [expr {$yl + 7.5}]
ntap $load_left [expr {$yl + 0.3}] $load_right [expr {$yl + 1.0}]
via [expr {$load_left + 0.4}] [expr {$yl + 0.65}] 1 2
hwire metal2 $well_strap [expr {$load_left + 0.4}] [expr {$yl + 0.65}] 0.3
hwire metal1 $load_left $load_right $load_vdda 0.4
via [expr {$load_left + 0.4}] $load_vdda 1 3
hwire metal3 $cell_left [expr {$load_left + 0.4}] $load_vdda 1.0
via [expr {$load_right - 0.4}] [expr {$yl + 12.5}] 1 3
hwire metal3 [expr {$load_right - 0.4}] $cell_right [expr {$yl + 12.5}] 1.0

# Draw each load bus from its first tap to its last
foreach net $load_buses {
    set taps [lsort -real $bus_taps($net)]
    hwire metal3 [lindex $taps 0] [lindex $taps end] [bus_y $net] 0.3
}

# Feed each level's ref pins from ref through an NMOS switch with its gate at
# vdda, in one row below the dummy slice, each pin with its capacitor below it
set switch_y [expr {$dac_top - 4.0}]
set ref_switch_x {06 3.0 10 8.7 14 14.4}
foreach {tag dx} $ref_switch_x {
    lassign [mos ref_switch_$tag sg13_lv_nmos 2.5 0.13 4 [expr {$bias_bx + $dx}] $switch_y 1] x0 xn gate_y source_y
    set ref_pin_x($tag) $x0
    set x [expr {$bias_bx + $dx}]
    rect metal1 [expr {$x - 0.15}] $gate_y [expr {$x + 0.15}] [expr {$gate_y + 0.6}]
    pin ref$tag metal2 $x0 [expr {$switch_y - 0.15}] [expr {$x0 + 0.5}] [expr {$switch_y + 0.15}]
}
hwire metal1 [expr {$bias_bx - 1.0}] [expr {$bias_bx + 15.0}] [expr {$switch_y + 1.92}] 0.3
hwire metal1 [expr {$bias_bx + 2.0}] [expr {$bias_bx + 15.0}] [expr {$switch_y - 1.75}] 0.3

# Bring ref from the dummy slice's output down to the switches' sources
set ref_x [expr {$x5_of(d) + 2.55}]
set ref_jog_y [expr {$dac_top + 0.5}]
set ref_down_x [expr {$bias_bx + 5.85}]
via $ref_x [expr {$s0 + 14.0}] 2 4
vwire metal4 $ref_x $ref_jog_y [expr {$s0 + 14.0}] 0.3
hwire metal4 $ref_down_x $ref_x $ref_jog_y 0.3
vwire metal4 $ref_down_x [expr {$switch_y - 1.75}] $ref_jog_y 0.3
via $ref_down_x [expr {$switch_y - 1.75}] 1 4

# Each pin's capacitor, bottom plate to the column's p-tap strip, top plate to
# an island on the left that the pin's metal4 reaches. The leftmost switch
# feeds the highest capacitor, so the metal4 runs do not cross.
set ref_cap_pitch 12.6
set ref_cap_x [expr {$bias_bx + 8.0}]
set ref_island_x [expr {$bias_bx + 0.5}]
set k 0
foreach tag {06 10 14} {
    set y [expr {$switch_y - 9.0 - $k * $ref_cap_pitch}]
    mim ref_cap_$tag 10.2 $ref_cap_x $y $ref_island_x $y
    via $ref_pin_x($tag) $switch_y 2 4
    vwire metal4 $ref_pin_x($tag) $y $switch_y 0.3
    hwire metal4 $ref_island_x $ref_pin_x($tag) $y 0.3
    hwire metal5 $ref_cap_x [expr {$bias_bx + 17.8}] $y 2.0
    via [expr {$bias_bx + 17.8}] $y 1 5
    incr k
}

# Place the capacitors above the load row: the stage 4 bypass units of the
# middle and top levels, then the bottom level's, then the four units of the
# dummy output's decoupling, all with vss bottom plates. Each level's units are
# joined on TopMetal1 and reach its source node through an island below them.
set row_a [expr {$yl + 43.5}]
set row_b [expr {$row_a + 18.0}]
set row_c [expr {$row_b + 24.75}]
set row_d [expr {$row_c + 31.0}]
set boost_rows [list 10 $row_a [expr {$yl + 34.6}] {20.9 34.9 48.9} \
    14 $row_a [expr {$yl + 34.6}] {63.4 77.4 91.4} \
    06 $row_b [expr {$row_a + 9.0}] {12.9 26.9 40.9 54.9 68.9}]
foreach {tag y island_y xs} $boost_rows {
    set k 0
    foreach x $xs {
        if {abs($x - $s4n_x($tag)) < 6.0} {
            mim cap_s4n_${tag}_$k 12.5 $x $y $s4n_x($tag) $island_y
        } else {
            mim cap_s4n_${tag}_$k 12.5 $x $y
        }
        incr k
    }
    hwire metal6 [lindex $xs 0] [lindex $xs end] $y 2.0
    vwire metal4 $s4n_x($tag) $nbar $island_y 0.3
}

# The dummy output's decoupling, its island between the bypass rows and it
set ref_island_y [expr {$row_b + 9.0}]
mim cap_ref0 26 77.0 $row_c $ref_x $ref_island_y
mim cap_ref1 26 45.5 $row_c
mim cap_ref2 26 14.0 $row_c
mim cap_ref3 26 14.0 $row_d
hwire metal6 14.0 77.0 $row_c 2.0
vwire metal6 14.0 $row_c $row_d 2.0
vwire metal4 $ref_x [expr {$s0 + 14.0}] $ref_island_y 0.3

# Join the bottom plates to the vss strap
foreach y [list $row_a $row_b $row_c $row_d] {
    hwire metal5 0.4 $cell_right $y 4.0
    foreach x {98.5 99.25 100.0} {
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
set top [expr {$row_d + 14.0}]
pin vdda metal4 $cell_left 0.0 -1.0 $top
pin vss metal4 98.0 0.0 $cell_right $top
foreach y [list [expr {$dac_top + 1.7}] $load_vdda [expr {$s0 + 22.8}]] {
    foreach x {-3.0 -2.25 -1.5} {
        via $x $y 3 4
    }
}
foreach y [list [expr {$y0 - 3.5}] [expr {$yl + 12.5}] [expr {$s0 + 3.0}]] {
    foreach x {98.5 99.25 100.0} {
        via $x $y 3 4
    }
}

# Join the well rails of the DAC, the slices and the load row on the vnw strap
pin vnw metal2 $cell_left [expr {$y0 - 2.75}] [expr {$cell_left + 0.5}] [expr {$yl + 0.8}]

# Mark the supplies, then write the GDS and the LEF abstract with all but the pins hidden
foreach {net use} {vdda power vnw power vss ground} {
    port $net use $use
    port $net class bidirectional
}
select top cell
gds write build/gds/taps.gds
lef write build/lef/taps.lef -hide
quit -noprompt
