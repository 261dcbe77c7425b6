# ----------------------------------------------------------------------------
# elkhorn_rbank.tcl    switched res_high_po bank, one tank side
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# sizes from ip/elkhorn_rbank.spice
# ----------------------------------------------------------------------------
namespace eval rbank {
    # switches XS0..XS4 {W L nf}
    variable switch_size {{10 0.15 2} {20 0.15 4} {40 0.15 8} {80 0.15 16} {160 0.15 32}}

    # drivers XDP0..XDP4 and XDN0..XDN4 {W L nf}
    variable driver_p    {{2 0.15 1} {2 0.15 1} {2 0.15 1} {4 0.15 1} {8 0.15 2}}
    variable driver_n    {{1 0.15 1} {1 0.15 1} {1 0.15 1} {2 0.15 1} {4 0.15 1}}

    # resistor unit XUk_i {W L}
    variable unit_size   {0.69 7.37}

    # resistor row by bit, left to right, centred on bit 0 (D a dummy)
    variable unit_order  {D 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 D}

    # pad and pitch geometry of the kit's mos and res_high_po generators
    variable pad_half    0.145
    variable pad_height  0.23
    variable pad_gap_n   0.16
    variable pad_gap_p   0.205
    variable res_space   0.48
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
proc rbank::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rbank::rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# single via1 with its met1 and met2 cover, centred on x y
proc rbank::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# move an instance to centre x y and return its size
proc rbank::center {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    move to [um [expr {$x - $width / 2.0}]]um [um [expr {$y - $height / 2.0}]]um
    select clear
    return [list $width $height]
}

proc rbank::device {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    return [center $name $x $y]
}

# tap ring 0.17 wide inside the outline x1 y1 x2 y2, met1 on the listed sides
proc rbank::ring {tap contact x1 y1 x2 y2 sides} {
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

    # mcon and met1 on the chosen sides
    set m 0.03
    foreach side $sides {
        switch $side {
            bottom {
                rect mcon [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $t}]
                rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $t + $m}]
            }
            top {
                rect mcon [expr {$x1 + $c}] [expr {$y2 - $t}] [expr {$x2 - $c}] $y2
                rect metal1 [expr {$x1 - $m}] [expr {$y2 - $t - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
            }
            left {
                rect mcon $x1 [expr {$y1 + $c}] [expr {$x1 + $t}] [expr {$y2 - $c}]
                rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $t + $m}] [expr {$y2 + $m}]
            }
            right {
                rect mcon [expr {$x2 - $t}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]
                rect metal1 [expr {$x2 - $t - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
            }
        }
    }
}

