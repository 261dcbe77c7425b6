# ----------------------------------------------------------------------------
# elkhorn_gm.tcl    degenerated RF transconductor pair
# ----------------------------------------------------------------------------

namespace eval ::elkhorn_gm {

    # ------------------------------------------------------------------------
    # sizes from ip/elkhorn_gm.spice
    # ------------------------------------------------------------------------
    variable pair_size   {w 300 l 0.15 nf 60}
    variable leg_size    {w 5.73 l 0.55}
    variable legs        10

    # ------------------------------------------------------------------------
    # floorplan, in um
    # ------------------------------------------------------------------------
    variable pair_split  6
    variable dummy_nf    2
    variable edge        0.13
    variable ring_w      0.77
    variable pair_gap    0.70
    variable leg_gap     0.60
    variable leg_pitch   6.33
    variable leg_margin  2.00
    variable riser_w     1.70
    variable gate_w      0.70
    variable bus_h       1.00
    variable collector_h 4.00
    variable pin_w       10.0
    variable pin_inset   4.00
    variable vss_w       5.00
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
proc ::elkhorn_gm::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ::elkhorn_gm::rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc ::elkhorn_gm::tap {x1 y1 x2 y2} {
    foreach layer {psd li m1} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {psc mcon} {
        rect $layer [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}

# two sides interleaved as first second second first, repeated
proc ::elkhorn_gm::interleave {first second count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend order $first $second
        } else {
            lappend order $second $first
        }
    }
    return $order
}

# The box reads back in the caller's units, so it is scaled by a 1 um box.
proc ::elkhorn_gm::bbox {instance} {
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    select cell $instance
    set values {}
    foreach value [box values] {
        lappend values [expr {double($value) / $scale}]
    }
    select clear
    return $values
}

proc ::elkhorn_gm::place {device instance x y parameters} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sky130::$device $instance {*}$parameters
    return [bbox $instance]
}

proc ::elkhorn_gm::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    set ::pin(elkhorn_gm,$name) [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
}

# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
proc ::elkhorn_gm::draw {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    set saved_snap [snap]
    snap internal

    # A second call starts from an empty cell. Area selection skips the
    # subcells, so they are deleted by name.
    load elkhorn_gm
    foreach instance [cellname list childinst elkhorn_gm] {
        select cell $instance
        delete
    }
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    select clear

    set pair_w     [dict get $pair_size w]
    set pair_l     [dict get $pair_size l]
    set pair_nf    [dict get $pair_size nf]
    set finger_w   [expr {double($pair_w) / $pair_nf}]
    set unit_nf    [expr {$pair_nf / $pair_split}]
    set leg_w      [dict get $leg_size w]
    set leg_l      [dict get $leg_size l]
    set pair_order [interleave A B $pair_split]
    set leg_order  [interleave P N $legs]
    set leg_cell   sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $leg_w]]

    set mos_common [list l $pair_l guard 0 full_metal 1 topc 1 botc 1]
    set res_common [list w $leg_w l $leg_l nx 1 guard 0 full_metal 1]

    # ------------------------------------------------------------------------
    # degeneration legs
    # ------------------------------------------------------------------------
    # One row of twenty legs, PNNP repeated, so SP and SN see the same
    # gradient. Bottom heads go to TAIL, top heads to SP or SN.
    set leg_x0  [expr {$edge + $ring_w + $leg_margin}]
    set leg_y0  [expr {$edge + $ring_w + 1.23}]
    set leg_box {}
    set count   {P 0 N 0}
    set x       $leg_x0
    # The legs sit at a fixed pitch, so the straps under the pair's source
    # risers keep their span whatever the legs' width.
    foreach side $leg_order {
        dict incr count $side
        set name   R$side[dict get $count $side]
        set extent [place $leg_cell $name $x $leg_y0 $res_common]
        if {[lindex $extent 2] - [lindex $extent 0] + $leg_gap > $leg_pitch + 0.001} {
            error "a degeneration leg of w $leg_w is wider than its $leg_pitch um pitch"
        }
        lappend leg_box [list $side {*}$extent]
        set x [expr {$x + $leg_pitch}]
    }
    # The generator draws the body 0.16 um shorter than l, and extraction
    # adds it back.
    set leg_h  [expr {[lindex $leg_box 0 4] - $leg_y0}]
    set leg_x1 [expr {$x - $leg_gap}]
    set head_h [expr {($leg_h - ($leg_l - 0.16)) / 2.0}]
    set width  [expr {$leg_x1 + $leg_margin + $ring_w + $edge}]

    set tail_y0 [expr {$leg_y0 + 0.10}]
    set tail_y1 [expr {$leg_y0 + $head_h - 0.10}]
    set sp_y0   [expr {$leg_y0 + $leg_h - $head_h + 0.10}]
    set sp_y1   [expr {$leg_y0 + $leg_h - 0.10}]
    set sn_y0   [expr {$leg_y0 + $leg_h + 0.40}]
    set sn_y1   [expr {$sn_y0 + 2.00}]
    set bar_y0  [expr {$sn_y1 + 0.60}]
    set bar_y1  [expr {$bar_y0 + $ring_w}]
    set pair_y  [expr {$bar_y1 + 1.00 + 2 * $bus_h + 0.40 + 0.77}]

    # ------------------------------------------------------------------------
    # input pair and dummies
    # ------------------------------------------------------------------------
    # Each device is split into six units of ten fingers placed
    # ABBAABBAABBA, so XM1 and XM2 share one centroid. A shorted
    # two-finger dummy at each end gives the end units the same
    # neighbours as the inner ones.
    set x 0
    set extent  [place sky130_fd_pr__nfet_01v8 MD1 $x $pair_y \
        [list w $finger_w nf $dummy_nf {*}$mos_common]]
    set dummy_w [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set x       [expr {$x + $dummy_w + $pair_gap}]
    set count   {A 0 B 0}
    set unit_x  {}
    set cells   MD1
    foreach side $pair_order {
        dict incr count $side
        set name   M$side[dict get $count $side]
        set extent [place sky130_fd_pr__nfet_01v8 $name $x $pair_y \
            [list w $finger_w nf $unit_nf {*}$mos_common]]
        lappend cells $name
        lappend unit_x $x
        set x [expr {[lindex $extent 2] + $pair_gap}]
    }
    place sky130_fd_pr__nfet_01v8 MD2 $x $pair_y \
        [list w $finger_w nf $dummy_nf {*}$mos_common]
    lappend cells MD2
    set unit_w [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set unit_h [expr {[lindex $extent 3] - [lindex $extent 1]}]

    # centre the row over the legs
    set shift [expr {round(($width - $x - $dummy_w) * 100.0) / 200.0}]
    foreach name $cells {
        select cell $name
        move e [um $shift]um
    }
    select clear
    set dummy_x [list $shift [expr {$x + $shift}]]
    set moved   {}
    foreach value $unit_x {
        lappend moved [expr {$value + $shift}]
    }
    set unit_x $moved

    # finger stripes at the generator's pitch
    set overhang [expr {($unit_h - $finger_w) / 2.0}]
    set diff_y0  [expr {$pair_y + $overhang}]
    set diff_y1  [expr {$diff_y0 + $finger_w}]
    set pitch    [expr {($unit_w - 0.29) / $unit_nf}]
    set bar_h    [expr {($finger_w - 0.30) / 2.0}]
    set top_y    [expr {$pair_y + $unit_h}]

    set inp_y1   [expr {$pair_y - 0.77}]
    set inp_y0   [expr {$inp_y1 - $bus_h}]
    set inn_y1   [expr {$inp_y0 - 0.40}]
    set inn_y0   [expr {$inn_y1 - $bus_h}]
    set near_y0  [expr {$top_y + 1.92}]
    set near_y1  [expr {$near_y0 + $collector_h}]
    set far_y0   [expr {$near_y1 + 0.50}]
    set height   [expr {$far_y0 + $collector_h}]

    # ------------------------------------------------------------------------
    # guard ring and tap bar
    # ------------------------------------------------------------------------
    # The ring sits 0.13 um inside the cell edge so that its p+ implant
    # stays inside the cell.
    set ring_x1 [expr {$width - $edge}]
    set ring_y1 [expr {$height - $edge}]
    tap $edge $edge $ring_x1 [expr {$edge + $ring_w}]
    tap $edge [expr {$ring_y1 - $ring_w}] $ring_x1 $ring_y1
    tap $edge $edge [expr {$edge + $ring_w}] $ring_y1
    tap [expr {$ring_x1 - $ring_w}] $edge $ring_x1 $ring_y1
    tap $edge $bar_y0 $ring_x1 $bar_y1

    # dummies shorted to the ring
    lassign $dummy_x left right
    rect m1 $left $pair_y [expr {$left + $dummy_w}] $top_y
    rect m1 $right $pair_y [expr {$right + $dummy_w}] $top_y
    rect m1 $edge [expr {$pair_y + 1.5}] [expr {$left + $dummy_w}] [expr {$top_y - 1.5}]
    rect m1 $right [expr {$pair_y + 1.5}] $ring_x1 [expr {$top_y - 1.5}]

    # ------------------------------------------------------------------------
    # pair units
    # ------------------------------------------------------------------------
    # Each unit has a source bar over the lower half of its fingers and a
    # drain bar over the upper half. At L = 0.15 the generator alternates
    # gate contacts top and bottom, so a met3 strap joins the two rows.
    # Unit B is the mirror of unit A.
    set near_riser {}
    set far_riser  {}
    foreach side $pair_order x0 $unit_x {
        set x1 [expr {$x0 + $unit_w}]
        set xc [expr {($x0 + $x1) / 2.0}]

        # source and drain bars
        rect m2 $x0 $diff_y0 $x1 [expr {$diff_y0 + $bar_h}]
        rect m2 $x0 [expr {$diff_y1 - $bar_h}] $x1 $diff_y1
        for {set k 0} {$k <= $unit_nf} {incr k} {
            set sx [expr {$x0 + 0.145 + $k * $pitch}]
            if {$k % 2 == 0} {
                set y0 $diff_y0
            } else {
                set y0 [expr {$diff_y1 - $bar_h}]
            }
            set y1 [expr {$y0 + $bar_h}]
            rect m1   [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $y1
            rect via1 [expr {$sx - 0.13}] [expr {$y0 + 0.06}] [expr {$sx + 0.13}] [expr {$y1 - 0.06}]
        }

        # gate rows and the strap between them
        set strap_y0 [expr {$pair_y - 0.32}]
        rect m1 $x0 $strap_y0 $x1 [expr {$diff_y0 - 0.16}]
        rect m1 $x0 [expr {$diff_y1 + 0.16}] $x1 [expr {$top_y + 0.32}]
        foreach pad_y0 [list [expr {$pair_y - 0.37}] [expr {$top_y - 0.13}]] {
            set pad_y1 [expr {$pad_y0 + 0.50}]
            rect m2   [expr {$xc - 0.5}] $pad_y0 [expr {$xc + 0.5}] $pad_y1
            rect via1 [expr {$xc - 0.2}] [expr {$pad_y0 + 0.10}] [expr {$xc + 0.2}] [expr {$pad_y1 - 0.10}]
            rect via2 [expr {$xc - 0.3}] [expr {$pad_y0 + 0.05}] [expr {$xc + 0.3}] [expr {$pad_y1 - 0.05}]
        }
        rect m3 [expr {$xc - $gate_w / 2}] [expr {$pair_y - 0.37}] \
            [expr {$xc + $gate_w / 2}] [expr {$top_y + 0.37}]

        # gate to its bus
        if {$side eq "A"} {
            rect m2 [expr {$xc - 0.5}] $inp_y0 [expr {$xc + 0.5}] [expr {$pair_y + 0.13}]
        } else {
            rect m1   [expr {$xc - 0.5}] $inn_y0 [expr {$xc + 0.5}] $strap_y0
            rect via1 [expr {$xc - 0.3}] [expr {$inn_y0 + 0.2}] [expr {$xc + 0.3}] [expr {$inn_y1 - 0.2}]
        }

        # source riser down, drain riser up
        set left  [list [expr {$x0 + 0.15}] [expr {$x0 + 0.15 + $riser_w}]]
        set right [list [expr {$x1 - 0.15 - $riser_w}] [expr {$x1 - 0.15}]]
        if {$side eq "A"} {
            lassign $left  s0 s1
            lassign $right d0 d1
            lassign [list $sp_y0 $sp_y1] strap0 strap1
        } else {
            lassign $right s0 s1
            lassign $left  d0 d1
            lassign [list $sn_y0 $sn_y1] strap0 strap1
        }
        rect m3   $s0 $sp_y0 $s1 [expr {$diff_y0 + $bar_h}]
        rect via2 [expr {$s0 + 0.1}] [expr {$diff_y0 + 0.1}] [expr {$s1 - 0.1}] [expr {$diff_y0 + $bar_h - 0.1}]
        rect via2 [expr {$s0 + 0.1}] [expr {$strap0 + 0.1}] [expr {$s1 - 0.1}] [expr {$strap1 - 0.1}]
        rect via2 [expr {$d0 + 0.1}] [expr {$diff_y1 - $bar_h + 0.1}] [expr {$d1 - 0.1}] [expr {$diff_y1 - 0.1}]
        if {$side eq "A"} {
            rect m3 $d0 [expr {$diff_y1 - $bar_h}] $d1 [expr {$near_y0 + 0.5}]
            lappend near_riser $d0 $d1
        } else {
            # DN passes under the DP collector on a met2 jumper
            rect m3   $d0 [expr {$diff_y1 - $bar_h}] $d1 [expr {$near_y0 - 0.5}]
            rect m2   $d0 [expr {$near_y0 - 1.15}] $d1 [expr {$far_y0 + 0.8}]
            rect via2 [expr {$d0 + 0.1}] [expr {$near_y0 - 1.10}] [expr {$d1 - 0.1}] [expr {$near_y0 - 0.60}]
            rect via2 [expr {$d0 + 0.1}] [expr {$far_y0 + 0.1}] [expr {$d1 - 0.1}] [expr {$far_y0 + 0.7}]
            lappend far_riser $d0 $d1
        }
    }

    # ------------------------------------------------------------------------
    # gate buses
    # ------------------------------------------------------------------------
    # Both buses run below the row, where every source riser crosses both,
    # so INP and INN see the same coupling and none runs under a drain.
    set a_last  [lindex $unit_x [lindex [lsearch -all $pair_order A] end]]
    set b_first [lindex $unit_x [lsearch $pair_order B]]
    rect m2 0 $inp_y0 [expr {$a_last + $unit_w / 2.0 + 0.5}] $inp_y1
    rect m2 [expr {$b_first + $unit_w / 2.0 - 0.5}] $inn_y0 $width $inn_y1

    # ------------------------------------------------------------------------
    # leg straps and TAIL
    # ------------------------------------------------------------------------
    rect m2 $leg_x0 $tail_y0 $leg_x1 $tail_y1
    rect m2 $leg_x0 $sp_y0 $leg_x1 $sp_y1
    rect m2 $leg_x0 $sn_y0 $leg_x1 $sn_y1
    foreach leg $leg_box {
        lassign $leg side x0 y0 x1 y1
        rect via1 [expr {$x0 + 0.2}] [expr {$tail_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$tail_y1 - 0.15}]
        if {$side eq "P"} {
            rect via1 [expr {$x0 + 0.2}] [expr {$sp_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$sp_y1 - 0.15}]
        } else {
            # SN heads reach the upper strap on a met1 extension
            rect m1   [expr {$x0 + 0.02}] $sp_y0 [expr {$x1 - 0.02}] $sn_y1
            rect via1 [expr {$x0 + 0.2}] [expr {$sn_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$sn_y1 - 0.15}]
        }
    }

    set tail_x0 [expr {$vss_w + 1.0}]
    set tail_x1 [expr {$width - $tail_x0}]
    rect via2 [expr {$tail_x0 + 0.3}] [expr {$tail_y0 + 0.1}] [expr {$tail_x1 - 0.3}] [expr {$tail_y1 - 0.1}]

    # ------------------------------------------------------------------------
    # drain collectors
    # ------------------------------------------------------------------------
    set dp_x0 $pin_inset
    set dp_x1 [expr {$pin_inset + $pin_w}]
    set dn_x1 [expr {$width - $pin_inset}]
    set dn_x0 [expr {$dn_x1 - $pin_w}]
    rect m3 $dp_x0 $near_y0 [lindex $near_riser end] $near_y1
    rect m3 $dp_x0 $near_y0 $dp_x1 $height
    rect m3 [lindex $far_riser 0] $far_y0 $dn_x1 $height

    # ------------------------------------------------------------------------
    # input and VSS pads
    # ------------------------------------------------------------------------
    set inp_pad [list 0 [expr {$inp_y0 - 1.25}] 2.0 [expr {$inp_y1 + 1.25}]]
    set inn_pad [list [expr {$width - 2.0}] [expr {$inn_y0 - 1.25}] $width [expr {$inn_y1 + 1.25}]]
    foreach pad [list $inp_pad $inn_pad] {
        lassign $pad x1 y1 x2 y2
        rect m2   $x1 $y1 $x2 $y2
        rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }

    set vss_cut [list [expr {$edge + 0.15}] [expr {$edge + 0.15}] \
        [expr {$vss_w - 0.15}] [expr {$edge + $ring_w - 0.15}]]
    rect m2   0 0 $vss_w [expr {$edge + $ring_w}]
    rect via1 {*}$vss_cut
    rect via2 {*}$vss_cut

    # ------------------------------------------------------------------------
    # ports, in schematic order
    # ------------------------------------------------------------------------
    pin DP   1 met3 $dp_x0   $far_y0 $dp_x1   $height
    pin DN   2 met3 $dn_x0   $far_y0 $dn_x1   $height
    pin INP  3 met3 {*}$inp_pad
    pin INN  4 met3 {*}$inn_pad
    pin TAIL 5 met3 $tail_x0 0       $tail_x1 $tail_y1
    pin VSS  6 met3 0        0       $vss_w   2.50

    select clear
    box values 0 0 0 0
    snap $saved_snap
}

proc draw_elkhorn_gm {} {
    ::elkhorn_gm::draw
}
