# ----------------------------------------------------------------------------
# elkhorn_cbank.tcl    6-bit switched MIM bank, one tank side
# ----------------------------------------------------------------------------

namespace eval ::cbank {}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
proc ::cbank::ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::cbank::rect {layer x0 y0 x1 y1} {
    box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

# generator instance by lower-left corner
proc ::cbank::place {device name x y parameters {rotation 0}} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::$device $name {*}$parameters
    if {$rotation != 0} {
        select cell $name
        rotate $rotation
        select clear
    }
}

# vias with grown metal pads
proc ::cbank::via1 {x0 y0 x1 y1} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x0 - 0.04}] [expr {$y0 - 0.04}] [expr {$x1 + 0.04}] [expr {$y1 + 0.04}]
    }
    rect via1 $x0 $y0 $x1 $y1
}

proc ::cbank::via2 {x0 y0 x1 y1} {
    foreach layer {m2 m3} {
        rect $layer [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    rect via2 $x0 $y0 $x1 $y1
}

# m1 to m3 tap stack
proc ::cbank::stack {x y} {
    rect m1   [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
    rect m2   [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.40}] [expr {$y - 0.15}] [expr {$x - 0.10}] [expr {$y + 0.15}]
    rect via2 [expr {$x + 0.05}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
}

proc ::cbank::pin {name layer x0 y0 x1 y1} {
    box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    label $name c $layer
    port make
    set ::pin(elkhorn_cbank,$name) [list $layer [ongrid $x0] [ongrid $y0] [ongrid $x1] [ongrid $y1]]
}

# ----------------------------------------------------------------------------
# elkhorn_cbank
# ----------------------------------------------------------------------------
proc ::cbank::draw {} {

    # ------------------------------------------------------------------------
    # sizes from ip/elkhorn_cbank.spice
    # ------------------------------------------------------------------------
    set units        {1 2 4 8 16 32}
    set unit_side    15.66
    set unit_fingers 2
    set finger_w     6.3
    set gate_l       0.15
    set res_w        0.35
    set bias_l       10
    set divider_l    10
    set first_stage  {0.5 1.0}
    set last_stage   {{0.5 1.0} {0.5 1.0} {0.5 1.0} {0.5 1.0} {1.0 2.0} {2.0 4.0}}

    # ------------------------------------------------------------------------
    # generator geometry
    # ------------------------------------------------------------------------
    set unit_w       16.06
    set unit_h       17.52
    set band_inset   0.395
    set band_h       15.27
    set finger_pitch 0.48
    set switch_half  3.59
    set pad_near     3.31
    set pad_far      3.64
    set res_half     7.08
    set res_terminal 4.945

    # ------------------------------------------------------------------------
    # floorplan
    # ------------------------------------------------------------------------
    set rows         8
    set ring         0.725
    set implant      0.125
    set column_gap   1.2
    set row_pitch    18.72
    set cap_clear    1.14
    set route_space  0.4
    set route_unit   2.2
    set end_gap      0.6
    set out_w        12.0

    set slice_x0     1.6
    set slice_pitch  3.8
    set ndiff_y      1.6
    set pdiff_y      5.0
    set tab_y0       4.53
    set tab_y1       4.83
    set vdd_y0       9.6
    set vdd_y1       10.2
    set rise_y       10.9
    set res_pitch    2.0
    set res_y        8.65
    set line_y0      16.6
    set line_pitch   0.8
    set strap_y0     27.0
    set switch_y     31.8
    set array_y      36.0

    set bits [llength $units]

    load elkhorn_cbank
    box 0 0 0 0

    # ------------------------------------------------------------------------
    # array fill
    # ------------------------------------------------------------------------
    # Bits are placed largest first, column by column from the centre out, so
    # bit 5 takes the middle columns and a column holds only a few runs, each
    # stacked on the one below.
    set total 0
    foreach count $units {incr total $count}
    set columns [expr {($total + $rows - 1) / $rows}]

    set order {}
    set middle [expr {($columns - 1) / 2.0}]
    for {set c 0} {$c < $columns} {incr c} {
        lappend order [list $c [expr {abs($c - $middle)}]]
    }
    set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]

    set ranked {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend ranked [list $b [lindex $units $b]]
    }
    set ranked [lsort -integer -decreasing -index 1 [lsort -integer -decreasing -index 0 $ranked]]

    set slots {}
    foreach c $order {
        for {set r 0} {$r < $rows} {incr r} {lappend slots [list $c $r]}
    }
    set next 0
    foreach item $ranked {
        lassign $item b count
        for {set u 0} {$u < $count} {incr u} {
            lassign [lindex $slots $next] c r
            set owner($c,$r) [list $b $u]
            incr next
        }
    }

    # bit runs per column
    for {set c 0} {$c < $columns} {incr c} {
        set runs($c) {}
        for {set r 0} {$r < $rows} {incr r} {
            if {![info exists owner($c,$r)]} break
            set b [lindex $owner($c,$r) 0]
            set last [lindex $runs($c) end]
            if {$last ne {} && [lindex $last 0] == $b} {
                set runs($c) [lreplace $runs($c) end end [list $b [lindex $last 1] $r]]
            } else {
                lappend runs($c) [list $b $r $r]
            }
        }
    }

    # Runs above the bottom one reach their switch through an m3 route in a
    # channel right of the column. Routes stay 1.14 um from other plates, so
    # every MIM keeps 1.34 um to unrelated m3 (capm.11).
    set x [expr {$ring + 1.0}]
    for {set c 0} {$c < $columns} {incr c} {
        set column_x($c) $x
        set route_x [expr {$x + $unit_w + $cap_clear}]
        set routes($c) {}
        foreach run [lrange $runs($c) 1 end] {
            lassign $run b r0 r1
            set count [expr {$r1 - $r0 + 1}]
            set route_w [expr {max($route_unit * $count, $count * $unit_fingers * $finger_pitch + 2.0)}]
            lappend routes($c) [list $route_x $route_w]
            set route_x [expr {$route_x + $route_w + $route_space}]
        }
        set edge [expr {$c == $columns - 1 ? $end_gap : $cap_clear}]
        if {[llength $routes($c)] == 0} {
            set gap [expr {$c == $columns - 1 ? $end_gap : $column_gap}]
        } else {
            set gap [expr {$route_x - $route_space - $x - $unit_w + $edge}]
        }
        set x [expr {$x + $unit_w + $gap}]
    }
    set out_x0 $x
    set cell_w [ongrid [expr {$out_x0 + $out_w}]]
    set array_top [expr {$array_y + ($rows - 1) * $row_pitch + $unit_h}]
    set cell_h [ongrid [expr {$array_top + 1.0 + $ring}]]

    # ------------------------------------------------------------------------
    # MIM units
    # ------------------------------------------------------------------------
    # Turned by 270 degrees, every unit has its bottom-plate via3 strip on
    # its top edge, so the m4 top plates of a row can join into one band.
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            if {![info exists owner($c,$r)]} continue
            lassign $owner($c,$r) b u
            place sky130_fd_pr__cap_mim_m3_1 C${b}_$u $column_x($c) [expr {$array_y + $r * $row_pitch}] \
                [list w $unit_side l $unit_side] 270
        }
    }

    # bottom plates of a run
    for {set c 0} {$c < $columns} {incr c} {
        set x0 $column_x($c)
        set x1 [expr {$x0 + $unit_w}]
        foreach run $runs($c) {
            lassign $run b r0 r1
            for {set r $r0} {$r < $r1} {incr r} {
                set y0 [expr {$array_y + $r * $row_pitch + $unit_h}]
                rect m3 $x0 $y0 $x1 [expr {$array_y + ($r + 1) * $row_pitch}]
            }
        }
    }

    # top plates into the OUT strap
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$array_y + $r * $row_pitch + $band_inset}]
        rect m4 [expr {$column_x(0) + $band_inset}] $y0 $out_x0 [expr {$y0 + $band_h}]
    }
    rect m4 $out_x0 $array_y $cell_w $array_top

    # ------------------------------------------------------------------------
    # switches
    # ------------------------------------------------------------------------
    # Each run has its own nfet right under its plates or its route, 2
    # fingers a unit, so the bottom plate reaches it on a short m3 strap. LVS
    # merges the pieces of a bit into its XMsw.
    set switches {}
    for {set c 0} {$c < $columns} {incr c} {
        set index 0
        foreach run $runs($c) {
            lassign $run b r0 r1
            if {$index == 0} {
                set x0 $column_x($c)
                set x1 [expr {$x0 + $unit_w}]
                rect m3 $x0 [expr {$switch_y + 0.35}] $x1 $array_y
            } else {
                lassign [lindex $routes($c) [expr {$index - 1}]] x0 route_w
                set x1 [expr {$x0 + $route_w}]
                set top [expr {$array_y + $r1 * $row_pitch + $unit_h}]
                rect m3 $x0 [expr {$switch_y + 0.35}] $x1 $top
                rect m3 [expr {$column_x($c) + $unit_w}] [expr {$array_y + $r0 * $row_pitch}] $x0 $top
            }
            set nf [expr {$unit_fingers * ($r1 - $r0 + 1)}]
            lappend switches [list $b $nf [ongrid [expr {($x0 + $x1) / 2.0}]]]
            incr index
        }
    }

    set drops {}
    set index 0
    foreach switch $switches {
        lassign $switch b nf xc
        set device_w [expr {$nf * $finger_pitch + 0.29}]
        place sky130_fd_pr__nfet_01v8 Msw${b}_$index [expr {$xc - $device_w / 2.0}] \
            [expr {$switch_y - $switch_half}] [list w $finger_w l $gate_l nf $nf guard 0]
        incr index

        set first [expr {$xc - $nf * $finger_pitch / 2.0}]
        set last  [expr {$xc + $nf * $finger_pitch / 2.0}]

        # drain and source straps
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$first + $i * $finger_pitch}]
            if {$i % 2 == 0} {
                via1 [expr {$xs - 0.13}] [expr {$switch_y + 0.45}] [expr {$xs + 0.13}] [expr {$switch_y + 2.95}]
            } else {
                via1 [expr {$xs - 0.13}] [expr {$switch_y - 2.95}] [expr {$xs + 0.13}] [expr {$switch_y - 0.45}]
            }
        }
        foreach {low high} {0.35 3.05 -3.05 -0.35} {
            rect m2 [expr {$first - 0.13}] [expr {$switch_y + $low}] [expr {$last + 0.13}] [expr {$switch_y + $high}]
            via2 [expr {$first - 0.05}] [expr {$switch_y + $low + 0.1}] [expr {$last + 0.05}] \
                [expr {$switch_y + $high - 0.1}]
        }
        rect m3 [expr {$first - 0.13}] [expr {$switch_y - 3.05}] [expr {$last + 0.13}] [expr {$switch_y - 0.35}]

        # At l = 0.15 the generator puts the gate contacts of even fingers
        # below and of odd fingers above, so both rows get a bar, joined on
        # the left where the drop to the gate line starts.
        set join_x [expr {$first - 0.63}]
        set top_pad    [expr {$first + ($nf - 0.5) * $finger_pitch + 0.145}]
        set bottom_pad [expr {$first + ($nf - 1.5) * $finger_pitch + 0.145}]
        rect m1 $join_x [expr {$switch_y + $pad_near}] $top_pad    [expr {$switch_y + $pad_far}]
        rect m1 $join_x [expr {$switch_y - $pad_far}]  $bottom_pad [expr {$switch_y - $pad_near}]
        lappend drops [list gate$b $join_x [expr {$switch_y + $pad_far}]]

        # Every switch of a bit also drops its drain to the bit's line, which
        # ties the runs together for DC and feeds the bias resistor.
        set tap_x [expr {$last + 0.38}]
        rect m2 $last [expr {$switch_y + 1.4}] [expr {$tap_x + 0.3}] [expr {$switch_y + 2.0}]
        via1 [expr {$tap_x + 0.02}] [expr {$switch_y + 1.55}] [expr {$tap_x + 0.28}] [expr {$switch_y + 1.85}]
        lappend drops [list bottom$b $tap_x [expr {$switch_y + 2.0}]]

        # named for the bank's bench, which probes the plates
        box [ongrid $last]um [ongrid [expr {$switch_y + 1.4}]]um [ongrid [expr {$tap_x + 0.3}]]um [ongrid [expr {$switch_y + 2.0}]]um
        label bottom$b c m2

        # substrate tap under the body
        stack $xc [expr {$switch_y - 4.55}]
        rect mcon [expr {$xc - 0.35}] [expr {$switch_y - 4.635}] [expr {$xc + 0.35}] [expr {$switch_y - 4.465}]
    }

    # p-tap row under the switches
    set tap_x0 [expr {$ring + 1.0}]
    set tap_x1 [expr {$cell_w - $ring - 1.0}]
    rect psd $tap_x0 [expr {$switch_y - 4.8}] $tap_x1 [expr {$switch_y - 4.3}]
    rect li  $tap_x0 [expr {$switch_y - 4.8}] $tap_x1 [expr {$switch_y - 4.3}]
    rect psc [expr {$tap_x0 + 0.2}] [expr {$switch_y - 4.635}] [expr {$tap_x1 - 0.2}] [expr {$switch_y - 4.465}]

    # ------------------------------------------------------------------------
    # VSS strap and pin
    # ------------------------------------------------------------------------
    set res_x0 [expr {$slice_x0 + $bits * $slice_pitch + 2.4}]
    set vss_x0 [expr {$res_x0 + ($bits + 1) * $res_pitch + 1.6}]
    rect m3 [expr {$ring + 0.4}] $strap_y0 $cell_w [expr {$switch_y - 0.65}]
    rect m3 $vss_x0 0 $cell_w $strap_y0

    # ------------------------------------------------------------------------
    # guard ring
    # ------------------------------------------------------------------------
    # The tap diffusion sits one implant margin in from the edge, so the p+
    # implant that the GDS adds around it ends on the cell boundary.
    foreach {layer edge} [list li 0 m1 0 psd $implant] {
        rect $layer $edge $edge [expr {$cell_w - $edge}] $ring
        rect $layer $edge [expr {$cell_h - $ring}] [expr {$cell_w - $edge}] [expr {$cell_h - $edge}]
        rect $layer $edge $edge $ring [expr {$cell_h - $edge}]
        rect $layer [expr {$cell_w - $ring}] $edge [expr {$cell_w - $edge}] [expr {$cell_h - $edge}]
    }
    set mid [expr {($ring + $implant) / 2.0}]
    set end [expr {$mid + 0.3}]
    foreach layer {psc mcon} {
        rect $layer $end [expr {$mid - 0.085}] [expr {$cell_w - $end}] [expr {$mid + 0.085}]
        rect $layer $end [expr {$cell_h - $mid - 0.085}] [expr {$cell_w - $end}] [expr {$cell_h - $mid + 0.085}]
        rect $layer [expr {$mid - 0.085}] [expr {$end + 0.5}] [expr {$mid + 0.085}] [expr {$cell_h - $end - 0.5}]
        rect $layer [expr {$cell_w - $mid - 0.085}] [expr {$end + 0.5}] [expr {$cell_w - $mid + 0.085}] \
            [expr {$cell_h - $end - 0.5}]
    }
    for {set x [expr {$vss_x0 + 1.0}]} {$x < $cell_w - 2.0} {set x [expr {$x + 6.0}]} {
        stack $x $mid
    }

    # ------------------------------------------------------------------------
    # drivers
    # ------------------------------------------------------------------------
    # One slice a bit in bit order, so the C pins leave the bottom edge in a
    # row. The nfets stand on the ring's tap and the pfets hang from the VDD
    # rail.
    set rises {}
    for {set i 0} {$i < $bits} {incr i} {
        set b [expr {$bits - 1 - $i}]
        set xs [expr {$slice_x0 + $i * $slice_pitch}]
        set xa [expr {$xs + 1.9}]
        set xb [expr {$xa + 1.3}]
        lassign $first_stage first_n first_p
        lassign [lindex $last_stage $b] last_n last_p

        foreach {xc wn wp stage} [list $xa $first_n $first_p 1 $xb $last_n $last_p 2] {
            place sky130_fd_pr__nfet_01v8 Mn${stage}_$b [expr {$xc - 0.365}] [expr {$ndiff_y - 0.13}] \
                [list w $wn l $gate_l nf 1 guard 0 topc 1 botc 0]
            place sky130_fd_pr__pfet_01v8 Mp${stage}_$b [expr {$xc - 0.545}] [expr {$pdiff_y - 0.485}] \
                [list w $wp l $gate_l nf 1 guard 0 topc 0 botc 1]
            set ny [expr {$ndiff_y + $wn / 2.0}]
            set py [expr {$pdiff_y + $wp / 2.0}]

            rect m1 [expr {$xc - 0.145}] [expr {$ndiff_y + $wn + 0.16}] [expr {$xc + 0.145}] [expr {$pdiff_y - 0.205}]
            rect m1 [expr {$xc - 0.335}] $mid [expr {$xc - 0.105}] $ny
            rect m1 [expr {$xc - 0.335}] $py [expr {$xc - 0.105}] [expr {($vdd_y0 + $vdd_y1) / 2.0}]
            via1 [expr {$xc + 0.09}] [expr {$ny - 0.13}] [expr {$xc + 0.35}] [expr {$ny + 0.13}]
            via1 [expr {$xc + 0.09}] [expr {$py - 0.13}] [expr {$xc + 0.35}] [expr {$py + 0.13}]
            if {$stage == 1} {
                rect m2 [expr {$xc + 0.05}] [expr {$ny - 0.17}] [expr {$xc + 0.39}] [expr {$py + 0.17}]
            } else {
                rect m2 [expr {$xc + 0.02}] [expr {$ny - 0.15}] [expr {$xc + 0.42}] [expr {$rise_y + 0.4}]
                via2 [expr {$xc + 0.07}] [expr {$rise_y + 0.05}] [expr {$xc + 0.37}] [expr {$rise_y + 0.35}]
                lappend rises [list gate$b [expr {$xc + 0.02}] $rise_y]
            }
        }

        # C input and buffer node
        rect m2 [expr {$xs + 0.2}] 0 [expr {$xs + 1.2}] $tab_y1
        rect m1 [expr {$xs + 0.8}] $tab_y0 $xa $tab_y1
        via1    [expr {$xs + 0.87}] [expr {$tab_y0 + 0.02}] [expr {$xs + 1.13}] [expr {$tab_y1 - 0.02}]
        rect m2 [expr {$xa + 0.05}] [expr {$tab_y0 - 0.02}] [expr {$xa + 0.96}] [expr {$tab_y1 + 0.02}]
        rect m1 [expr {$xa + 0.6}] $tab_y0 $xb $tab_y1
        via1    [expr {$xa + 0.66}] [expr {$tab_y0 + 0.02}] [expr {$xa + 0.92}] [expr {$tab_y1 - 0.02}]
        pin C$b met2 [expr {$xs + 0.2}] 0 [expr {$xs + 1.2}] 2.0
    }

    # VDD rail, n-tap and well
    set vdd_x [expr {$slice_x0 + $bits * $slice_pitch + 0.2}]
    set well_x0 [expr {$slice_x0 + 1.0}]
    set well_x1 [expr {$slice_x0 + ($bits - 1) * $slice_pitch + 3.8}]
    rect nwell $well_x0 [expr {$pdiff_y - 0.7}] $well_x1 [expr {$vdd_y1 + 0.5}]
    rect nsd   [expr {$well_x0 + 0.3}] $vdd_y0 [expr {$well_x1 - 0.3}] $vdd_y1
    rect li    [expr {$well_x0 + 0.3}] $vdd_y0 [expr {$well_x1 - 0.3}] $vdd_y1
    rect nsc   [expr {$well_x0 + 0.5}] [expr {$vdd_y0 + 0.215}] [expr {$well_x1 - 0.5}] [expr {$vdd_y1 - 0.215}]
    rect mcon  [expr {$well_x0 + 0.5}] [expr {$vdd_y0 + 0.215}] [expr {$well_x1 - 0.5}] [expr {$vdd_y1 - 0.215}]
    rect m1    [expr {$well_x0 + 0.3}] $vdd_y0 [expr {$vdd_x + 1.0}] $vdd_y1
    rect m2    $vdd_x 0 [expr {$vdd_x + 1.0}] [expr {$res_y + 5.4}]
    rect via1  [expr {$vdd_x + 0.2}] [expr {$vdd_y0 + 0.15}] [expr {$vdd_x + 0.8}] [expr {$vdd_y1 - 0.15}]
    pin VDD met2 $vdd_x 0 [expr {$vdd_x + 1.0}] 2.0

    # ------------------------------------------------------------------------
    # resistors
    # ------------------------------------------------------------------------
    # The resistors stand in one row between the drivers and the VSS strap.
    # The divider legs take the ends next to VDD and VSS, and the bias
    # resistors sit between them with every bottom terminal on the mid-rail.
    set names [list Rupper]
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {lappend names Rbias$b}
    lappend names Rlower
    set index 0
    foreach name $names {
        set xr [expr {$res_x0 + $index * $res_pitch}]
        set length [expr {$name in {Rupper Rlower} ? $divider_l : $bias_l}]
        place sky130_fd_pr__res_high_po_0p35 $name [expr {$xr - 0.175}] [expr {$res_y - $res_half}] \
            [list w $res_w l $length guard 0]
        set top [expr {$res_y + $res_terminal}]
        via1 [expr {$xr - 0.13}] [expr {$top + 0.1}] [expr {$xr + 0.13}] [expr {$top + 0.36}]
        if {$name eq "Rupper"} {
            rect m2 [expr {$vdd_x + 1.0}] [expr {$top + 0.03}] [expr {$xr + 0.2}] [expr {$top + 0.43}]
        } else {
            rect m2 [expr {$xr - 0.2}] [expr {$top + 0.03}] [expr {$xr + 0.2}] [expr {$top + 1.9}]
            via2 [expr {$xr - 0.15}] [expr {$top + 1.5}] [expr {$xr + 0.15}] [expr {$top + 1.8}]
            if {$name eq "Rlower"} {
                rect m3 [expr {$xr - 0.2}] [expr {$top + 1.45}] [expr {$vss_x0 + 0.5}] [expr {$top + 1.85}]
            } else {
                lappend rises [list bottom[string range $name 5 end] [expr {$xr - 0.2}] [expr {$top + 1.45}]]
            }
        }
        incr index
    }
    rect m1 [expr {$res_x0 - 0.2}] [expr {$res_y - 7.05}] [expr {$res_x0 + ($index - 1) * $res_pitch + 0.2}] \
        [expr {$res_y - 6.65}]

    # ------------------------------------------------------------------------
    # gate and bottom-plate lines
    # ------------------------------------------------------------------------
    # The lines run on m2. Drops from the switches come down on m1 and rises
    # from the drivers and resistors come up on m3, so the two never cross.
    set line_names {}
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {lappend line_names gate$b}
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {lappend line_names bottom$b}
    set index 0
    foreach name [lreverse $line_names] {
        set line_y($name) [expr {$line_y0 + $index * $line_pitch}]
        set line_x0($name) 1e9
        set line_x1($name) -1e9
        incr index
    }
    foreach drop $drops {
        lassign $drop name x0 top
        set y $line_y($name)
        rect m1 $x0 $y [expr {$x0 + 0.3}] $top
        via1 [expr {$x0 + 0.02}] [expr {$y + 0.07}] [expr {$x0 + 0.28}] [expr {$y + 0.33}]
        set line_x0($name) [expr {min($line_x0($name), $x0)}]
        set line_x1($name) [expr {max($line_x1($name), $x0 + 0.3)}]
    }
    foreach rise $rises {
        lassign $rise name x0 bottom
        set y $line_y($name)
        rect m3 $x0 $bottom [expr {$x0 + 0.4}] [expr {$y + 0.4}]
        via2 [expr {$x0 + 0.05}] [expr {$y + 0.05}] [expr {$x0 + 0.35}] [expr {$y + 0.35}]
        set line_x0($name) [expr {min($line_x0($name), $x0)}]
        set line_x1($name) [expr {max($line_x1($name), $x0 + 0.4)}]
    }
    foreach name $line_names {
        rect m2 [expr {$line_x0($name) - 0.1}] $line_y($name) [expr {$line_x1($name) + 0.1}] \
            [expr {$line_y($name) + 0.4}]
    }

    # ------------------------------------------------------------------------
    # tank pins
    # ------------------------------------------------------------------------
    pin OUT met4 $out_x0 $array_y $cell_w $array_top
    pin VSS met3 $vss_x0 0 $cell_w 2.0

    select top cell
    select clear
    box 0 0 0 0
}

proc draw_elkhorn_cbank {} {
    ::cbank::draw
}
