# TIA pair layout

# Start an empty cell; coordinates below are in um
set out [expr {[info exists env(TIA_OUT)] ? $env(TIA_OUT) : "build/gds"}]
drc off
load tia -force
set metals {m1 m2 m3 m4 m5 metal6}
set cuts {via1 via2 via3 via4 via5}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stack cuts from metal `lo` to metal `hi` (1 = Metal1) with square pads between
proc stack {x y lo hi {half 0.13}} {
    global metals cuts
    for {set k $lo} {$k < $hi} {incr k} {
        set pad [expr {$half + 0.07}]
        if {$k > $lo} {
            rect [lindex $metals [expr {$k - 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect [lindex $cuts [expr {$k - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Place a kit cell by its origin
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Record a track tap, so each track is drawn later over the span of its taps
proc tap {net x} {
    global taps
    lappend taps($net) $x
}

# Draw each track over the span of its taps, then start a new set
proc tracks {} {
    global taps track halfwidth
    foreach net [array names taps] {
        set xs [lsort -real $taps($net)]
        rect m4 [expr {[lindex $xs 0] - $halfwidth}] [expr {$track($net) - $halfwidth}] [expr {[lindex $xs end] + $halfwidth}] [expr {$track($net) + $halfwidth}]
    }
    array unset taps
}

# Make the device cells: gate contacts on one side, no vias, no rings of their own
proc mos {kind w l nf} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
}
set n6 [mos nmos 2.5 0.13 6]
set p6 [mos pmos 2.5 0.13 6]
set n8 [mos nmos 2.5 0.13 8]
set p8 [mos pmos 2.5 0.13 8]
set n9 [mos nmos 2.5 0.13 9]
set p9 [mos pmos 2.5 0.13 9]
# Draw each 640/1 um mirror device as two halves of 32 fingers, for an ABBA row
set mirror_half [mos pmos 10 1 32]
set cascode [mos pmos 10 0.5 24]

# Magic leaves EXTBlock (111/0) out of an rppd, so each resistor cell gets it
# as a mask hint: the poly body and heads grown by 0.18 um
proc rppd {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
    load $cell
    property MASKHINTS_EXTBLOCK "[expr {-$w / 2.0 - 0.18}] [expr {-$l / 2.0 - 0.61}] [expr {$w / 2.0 + 0.18}] [expr {$l / 2.0 + 0.61}]"
    load tia
    return $cell
}
set rfb [rppd 4 11]
set rpeak [rppd 1 3.85]
load tia

# ---------------------------------------------------------------
# Front end: inverter columns, NMOS row below, PMOS row flipped above
# ---------------------------------------------------------------
# Leave 5 um between the facing gate bars for the channel tracks
set yn 0.0
set yp 8.0
# Fit a nine-finger load unit with 0.9 um between neighbouring diffusions
set pitch 5.8
# Lay seven Metal4 tracks, 0.35 um wide at 0.7 um pitch, in the channel: the
# main chain's below the middle vss shield and the dummy chain's mirrored above.
# The stage 3 load gates take the outer tracks past the last stage 3 driver.
# A shield also parts each input from its own stage-1 output, because their
# coupling sits across stage 1 and its Miller copy loads the input.
set halfwidth 0.175
array set track {pd_in 1.9 s2 1.9 shield1 2.6 s1 3.3 main 3.3 shield2 4.0
    d1 4.7 dummy 4.7 shield3 5.4 din 6.1 d2 6.1 main_gate 1.9 dummy_gate 6.1}

# List the column kinds: fingers, gate net, drain net
set kinds {
    M1 {8 pd_in s1}  D1 {8 din d1}
    M2 {6 s1 s2}     D2 {6 d1 d2}
    M2L {9 s2 s2}    D2L {9 d2 d2}
    M3 {8 s2 main}   D3 {8 d2 dummy}
    M3L {6 main_gate main} D3L {6 dummy_gate dummy}
    X {8 {} {}}
}
# Order the columns M D D M within each stage, so main and dummy share one
# centroid (5 + 5 units in stage 1 leave them half a column apart). Stage 3's
# loads sit at the right end, past its drivers, for their gate tracks.
# Close each row with a unit tied off to its rail (X), so the end columns see
# the same neighbours as the others
set order {
    X
    M1 D1 D1 M1 M1 D1 D1 M1 M1 D1
    M2L D2L D2L M2L M2L D2L M2 D2 D2 M2 D2L M2L M2L D2L D2L M2L
    M3 D3 D3 M3 M3 D3 D3 M3 M3 D3 D3 M3 M3L D3L D3L M3L
    X
}

# Place each column's NMOS and PMOS unit
set column 0
foreach kind $order {
    lassign [dict get $kinds $kind] nf gate drain
    set x [expr {$column * $pitch}]
    set ncell [set n$nf]
    set pcell [set p$nf]
    place $ncell n$column $x $yn
    place $pcell p$column $x $yp v
    set x0 [expr {$x - $nf * 0.51 / 2}]

    # Tie an end unit's every strip into its rail and its gate bar round the side
    if {$kind eq "X"} {
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$x0 + $i * 0.51}]
            rect m1 [expr {$sx - 0.13}] [expr {$yn - 1.95}] [expr {$sx + 0.13}] [expr {$yn - 1.27}]
            rect m1 [expr {$sx - 0.13}] [expr {$yp + 1.27}] [expr {$sx + 0.13}] [expr {$yp + 1.95}]
        }
        rect m1 [expr {$x0 - 0.65}] [expr {$yn - 1.95}] [expr {$x0 - 0.35}] [expr {$yn + 1.455}]
        rect m1 [expr {$x0 - 0.65}] [expr {$yn + 1.295}] $x0 [expr {$yn + 1.455}]
        rect m1 [expr {$x0 - 0.65}] [expr {$yp - 1.455}] [expr {$x0 - 0.35}] [expr {$yp + 1.95}]
        rect m1 [expr {$x0 - 0.65}] [expr {$yp - 1.455}] $x0 [expr {$yp - 1.295}]
        incr column
        continue
    }

    # Run sources into the rails and drains onto one Metal2 strap in each row
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + $i * 0.51}]
        if {$i % 2} {
            rect m1 [expr {$sx - 0.13}] [expr {$yn - 1.95}] [expr {$sx + 0.13}] [expr {$yn - 1.27}]
            rect m1 [expr {$sx - 0.13}] [expr {$yp + 1.27}] [expr {$sx + 0.13}] [expr {$yp + 1.95}]
        } else {
            rect via1 [expr {$sx - 0.1}] [expr {$yn + 0.2}] [expr {$sx + 0.1}] [expr {$yn + 0.6}]
            rect via1 [expr {$sx - 0.1}] [expr {$yp - 0.6}] [expr {$sx + 0.1}] [expr {$yp - 0.2}]
        }
    }
    set x1 [expr {$x0 - 0.13}]
    set x2 [expr {$x0 + $nf * 0.51 + 0.13}]
    rect m2 $x1 [expr {$yn + 0.15}] $x2 [expr {$yn + 0.65}]
    rect m2 $x1 [expr {$yp - 0.65}] $x2 [expr {$yp - 0.15}]

    # Join the two gate bars across the channel and drop onto the gate's track
    rect m1 [expr {$x - 0.15}] [expr {$yn + 1.4}] [expr {$x + 0.15}] [expr {$yp - 1.4}]
    stack $x $track($gate) 1 4
    tap $gate $x

    # Join both drain straps with one Metal3 riser and drop onto the drain's track
    set xd [expr {$x + 1.2}]
    rect m3 [expr {$xd - 0.2}] [expr {$yn + 0.2}] [expr {$xd + 0.2}] [expr {$yp - 0.2}]
    stack $xd [expr {$yn + 0.4}] 2 3
    stack $xd [expr {$yp - 0.4}] 2 3
    stack $xd $track($drain) 3 4
    tap $drain $xd
    incr column
}
set xlast [expr {($column - 1) * $pitch}]

# Draw the rails of Metal1 and Metal2 that run on to the supply straps at the
# right: vss over the substrate taps, vdda 1.4 um wide over the PMOS sources
set xa -3.5
set xb [expr {$xlast + 3.5}]
set dx 76.0
set xr [expr {203.0 + $dx}]
rect psd $xa [expr {$yn - 2.75}] $xb [expr {$yn - 1.95}]
rect psc [expr {$xa + 0.2}] [expr {$yn - 2.55}] [expr {$xb - 0.2}] [expr {$yn - 2.15}]
rect m1 $xa [expr {$yn - 5.35}] $xr [expr {$yn - 1.95}]
rect m2 -40 [expr {$yn - 5.35}] $xr [expr {$yn - 1.95}]
rect via1 [expr {$xa + 0.3}] [expr {$yn - 5.1}] [expr {$xr - 0.3}] [expr {$yn - 2.9}]
rect m1 $xa [expr {$yp + 1.95}] $xr [expr {$yp + 3.35}]
rect m2 $xa [expr {$yp + 1.95}] $xr [expr {$yp + 3.35}]
rect via1 [expr {$xa + 0.3}] [expr {$yp + 2.25}] [expr {$xr - 0.3}] [expr {$yp + 3.05}]

# Tie the row well to vnw on its own tap strip above the vdda rail
# The well bias lifts vnw off vdda at slow and cold, so the taps stay off the
# rail. Via1 waits for the strip's end past the row, clear of its contacts, to
# take it up to the vnw pin on Metal2.
rect nwell [expr {$xa - 0.35}] [expr {$yp - 2.1}] [expr {$xb + 0.35}] [expr {$yp + 4.7}]
rect nsd $xa [expr {$yp + 3.65}] $xb [expr {$yp + 4.45}]
rect nsc [expr {$xa + 0.2}] [expr {$yp + 3.85}] [expr {$xb - 0.2}] [expr {$yp + 4.25}]
rect m1 $xa [expr {$yp + 3.65}] $xr [expr {$yp + 4.45}]
rect m2 [expr {$xb + 0.5}] [expr {$yp + 3.65}] $xr [expr {$yp + 4.45}]
rect via1 [expr {$xb + 0.8}] [expr {$yp + 3.85}] [expr {$xr - 0.3}] [expr {$yp + 4.25}]

# Ring the columns and the feedback resistors with substrate taps, tied to vss
# where the ring's bottom side runs under the rail
set gl -20.5
set gr [expr {205.0 + $dx}]
set gb -5.35
set gt 13.0
foreach {x1 y1 x2 y2} [list $gl $gb $gr [expr {$gb + 0.8}] $gl $gt $gr [expr {$gt + 0.8}] \
        $gl $gb [expr {$gl + 0.8}] [expr {$gt + 0.8}] $gr $gb [expr {$gr + 0.8}] [expr {$gt + 0.8}]] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# Place the feedback resistors side by side in one orientation, centred on the
# rows so both heads clear the rails, and the stage 3 gate resistors the same
# way past the row's right end. The kit cell carries Via1 on its heads, so
# Metal2 leaves sideways past the cell's own ring before going up.
set yf 4.5
set x3 [expr {$xlast + 10.0}]
foreach {name cell half x low high} [list RM1 $rfb 5.74 -8.0 pd_in s1 RD1 $rfb 5.74 -15.0 din d1 \
        RM3 $rpeak 2.165 $x3 main_gate main RD3 $rpeak 2.165 [expr {$x3 + 7.0}] dummy dummy_gate] {
    place $cell $name $x $yf
    foreach {side net} [list -1 $low 1 $high] {
        set yt [expr {$yf + $side * $half}]
        set xt [expr {$x - $side * 2.6}]
        rect m2 [expr {min($x, $xt) - 0.2}] [expr {$yt - 0.2}] [expr {max($x, $xt) + 0.2}] [expr {$yt + 0.2}]
        stack $xt $yt 2 3
        rect m3 [expr {$xt - 0.2}] [expr {min($yt, $track($net)) - 0.2}] [expr {$xt + 0.2}] [expr {max($yt, $track($net)) + 0.2}]
        stack $xt $track($net) 3 4
        tap $net $xt
    }
}

# Extend the tracks to the ports and to the dummy input riser
tap pd_in -40
tap main [expr {206 + $dx}]
tap dummy [expr {206 + $dx}]
tap din -19.5
set foot $track(din)

# Tie the shields to vss at both ends: the rail at the left, the strap at the right
set xs -4.5
rect m3 [expr {$xs - 0.2}] [expr {$yn - 2.8}] [expr {$xs + 0.2}] [expr {$track(shield3) + 0.2}]
stack $xs [expr {$yn - 2.6}] 2 3
foreach shield {shield1 shield2 shield3} {
    stack $xs $track($shield) 3 4
    tap $shield $xs
    tap $shield [expr {201.5 + $dx}]
    rect via3 [expr {201.37 + $dx}] [expr {$track($shield) - 0.13}] [expr {201.63 + $dx}] [expr {$track($shield) + 0.13}]
}

# Draw the front-end tracks
tracks

# ---------------------------------------------------------------
# Mean current sense and mirror: one PMOS row, flipped, over its own channel
# ---------------------------------------------------------------
# Sit the gate bars 1.3 um above the top track; din takes the lowest track,
# furthest from the capacitor plane
set ym 29.0
set halfwidth 0.25
array set track {din 15.6 vc 16.7 sa 17.8 mx 18.9 pd_bias 20.0 mg 21.1 vcm 22.2}

# Place MS and MM halves ABBA in one orientation, 1.2 um between outlines. MMC
# sits at the left, next to the dummy input, so din stays short.
set row [list \
    MMC $cascode 24 0.88 -24.98 vcm din mx \
    MSa $mirror_half 32 1.38 9.78 pd_bias sa vdda \
    MMa $mirror_half 32 1.38 56.06 mg mx vdda \
    MMb $mirror_half 32 1.38 102.34 mg mx vdda \
    MSb $mirror_half 32 1.38 148.62 pd_bias sa vdda \
    MSC $cascode 24 0.88 183.38 vc pd_bias sa]
foreach {name cell nf p x gate drain source} $row {
    place $cell $name $x $ym v

    # Strap the drains on Metal2, and the sources too unless they run into the rail
    set x0 [expr {$x - $nf * $p / 2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + $i * $p}]
        if {$i % 2 == 0} {
            rect via1 [expr {$sx - 0.1}] [expr {$ym - 3.45}] [expr {$sx + 0.1}] [expr {$ym - 2.55}]
        } elseif {$source eq "vdda"} {
            rect m1 [expr {$sx - 0.13}] [expr {$ym + 4.9}] [expr {$sx + 0.13}] [expr {$ym + 5.7}]
        } else {
            rect via1 [expr {$sx - 0.1}] [expr {$ym + 2.55}] [expr {$sx + 0.1}] [expr {$ym + 3.45}]
        }
    }
    rect m2 [expr {$x0 - 0.13}] [expr {$ym - 3.5}] [expr {$x0 + $nf * $p + 0.13}] [expr {$ym - 2.5}]

    # Drop the gate bar onto its track on Metal1
    set xg [expr {$x - 4}]
    rect m1 [expr {$xg - 0.15}] [expr {$track($gate) - 0.2}] [expr {$xg + 0.15}] [expr {$ym - 5.1}]
    stack $xg $track($gate) 1 4
    tap $gate $xg

    # Drop the drain and source straps onto their tracks on Metal3
    set legs [list $x $drain [expr {$ym - 3.0}]]
    if {$source ne "vdda"} {
        rect m2 [expr {$x0 + $p - 0.13}] [expr {$ym + 2.5}] [expr {$x0 + ($nf - 1) * $p + 0.13}] [expr {$ym + 3.5}]
        lappend legs [expr {$x + 4}] $source [expr {$ym + 3.0}]
    }
    foreach {xl net ys} $legs {
        stack $xl $ys 2 3
        rect m3 [expr {$xl - 0.2}] [expr {$track($net) - 0.2}] [expr {$xl + 0.2}] [expr {$ys + 0.2}]
        stack $xl $track($net) 3 4
        tap $net $xl
    }
}

# Draw the mirror well and its vdda rail
set xm0 -36.2
set xm1 194.6
rect nwell [expr {$xm0 - 0.35}] [expr {$ym - 5.5}] [expr {$xm1 + 0.35}] [expr {$ym + 7.0}]
rect nsd $xm0 [expr {$ym + 5.7}] $xm1 [expr {$ym + 6.5}]
rect nsc [expr {$xm0 + 0.2}] [expr {$ym + 5.9}] [expr {$xm1 - 0.2}] [expr {$ym + 6.3}]
rect m1 $xm0 [expr {$ym + 5.7}] [expr {199.0 + $dx}] [expr {$ym + 7.7}]
rect m2 $xm0 [expr {$ym + 5.7}] [expr {199.0 + $dx}] [expr {$ym + 7.7}]
rect via1 [expr {$xm0 + 0.3}] [expr {$ym + 6.65}] [expr {198.7 + $dx}] [expr {$ym + 7.45}]

# Run the dummy input riser from the front-end track to the mirror channel
rect m3 -19.7 [expr {$foot - 0.2}] -19.3 15.8
stack -19.5 $foot 3 4
stack -19.5 15.6 3 4
tap din -19.5

# ---------------------------------------------------------------
# Divider and filter resistors, horizontal rows over the mirror
# ---------------------------------------------------------------
# Place one resistor turned horizontal and return its two head positions
proc resistor {name l x y} {
    set cell [rppd 0.5 $l]
    place $cell $name $x $y 90
    return [list [expr {$x - $l / 2.0 - 0.24}] [expr {$x + $l / 2.0 + 0.24}]]
}

# Move a head's Metal2 off the kit's Via1 before going up to Metal3
proc head {x y dy} {
    rect m2 [expr {$x - 0.2}] [expr {min($y, $y + $dy) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y + $dy) + 0.2}]
    stack $x [expr {$y + $dy}] 2 3
}