proc rbank::pin {cell name index layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
    label $name c $layer
    port make $index
    set ::pin($cell,$name) [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
}

# ----------------------------------------------------------------------------
# elkhorn_rbank
# ----------------------------------------------------------------------------
proc rbank::draw {} {
    variable switch_size
    variable driver_p
    variable driver_n
    variable unit_size
    variable unit_order
    variable pad_half
    variable pad_height
    variable pad_gap_n
    variable pad_gap_p
    variable res_space

    set cell elkhorn_rbank
    load $cell
    select top cell
    select area
    delete
    select clear

    lassign $unit_size unit_w unit_l
    set bits {4 3 2 1 0}

    # floorplan
    set ring_metal   0.23
    set track_w      0.4
    set track_pitch  0.8
    set row_bottom   1.6
    set nfet_y       7.0
    set driver_x0    1.8
    set switch_gap   1.0
    set unit_pitch   [expr {$unit_w + $res_space}]

    # driver columns, bit 4 at the left so that R4..R0 read left to right
    set x $driver_x0
    foreach k $bits {
        set gate_x($k) $x
        set x [expr {$x + 1.8 + ([lindex $driver_p $k 2] - 1) * 0.8}]
    }
    set driver_right [expr {$gate_x(0) + 0.75}]

    # resistor row
    # One generator array keeps every unit on the same pitch and
    # orientation, and the end slots are dummies with both heads on VSS.
    set slots [llength $unit_order]
    set row_left [expr {$driver_right + 0.85}]
    set row_width [expr {$slots * $unit_w + ($slots - 1) * $res_space}]
    set row_x [expr {$row_left + $row_width / 2.0}]
    set unit_h [lindex [device sky130_fd_pr__res_high_po_0p69 xu $row_x 0 \
        w $unit_w l $unit_l nx $slots m 1 guard 0] 1]
    center xu $row_x [expr {$row_bottom + $unit_h / 2.0}]
    set row_top [expr {$row_bottom + $unit_h}]
    for {set i 0} {$i < $slots} {incr i} {
        set unit_x($i) [expr {$row_left + $unit_w / 2.0 + $i * $unit_pitch}]
    }

    # switch row
    # Switches share one n-well and follow the order of their drivers, so
    # each gate track is one straight run.
    set switch_y [expr {$row_top + 8.35}]
    set x [expr {$driver_right + 0.95}]
    foreach k $bits {
        lassign [lindex $switch_size $k] sw sl snf
        set finger [expr {$sl + 0.33}]
        set half [expr {$snf * $finger / 2.0 + 0.145}]
        set switch_left($k) $x
        set switch_x($k) [expr {$x + $half}]
        set switch_right($k) [expr {$x + 2 * $half}]
        device sky130_fd_pr__pfet_01v8 xs$k $switch_x($k) $switch_y \
            w [expr {double($sw) / $snf}] l $sl nf $snf guard 0
        set x [expr {$switch_right($k) + $switch_gap}]
    }
    set well_right [expr {$switch_right(0) + 0.5}]

    # drivers
    # Each inverter is a column above its R pin, with the pfet in the
    # switch well and the nfet below, so R rises straight up the gate line
    # on met2 and G runs up on met1 beside it.
    foreach k $bits {
        lassign [lindex $driver_p $k] pw pl pnf
        lassign [lindex $driver_n $k] nw nl nnf
        if {$pnf > 2 || $nnf > 1} {
            error "rbank: driver $k must have at most two pfet fingers and one nfet finger"
        }
        set pfinger [expr {double($pw) / $pnf}]
        for {set f 0} {$f < $pnf} {incr f} {
            device sky130_fd_pr__pfet_01v8 xdp${k}_$f [expr {$gate_x($k) + $f * 1.3}] $switch_y \
                w $pfinger l $pl nf 1 guard 0
        }
        device sky130_fd_pr__nfet_01v8 xdn$k $gate_x($k) $nfet_y w $nw l $nl nf 1 guard 0
    }

    # outline
    set width  [expr {$row_left + $row_width + 1.3 + $ring_metal}]
    set height [expr {$switch_y + 8.58}]

    # substrate ring, VSS
    ring psd psc 0.03 0.03 [expr {$width - 0.03}] [expr {$height - 0.03}] {bottom top left right}
    rect metal1 0 0 $width 0.5

    # n-well and tap ring, VDD
    set well_y [expr {$switch_y - 3.85}]
    set well_top [expr {$switch_y + 3.85}]
    rect nwell 0.6 $well_y [expr {$well_right + 0.35}] $well_top
    set tap_left 0.78
    set tap_right [expr {$well_right + 0.17}]
    ring nsd nsc $tap_left [expr {$well_y + 0.18}] $tap_right [expr {$well_top - 0.18}] {left right}

    # gate and bus tracks
    foreach k $bits {
        set gtrack($k) [expr {$well_top + 0.3 + $k * $track_pitch}]
        set ntrack($k) [expr {$row_top + 0.5 + $k * $track_pitch}]
    }

    # VDD source band and via2
    set band_lo [expr {$switch_y + 0.3}]
    set band_hi [expr {$switch_y + 2.4}]
    rect metal2 [expr {$tap_left - 0.1}] $band_lo [expr {$tap_right + 0.1}] $band_hi
    rect via2 [expr {$tap_left + 0.3}] [expr {$switch_y + 1.7}] [expr {$tap_right - 0.3}] [expr {$switch_y + 2.3}]
    foreach edge [list $tap_left [expr {$tap_right - 0.17}]] {
        set cx [expr {$edge + 0.085}]
        rect metal1 [expr {$cx - 0.16}] [expr {$switch_y + 0.4}] [expr {$cx + 0.16}] [expr {$switch_y + 2.3}]
        rect via1 [expr {$cx - 0.13}] [expr {$switch_y + 0.5}] [expr {$cx + 0.13}] [expr {$switch_y + 2.2}]
    }

    # switch straps and gate bars
    foreach k $bits {
        lassign [lindex $switch_size $k] sw sl snf
        set finger [expr {$sl + 0.33}]
        set fw [expr {double($sw) / $snf}]
        set pad_lo [expr {$fw / 2.0 + $pad_gap_p}]
        set pad_hi [expr {$pad_lo + $pad_height}]
        set via_reach [expr {min($fw / 2.0 - 0.2, 1.45)}]

        # source and drain strips
        set drain_lo 1e9
        set drain_hi -1e9
        for {set s 0} {$s <= $snf} {incr s} {
            set sx [expr {$switch_x($k) + ($s - $snf / 2.0) * $finger}]
            if {$s % 2 == 0} {
                rect metal1 [expr {$sx - 0.16}] [expr {$switch_y + 0.4}] [expr {$sx + 0.16}] [expr {$switch_y + $via_reach}]
                rect via1 [expr {$sx - 0.13}] [expr {$switch_y + 0.4}] [expr {$sx + 0.13}] [expr {$switch_y + $via_reach}]
            } else {
                rect metal1 [expr {$sx - 0.16}] [expr {$switch_y - $via_reach}] [expr {$sx + 0.16}] [expr {$switch_y - 0.4}]
                rect via1 [expr {$sx - 0.13}] [expr {$switch_y - $via_reach}] [expr {$sx + 0.13}] [expr {$switch_y - 0.4}]
                set drain_lo [expr {min($drain_lo, $sx - 0.2)}]
                set drain_hi [expr {max($drain_hi, $sx + 0.2)}]
            }
        }

        # The drain tap drops through a gap between unit stubs.
        set best 1e9
        for {set i 0} {$i < $slots - 1} {incr i} {
            set gx [expr {$unit_x($i) + $unit_pitch / 2.0}]
            if {abs($gx - $switch_x($k)) < abs($best - $switch_x($k))} {
                set best $gx
            }
        }
        set tap_x($k) $best
        set drain_lo [expr {min($drain_lo, $tap_x($k) - 0.2)}]
        set drain_hi [expr {max($drain_hi, $tap_x($k) + 0.2)}]
        rect metal2 $drain_lo [expr {$switch_y - 2.4}] $drain_hi [expr {$switch_y - 0.3}]
        set tap_via [expr {$row_top + 0.5 + 4 * $track_pitch + $track_w + 0.43}]
        rect metal2 [expr {$tap_x($k) - 0.2}] [expr {$tap_via - 0.16}] [expr {$tap_x($k) + 0.2}] [expr {$switch_y - 0.3}]
        via1 $tap_x($k) $tap_via
        rect metal1 [expr {$tap_x($k) - 0.2}] $ntrack($k) [expr {$tap_x($k) + 0.2}] [expr {$tap_via + 0.16}]
        via1 $tap_x($k) [expr {$ntrack($k) + $track_w / 2.0}]

        # gate bars joined up to the track
        set join_x1 [expr {$switch_left($k) - 0.52}]
        set join_x2 [expr {$switch_left($k) - 0.2}]
        set top_end [expr {$switch_x($k) + ($snf / 2.0 - 0.5) * $finger + $pad_half}]
        set bottom_end [expr {$switch_x($k) + ($snf / 2.0 - 1.5) * $finger + $pad_half}]
        rect metal1 $join_x1 [expr {$switch_y + $pad_lo}] $top_end [expr {$switch_y + $pad_hi}]
        rect metal1 $join_x1 [expr {$switch_y - $pad_hi}] $bottom_end [expr {$switch_y - $pad_lo}]
        rect metal1 $join_x1 [expr {$switch_y - $pad_hi}] $join_x2 [expr {$gtrack($k) + $track_w}]
        set gate_end($k) [expr {($join_x1 + $join_x2) / 2.0}]
        via1 $gate_end($k) [expr {$gtrack($k) + $track_w / 2.0}]
    }

    # driver wiring
    foreach k $bits {
        lassign [lindex $driver_p $k] pw pl pnf
        lassign [lindex $driver_n $k] nw nl nnf
        set gx $gate_x($k)
        set pfinger [expr {double($pw) / $pnf}]
        set p_pad [expr {$switch_y - $pfinger / 2.0 - $pad_gap_p}]
        set n_pad [expr {$nfet_y - $nw / 2.0 - $pad_gap_n}]

        # R line and bottom gate pads
        rect metal2 [expr {$gx - 0.16}] 0 [expr {$gx + 0.16}] [expr {$p_pad + 0.03}]
        via1 $gx [expr {$n_pad - 0.13}]
        via1 $gx [expr {$p_pad - 0.13}]
        if {$pnf == 2} {
            rect metal2 $gx [expr {$p_pad - 0.29}] [expr {$gx + 1.46}] [expr {$p_pad + 0.03}]
            via1 [expr {$gx + 1.3}] [expr {$p_pad - 0.13}]
        }

        # The unused top pads float on poly alone, so they are grown to
        # the met1 minimum area.
        set p_top [expr {$switch_y + $pfinger / 2.0 + $pad_gap_p}]
        set n_top [expr {$nfet_y + $nw / 2.0 + $pad_gap_n}]
        for {set f 0} {$f < $pnf} {incr f} {
            set px [expr {$gx + $f * 1.3}]
            rect metal1 [expr {$px - $pad_half}] $p_top [expr {$px + $pad_half}] [expr {$p_top + 0.33}]
        }
        rect metal1 [expr {$gx - $pad_half}] $n_top [expr {$gx + $pad_half}] [expr {$n_top + 0.33}]

        # G line and gate track
        set gl [expr {$gx + 0.55}]
        set gr [expr {$gx + 0.75}]
        rect metal1 $gl [expr {$nfet_y - 0.1}] $gr [expr {$gtrack($k) + $track_w}]
        rect metal1 [expr {$gx + 0.105}] [expr {$nfet_y - 0.1}] $gr [expr {$nfet_y + 0.1}]
        rect metal1 [expr {$gx + 0.105}] [expr {$switch_y - 0.1}] $gr [expr {$switch_y + 0.1}]
        if {$pnf == 2} {
            rect metal1 $gl [expr {$switch_y - 0.1}] [expr {$gx + 1.3 - 0.105}] [expr {$switch_y + 0.1}]
        }
        via1 [expr {$gx + 0.65}] [expr {$gtrack($k) + $track_w / 2.0}]
        rect metal2 [expr {$gx + 0.49}] $gtrack($k) [expr {$gate_end($k) + 0.16}] [expr {$gtrack($k) + $track_w}]

        # pfet sources
        set s_top [expr {$switch_y + min($pfinger / 2.0 - 0.2, 1.45)}]
        for {set f 0} {$f < $pnf} {incr f} {
            set sx [expr {$gx + $f * 1.3 + ($f == 0 ? -0.24 : 0.24)}]
            rect metal1 [expr {$sx - 0.16}] [expr {$switch_y + 0.4}] [expr {$sx + 0.16}] $s_top
            rect via1 [expr {$sx - 0.13}] [expr {$switch_y + 0.4}] [expr {$sx + 0.13}] $s_top
        }

        # nfet source
        rect metal1 [expr {$gx - 0.75}] 0 [expr {$gx - 0.55}] [expr {$nfet_y + 0.1}]
        rect metal1 [expr {$gx - 0.75}] [expr {$nfet_y - 0.1}] [expr {$gx - 0.105}] [expr {$nfet_y + 0.1}]
    }

    # resistor row wiring
    set out_lo [expr {$row_bottom + 0.15}]
    set out_hi [expr {$row_bottom + 2.05}]
    set first_unit 1e9
    foreach k $bits {
        set span_lo($k) $tap_x($k)
        set span_hi($k) $tap_x($k)
    }
    for {set i 0} {$i < $slots} {incr i} {
        set ux $unit_x($i)
        set bit [lindex $unit_order $i]
        if {$bit eq "D"} {
            rect metal1 [expr {$ux - 0.295}] 0 [expr {$ux + 0.295}] [expr {$row_top - 0.03}]
            continue
        }
        set first_unit [expr {min($first_unit, $ux)}]

        # OUT head
        rect via1 [expr {$ux - 0.13}] [expr {$row_bottom + 0.25}] [expr {$ux + 0.13}] [expr {$row_bottom + 1.95}]

        # N head to its bus track
        rect metal1 [expr {$ux - 0.2}] [expr {$row_top - 1.0}] [expr {$ux + 0.2}] [expr {$ntrack($bit) + $track_w}]
        via1 $ux [expr {$ntrack($bit) + $track_w / 2.0}]
        set span_lo($bit) [expr {min($span_lo($bit), $ux)}]
        set span_hi($bit) [expr {max($span_hi($bit), $ux)}]
    }
    foreach k $bits {
        rect metal2 [expr {$span_lo($k) - 0.2}] $ntrack($k) [expr {$span_hi($k) + 0.2}] [expr {$ntrack($k) + $track_w}]
    }

    # OUT strap over the lower heads
    rect metal2 [expr {$first_unit - 0.3}] $out_lo [expr {$width - 0.1}] $out_hi
    rect metal3 [expr {$first_unit - 0.3}] [expr {$out_lo + 0.2}] $width $out_hi
    rect via2 [expr {$first_unit - 0.2}] [expr {$out_lo + 0.25}] [expr {$width - 0.4}] [expr {$out_hi - 0.05}]

    # VSS stack on the ring
    set vss_x1 [expr {$row_left + 1.0}]
    set vss_x2 [expr {$vss_x1 + 6.0}]
    rect metal2 $vss_x1 0 $vss_x2 0.5
    rect via1 [expr {$vss_x1 + 0.2}] 0.12 [expr {$vss_x1 + 2.8}] 0.38
    rect via2 [expr {$vss_x1 + 3.2}] 0.1 [expr {$vss_x2 - 0.2}] 0.4

    # pins
    pin $cell VDD 1 metal3 0 [expr {$switch_y + 1.5}] $width $height
    pin $cell VSS 2 metal3 $vss_x1 0 $vss_x2 1.5
    pin $cell OUT 3 metal3 [expr {$width - 3.0}] [expr {$row_bottom - 0.8}] $width [expr {$row_bottom + 5.8}]
    set index 4
    foreach k $bits {
        pin $cell R$k $index metal2 [expr {$gate_x($k) - 0.5}] 0 [expr {$gate_x($k) + 0.5}] 1.0
        incr index
    }

    select clear
    box 0 0 0 0
}

proc draw_elkhorn_rbank {} {
    rbank::draw
}
