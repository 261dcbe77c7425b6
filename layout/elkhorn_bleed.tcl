# ----------------------------------------------------------------------------
# elkhorn_bleed.tcl    pmos bleed into the quad sources
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# sizes from ip/elkhorn_bleed.spice
# ----------------------------------------------------------------------------
namespace eval bleed {
    # bleeds XMB1 and XMB2 {W L nf}
    variable bleed_size  {300 0.5 60}

    # diode XMPD and reference XMNR {W L nf}
    variable diode_size  {25 0.5 5}
    variable ref_size    {40 1 8}

    # fingers in one bleed or diode unit
    variable unit_nf     5

    # unit rows, left to right (A XMB1, B XMB2, P diode, X dummy)
    variable row_top     {A B A B A B P A B A B A B}
    variable row_bottom  {B A B A B A X B A B A B A}

    # pad geometry of the kit's mos generator
    variable pad_height  0.23
    variable pad_gap_n   0.16
    variable pad_gap_p   0.205
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
proc bleed::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc bleed::rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# rectangle between two heights given in either order
proc bleed::span {layer x1 x2 ya yb} {
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# single via1 with its met1 and met2 cover, centred on x y
proc bleed::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# finger pitch of the kit's mos generator for gate length l
proc bleed::pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

proc bleed::pad_half {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# move an instance to centre x y and return its size
proc bleed::center {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    move to [um [expr {$x - $width / 2.0}]]um [um [expr {$y - $height / 2.0}]]um
    select clear
    return [list $width $height]
}

proc bleed::device {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    return [center $name $x $y]
}

# tap ring 0.17 wide inside the outline x1 y1 x2 y2, met1 on every side
proc bleed::ring {tap contact x1 y1 x2 y2} {
    set t 0.17
    set c 0.48
    rect $contact [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $t}]
    rect $contact [expr {$x1 + $c}] [expr {$y2 - $t}] [expr {$x2 - $c}] $y2
    rect $contact $x1 [expr {$y1 + $c}] [expr {$x1 + $t}] [expr {$y2 - $c}]
    rect $contact [expr {$x2 - $t}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]

    # corners
    foreach {cx1 cy1 cx2 cy2} [list \
            $x1 $y1 [expr {$x1 + $c}] [expr {$y1 + $t}] \
            [expr {$x2 - $c}] $y1 $x2 [expr {$y1 + $t}] \
            $x1 [expr {$y2 - $t}] [expr {$x1 + $c}] $y2 \
            [expr {$x2 - $c}] [expr {$y2 - $t}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $t}] [expr {$y1 + $c}] \
            [expr {$x2 - $t}] $y1 $x2 [expr {$y1 + $c}] \
            $x1 [expr {$y2 - $c}] [expr {$x1 + $t}] $y2 \
            [expr {$x2 - $t}] [expr {$y2 - $c}] $x2 $y2] {
        rect $tap $cx1 $cy1 $cx2 $cy2
        rect locali $cx1 $cy1 $cx2 $cy2
    }

    # mcon and met1
    set m 0.03
    rect mcon [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $t}]
    rect mcon [expr {$x1 + $c}] [expr {$y2 - $t}] [expr {$x2 - $c}] $y2
    rect mcon $x1 [expr {$y1 + $c}] [expr {$x1 + $t}] [expr {$y2 - $c}]
    rect mcon [expr {$x2 - $t}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]
    rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $t + $m}]
    rect metal1 [expr {$x1 - $m}] [expr {$y2 - $t - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $t + $m}] [expr {$y2 + $m}]
    rect metal1 [expr {$x2 - $t - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

proc bleed::pin {cell name index layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
    label $name c $layer
    port make $index
    set ::pin($cell,$name) [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
}

# ----------------------------------------------------------------------------
# elkhorn_bleed
# ----------------------------------------------------------------------------
proc bleed::draw {} {
    variable bleed_size
    variable diode_size
    variable ref_size
    variable unit_nf
    variable row_top
    variable row_bottom
    variable pad_height
    variable pad_gap_n
    variable pad_gap_p

    set cell elkhorn_bleed
    load $cell
    select top cell
    select area
    delete
    select clear

    lassign $bleed_size bw bl bnf
    lassign $diode_size dw dl dnf
    lassign $ref_size rw rl rnf
    set fw [expr {double($bw) / $bnf}]
    set rfw [expr {double($rw) / $rnf}]
    if {double($dw) / $dnf != $fw || $dl != $bl} {
        error "bleed: diode and bleed fingers must match"
    }

    # unit count check
    set rows [concat $row_top $row_bottom]
    foreach {kind nf} [list A $bnf B $bnf P $dnf] {
        if {[llength [lsearch -all $rows $kind]] * $unit_nf != $nf} {
            error "bleed: units of $kind do not add up to nf $nf"
        }
    }

    # floorplan
    set ring_metal   0.23
    set unit_gap     0.35
    set join_gap     1.0
    set finger       [pitch $bl]
    set unit_w       [expr {$unit_nf * $finger + 0.29}]
    set dummy_w      [expr {$finger + 0.29}]
    set pad_lo       [expr {$fw / 2.0 + $pad_gap_p}]
    set pad_hi       [expr {$pad_lo + $pad_height}]
    set via_reach    [expr {min($fw / 2.0 - 0.2, 1.45)}]
    set vdd_edge     2.0
    set riser_w      2.0
    set ref_y        4.8

    # vertical plan
    set well_y       [expr {$ref_y + 3.57 + 0.55}]
    set y2           [expr {$well_y + 0.35 + 0.5 + $pad_hi}]
    set y1           [expr {$y2 + 2 * $pad_hi + 0.6}]
    set well_top     [expr {$y1 + $pad_hi + 0.5 + 0.35}]
    set height       [expr {$y1 + 5.3}]

    # horizontal plan
    set dp_x1        [expr {$vdd_edge + 0.4}]
    set dp_x2        [expr {$dp_x1 + $riser_w}]
    set well_x       [expr {$dp_x2 + 0.3}]
    set tap_left     [expr {$well_x + 0.18}]
    set row_left     [expr {$tap_left + 0.17 + 0.55}]

    # bleed rows
    # Both rows hold the same slots, with A and B alternating and each row
    # the other turned end for end, so the two bleeds share one centroid.
    # The diode sits at the centre of the upper row, and the slot under it
    # and the ends of both rows hold dummies.
    set first_unit [expr {$row_left + $dummy_w + $join_gap}]
    set x $first_unit
    set slots [llength $row_top]
    for {set i 0} {$i < $slots} {incr i} {
        set unit_x($i) [expr {$x + $unit_w / 2.0}]
        set x [expr {$x + $unit_w + $unit_gap}]
    }
    set last_unit [expr {$x - $unit_gap}]
    set row_right [expr {$last_unit + $join_gap + $dummy_w}]
    set row_x [expr {($row_left + $row_right) / 2.0}]

    foreach row {1 2} kinds [list $row_top $row_bottom] y [list $y1 $y2] {
        for {set i 0} {$i < $slots} {incr i} {
            device sky130_fd_pr__pfet_01v8 xm${row}_$i $unit_x($i) $y \
                w $fw l $bl nf $unit_nf guard 0
        }
        device sky130_fd_pr__pfet_01v8 xd${row}_l [expr {$row_left + $dummy_w / 2.0}] $y \
            w $fw l $bl nf 1 guard 0
        device sky130_fd_pr__pfet_01v8 xd${row}_r [expr {$row_right - $dummy_w / 2.0}] $y \
            w $fw l $bl nf 1 guard 0
    }

    # reference
    # XMNR sits under the rows in its own p-tap ring, with its drain facing
    # the lower row's gate bar and its source facing the VSS pin.
    set ref_x [expr {$row_x - 6.0}]
    set ref_finger [pitch $rl]
    set ref_half [expr {$rnf * $ref_finger / 2.0 + 0.145}]
    device sky130_fd_pr__nfet_01v8 xmnr $ref_x $ref_y w $rfw l $rl nf $rnf guard 0

    # outline
    set tap_right [expr {$row_right + 0.55 + 0.17}]
    set well_right [expr {$tap_right + 0.18}]
    set dn_x1 [expr {$well_right + 0.25}]
    set dn_x2 [expr {$dn_x1 + $riser_w}]
    set width [expr {$dn_x2 + 0.3 + $ring_metal}]

    # substrate ring, VSS
    ring psd psc 0.03 0.03 [expr {$width - 0.03}] [expr {$height - 0.03}]
    rect metal1 0 0 $width 0.5

    # n-well and tap ring, VDD
    rect nwell $well_x $well_y $well_right $well_top
    ring nsd nsc $tap_left [expr {$well_y + 0.18}] $tap_right [expr {$well_top - 0.18}]

    # source bands and VDD
    # Each row turns its sources outward, so the VDD straps run along the
    # outer halves and the drains meet in the channel between the rows.
    foreach y [list $y1 $y2] side {1 -1} {
        span metal2 [expr {$tap_left - 0.1}] [expr {$tap_right + 0.1}] [expr {$y + $side * 0.3}] [expr {$y + $side * 2.4}]
        span metal3 0 $tap_right [expr {$y + $side * 0.3}] [expr {$y + $side * 2.6}]
        span via2 [expr {$tap_left + 0.3}] [expr {$tap_right - 0.3}] [expr {$y + $side * 1.7}] [expr {$y + $side * 2.3}]
        foreach edge [list $tap_left [expr {$tap_right - 0.17}]] {
            set cx [expr {$edge + 0.085}]
            span metal1 [expr {$cx - 0.16}] [expr {$cx + 0.16}] [expr {$y + $side * 0.4}] [expr {$y + $side * 2.3}]
            span via1 [expr {$cx - 0.13}] [expr {$cx + 0.13}] [expr {$y + $side * 0.5}] [expr {$y + $side * 2.2}]
        }
    }

    # drain channel
    set dn1_lo [expr {$y1 - 1.25}]
    set dn1_hi [expr {$y1 - 0.25}]
    set dp_lo  [expr {$y2 + 1.65}]
    set dp_hi  [expr {$y1 - 1.65}]
    set dn2_lo [expr {$y2 + 0.25}]
    set dn2_hi [expr {$y2 + 1.25}]
    set dp_end $dp_x1
    set dn_start 1e9

    foreach row {1 2} kinds [list $row_top $row_bottom] y [list $y1 $y2] side {1 -1} {
        for {set i 0} {$i < $slots} {incr i} {
            set kind [lindex $kinds $i]
            set cx $unit_x($i)
            set ux1 [expr {$cx - $unit_w / 2.0}]
            set ux2 [expr {$cx + $unit_w / 2.0}]

            # centre dummy, every terminal on VDD
            if {$kind eq "X"} {
                rect metal1 $ux1 [expr {$y - $pad_hi}] $ux2 [expr {$y + $pad_hi}]
                via1 $cx [expr {$y + $side * 1.0}]
                continue
            }

            # sources
            for {set s 0} {$s <= $unit_nf} {incr s 2} {
                set sx [expr {$cx + ($s - $unit_nf / 2.0) * $finger}]
                span metal1 [expr {$sx - 0.16}] [expr {$sx + 0.16}] [expr {$y + $side * 0.4}] [expr {$y + $side * $via_reach}]
                span via1 [expr {$sx - 0.13}] [expr {$sx + 0.13}] [expr {$y + $side * 0.4}] [expr {$y + $side * $via_reach}]
            }

            # The diode drains run straight into the gate bar beside them.
            if {$kind eq "P"} {
                for {set s 1} {$s <= $unit_nf} {incr s 2} {
                    set sx [expr {$cx + ($s - $unit_nf / 2.0) * $finger}]
                    span metal1 [expr {$sx - 0.115}] [expr {$sx + 0.115}] [expr {$y - $side * $fw / 2.0}] [expr {$y - $side * $pad_lo}]
                }
                continue
            }

            # drains to the unit's band and on to DP or DN
            for {set s 1} {$s <= $unit_nf} {incr s 2} {
                set sx [expr {$cx + ($s - $unit_nf / 2.0) * $finger}]
                span metal1 [expr {$sx - 0.16}] [expr {$sx + 0.16}] [expr {$y - $side * 0.4}] [expr {$y - $side * $via_reach}]
                span via1 [expr {$sx - 0.13}] [expr {$sx + 0.13}] [expr {$y - $side * 0.4}] [expr {$y - $side * $via_reach}]
            }
            span metal2 $ux1 $ux2 [expr {$y - $side * 0.3}] [expr {$y - $side * 2.4}]
            if {$kind eq "A"} {
                set vlo [expr {$row == 1 ? $y1 - 2.3 : $y2 + 1.7}]
                set vhi [expr {$row == 1 ? $y1 - 1.7 : $y2 + 2.3}]
                set dp_end [expr {max($dp_end, $ux2)}]
            } else {
                set vlo [expr {$row == 1 ? $dn1_lo + 0.1 : $dn2_lo + 0.1}]
                set vhi [expr {$row == 1 ? $dn1_hi - 0.1 : $dn2_hi - 0.1}]
                set dn_start [expr {min($dn_start, $ux1)}]
            }
            rect via2 [expr {$ux1 + 0.2}] $vlo [expr {$ux2 - 0.2}] $vhi
        }
    }

    # DP and DN buses and risers
    rect metal3 $dp_x1 $dp_lo $dp_end $dp_hi
    rect metal3 $dn_start $dn1_lo $dn_x2 $dn1_hi
    rect metal3 $dn_start $dn2_lo $dn_x2 $dn2_hi
    rect metal2 $dp_x1 $dp_lo $dp_x2 [expr {$height - 0.1}]
    rect via2 [expr {$dp_x1 + 0.15}] [expr {$dp_lo + 0.15}] [expr {$dp_x2 - 0.15}] [expr {$dp_hi - 0.15}]
    rect metal2 $dn_x1 $dn2_lo $dn_x2 [expr {$height - 0.1}]
    rect via2 [expr {$dn_x1 + 0.15}] [expr {$dn1_lo + 0.05}] [expr {$dn_x2 - 0.15}] [expr {$dn1_hi - 0.05}]
    rect via2 [expr {$dn_x1 + 0.15}] [expr {$dn2_lo + 0.05}] [expr {$dn_x2 - 0.15}] [expr {$dn2_hi - 0.05}]

    # gate bars and end dummies
    set join_l [expr {$first_unit - 0.35}]
    set join_r [expr {$last_unit + 0.35}]
    foreach row {1 2} kinds [list $row_top $row_bottom] y [list $y1 $y2] {
        set pieces [list $join_l $join_r]
        set gap [lsearch $kinds X]
        if {$gap >= 0} {
            set pieces [list $join_l [expr {$unit_x([expr {$gap - 1}]) + $unit_w / 2.0 - 0.3}] \
                [expr {$unit_x([expr {$gap + 1}]) - $unit_w / 2.0 + 0.3}] $join_r]
        }
        foreach {bx1 bx2} $pieces {
            rect metal1 [expr {$bx1 - 0.15}] [expr {$y + $pad_lo}] [expr {$bx2 + 0.15}] [expr {$y + $pad_hi}]
            rect metal1 [expr {$bx1 - 0.15}] [expr {$y - $pad_hi}] [expr {$bx2 + 0.15}] [expr {$y - $pad_lo}]
        }
        foreach dx [list [expr {$row_left + $dummy_w / 2.0}] [expr {$row_right - $dummy_w / 2.0}]] {
            rect metal1 [expr {$dx - $dummy_w / 2.0}] [expr {$y - $pad_hi}] [expr {$dx + $dummy_w / 2.0}] [expr {$y + $pad_hi}]
        }
        set sband [expr {$row == 1 ? $y1 + 1.0 : $y2 - 1.0}]
        via1 [expr {$row_left + $dummy_w / 2.0}] $sband
        via1 [expr {$row_right - $dummy_w / 2.0}] $sband
    }
    foreach jx [list $join_l $join_r] {
        rect metal1 [expr {$jx - 0.15}] [expr {$y2 - $pad_hi}] [expr {$jx + 0.15}] [expr {$y1 + $pad_hi}]
    }

    # reference wiring
    set rpad_lo [expr {$rfw / 2.0 + $pad_gap_n}]
    set rpad_hi [expr {$rpad_lo + $pad_height}]
    set rvia [expr {min($rfw / 2.0 - 0.2, 1.45)}]
    set ref_left [expr {$ref_x - $ref_half}]
    set ref_right [expr {$ref_x + $ref_half}]
    for {set s 0} {$s <= $rnf} {incr s} {
        set sx [expr {$ref_x + ($s - $rnf / 2.0) * $ref_finger}]
        set dir [expr {$s % 2 == 0 ? -1 : 1}]
        span metal1 [expr {$sx - 0.16}] [expr {$sx + 0.16}] [expr {$ref_y + $dir * 0.4}] [expr {$ref_y + $dir * $rvia}]
        span via1 [expr {$sx - 0.13}] [expr {$sx + 0.13}] [expr {$ref_y + $dir * 0.4}] [expr {$ref_y + $dir * $rvia}]
    }

    # NB gate bars and pin
    set rjoin [expr {$ref_left - 0.4}]
    set rbar_end [expr {$ref_x + ($rnf / 2.0 - 0.5) * $ref_finger + [pad_half $rl]}]
    rect metal1 [expr {$rjoin - 0.15}] [expr {$ref_y + $rpad_lo}] $rbar_end [expr {$ref_y + $rpad_hi}]
    rect metal1 [expr {$rjoin - 0.15}] [expr {$ref_y - $rpad_hi}] $rbar_end [expr {$ref_y - $rpad_lo}]
    rect metal1 [expr {$rjoin - 0.15}] [expr {$ref_y - $rpad_hi}] [expr {$rjoin + 0.15}] [expr {$ref_y + $rpad_hi}]
    set nb_y [expr {$ref_y - ($rpad_lo + $rpad_hi) / 2.0}]
    via1 $rjoin $nb_y
    rect metal2 [expr {$rjoin - 1.0}] 0 [expr {$rjoin + 1.0}] [expr {$nb_y + 0.16}]

    # PBL drain
    # The drain rises left of the centre dummy, where the lower row's
    # bottom bar is whole.
    rect metal2 $ref_left [expr {$ref_y + 0.3}] $ref_right [expr {$ref_y + 2.4}]
    set pbl_x [expr {$ref_x - 3.0}]
    set bar_y [expr {$y2 - ($pad_lo + $pad_hi) / 2.0}]
    rect metal2 [expr {$pbl_x - 0.3}] [expr {$ref_y + 0.3}] [expr {$pbl_x + 0.3}] [expr {$bar_y + 0.16}]
    via1 $pbl_x $bar_y

    # VSS source band and ring stacks
    set ring_x1 [expr {$rjoin - 0.6}]
    set ring_x2 [expr {$ref_right + 0.65}]
    ring psd psc $ring_x1 [expr {$ref_y - 3.57}] $ring_x2 [expr {$ref_y + 3.57}]
    rect metal2 $ref_left [expr {$ref_y - 2.4}] $ref_right [expr {$ref_y - 0.3}]
    set vss_x1 [expr {$ref_left + 0.8}]
    set vss_x2 [expr {$ref_right + 1.0}]
    rect via2 [expr {$vss_x1 + 0.2}] [expr {$ref_y - 2.3}] [expr {$ref_right - 0.2}] [expr {$ref_y - 1.7}]
    foreach y [list 0.25 [expr {$ref_y - 3.57 + 0.085}]] {
        rect metal1 [expr {$vss_x1 + 0.2}] [expr {$y - 0.2}] [expr {$vss_x2 - 0.2}] [expr {$y + 0.2}]
        rect metal2 [expr {$vss_x1 + 0.2}] [expr {$y - 0.2}] [expr {$vss_x2 - 0.2}] [expr {$y + 0.2}]
        rect via1 [expr {$vss_x1 + 0.4}] [expr {$y - 0.13}] [expr {$vss_x1 + 2.4}] [expr {$y + 0.13}]
        rect via2 [expr {$vss_x1 + 2.8}] [expr {$y - 0.14}] [expr {$vss_x2 - 0.4}] [expr {$y + 0.14}]
    }

    # pins
    pin $cell VDD 1 metal3 0 [expr {$y2 - 2.6}] $vdd_edge [expr {$y1 + 2.6}]
    pin $cell VSS 2 metal3 $vss_x1 0 $vss_x2 [expr {$ref_y - 0.25}]
    pin $cell DP 3 metal3 $dp_x1 [expr {$height - 2.2}] [expr {$dp_x1 + 6.0}] $height
    pin $cell DN 4 metal3 [expr {$dn_x2 - 6.0}] [expr {$height - 2.2}] $dn_x2 $height
    pin $cell NB 5 metal2 [expr {$rjoin - 1.0}] 0 [expr {$rjoin + 1.0}] 1.0
    rect via2 [expr {$dp_x1 + 0.15}] [expr {$height - 2.0}] [expr {$dp_x2 - 0.15}] [expr {$height - 0.3}]
    rect via2 [expr {$dn_x1 + 0.15}] [expr {$height - 2.0}] [expr {$dn_x2 - 0.15}] [expr {$height - 0.3}]

    select clear
    box 0 0 0 0
}

proc draw_elkhorn_bleed {} {
    bleed::draw
}