# Draw the vc and vcm dividers a row each. Rows sit 3 um apart so the kit rings
# stay 0.46 um apart, since their contacts may not overlap across cells.
# Each row holds top and bottom end to end, 1 um between rings, with the middle
# node's riser between the two heads (vc and vcm risers 2 um apart)
foreach {top bottom y mid xmid} {RVT RVB 38.5 vc 88.0 RVTM RVBM 41.5 vcm 90.0} {
    lassign [resistor $top 85.5 44.2 $y] t0 t1
    lassign [resistor $bottom 64.5 123.1 $y] b0 b1
    # Drop the vdda end onto the mirror rail
    rect m2 [expr {$t0 - 0.2}] [expr {$ym + 7.5}] [expr {$t0 + 0.2}] [expr {$y + 0.2}]
    # Join the middle node and drop it onto its track
    rect m2 [expr {$t1 - 0.2}] [expr {$y - 0.2}] [expr {$b0 + 0.2}] [expr {$y + 0.2}]
    stack $xmid $y 2 3
    rect m3 [expr {$xmid - 0.2}] [expr {$track($mid) - 0.2}] [expr {$xmid + 0.2}] [expr {$y + 0.2}]
    stack $xmid $track($mid) 3 4
    tap $mid $xmid
    # Run the vss end across to the strap
    rect m2 [expr {$b1 - 0.2}] [expr {$y - 0.2}] [expr {203.0 + $dx}] [expr {$y + 0.2}]
    rect via2 [expr {200.3 + $dx}] [expr {$y - 0.15}] [expr {202.7 + $dx}] [expr {$y + 0.15}]
}

