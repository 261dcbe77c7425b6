# ----------------------------------------------------------------------------
# elkhorn_core.tcl    placement and wiring of the mixer core
# ----------------------------------------------------------------------------
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/elkhorn_core.tcl
# It writes build/layout/elkhorn_core.gds, the .mag files and
# build/layout/elkhorn_core_straps.txt (strap resistances from the drawn shapes).

set here [file dirname [file normalize [info script]]]
source $here/elkhorn_wiring.tcl
foreach block {elkhorn_tail elkhorn_bleed elkhorn_gm elkhorn_quad elkhorn_cbank elkhorn_rbank} {
    source $here/$block.tcl
}

namespace eval core {
    # sheet resistance (ohm per square) and one cut (ohm), sky130A.tech
    variable sheet {m2 0.125 m3 0.047 m4 0.047 m5 0.029}
    variable cut   {via2 3.41 via3 3.41 via4 0.38}

    # floorplan (um)
    variable strap_height  36.0
    variable gap           15.0
    variable edge          14.0
    variable stack_space    2.0
    variable channel        9.0
    variable quad_headroom  2.99
    variable track_pitch    3.0
    variable rail_height    6.0
    variable tank_width    16.0

    variable straps {}
    variable shapes {}
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
namespace eval core {
    namespace import ::wiring::grid ::wiring::rect ::wiring::via ::wiring::stack ::wiring::size ::wiring::place
}

proc core::label_port {name layer x0 y0 x1 y1 index} {
    wiring::label_port $name $layer $x0 $y0 $x1 $y1 $index
    shape $name $layer $x0 $y0 $x1 $y1
}

# a shape that the macro script wires to, in core coordinates
proc core::shape {name layer x0 y0 x1 y1} {
    variable shapes
    lappend shapes $name [list $layer [grid $x0] [grid $y0] [grid $x1] [grid $y1]]
}

# resistance of a straight strap of parallel layers, from its drawn size
proc core::strap {name layers length width} {
    variable sheet
    variable straps
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + 1.0 / [dict get $sheet $layer]}]
    }
    set ohms [expr {$length / $width / $conductance}]
    lappend straps $name $ohms
    return $ohms
}

# a block's pin in core coordinates
proc core::pin {cell name x y width {mirrored 0}} {
    lassign $::pin($cell,$name) layer x0 y0 x1 y1
    if {$mirrored} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# the same for a block flipped top to bottom
proc core::flippedpin {cell name x y height} {
    lassign $::pin($cell,$name) layer x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $height - $y1}] [expr {$x + $x1}] [expr {$y + $height - $y0}]]
}

# ----------------------------------------------------------------------------
# blocks
# ----------------------------------------------------------------------------
foreach block {elkhorn_tail elkhorn_bleed elkhorn_gm elkhorn_quad elkhorn_cbank elkhorn_rbank} {
    draw_$block
}
foreach block {elkhorn_tail elkhorn_bleed elkhorn_gm elkhorn_quad elkhorn_cbank elkhorn_rbank} {
    set dimension($block) [core::size $block]
}
load elkhorn_core -force
snap internal

namespace eval core {
    lassign $dimension(elkhorn_cbank) bank_width bank_height
    lassign $dimension(elkhorn_rbank) rbank_width rbank_height
    set column_width 0.0
    foreach block {elkhorn_tail elkhorn_bleed elkhorn_gm elkhorn_quad} {
        set column_width [expr {max($column_width, [lindex $dimension($block) 0])}]
    }
    set width [expr {2 * $bank_width + 2 * $gap + $column_width}]
    set middle [expr {$width / 2.0}]
    set column_left [expr {$bank_width + $gap}]
    set right_bank [expr {$width - $bank_width}]
    set bank_top [expr {$strap_height + $bank_height}]
    set rtrack_base [expr {$bank_top + 2.0}]
    set rbank_y [expr {$rtrack_base + 5 * $track_pitch + 2.0}]
    set rail_y [expr {$rbank_y + $rbank_height}]
    set top [expr {$rail_y + $rail_height}]

