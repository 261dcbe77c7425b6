# ----------------------------------------------------------------------------
# elkhorn_macro.tcl    placement and wiring of the hard macro
# ----------------------------------------------------------------------------
# Run from the repository root after layout/elkhorn_core.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/elkhorn_macro.tcl
# It loads the drawn core from build/layout and writes build/layout/elkhorn_macro.gds,
# its abstract elkhorn_macro.lef and elkhorn_macro_straps.txt (the core's strap
# resistances and the runs from the tank nodes up to their pins).

set here [file dirname [file normalize [info script]]]
source $here/elkhorn_wiring.tcl
foreach block {elkhorn_rfin elkhorn_loin elkhorn_ifbuf} {
    source $here/$block.tcl
}
set out build/layout
source $out/elkhorn_core_shapes.tcl

# The core comes in from its own GDS, kept as written, so that the macro holds
# exactly the core that its configuration signs off.
gds readonly true
gds read $out/elkhorn_core.gds

namespace eval macro {
    # sheet resistance (ohm per square), sky130A.tech
    variable sheet {m4 0.047 m5 0.029}

    # floorplan (um), in the core's own coordinates
    variable edge          -26.0
    variable rf_gap         12.0
    variable buffer_gap      1.5
    variable lo_gap          8.0
    variable rf_trunk        4.7
    variable lo_riser        3.945
    variable lo_clearance    8.0
    variable pin_strap      48.105
    variable if_lane         3.0
    variable if_clearance    3.4
    variable vss_riser      {-24.0 -16.0}

