# ----------------------------------------------------------------------------
# elkhorn_rfin.tcl    MIM coupling and gate bias network
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# sizes from ip/elkhorn_rfin.spice and ip/elkhorn_loin.spice
# ----------------------------------------------------------------------------
namespace eval coupling {
    # coupling units XCP1..XCP4 and XCN1..XCN4 {W L}, two by two a side
    variable cap_size     {22.2 22.2}

    # bias resistors XRP and XRN {W L}
    variable res_size     {0.69 20.1}

    # MIM generator geometry: m3 outline of a unit, and the top plate's
    # inset from the m3 edge on its plain sides and on its via3 strip side
    variable unit_size    {24.06 22.6}
    variable plate_inset  0.395
    variable strip_side   1.855

    # res_high_po generator geometry, from the centre of a pair
    variable res_pitch    1.17
    variable head_half    0.295
    variable head_inner   10.0
    variable head_outer   12.1
    variable res_half     12.13

    # floorplan
    variable unit_gap     1.2
    variable edge_gap     1.0
    variable res_clear    0.8
    variable feed_gap     1.2
    variable gate_pin_w   8.0
    variable input_pin_w  14.0
    variable bias_pin_w   1.2
    variable ground_pin_w 1.5
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
proc coupling::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc coupling::rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# a rectangle and its mirror image about the cell's centre line
proc coupling::pair {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# The box reads back in the caller's units, so it is scaled by a 1 um box.
proc coupling::bbox {instance} {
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

# generator instance centred on x y, turned side to side if asked
proc coupling::device {device instance x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    if {$flip} {
        select cell $instance
        sideways
        select clear
    }
    lassign [bbox $instance] x1 y1 x2 y2
    select cell $instance
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]]um [um [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# tap ring 0.17 wide inside the outline x1 y1 x2 y2, met1 on every side
proc coupling::ring {x1 y1 x2 y2} {
    set t 0.17
    set c 0.48
    rect psc [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $t}]
    rect psc [expr {$x1 + $c}] [expr {$y2 - $t}] [expr {$x2 - $c}] $y2
    rect psc $x1 [expr {$y1 + $c}] [expr {$x1 + $t}] [expr {$y2 - $c}]
    rect psc [expr {$x2 - $t}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]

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
        rect psd $cx1 $cy1 $cx2 $cy2
        rect locali $cx1 $cy1 $cx2 $cy2
    }

    # mcon and met1
    set m 0.03
    rect mcon [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $t}]
    rect mcon [expr {$x1 + $c}] [expr {$y2 - $t}] [expr {$x2 - $c}] $y2
    rect mcon $x1 [expr {$y1 + $c}] [expr {$x1 + $t}] [expr {$y2 - $c}]
    rect mcon [expr {$x2 - $t}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]
    rect met1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $t + $m}]
    rect met1 [expr {$x1 - $m}] [expr {$y2 - $t - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    rect met1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $t + $m}] [expr {$y2 + $m}]
    rect met1 [expr {$x2 - $t - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

proc coupling::pin {cell name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    set ::pin($cell,$name) [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
}

# ----------------------------------------------------------------------------
# coupling network, drawn for elkhorn_rfin and elkhorn_loin
# ----------------------------------------------------------------------------
proc coupling::draw {cell input_p input_n} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    variable width

    # A second call starts from an empty cell. Area selection skips the
    # subcells, so they are deleted by name.
    load $cell
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        delete
    }
    select top cell
    select area
    delete
    select clear

    lassign $cap_size cap_w cap_l
    lassign $res_size res_w res_l
    lassign $unit_size unit_w unit_h

    # floorplan
    # The left side is drawn and mirrored. Each unit keeps its bottom-plate
    # via3 strip on the outer edge of its column, so the top plates of a
    # side meet across both gaps in one m4 sheet.
    set ring_half [expr {$res_pitch / 2.0 + $res_w / 2.0 + $res_clear + 0.17}]
    set centre_gap [expr {2 * ($ring_half + $feed_gap)}]
    set side_w [expr {2 * $unit_w + $unit_gap}]
    set width [expr {2 * $side_w + $centre_gap}]
    set middle [expr {$width / 2.0}]
    set row_y1 $edge_gap
    set row_y2 [expr {$row_y1 + $unit_h + $unit_gap}]
    set array_top [expr {$row_y2 + $unit_h}]
    set height [expr {$array_top + $edge_gap}]
    set column_x1 0.0
    set column_x2 [expr {$unit_w + $unit_gap}]
    set side_x [expr {$side_w / 2.0}]

    # MIM units
    foreach column {1 2} flip {1 0} {
        foreach row {1 2} {
            set x [expr {[set column_x$column] + $unit_w / 2.0}]
            set y [expr {[set row_y$row] + $unit_h / 2.0}]
            set n [expr {2 * ($row - 1) + $column}]
            device sky130_fd_pr__cap_mim_m3_1 xcp$n $x $y $flip \
                w $cap_w l $cap_l
            device sky130_fd_pr__cap_mim_m3_1 xcn$n [expr {$width - $x}] $y [expr {!$flip}] \
                w $cap_w l $cap_l
        }
    }

    # bottom plates across the gaps
    pair met3 $unit_w $row_y1 $column_x2 $array_top
    pair met3 0 [expr {$row_y1 + $unit_h}] $side_w $row_y2

    # top plates across the gaps
    set plate_x1 [expr {$column_x1 + $unit_w - $plate_inset}]
    set plate_x2 [expr {$column_x2 + $plate_inset}]
    set plate_y1 [expr {$row_y1 + $plate_inset}]
    set plate_y2 [expr {$array_top - $plate_inset}]
    pair met4 [expr {$plate_x1 - 0.1}] $plate_y1 [expr {$plate_x2 + 0.1}] $plate_y2
    pair met4 [expr {$column_x1 + $strip_side}] [expr {$row_y1 + $unit_h - $plate_inset - 0.1}] \
        [expr {$column_x2 + $unit_w - $strip_side}] [expr {$row_y2 + $plate_inset + 0.1}]

    # bias resistors
    # One generator pair keeps both on the same pitch, XRP on the left.
    set res_y [expr {$height - $edge_gap - 0.17 - $res_clear - $res_half}]
    device sky130_fd_pr__res_high_po_0p69 xr $middle $res_y 0 \
        w $res_w l $res_l nx 2 m 1 guard 0
    set ring_y1 [expr {$res_y - $res_half - $res_clear - 0.17}]
    set ring_y2 [expr {$res_y + $res_half + $res_clear + 0.17}]
    ring [expr {$middle - $ring_half}] $ring_y1 [expr {$middle + $ring_half}] $ring_y2

    # VB heads
    set head_x [expr {$middle - $res_pitch / 2.0}]
    rect met1 [expr {$head_x - $head_half}] [expr {$res_y + $head_inner}] \
        [expr {$width - $head_x + $head_half}] [expr {$res_y + $head_outer}]
    set bias_y [expr {$res_y + ($head_inner + $head_outer) / 2.0}]
    rect via1 [expr {$middle - 0.13}] [expr {$bias_y - 0.43}] [expr {$middle + 0.13}] [expr {$bias_y + 0.43}]
    rect met2 [expr {$middle - $bias_pin_w / 2.0}] [expr {$bias_y - 0.6}] \
        [expr {$middle + $bias_pin_w / 2.0}] $height

    # gate heads to the bottom plates
    set feed_y [expr {$res_y - ($head_inner + $head_outer) / 2.0}]
    set feed_x [expr {$side_w + 0.2}]
    pair via1 [expr {$head_x - 0.13}] [expr {$feed_y - 0.43}] [expr {$head_x + 0.13}] [expr {$feed_y + 0.43}]
    pair met2 [expr {$side_w - 0.1}] [expr {$feed_y - 0.6}] [expr {$head_x + 0.2}] [expr {$feed_y + 0.6}]
    pair met3 [expr {$side_w - 0.1}] [expr {$feed_y - 0.6}] [expr {$feed_x + 0.8}] [expr {$feed_y + 0.6}]
    pair via2 $feed_x [expr {$feed_y - 0.5}] [expr {$feed_x + 0.7}] [expr {$feed_y + 0.5}]

    # pins
    set ground_x [expr {$middle + $bias_pin_w / 2.0 + 0.5}]
    set input_x1 [expr {$side_x - $input_pin_w / 2.0}]
    set input_x2 [expr {$side_x + $input_pin_w / 2.0}]
    set gate_x1 [expr {$side_x - $gate_pin_w / 2.0}]
    set gate_x2 [expr {$side_x + $gate_pin_w / 2.0}]
    set input_top [expr {$row_y1 + $plate_inset + 0.1}]
    pin $cell $input_p 1 met4 $input_x1 0 $input_x2 $input_top
    pin $cell $input_n 2 met4 [expr {$width - $input_x2}] 0 [expr {$width - $input_x1}] $input_top
    pin $cell GP 3 met3 $gate_x1 [expr {$array_top - 0.1}] $gate_x2 $height
    pin $cell GN 4 met3 [expr {$width - $gate_x2}] [expr {$array_top - 0.1}] [expr {$width - $gate_x1}] $height
    pin $cell VB 5 met2 [expr {$middle - $bias_pin_w / 2.0}] [expr {$height - 0.5}] \
        [expr {$middle + $bias_pin_w / 2.0}] $height
    pin $cell VSS 6 met1 $ground_x [expr {$ring_y2 - 0.2}] [expr {$ground_x + $ground_pin_w}] $height

    select clear
    box values 0 0 0 0
}

proc draw_elkhorn_rfin {} {
    coupling::draw elkhorn_rfin RFP RFN
}