    # ------------------------------------------------------------------------
    # placement
    # ------------------------------------------------------------------------
    # Centre column: the tail on the VSS strap, and the transconductor, the
    # drain channel and the quad hung from the C banks' top, so that the
    # tank straps keep their width whatever the column holds. The bleed
    # sits flipped above the R-bank code tracks, its drains facing down.
    proc centred {block} {
        variable middle
        upvar ::dimension dimension
        return [expr {$middle - [lindex $dimension($block) 0] / 2.0}]
    }
    set x(tail)   [centred elkhorn_tail]
    set y(tail)   $strap_height
    set tail_top  [expr {$y(tail) + [lindex $dimension(elkhorn_tail) 1]}]
    set quad_top  [expr {$bank_top - $quad_headroom}]
    set x(quad)   [centred elkhorn_quad]
    set y(quad)   [expr {$quad_top - [lindex $dimension(elkhorn_quad) 1]}]
    set gm_top    [expr {$y(quad) - $channel}]
    set x(gm)     [centred elkhorn_gm]
    set y(gm)     [expr {$gm_top - [lindex $dimension(elkhorn_gm) 1]}]
    if {$y(gm) < $tail_top + $stack_space} {
        set needed [expr {$quad_top + $tail_top + $stack_space - $y(gm)}]
        error "the centre column ($needed um) does not fit beside the C banks ($bank_top um)"
    }
    set bleed_h   [lindex $dimension(elkhorn_bleed) 1]
    set x(bleed)  [centred elkhorn_bleed]
    set y(bleed)  [expr {$rtrack_base + 5 * $track_pitch}]
    set bleed_top [expr {$y(bleed) + $bleed_h}]
    if {$bleed_top + 5.0 > $rail_y - 0.5} {
        error "the bleed ($bleed_top um) does not fit under the supply rail ($rail_y um)"
    }

    place elkhorn_tail   Xtail  $x(tail)  $y(tail)
    place elkhorn_bleed  Xbleed $x(bleed) $y(bleed) v
    place elkhorn_gm     Xgm    $x(gm)    $y(gm)
    place elkhorn_quad   Xquad  $x(quad)  $y(quad)
    place elkhorn_cbank  Xcbp   0.0 $strap_height
    place elkhorn_cbank  Xcbn   $right_bank $strap_height h
    place elkhorn_rbank  Xrbp   [expr {$bank_width - $rbank_width}] $rbank_y
    place elkhorn_rbank  Xrbn   $right_bank $rbank_y h

    set bank_pins(p) [list 0.0 $strap_height 0]
    set bank_pins(n) [list $right_bank $strap_height 1]
    set rbank_pins(p) [list [expr {$bank_width - $rbank_width}] $rbank_y 0]
    set rbank_pins(n) [list $right_bank $rbank_y 1]
    proc bankpin {side name} {
        variable bank_pins
        variable bank_width
        lassign $bank_pins($side) x y mirrored
        return [pin elkhorn_cbank $name $x $y $bank_width $mirrored]
    }
    proc rbankpin {side name} {
        variable rbank_pins
        variable rbank_width
        lassign $rbank_pins($side) x y mirrored
        return [pin elkhorn_rbank $name $x $y $rbank_width $mirrored]
    }
    proc blockpin {block name} {
        variable x
        variable y
        upvar ::dimension dimension
        set key [string range $block 8 end]
        return [pin $block $name $x($key) $y($key) [lindex $dimension($block) 0]]
    }
    proc bleedpin {name} {
        variable x
        variable y
        variable bleed_h
        return [flippedpin elkhorn_bleed $name $x(bleed) $y(bleed) $bleed_h]
    }