# Draw the mean filter resistor in the top row
set y 44.5
lassign [resistor RMF 112 57.45 $y] r0 r1
foreach {xt net} [list $r0 pd_bias $r1 mg] {
    head $xt $y 0.7
    rect m3 [expr {$xt - 0.2}] [expr {$track($net) - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.9}]
    stack $xt $track($net) 3 4
    tap $net $xt
}

# ---------------------------------------------------------------
# Capacitors: bottom plates on one vdda Metal5 plane, tops down to the tracks
# ---------------------------------------------------------------
# Keep the plane 1.1 um above the top track's Metal5 pad and its Via4 0.81 um
# from any plate (MIM.i); 28.2 um pitch leaves 1.2 um between plates
set big [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8]
set yc 37.5
rect m5 -0.2 24.0 [expr {199.0 + $dx}] 51.0

# Place CDEC (4), CMF (2) and CVCM, each top plate on TopMetal1 down to its track
set k 0
foreach net {pd_bias pd_bias pd_bias pd_bias mg mg vcm} {
    set xc [expr {13.5 + 28.2 * $k}]
    place $big C$k $xc $yc
    rect metal6 [expr {$xc - 0.9}] [expr {$track($net) - 0.9}] [expr {$xc + 0.9}] $yc
    rect m5 [expr {$xc - 0.7}] [expr {$track($net) - 0.7}] [expr {$xc + 0.7}] [expr {$track($net) + 0.7}]
    rect via5 [expr {$xc - 0.45}] [expr {$track($net) - 0.45}] [expr {$xc + 0.45}] [expr {$track($net) + 0.45}]
    rect via4 [expr {$xc - 0.13}] [expr {$track($net) - 0.13}] [expr {$xc + 0.13}] [expr {$track($net) + 0.13}]
    tap $net $xc
    incr k
}

