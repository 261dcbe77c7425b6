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
    variable switch_size {w 800 l 0.15 nf 80}
    variable driver_p    {w 4 l 0.15}
    variable driver_n    {w 2 l 0.15}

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
    variable leg_clear   1.23
    variable switch_y    1.60
    variable driver_y    2.40
    variable riser_w     1.70
    variable gate_w      0.70
    variable bus_h       1.00
    variable collector_h 4.00
    variable pin_w       10.0
    variable pin_inset   4.00
    variable vss_w       5.00
    variable tail_pin_w  20.0

    # sheet resistance (ohm per square), sky130A.tech
    variable sheet       {m3 0.047 m4 0.047}

    # bypass strap resistance of each side, from the drawn shapes
    variable bypass_ohms {}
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

proc ::elkhorn_gm::tap {x1 y1 x2 y2 {kind p}} {
    foreach layer [list ${kind}sd li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer [list ${kind}sc mcon] {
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

proc ::elkhorn_gm::place_centred {device instance x y parameters} {
    lassign [place $device $instance $x $y $parameters] x0 - x1 -
    select cell $instance
    move w [um [expr {($x1 - $x0) / 2.0}]]um
    select clear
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
    set switch_l   [dict get $switch_size l]
    set switch_nf  [dict get $switch_size nf]
    set switch_fw  [expr {double([dict get $switch_size w]) / $switch_nf}]

    set mos_common [list l $pair_l guard 0 full_metal 1 topc 1 botc 1]
    set res_common [list w $leg_w l $leg_l nx 1 guard 0 full_metal 1]

    # ------------------------------------------------------------------------
    # bypass switches
    # ------------------------------------------------------------------------
    # Each switch is split into units of ten-micron fingers, one under each
    # pair of neighbouring legs of its own side, so that every unit takes
    # the current of the legs above it and both switches share the legs'
    # centroid.
    set slots {}
    set count {P 0 N 0}
    for {set k 1} {$k < [llength $leg_order]} {incr k} {
        set side [lindex $leg_order $k]
        if {$side eq [lindex $leg_order [expr {$k - 1}]]} {
            lappend slots [list $side [expr {$k - 1}]]
            dict incr count $side
        }
    }
    set leg_x0 [expr {$edge + $ring_w + $leg_margin}]
    set units  {}
    set number {P 0 N 0}
    foreach slot $slots {
        lassign $slot side k
        if {$switch_nf % [dict get $count $side] != 0} {
            error "$switch_nf bypass fingers do not split into [dict get $count $side] units"
        }
        set nf     [expr {$switch_nf / [dict get $count $side]}]
        set centre [expr {$leg_x0 + ($k + 1) * $leg_pitch - $leg_gap / 2.0}]
        dict incr number $side
        set name   MS$side[dict get $number $side]
        set extent [place_centred sky130_fd_pr__nfet_01v8 $name $centre $switch_y \
            [list w $switch_fw nf $nf l $switch_l guard 0 full_metal 1 topc 1 botc 1]]
        lappend units [list $side $nf {*}$extent]
    }
    set switch_h   [expr {[lindex $units 0 5] - $switch_y}]
    set switch_top [expr {$switch_y + $switch_h}]
    set first_x0   [lindex $units 0 2]
    set last_x1    [lindex $units end 4]

    set sw_diff_y0 [expr {$switch_y + ($switch_h - $switch_fw) / 2.0}]
    set sw_diff_y1 [expr {$sw_diff_y0 + $switch_fw}]
    set sw_bar_h   [expr {($switch_fw - 0.30) / 2.0}]
    set source_y1  [expr {$sw_diff_y0 + $sw_bar_h}]
    set drain_y0   [expr {$sw_diff_y1 - $sw_bar_h}]

    # ------------------------------------------------------------------------
    # degeneration legs
    # ------------------------------------------------------------------------
    # Two rows of twenty legs, PNNP repeated, so SP, SN, MP and MN all see
    # the same gradient. The upper row runs from SP or SN at its top heads
    # to MP or MN at its bottom heads, and the gain-step row below it from
    # MP or MN at its top heads to TAIL at its bottom heads. Facing heads
    # of one column belong to one side, so a met1 bridge joins them.
    set seg_y0  [expr {$switch_top + $leg_clear}]
    set leg_box {}
    set seg_box {}
    foreach row {segment upper} first [list $legs 0] {
        if {$row eq "upper"} {
            # the gain-step row's extent sets the upper row above it
            lassign [lindex $seg_box 0] - - y0 - y1
            set leg_y0 [expr {$y1 + $leg_gap + $seg_y0 - $y0}]
        }
        set y     [expr {$row eq "upper" ? $leg_y0 : $seg_y0}]
        set count [list P $first N $first]
        set x     $leg_x0
        # The legs sit at a fixed pitch, so the straps under the pair's
        # source risers keep their span whatever the legs' width.
        foreach side $leg_order {
            dict incr count $side
            set name   R$side[dict get $count $side]
            set extent [place $leg_cell $name $x $y $res_common]
            if {[lindex $extent 2] - [lindex $extent 0] + $leg_gap > $leg_pitch + 0.001} {
                error "a degeneration leg of w $leg_w is wider than its $leg_pitch um pitch"
            }
            if {$row eq "upper"} {
                lappend leg_box [list $side {*}$extent]
            } else {
                lappend seg_box [list $side {*}$extent]
            }
            set x [expr {$x + $leg_pitch}]
        }
    }
    # The generator draws the body 0.16 um shorter than l, and extraction
    # adds it back.
    set leg_h  [expr {[lindex $leg_box 0 4] - $leg_y0}]
    set leg_x1 [expr {$x - $leg_gap}]
    set head_h [expr {($leg_h - ($leg_l - 0.16)) / 2.0}]
    set width  [expr {$leg_x1 + $leg_margin + $ring_w + $edge}]
    set middle [expr {$width / 2.0}]

    set tail_y0 [expr {$seg_y0 + 0.10}]
    set tail_y1 [expr {$seg_y0 + $head_h - 0.10}]
    set mn_y0   [expr {$seg_y0 + $leg_h - $head_h + 0.10}]
    set mn_y1   [expr {$seg_y0 + $leg_h - 0.10}]
    set mp_y0   [expr {$leg_y0 + 0.10}]
    set mp_y1   [expr {$leg_y0 + $head_h - 0.10}]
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
    # leg straps
    # ------------------------------------------------------------------------
    # P columns take their via to the MP strap and N columns to the MN strap;
    # the bridge carries the other head of the column up or down.
    foreach {y0 y1} [list $tail_y0 $tail_y1 $mn_y0 $mn_y1 $mp_y0 $mp_y1 $sp_y0 $sp_y1 $sn_y0 $sn_y1] {
        rect m2 $leg_x0 $y0 $leg_x1 $y1
    }
    foreach leg $leg_box {
        lassign $leg side x0 y0 x1 y1
        rect m1   [expr {$x0 + 0.02}] $mn_y0 [expr {$x1 - 0.02}] $mp_y1
        rect via1 [expr {$x0 + 0.2}] [expr {$tail_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$tail_y1 - 0.15}]
        if {$side eq "P"} {
            rect via1 [expr {$x0 + 0.2}] [expr {$mp_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$mp_y1 - 0.15}]
            rect via1 [expr {$x0 + 0.2}] [expr {$sp_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$sp_y1 - 0.15}]
        } else {
            rect via1 [expr {$x0 + 0.2}] [expr {$mn_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$mn_y1 - 0.15}]

            # SN heads reach the upper strap on a met1 extension
            rect m1   [expr {$x0 + 0.02}] $sp_y0 [expr {$x1 - 0.02}] $sn_y1
            rect via1 [expr {$x0 + 0.2}] [expr {$sn_y0 + 0.15}] [expr {$x1 - 0.2}] [expr {$sn_y1 - 0.15}]
        }
    }

    # ------------------------------------------------------------------------
    # bypass units
    # ------------------------------------------------------------------------
    # Sources take the lower half of the fingers and drains the upper half.
    # The drains rise on met4 over the gain-step row to their own side's
    # strap.
    set risers {}
    foreach unit $units {
        lassign $unit side nf x0 y0 x1 y1
        set finger_pitch [expr {($x1 - $x0 - 0.29) / $nf}]
        rect m2 $x0 $sw_diff_y0 $x1 $source_y1
        rect m2 $x0 $drain_y0 $x1 $sw_diff_y1
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x0 + 0.145 + $k * $finger_pitch}]
            if {$k % 2 == 0} {
                lassign [list $sw_diff_y0 $source_y1] s0 s1
            } else {
                lassign [list $drain_y0 $sw_diff_y1] s0 s1
            }
            rect m1   [expr {$sx - 0.13}] $s0 [expr {$sx + 0.13}] $s1
            rect via1 [expr {$sx - 0.13}] [expr {$s0 + 0.06}] [expr {$sx + 0.13}] [expr {$s1 - 0.06}]
        }
        rect via2 [expr {$x0 + 0.25}] [expr {$sw_diff_y0 + 0.15}] [expr {$x1 - 0.25}] [expr {$source_y1 - 0.15}]

        # drain riser
        if {$side eq "P"} {
            lassign [list $mp_y0 $mp_y1] land_y0 land_y1
        } else {
            lassign [list $mn_y0 $mn_y1] land_y0 land_y1
        }
        set r0 [expr {$x0 + 0.15}]
        set r1 [expr {$x1 - 0.15}]
        rect m3   $r0 [expr {$drain_y0 + 0.10}] $r1 $sw_diff_y1
        rect m4   $r0 [expr {$drain_y0 + 0.10}] $r1 $land_y1
        rect m3   $r0 $land_y0 $r1 $land_y1
        foreach {v0 v1} [list [expr {$drain_y0 + 0.25}] [expr {$sw_diff_y1 - 0.15}] \
                [expr {$land_y0 + 0.15}] [expr {$land_y1 - 0.15}]] {
            rect via2 [expr {$r0 + 0.10}] $v0 [expr {$r1 - 0.10}] $v1
            rect via3 [expr {$r0 + 0.10}] $v0 [expr {$r1 - 0.10}] $v1
        }
        lappend risers $side [expr {($x0 + $x1) / 2.0}] [expr {$r1 - $r0}] [expr {$land_y1 - $drain_y0 - 0.10}]
    }

    # ------------------------------------------------------------------------
    # TAIL
    # ------------------------------------------------------------------------
    # A met3 and met4 band over the switch sources takes the tail current
    # at the middle, and met3 between the units carries it up to the
    # gain-step row's strap.
    set band_x0 [expr {$first_x0 - 0.5}]
    set band_x1 [expr {$last_x1 + 0.5}]
    rect m3   $band_x0 0 $band_x1 $source_y1
    rect m4   $band_x0 0 $band_x1 $source_y1
    rect via3 [expr {$band_x0 + 0.15}] 0.15 [expr {$band_x1 - 0.15}] [expr {$source_y1 - 0.15}]
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] {
        set g0 [expr {[lindex $left 4] + 0.45}]
        set g1 [expr {[lindex $right 2] - 0.45}]
        rect m3 $g0 0 $g1 $tail_y1
    }
    rect m3   $leg_x0 $tail_y0 $leg_x1 $tail_y1
    rect via2 [expr {$leg_x0 + 0.1}] [expr {$tail_y0 + 0.1}] [expr {$leg_x1 - 0.1}] [expr {$tail_y1 - 0.1}]

    # Strap resistance of each switch: its units in parallel, each through
    # its drain riser and along the band from the tail landing.
    set band_sheet [expr {1.0 / (1.0 / [dict get $sheet m3] + 1.0 / [dict get $sheet m4])}]
    set conductance {P 0.0 N 0.0}
    foreach {side xc riser_width riser_length} $risers {
        set ohms [expr {[dict get $sheet m4] * $riser_length / $riser_width
            + $band_sheet * abs($xc - $middle) / $source_y1}]
        dict set conductance $side [expr {[dict get $conductance $side] + 1.0 / $ohms}]
    }
    set bypass_ohms [list p [expr {1.0 / [dict get $conductance P]}] n [expr {1.0 / [dict get $conductance N]}]]

    # ------------------------------------------------------------------------
    # switch gates and their driver
    # ------------------------------------------------------------------------
    # The gate contact rows run the length of the switch row on met1 and
    # are joined at both ends. The driver fills the row's left end, nfet
    # below pfet with their gate contacts facing.
    set gate_x0 [expr {$first_x0 - 1.45}]
    set gate_x1 [expr {$last_x1 + 1.05}]
    set gate_lo [list [expr {$switch_y - 0.32}] [expr {$sw_diff_y0 - 0.16}]]
    set gate_hi [list [expr {$sw_diff_y1 + 0.16}] [expr {$switch_top + 0.32}]]
    foreach row [list $gate_lo $gate_hi] {
        lassign $row y0 y1
        rect m1 $gate_x0 $y0 $gate_x1 $y1
    }
    foreach x [list $gate_x0 [expr {$gate_x1 - 0.4}]] {
        rect m1 $x [lindex $gate_lo 0] [expr {$x + 0.4}] [lindex $gate_hi 1]
    }

    # driver devices
    set inner    [expr {$edge + $ring_w}]
    set driver_x [expr {($inner + $gate_x0) / 2.0 + 0.6}]
    set n_params [list {*}$driver_n nf 1 guard 0 full_metal 1 topc 1 botc 0]
    set p_params [list {*}$driver_p nf 1 guard 0 full_metal 1 topc 0 botc 1]
    lassign [place_centred sky130_fd_pr__nfet_01v8 MIN $driver_x $driver_y $n_params] - ny0 - -
    set n_y0 [expr {$ny0 + 0.13}]
    set n_y1 [expr {$n_y0 + [dict get $driver_n w]}]
    lassign [place_centred sky130_fd_pr__pfet_01v8 MIP $driver_x [expr {$n_y1 + 1.30}] $p_params] - - px1 py1
    set p_y1 [expr {$py1 - 0.31}]
    set p_y0 [expr {$p_y1 - [dict get $driver_p w]}]

    # n-well and its tap
    set well_x0 [expr {$inner + 1.1}]
    set ntap_x0 [expr {$well_x0 + 0.4}]
    rect nwell $well_x0 [expr {$n_y1 + 0.55}] [expr {$px1 + 1.2}] [expr {$py1 + 0.6}]
    tap $ntap_x0 [expr {$p_y0 + 0.2}] [expr {$ntap_x0 + 1.0}] [expr {$p_y1 - 0.2}] n

    # driver straps
    set source_x1 [expr {$driver_x - 0.105}]
    set drain_x0  [expr {$driver_x + 0.105}]
    set out_x0    [expr {$px1 + 0.5}]
    set out_x1    [expr {$out_x0 + 0.4}]
    set n_strap   [list [expr {$n_y0 + 0.35}] [expr {$n_y1 - 0.35}]]
    set p_strap   [list [expr {$p_y0 + 0.8}] [expr {$p_y1 - 0.8}]]
    set in_y0     [expr {$n_y1 + 0.16}]
    set in_y1     [expr {$p_y0 - 0.16}]
    set in_mid    [expr {($in_y0 + $in_y1) / 2.0}]
    lassign $n_strap n0 n1
    lassign $p_strap p0 p1
    rect m1 $edge $n0 $source_x1 $n1
    rect m1 [expr {$inner + 0.3}] $p0 $source_x1 $p1
    rect m1 $drain_x0 $n0 $out_x1 $n1
    rect m1 $drain_x0 $p0 $out_x1 $p1
    rect m1 $out_x0 $n0 $out_x1 $p1
    rect m1 [expr {$driver_x - 0.15}] $in_y0 [expr {$driver_x + 0.15}] $in_y1
    rect m1 [expr {$inner + 0.3}] [expr {$in_mid - 0.25}] [expr {$driver_x + 0.15}] [expr {$in_mid + 0.25}]

    # output to the switch gates, on a met2 jumper
    set feed_x  $out_x0
    set jump_y0 [expr {$p0 + 0.2}]
    set jump_y1 [expr {$p0 + 0.6}]
    rect m2 $feed_x $jump_y0 [expr {$gate_x0 + 0.4}] $jump_y1
    foreach x [list $feed_x $gate_x0] {
        rect via1 [expr {$x + 0.07}] [expr {$jump_y0 + 0.07}] [expr {$x + 0.33}] [expr {$jump_y1 - 0.07}]
    }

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
    # pads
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

    # supply and gain-select pads on the left edge, over the ring
    set pad_x1  [expr {$inner + 1.2}]
    set cut_x0  [expr {$inner + 0.4}]
    set cut_x1  [expr {$pad_x1 - 0.1}]
    set vdd_pad [list 0 $p0 $pad_x1 $p1]
    set sel_pad [list 0 [expr {$in_mid - 0.3}] $pad_x1 [expr {$in_mid + 0.3}]]
    rect m2   {*}$vdd_pad
    rect m2   {*}$sel_pad
    rect via1 $cut_x0 [expr {$p0 + 0.1}] $cut_x1 [expr {$p1 - 0.1}]
    rect via2 0.2 [expr {$p0 + 0.1}] [expr {$pad_x1 - 0.2}] [expr {$p1 - 0.1}]
    rect via1 $cut_x0 [expr {$in_mid - 0.13}] $cut_x1 [expr {$in_mid + 0.13}]

    # ------------------------------------------------------------------------
    # ports, in schematic order
    # ------------------------------------------------------------------------
    set tail_x0 [expr {$middle - $tail_pin_w / 2.0}]
    set tail_x1 [expr {$middle + $tail_pin_w / 2.0}]
    pin DP       1 met3 $dp_x0   $far_y0 $dp_x1   $height
    pin DN       2 met3 $dn_x0   $far_y0 $dn_x1   $height
    pin INP      3 met3 {*}$inp_pad
    pin INN      4 met3 {*}$inn_pad
    pin TAIL     5 met3 $tail_x0 0       $tail_x1 $source_y1
    pin VSS      6 met3 0        0       $vss_w   2.50
    pin VDD      7 met3 {*}$vdd_pad
    pin GAIN_LOW 8 met2 {*}$sel_pad

    select clear
    box values 0 0 0 0
    snap $saved_snap
}

proc draw_elkhorn_gm {} {
    ::elkhorn_gm::draw
}