    # ------------------------------------------------------------------------
    # VSS strap under everything
    # ------------------------------------------------------------------------
    # It joins both C banks' switch returns, so it is stacked on three metals.
    foreach layer {m3 m4 m5} {
        rect $layer [expr {-$edge}] 0 [expr {$width + $edge}] $strap_height
    }
    for {set xv [expr {-$edge + 1.0}]} {$xv < $width + $edge - 4.0} {set xv [expr {$xv + 6.0}]} {
        via m4 $xv [expr {$strap_height - 6.0}] [expr {$xv + 4.0}] [expr {$strap_height - 1.0}]
        via m5 $xv 1.0 [expr {$xv + 4.0}] 5.0
    }
    label_port VSS m3 [expr {-$edge}] 0 [expr {-$edge + 4.0}] 4.0 2
    shape vss_strap m3 [expr {-$edge}] 0 [expr {$width + $edge}] $strap_height
    lassign [bankpin p VSS] px0 - px1 -
    lassign [bankpin n VSS] nx0 - nx1 -
    strap vss_return {m3 m4 m5} [expr {($nx0 + $nx1) / 2.0 - ($px0 + $px1) / 2.0}] $strap_height

    # ------------------------------------------------------------------------
    # C-bank codes and supply, under the VSS strap
    # ------------------------------------------------------------------------
    # VDD takes the lowest track and drops to it on met1, so that it crosses
    # no code drop; each code drops on met2 to its own track.
    set codes {C5 C4 C3 C2 C1 C0}
    foreach side {p n} {
        lassign [bankpin $side VDD] vx0 vy0 vx1 vy1
        rect m2 $vx0 [expr {$vy0 - 2.0}] $vx1 $vy0
        via m2 $vx0 [expr {$vy0 - 2.0}] $vx1 [expr {$vy0 - 1.0}]
        rect m1 $vx0 2.0 $vx1 [expr {$vy0 - 1.0}]
        stack m1 m2 $vx0 2.0 $vx1 3.0
    }
    lassign [bankpin n VDD] - - vdd_right -
    rect m2 [expr {-$edge + 6.0}] 2.0 $vdd_right 3.0
    set index 0
    foreach code $codes {
        set track [expr {2.0 + ($index + 1) * $track_pitch}]
        lassign [bankpin p $code] lx0 ly0 lx1 ly1
        lassign [bankpin n $code] rx0 ry0 rx1 ry1
        rect m2 $lx0 $track $lx1 $ly0
        rect m2 $rx0 $track $rx1 $ry0
        rect m2 $lx0 $track $rx1 [expr {$track + 1.0}]
        label_port $code m2 $lx0 $track $lx1 [expr {$track + 1.0}] [expr {12 + $index}]
        shape ${code}_track m2 $lx0 $track $rx1 [expr {$track + 1.0}]
        incr index
    }
}

namespace eval core {
    # ------------------------------------------------------------------------
    # supply rail, R-bank codes and R-bank returns
    # ------------------------------------------------------------------------
    rect m3 [expr {-$edge}] [expr {$rail_y - 0.5}] [expr {$width + $edge}] $top
    shape rail m3 [expr {-$edge}] [expr {$rail_y - 0.5}] [expr {$width + $edge}] $top
    label_port VDD m3 [expr {-$edge}] [expr {$top - 4.0}] [expr {-$edge + 4.0}] $top 1

    # C-bank supply: up the left edge from its track to the rail
    set supply_x [expr {-$edge + 6.0}]
    rect m2 $supply_x 2.0 [expr {$supply_x + 1.0}] [expr {$rail_y + 1.0}]
    via m3 $supply_x [expr {$rail_y - 0.3}] [expr {$supply_x + 1.0}] [expr {$rail_y + 1.0}]

    set index 0
    foreach code {R4 R3 R2 R1 R0} {
        set track [expr {$rtrack_base + $index * $track_pitch}]
        lassign [rbankpin p $code] lx0 ly0 lx1 ly1
        lassign [rbankpin n $code] rx0 ry0 rx1 ry1
        rect m2 $lx0 $track $lx1 $ly0
        rect m2 $rx0 $track $rx1 $ry0
        rect m2 $lx0 $track $rx1 [expr {$track + 1.0}]
        label_port $code m2 $lx0 $track $lx1 [expr {$track + 1.0}] [expr {18 + $index}]
        shape ${code}_track m2 $lx0 $track $rx1 [expr {$track + 1.0}]
        incr index
    }