# Place the dummy input's caps at the left edge, the side where the pad meets the
# main input: CMP to vss, CMD to vdda. One TopMetal1 strap joins both tops to the
# din riser; CMP's plate goes down to the vss rail, CMD's up to the vdda plane.
set pad [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
set small [magic::gencell_makecell sg13g2::cap_cmim w 3.8 l 3.8]
place $pad CMP -27.0 9.0
place $small CMD -37.0 9.0
rect metal6 -37.9 8.1 -18.6 9.9
rect m5 -20.2 8.3 -18.8 9.7
rect via5 -19.95 8.55 -19.05 9.45
rect via4 -19.63 8.87 -19.37 9.13
rect m4 -19.7 8.8 -19.3 9.2
rect m3 -19.7 8.8 -19.3 9.2
rect via3 -19.63 8.87 -19.37 9.13
rect m5 -28.0 -4.6 -26.0 3.5
stack -27.0 -3.65 2 5 0.3
rect m5 -38.0 11.4 -36.0 25.5
rect m5 -38.0 24.0 0.0 25.5

# ---------------------------------------------------------------
# Supply straps on Metal3 at the right edge, 3 um wide
# ---------------------------------------------------------------
set xs1 [expr {196.0 + $dx}]
set xs2 [expr {200.0 + $dx}]
rect m3 $xs1 -5.35 [expr {$xs1 + 3}] 51.0
rect m3 $xs2 -5.35 [expr {$xs2 + 3}] 51.0
rect via2 [expr {$xs2 + 0.3}] -5.1 [expr {$xs2 + 2.7}] -2.2
rect via2 [expr {$xs1 + 0.3}] [expr {$yp + 2.2}] [expr {$xs1 + 2.7}] [expr {$yp + 3.1}]
rect via2 [expr {$xs1 + 0.3}] [expr {$ym + 5.95}] [expr {$xs1 + 2.7}] [expr {$ym + 7.45}]
rect m4 $xs1 25.0 [expr {$xs1 + 3}] 50.5
# Via4 keeps 0.81 um from the last capacitor's plate (MIM.i)
rect via3 [expr {$xs1 + 0.6}] 25.3 [expr {$xs1 + 2.7}] 50.2
rect via4 [expr {$xs1 + 0.6}] 25.3 [expr {$xs1 + 2.7}] 50.2

# Strap both front-end rails with TopMetal1, 3.4 um wide, tied down every 11.6 um.
# The rails alone come to about 4 ohm (vss) and 10 ohm (vdda) end to end (88 and
# 110 mohm/sq), so the pair's 8 mA fed from one end would drop tens of mV at stage 1.
set yvss [expr {$yn - 3.65}]
set yvdd [expr {$yp + 2.75}]
rect metal6 $xa [expr {$yn - 5.35}] $xr [expr {$yn - 1.95}]
rect metal6 $xa [expr {$yp + 1.95}] $xr [expr {$yp + 5.35}]
for {set xv 2.9} {$xv < $xs1 - 6} {set xv [expr {$xv + 2 * $pitch}]} {
    stack $xv $yvss 2 6 0.45
    stack $xv $yvdd 2 6 0.45
}
stack [expr {$xs2 + 1.5}] $yvss 3 6 0.45
stack [expr {$xs1 + 1.5}] $yvdd 3 6 0.45

# Draw the mirror-channel tracks, pd_bias out to its port
tap pd_bias -40
tracks

# Label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}
foreach {name layer x1 y1 x2 y2} [list \
        pd_in m4 -40.175 [expr {$track(pd_in) - 0.175}] -39.5 [expr {$track(pd_in) + 0.175}] \
        pd_bias m4 -40.25 [expr {$track(pd_bias) - 0.25}] -39.5 [expr {$track(pd_bias) + 0.25}] \
        main m4 [expr {205.5 + $dx}] [expr {$track(main) - 0.175}] [expr {206.175 + $dx}] [expr {$track(main) + 0.175}] \
        dummy m4 [expr {205.5 + $dx}] [expr {$track(dummy) - 0.175}] [expr {206.175 + $dx}] [expr {$track(dummy) + 0.175}] \
        vnw m2 [expr {$xb + 0.5}] [expr {$yp + 3.65}] $xr [expr {$yp + 4.45}] \
        vdda metal6 $xa [expr {$yp + 1.95}] $xr [expr {$yp + 5.35}] \
        vss metal6 $xa [expr {$yn - 5.35}] $xr [expr {$yn - 1.95}]] {
    pin $name $layer $x1 $y1 $x2 $y2
}

# Check in Magic, then write the GDS and the abstract. Magic counts per cell: the
# kit's 0.5 um rppd alone has a Metal2 head pad under M2.d (2 in each), which the
# heads' own Metal2 here covers, so those are printed apart from the rest
select top cell
drc on
drc check
drc catchup
set count [drc listall count total]
set known 0
foreach pair [drc listall count] {
    lassign $pair name errors
    if {[string match rppd_* $name] && $errors == 2} {
        incr known $errors
    }
}
puts "Magic DRC errors: $count, of which $known are the known M2.d head pads inside the kit's 0.5 um rppd cells, covered here (KLayout's deck is the check)"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes]) near [lrange [lindex $boxes 0] 0 1]"
}
file mkdir $out
gds write $out/tia.gds
lef write $out/tia.lef -hide -pinonly
quit -noprompt