    variable straps {}
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
namespace eval macro {
    namespace import ::wiring::*
}

# a block's pin in macro coordinates, upright or flipped top to bottom
proc macro::pin {cell name {flipped 0}} {
    variable origin
    variable dimension
    lassign $origin($cell) x y
    lassign $::pin($cell,$name) layer x0 y0 x1 y1
    if {$flipped} {
        set height [lindex $dimension($cell) 1]
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc macro::layer {cell name} {
    return [string map {met m metal m} [lindex $::pin($cell,$name) 0]]
}

proc macro::core {name} {
    return [lrange $::core_shape($name) 1 end]
}

# ----------------------------------------------------------------------------
# blocks
# ----------------------------------------------------------------------------
foreach block {elkhorn_rfin elkhorn_loin elkhorn_ifbuf} {
    draw_$block
    set macro::dimension($block) [macro::size $block]
}
load elkhorn_macro -force
snap internal

namespace eval macro {
    set middle [expr {$::core_size(width) / 2.0}]
    lassign [core rail] - - - rail_top
    lassign $dimension(elkhorn_rfin) rfin_width rfin_height
    lassign $dimension(elkhorn_loin) loin_width loin_height
    lassign $dimension(elkhorn_ifbuf) buf_width buf_height

    # ------------------------------------------------------------------------
    # placement
    # ------------------------------------------------------------------------
    # The RF network hangs under the core's VSS strap, below the
    # transconductor. The buffer sits on the supply rail and the LO network
    # above it, both on the core's centre line; the LO network is drawn with
    # its gate side up and turned over here.
    set rfin_top [expr {-$rf_gap}]
    set origin(elkhorn_rfin) [list [expr {$middle - $rfin_width / 2.0}] [expr {$rfin_top - $rfin_height}]]
    set origin(elkhorn_ifbuf) [list [expr {$middle - $buf_width / 2.0}] [expr {$rail_top + $buffer_gap}]]
    set buf_top [expr {$rail_top + $buffer_gap + $buf_height}]
    set loin_y [expr {$buf_top + $lo_gap}]
    set origin(elkhorn_loin) [list [expr {$middle - $loin_width / 2.0}] $loin_y]
    set top [expr {$loin_y + $loin_height}]
    set bottom [expr {$rfin_top - $rfin_height}]

    place elkhorn_core  Xcore -14.0 0.0
    place elkhorn_rfin  Xrfin {*}$origin(elkhorn_rfin)
    place elkhorn_ifbuf Xbuf  {*}$origin(elkhorn_ifbuf)
    place elkhorn_loin  Xloin {*}$origin(elkhorn_loin) v
    lassign $origin(elkhorn_ifbuf) buf_x0 buf_y
    set buf_x1 [expr {$buf_x0 + $buf_width}]

    # ------------------------------------------------------------------------
    # RF gates: met1 trunks down the gaps beside the transconductor
    # ------------------------------------------------------------------------
    # The gaps are free of met1 from the banks to the transconductor, so each
    # gate leaves its pin on met2 and runs down under the VSS strap on met1.
    # Below the strap each trunk turns on met2 and drops on met3 into its
    # gate pin.
    set jog_low [expr {$rfin_top + 8.0}]
    set jog_high [expr {$rfin_top + 10.0}]
    foreach side {p n} port {RFGP RFGN} gate {GP GN} {
        lassign [core $port] px0 py0 px1 py1
        if {$side eq "p"} {
            set tx1 [expr {$px0 - 0.6}]
            set tx0 [expr {$tx1 - $rf_trunk}]
            rect m2 [expr {$tx1 - 1.5}] $py0 $px1 $py1
        } else {
            set tx0 [expr {$px1 + 0.6}]
            set tx1 [expr {$tx0 + $rf_trunk}]
            rect m2 $px0 $py0 [expr {$tx0 + 1.5}] $py1
        }
        set trunk($side) [list $tx0 $tx1]
        via m2 $tx0 $py0 $tx1 $py1
        rect m1 $tx0 $jog_low $tx1 $py1
        lassign [pin elkhorn_rfin $gate] gx0 gy0 gx1 gy1
        via m2 $tx0 $jog_low $tx1 $jog_high
        rect m2 [expr {min($tx0, $gx0)}] $jog_low [expr {max($tx1, $gx1)}] $jog_high
        via m3 $gx0 $jog_low $gx1 $jog_high
        rect m3 $gx0 $gy0 $gx1 $jog_high
    }
    label_port RFG_P m1 {*}[lindex $trunk(p) 0] 10.0 [lindex $trunk(p) 1] 12.0 14
    label_port RFG_N m1 {*}[lindex $trunk(n) 0] 10.0 [lindex $trunk(n) 1] 12.0 15

    # ------------------------------------------------------------------------
    # RF bias, gain step and VSS of the RF network
    # ------------------------------------------------------------------------
    # VB_RF leaves the tail on met3 and joins the trunk bundle on met1; below
    # the strap it turns under the RF trunk's end on met1 and rises into the
    # network's bias pin. GAIN_LOW runs down beside it to the bottom edge.
    lassign $trunk(p) rf_left -
    lassign [core VB_RF] bx0 by0 bx1 by1
    set vb_x1 [expr {$rf_left - 4.8}]
    set vb_x0 [expr {$vb_x1 - 1.5}]
    rect m3 $vb_x0 $by0 $bx1 [expr {$by0 + 1.5}]
    stack m1 m3 $vb_x0 $by0 $vb_x1 [expr {$by0 + 1.5}]
    lassign [pin elkhorn_rfin VB] vx0 vy0 vx1 vy1
    set vb_low [expr {$rfin_top + 4.0}]
    set vb_high [expr {$rfin_top + 5.5}]
    rect m1 $vb_x0 $vb_low $vb_x1 $by0
    rect m1 $vb_x0 $vb_low $vx1 $vb_high
    set vb_layer [layer elkhorn_rfin VB]
    stack m1 $vb_layer $vx0 $vb_low $vx1 $vb_high
    rect $vb_layer $vx0 $vy0 $vx1 $vb_high

    lassign [core GAIN_LOW] sx0 sy0 sx1 sy1
    set step_x1 [expr {$vb_x0 - 1.3}]
    set step_x0 [expr {$step_x1 - 1.2}]
    rect m2 $step_x0 [expr {$sy0 - 0.2}] $sx1 [expr {$sy1 + 0.2}]
    via m2 $step_x0 [expr {$sy0 - 0.2}] $step_x1 [expr {$sy1 + 0.2}]
    rect m1 $step_x0 $bottom $step_x1 [expr {$sy1 + 0.2}]
    label_port GAIN_LOW m1 $step_x0 $bottom $step_x1 [expr {$bottom + 2.0}] 27

    lassign [pin elkhorn_rfin VSS] vx0 vy0 vx1 vy1
    set vss_layer [layer elkhorn_rfin VSS]
    rect $vss_layer $vx0 $vy0 $vx1 [expr {$rfin_top + 2.0}]
    stack $vss_layer m3 $vx0 $rfin_top $vx1 [expr {$rfin_top + 2.0}]
    rect m3 $vx0 $rfin_top $vx1 1.0

    # ------------------------------------------------------------------------
    # LO gates: up from the quad on met3, then met5 risers past the buffer
    # ------------------------------------------------------------------------
    # The quad gate pins lie under the tank straps, between the quad and the
    # bleed drops, so each rises on met3 clear of the strap and steps up to
    # met5 there. Above the rail each riser turns out past the buffer and
    # climbs to the LO network's gate pin.
    lassign [core tank_p] - - - tank_high
    set m4_low [expr {$tank_high + 0.515}]
    set m5_low [expr {$tank_high + 1.615}]
    set turn_low [expr {$rail_top + 1.5}]
    set turn_high [expr {$turn_low + 4.0}]
    set land_low [expr {$loin_y - 5.0}]
    set land_high [expr {$loin_y - 1.0}]
    foreach side {p n} port {LOGP LOGN} gate {GP GN} index {11 12} name {LOG_P LOG_N} {
        lassign [core $port] px0 py0 px1 py1
        if {$side eq "p"} {
            set rx0 [expr {$px1 - $lo_riser}]
            set rx1 $px1
            set ux1 [expr {$buf_x0 - $lo_clearance}]
            set ux0 [expr {$ux1 - $lo_riser}]
        } else {
            set rx0 $px0
            set rx1 [expr {$px0 + $lo_riser}]
            set ux0 [expr {$buf_x1 + $lo_clearance}]
            set ux1 [expr {$ux0 + $lo_riser}]
        }
        set riser($side) [list $ux0 $ux1]
        via m3 $px0 $py0 $px1 $py1
        rect m3 $rx0 $py0 $rx1 [expr {$m4_low + 2.5}]
        via m4 $rx0 $m4_low $rx1 [expr {$m4_low + 2.5}]
        rect m4 $rx0 $m4_low $rx1 [expr {$m5_low + 2.3}]
        via m5 $rx0 $m5_low $rx1 [expr {$m5_low + 2.3}]
        rect m5 $rx0 $m5_low $rx1 $turn_high
        rect m5 [expr {min($rx0, $ux0)}] $turn_low [expr {max($rx1, $ux1)}] $turn_high
        rect m5 $ux0 $turn_low $ux1 $land_high
        lassign [pin elkhorn_loin $gate 1] gx0 gy0 gx1 gy1
        rect m5 [expr {min($ux0, $gx0)}] $land_low [expr {max($ux1, $gx1)}] $land_high
        rect m3 $gx0 $land_low $gx1 $gy1
        stack m3 m5 $gx0 $land_low $gx1 $land_high
        label_port $name m5 $ux0 $turn_high $ux1 [expr {$turn_high + 4.0}] $index
    }

    # ------------------------------------------------------------------------
    # LO bias: up the right gap to the LO network's bias pin
    # ------------------------------------------------------------------------
    # met3 up the gap and under the tank strap, met4 over the rail, then met4
    # round the buffer's right side and over its top.
    lassign [core VB_LO] bx0 by0 bx1 by1
    lassign [core bank_out_n] bank_n_x0 - - -
    set lane_x1 [expr {$bank_n_x0 - 4.9}]
    set lane_x0 [expr {$lane_x1 - 2.0}]
    set climb_low [expr {$tank_high + 16.0}]
    rect m2 $bx0 $by0 $lane_x1 $by1
    via m3 $lane_x0 $by0 $lane_x1 $by1
    rect m3 $lane_x0 $by0 $lane_x1 [expr {$climb_low + 2.0}]
    via m4 $lane_x0 $climb_low $lane_x1 [expr {$climb_low + 2.0}]
    set cross_low [expr {$rail_top + 1.5}]
    set cross_high [expr {$cross_low + 1.5}]
    set bias_x0 [expr {$buf_x1 + 2.5}]
    set bias_x1 [expr {$bias_x0 + 2.0}]
    set over_low [expr {$buf_top + 0.5}]
    set over_high [expr {$buf_top + 2.0}]
    lassign [pin elkhorn_loin VB 1] vx0 vy0 vx1 vy1
    rect m4 $lane_x0 $climb_low $lane_x1 $cross_high
    rect m4 $bias_x0 $cross_low $lane_x1 $cross_high
    rect m4 $bias_x0 $cross_low $bias_x1 $over_high
    rect m4 $vx0 $over_low $bias_x1 $over_high
    set vb_layer [layer elkhorn_loin VB]
    rect m4 $vx0 $over_low $vx1 $loin_y
    rect $vb_layer $vx0 [expr {$loin_y - 2.0}] $vx1 $vy1
    stack $vb_layer m4 $vx0 [expr {$loin_y - 2.0}] $vx1 $loin_y
    label_port VB_LO m4 $lane_x0 [expr {$climb_low + 2.0}] $lane_x1 [expr {$climb_low + 4.0}] 13

    # ------------------------------------------------------------------------
    # tank pin straps on met4 and met5, from the tank straps to the top edge
    # ------------------------------------------------------------------------
    # met4 starts above the C banks, whose top plates are on met4.
    set strap_m4_low [expr {$::core_size(top) - 55.0}]
    foreach side {p n} net {OUTP OUTN} index {9 10} {
        lassign [core tank_$side] sx0 sy0 sx1 sy1
        lassign [core bank_out_$side] ox0 - ox1 -
        if {$side eq "p"} {
            set px1 $ox1
            set px0 [expr {$px1 - $pin_strap}]
        } else {
            set px0 $ox0
            set px1 [expr {$px0 + $pin_strap}]
        }
        set strap($side) [list $px0 $px1]
        set m4_from [expr {$sy1 + 0.515}]
        rect m5 $px0 $sy0 $px1 $top
        rect m4 $px0 $m4_from $px1 $top
        for {set xv [expr {$px0 + 0.5}]} {$xv < $px1 - 3.0} {set xv [expr {$xv + 4.0}]} {
            rect via4 [expr {$xv + 0.4}] [expr {$m4_from + 0.8}] [expr {$xv + 2.4}] [expr {$top - 0.8}]
        }
        label_port $net m5 $px0 [expr {$top - 4.0}] $px1 $top $index

        # From the middle of the tank strap: met5 alone up to where met4 joins
        set centre [expr {($sy0 + $sy1) / 2.0}]
        set alone [expr {[dict get $sheet m5] * ($m4_from - $centre) / $pin_strap}]
        set both [expr {1.0 / (1.0 / [dict get $sheet m4] + 1.0 / [dict get $sheet m5])}]
        lappend straps pin_[string tolower $net] [expr {$alone + $both * ($top - $m4_from) / $pin_strap}]
    }

    # ------------------------------------------------------------------------
    # IF buffer: supply, bias, tank taps and outputs
    # ------------------------------------------------------------------------
    rect m3 $buf_x0 [expr {$rail_top - 0.5}] $buf_x1 [expr {$buf_y + 1.0}]

    # NB from the bleed's bias line, under the rail on met2
    lassign [core nb_line] nx0 ny0 nx1 ny1
    lassign [pin elkhorn_ifbuf NB] bx0 by0 bx1 by1
    set nb_x0 [expr {$nx0 + 9.7}]
    set nb_x1 [expr {$nb_x0 + 1.0}]
    set nb_low [expr {$rail_top + 0.3}]
    rect m2 $nb_x0 $ny0 $nb_x1 [expr {$nb_low + 1.0}]
    rect m2 $nb_x0 $nb_low $bx1 [expr {$nb_low + 1.0}]
    rect m2 $bx0 $nb_low $bx1 $by1

    # tank taps: met3 from each pin strap's met4
    foreach side {p n} port {INP INN} {
        lassign [pin elkhorn_ifbuf $port] ix0 iy0 ix1 iy1
        lassign $strap($side) px0 px1
        if {$side eq "p"} {
            via m4 [expr {$px1 - 4.0}] $iy0 $px1 $iy1
            rect m3 [expr {$px1 - 4.0}] $iy0 $ix1 $iy1
        } else {
            via m4 $px0 $iy0 [expr {$px0 + 4.0}] $iy1
            rect m3 $ix0 $iy0 [expr {$px0 + 4.0}] $iy1
        }
    }

    # outputs: met3 out of each side, then met4 lanes up to the top edge
    foreach side {p n} port {OUTP OUTN} net {IFP IFN} index {7 8} {
        lassign [pin elkhorn_ifbuf $port] ox0 oy0 ox1 oy1
        lassign $strap($side) px0 px1
        if {$side eq "p"} {
            set lx0 [expr {$px1 + $if_clearance}]
            rect m3 $lx0 $oy0 $ox1 $oy1
        } else {
            set lx0 [expr {$px0 - $if_clearance - $if_lane}]
            rect m3 $ox0 $oy0 [expr {$lx0 + $if_lane}] $oy1
        }
        set lx1 [expr {$lx0 + $if_lane}]
        via m4 $lx0 $oy0 $lx1 $oy1
        rect m4 $lx0 $oy0 $lx1 $top
        label_port $net m4 $lx0 [expr {$top - 4.0}] $lx1 $top $index
    }

    # VSS: a met4 riser up the left edge from the VSS strap, then met3 into
    # the buffer's top bar; the LO network's substrate ties drop onto the bar
    lassign [core vss_strap] vx0 vy0 vx1 vy1
    lassign $vss_riser rx0 rx1
    lassign [pin elkhorn_ifbuf VSS] tx0 ty0 tx1 ty1
    rect m3 $edge $vy0 $vx0 $vy1
    rect m4 $edge $vy0 $vx0 $vy1
    rect m4 $rx0 $vy0 $rx1 $ty1
    via m4 $rx0 $ty0 $rx1 $ty1
    rect m3 $rx0 $ty0 $tx1 $ty1
    lassign [pin elkhorn_loin VSS 1] lx0 ly0 lx1 ly1
    set tie_layer [layer elkhorn_loin VSS]
    rect m3 $lx0 [expr {$ty1 - 1.0}] $lx1 [expr {$ty1 + 2.0}]
    stack $tie_layer m3 $lx0 [expr {$ty1 + 0.5}] $lx1 [expr {$ty1 + 2.0}]
    rect $tie_layer $lx0 [expr {$ty1 + 0.5}] $lx1 $ly1

    # ------------------------------------------------------------------------
    # supply and control pins out to the edges
    # ------------------------------------------------------------------------
    lassign [core rail] - ry0 - ry1
    rect m3 $edge $ry0 -14.0 $ry1
    label_port VDD m3 $edge [expr {$ry1 - 4.0}] [expr {$edge + 4.0}] $ry1 1
    label_port VSS m3 $edge $vy0 [expr {$edge + 4.0}] [expr {$vy0 + 4.0}] 2

    # C codes drop on met1 from each track's left end to the bottom edge
    set index 16
    foreach code {C5 C4 C3 C2 C1 C0} {
        lassign [core $code] cx0 cy0 cx1 cy1
        via m2 $cx0 $cy0 $cx1 $cy1
        rect m1 $cx0 $bottom $cx1 $cy1
        label_port $code m1 $cx0 $bottom $cx1 [expr {$bottom + 2.0}] $index
        incr index
    }

    # R codes leave each track's left end on met1 to the left edge
    foreach code {R4 R3 R2 R1 R0} {
        lassign [core $code] cx0 cy0 cx1 cy1
        via m2 $cx0 $cy0 $cx1 $cy1
        rect m1 $edge $cy0 $cx1 $cy1
        label_port $code m1 $edge $cy0 [expr {$edge + 2.0}] $cy1 $index
        incr index
    }

    # inputs on the networks' outer edges
    foreach {block port flipped index} {elkhorn_rfin RFP 0 3 elkhorn_rfin RFN 0 4 elkhorn_loin LOP 1 5 elkhorn_loin LON 1 6} {
        label_port $port [layer $block $port] {*}[pin $block $port $flipped] $index
    }
}

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
load elkhorn_macro
gds write $out/elkhorn_macro.gds
lef write $out/elkhorn_macro.lef -hide

# the core's strap resistances, and the macro's runs up to the tank pins
set report [open $out/elkhorn_macro_straps.txt w]
puts $report "# Generated by layout/elkhorn_macro.tcl: strap resistance (ohm) from the drawn shapes"
set core_report [open $out/elkhorn_core_straps.txt]
foreach line [split [read $core_report] \n] {
    if {$line ne "" && ![string match #* $line]} {
        puts $report $line
    }
}
close $core_report
foreach {name ohms} $macro::straps {
    puts $report [format "%-16s %.4f" $name $ohms]
}
close $report
quit -noprompt