    # returns of the R banks' drivers, down the outer edges to the VSS strap
    set return_y [expr {$rtrack_base + 5 * $track_pitch}]
    foreach side {p n} outer [list [expr {-$edge + 1.0}] [expr {$width + $edge - 3.0}]] {
        lassign [rbankpin $side VSS] sx0 sy0 sx1 sy1
        rect m3 $sx0 $return_y $sx1 $sy0
        rect m3 $outer $return_y [expr {$side eq "p" ? $sx1 : $sx0}] [expr {$return_y + 1.5}]
        rect m3 $outer [expr {$strap_height - 1.0}] [expr {$outer + 2.0}] [expr {$return_y + 1.5}]
    }

    # ------------------------------------------------------------------------
    # tank straps
    # ------------------------------------------------------------------------
    # From each quad drain pin to its C bank's OUT strap, on met4 and met5,
    # and from the top of that strap up to the R bank's OUT pin.
    set tank_low [expr {$quad_top - $tank_width}]
    set tank_high [expr {$bank_top - 0.5}]
    foreach side {p n} net {OUTP OUTN} index {3 4} {
        lassign [blockpin elkhorn_quad $net] qx0 qy0 qx1 qy1
        lassign [bankpin $side OUT] ox0 oy0 ox1 oy1
        lassign [rbankpin $side OUT] rx0 ry0 rx1 ry1
        via m4 $qx0 $qy0 $qx1 $qy1
        if {$side eq "p"} {
            set sx0 $ox0
            set sx1 $qx1
        } else {
            set sx0 $qx0
            set sx1 $ox1
        }
        rect m4 $sx0 $tank_low $sx1 $tank_high
        rect m5 $sx0 $tank_low $sx1 $tank_high
        shape tank_$side m5 $sx0 $tank_low $sx1 $tank_high
        shape bank_out_$side m5 $ox0 $oy0 $ox1 $oy1
        for {set xv [expr {$sx0 + 0.5}]} {$xv < $sx1 - 3.0} {set xv [expr {$xv + 4.0}]} {
            rect via4 [expr {$xv + 0.4}] [expr {$tank_low + 0.8}] [expr {$xv + 2.4}] [expr {$tank_high - 0.8}]
        }
        label_port $net m4 $sx0 $tank_low [expr {$sx0 + 4.0}] $tank_high $index
        strap [string tolower $net] {m4 m5} [expr {$side eq "p" ? ($qx0 + $qx1) / 2.0 - ($ox0 + $ox1) / 2.0 : ($ox0 + $ox1) / 2.0 - ($qx0 + $qx1) / 2.0}] [expr {$tank_high - $tank_low}]
        rect m4 $ox0 $oy1 $ox1 $ry1
        via m4 $rx0 $ry0 $rx1 $ry1

        # met5 backs the bank's OUT strap over its whole length
        rect m5 $ox0 $oy0 $ox1 $oy1
        for {set yv [expr {$oy0 + 0.5}]} {$yv < $oy1 - 3.0} {set yv [expr {$yv + 4.0}]} {
            rect via4 [expr {$ox0 + 0.8}] [expr {$yv + 0.4}] [expr {$ox1 - 0.8}] [expr {$yv + 2.4}]
        }
        # The plates load the strap evenly below the landing, so a third of
        # its resistance is in series.
        set below [strap bank_[string tolower $net] {m4 m5} [expr {$tank_low - $oy0}] [expr {$ox1 - $ox0}]]
        dict set straps bank_[string tolower $net] [expr {$below / 3.0}]
    }

    # ------------------------------------------------------------------------
    # centre column
    # ------------------------------------------------------------------------
    # the bypass switches' own straps, from the transconductor's shapes
    foreach {side ohms} $::elkhorn_gm::bypass_ohms {
        lappend straps bypass_$side $ohms
    }

    # Tail current: met4 straight up onto the transconductor's tail band.
    # The band has its own met4 and cuts, so none are drawn over it here;
    # two cut arrays on different grids would merge into long cuts.
    lassign [blockpin elkhorn_tail TAIL] tx0 ty0 tx1 ty1
    lassign [blockpin elkhorn_gm TAIL] gx0 gy0 gx1 gy1
    via m4 $tx0 $ty0 $tx1 $ty1
    rect m4 $tx0 $ty0 $tx1 $gy1

    # drain channel between the transconductor and the quad, with the bleed
    # outputs brought down on met3 beside the quad
    set channel_low [expr {$gm_top + 1.5}]
    set channel_high [expr {$gm_top + 7.5}]
    foreach net {DP DN} {
        lassign [blockpin elkhorn_gm $net] gx0 gy0 gx1 gy1
        lassign [blockpin elkhorn_quad $net] qx0 qy0 qx1 qy1
        lassign [bleedpin $net] bx0 by0 bx1 by1
        set left [expr {min($gx0, $qx0, $bx0)}]
        set right [expr {max($gx1, $qx1, $bx1)}]
        rect m3 $left $channel_low $right $channel_high
        rect m3 $gx0 $gy1 $gx1 $channel_low
        rect m3 $qx0 $channel_high $qx1 $qy0
        rect m3 $bx0 $channel_low $bx1 $by1
    }

    # Left gap, outside in: the quad and transconductor return, the bleed
    # return, the bias line NB and the supply riser.
    set sink_x   [expr {$bank_width + 2.0}]
    set return_x [expr {$bank_width + 2.4}]
    set lane_x   [expr {$bank_width + 6.2}]
    set riser_x  [expr {$bank_width + 9.0}]

    # bias line NB from the tail up the left gap and over the bleed
    lassign [blockpin elkhorn_tail NB] nx0 ny0 nx1 ny1
    lassign [bleedpin NB] bx0 by0 bx1 by1
    set gap_low [expr {$ny1 + 0.4}]
    set gap_high [expr {$ny1 + 1.4}]
    set nb_low [expr {$bleed_top + 1.0}]
    set nb_high [expr {$bleed_top + 2.0}]
    rect m3 $nx0 $ny1 $nx1 $gap_high
    via m3 $nx0 $gap_low $nx1 $gap_high
    rect m2 $lane_x $gap_low $nx1 $gap_high
    via m3 $lane_x $gap_low [expr {$lane_x + 1.0}] $gap_high
    rect m3 $lane_x $gap_low [expr {$lane_x + 1.0}] $nb_high
    via m3 $lane_x $nb_low [expr {$lane_x + 1.0}] $nb_high
    rect m2 $lane_x $nb_low $bx1 $nb_high
    rect m2 $bx0 $by0 $bx1 $nb_high
    shape nb_line m2 $lane_x $nb_low $bx1 $nb_high
    label_port NB m2 [expr {$nx0 - 3.0}] $gap_low [expr {$nx0 - 1.0}] $gap_high 11

    # bleed return: met4 over the bleed and down the left gap, then met3
    # under the tank strap into the quad's return
    lassign [bleedpin VSS] bx0 by0 bx1 by1
    lassign [blockpin elkhorn_quad VSS] qx0 qy0 qx1 qy1
    set top_low [expr {$bleed_top + 2.6}]
    set top_high [expr {$bleed_top + 4.6}]
    set drop [expr {$bank_top + 0.2}]
    via m4 $bx0 $by0 $bx1 $by1
    rect m4 $bx0 $by0 $bx1 $top_high
    rect m4 $return_x $top_low $bx1 $top_high
    rect m4 $return_x $drop [expr {$return_x + 2.0}] $top_high
    via m4 $return_x $drop [expr {$return_x + 2.0}] [expr {$drop + 1.5}]
    rect m3 $return_x [expr {$qy0 - 1.0}] [expr {$return_x + 2.0}] [expr {$drop + 1.5}]
    stack m3 m5 $return_x [expr {$qy0 - 1.0}] [expr {$return_x + 2.0}] [expr {$qy1 + 0.6}]

    # centre-column supply: a met3 riser in the left gap up to the rail
    lassign [blockpin elkhorn_tail VDD] vx0 vy0 vx1 vy1
    via m4 $vx0 $vy0 $vx1 $vy1
    rect m4 $riser_x [expr {$vy1 - 4.0}] $vx1 $vy1
    via m4 $riser_x [expr {$vy1 - 4.0}] [expr {$riser_x + 3.0}] $vy1
    rect m3 $riser_x [expr {$vy1 - 4.0}] [expr {$riser_x + 3.0}] $rail_y
    lassign [blockpin elkhorn_gm VDD] gx0 gy0 gx1 gy1
    rect m3 $riser_x $gy0 $gx1 $gy1
    lassign [bleedpin VDD] bx0 by0 bx1 by1
    rect m3 $riser_x $by0 $bx1 $by1

    # gain step select, on met2 from the transconductor into the left gap
    lassign [blockpin elkhorn_gm GAIN_LOW] gx0 gy0 gx1 gy1
    rect m2 $riser_x $gy0 $gx1 $gy1
    label_port GAIN_LOW m2 $riser_x $gy0 [expr {$riser_x + 3.0}] $gy1 23

    # returns of the quad and transconductor: met5 into a riser down the left gap
    lassign [blockpin elkhorn_quad VSS] qx0 qy0 qx1 qy1
    via m4 $qx0 $qy0 $qx1 $qy1
    rect m4 [expr {$qx0 - 4.0}] [expr {$qy0 - 1.0}] $qx1 $qy1
    via m5 [expr {$qx0 - 4.0}] [expr {$qy0 - 1.0}] [expr {$qx0 - 1.0}] [expr {$qy1 + 0.6}]
    rect m5 $sink_x [expr {$qy0 - 1.0}] [expr {$qx0 - 1.0}] [expr {$qy1 + 0.6}]
    lassign [blockpin elkhorn_gm VSS] gx0 gy0 gx1 gy1
    stack m3 m5 $gx0 $gy0 $gx1 $gy1
    rect m5 $sink_x $gy0 $gx1 $gy1
    rect m5 $sink_x 0 [expr {$sink_x + 3.5}] [expr {$qy1 + 0.6}]

    # ------------------------------------------------------------------------
    # input, LO and bias ports on the block pins
    # ------------------------------------------------------------------------
    foreach {block name port index} {
        elkhorn_gm   INP   RFGP  5
        elkhorn_gm   INN   RFGN  6
        elkhorn_quad LOP   LOGP  7
        elkhorn_quad LON   LOGN  8
        elkhorn_tail VB_RF VB_RF 9
        elkhorn_tail VB_LO VB_LO 10
    } {
        set layer [lindex $::pin($block,$name) 0]
        label_port $port [string map {met m} $layer] {*}[blockpin $block $name] $index
    }
}

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
set out build/layout
file mkdir $out
load elkhorn_core
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        cellname filepath $cell $out
    }
}
writeall force
gds write $out/elkhorn_core.gds
# Strap resistances from the drawn shapes, one tank side: the quad-to-bank
# strap, the bank's OUT strap and half the return between the two banks.
set straps $core::straps
set report [open $out/elkhorn_core_shapes.tcl w]
puts $report "# Generated by layout/elkhorn_core.tcl: core shapes that the macro wires to (um)"
foreach {name shape} $core::shapes {
    puts $report [list set ::core_shape($name) $shape]
}
foreach {name value} [list width $core::width bank_width $core::bank_width gap $core::gap top $core::top] {
    puts $report [list set ::core_size($name) [core::grid $value]]
}
close $report
set report [open $out/elkhorn_core_straps.txt w]
puts $report "# Generated by layout/elkhorn_core.tcl: strap resistance (ohm) from the drawn shapes"
foreach {name ohms} $straps {
    puts $report [format "%-16s %.4f" $name $ohms]
}
foreach side {outp outn} {
    set total [expr {[dict get $straps $side] + [dict get $straps bank_$side] + [dict get $straps vss_return] / 2.0}]
    puts $report [format "%-16s %.4f" side_$side $total]
}
close $report
quit -noprompt
