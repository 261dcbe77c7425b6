# ----------------------------------------------------------------------------
# elkhorn_quad.tcl    common-centroid LO switching quad
# ----------------------------------------------------------------------------

namespace eval elkhorn_quad {

    # ------------------------------------------------------------------------
    # Device sizes (ip/elkhorn_quad.spice)
    # ------------------------------------------------------------------------

    # XM3 to XM6: total W, L, nf
    variable switch_size   {200 0.18 40}

    # Units per device, dummy fingers
    variable split         4
    variable dummy_nf      2

    # Pattern letters
    variable devices {
        A  XM3  OUTP  LOP  DP
        B  XM4  OUTN  LON  DP
        C  XM5  OUTP  LON  DN
        D  XM6  OUTN  LOP  DN
    }

    # Every device has one unit in each half of each row, so all four
    # centroids fall on the array centre and a gradient moves them alike.
    variable pattern {
        {D C B A A B C D}
        {A B C D D C B A}
    }

    # Tracks over each row, bottom to top
    variable tracks {
        {DP OUTP OUTN DN}
        {DN OUTN OUTP DP}
    }

    # ------------------------------------------------------------------------
    # Geometry (um)
    # ------------------------------------------------------------------------

    variable ring_width     0.6
    variable ring_gap       0.6
    variable device_gap     0.5
    variable track_space    0.3
    variable bar_offset     0.16
    variable bar_height     0.4
    variable bus_width      0.6
    variable bus_space      0.3
    variable stub_width     0.4
    variable spine_width    2.0
    variable strap_width    2.0
    variable strap_offset   0.3
    variable plate_depth    2.5
    variable vss_width      4.5
    variable vss_depth      1.0
    variable pin_height     3.0

    # Stripe centre to diffusion edge
    variable stripe_inset   0.145
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc elkhorn_quad::um {value} {
    return [format "%.3fum" $value]
}

proc elkhorn_quad::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Box units per um, whatever units the caller has set
proc elkhorn_quad::box_scale {} {
    box values 0 0 1um 1um
    return [expr {double([lindex [box values] 2])}]
}

# Generator instance, left edge at x, centred on yc
proc elkhorn_quad::place_device {name nf finger_w l x yc} {
    set scale [box_scale]
    box values [um $x] [um $yc] [um $x] [um $yc]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
        w $finger_w l $l nf $nf guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move s [um [expr {($y1 - $y0) / $scale / 2.0}]]
    select cell $name
    set bounds {}
    foreach value [box values] {
        lappend bounds [expr {$value / $scale}]
    }
    select clear
    return $bounds
}

proc elkhorn_quad::port_label {name layer rect index} {
    lassign $rect x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port $name class inout
    set ::pin(elkhorn_quad,$name) [list $layer \
        [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc elkhorn_quad::draw {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }

    lassign $switch_size total_w l nf
    if {$nf % $split != 0 || $split % 2 != 0} {
        error "elkhorn_quad: $nf fingers do not split into $split equal instances"
    }
    set finger_w [expr {double($total_w) / $nf}]
    set unit_nf  [expr {$nf / $split}]
    foreach {key name drain gate source} $devices {
        set device_drain($key)  $drain
        set device_gate($key)   $gate
        set device_source($key) $source
        set device_name($key)   $name
        set placed [llength [lsearch -all [join $pattern] $key]]
        if {$placed != $split} {
            error "elkhorn_quad: pattern holds $placed units of $name, not $split"
        }
    }

    # The cell is created afresh in memory, never read from disk. A second
    # call deletes the first cell, because the generator would otherwise
    # edit each instance of the same name in place.
    if {[lsearch -exact [cellname list allcells] elkhorn_quad] >= 0} {
        load elkhorn_quad_scratch
        cellname delete elkhorn_quad
    }
    cellname create elkhorn_quad
    load elkhorn_quad
    if {[lsearch -exact [cellname list allcells] elkhorn_quad_scratch] >= 0} {
        cellname delete elkhorn_quad_scratch
    }

    # ------------------------------------------------------------------------
    # Vertical stack, relative to a row centre
    # ------------------------------------------------------------------------

    set half_w     [expr {$finger_w / 2.0}]
    set bar_lo     [expr {$half_w + $bar_offset}]
    set bar_hi     [expr {$bar_lo + $bar_height}]
    set near_lo    [expr {$bar_hi + $bus_space}]
    set near_hi    [expr {$near_lo + $bus_width}]
    set far_lo     [expr {$near_hi + $bus_space}]
    set far_hi     [expr {$far_lo + $bus_width}]
    set row_pitch  [expr {$far_hi + $bus_space + $bar_hi}]
    set row_y(0)   [expr {$ring_width + $bus_space + $far_hi}]
    set row_y(1)   [expr {$row_y(0) + $row_pitch}]
    set height     [expr {$row_y(1) + $far_hi + $bus_space + $ring_width}]

    set track_h [expr {($finger_w - 0.1 - 3 * $track_space) / 4.0}]
    for {set t 0} {$t < 4} {incr t} {
        set track_lo($t) [expr {-$half_w + 0.05 + $t * ($track_h + $track_space)}]
        set track_hi($t) [expr {$track_lo($t) + $track_h}]
    }

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    # Dummy, eight units, dummy in each row
    set x0 [expr {$ring_width + $ring_gap}]
    set count 0
    foreach row {0 1} {
        set keys [lindex $pattern $row]
        set x $x0
        set y $row_y($row)
        set bounds [place_device dummy_${row}_l $dummy_nf $finger_w $l $x $y]
        set dummy_box($row,l) $bounds
        set x [expr {[lindex $bounds 2] + $device_gap}]
        for {set col 0} {$col < [llength $keys]} {incr col} {
            set key [lindex $keys $col]
            set bounds [place_device \
                "$device_name($key)_$count" $unit_nf $finger_w $l $x $y]
            incr count
            set unit_box($row,$col) $bounds
            set unit_key($row,$col) $key
            set x [expr {[lindex $bounds 2] + $device_gap}]
        }
        set bounds [place_device dummy_${row}_r $dummy_nf $finger_w $l $x $y]
        set dummy_box($row,r) $bounds
        set x_end [lindex $bounds 2]
    }
    set columns [llength [lindex $pattern 0]]
    set width [expr {$x_end + $ring_gap + $ring_width}]

    for {set col 0} {$col < $columns} {incr col} {
        lassign $unit_box(0,$col) ux0 uy0 ux1 uy1
        set centre($col) [expr {($ux0 + $ux1) / 2.0}]
    }
    set array_lo [lindex $unit_box(0,0) 0]
    set array_hi [lindex $unit_box(0,[expr {$columns - 1}]) 2]
    set half_cols [expr {$columns / 2}]

    # ------------------------------------------------------------------------
    # Substrate ring
    # ------------------------------------------------------------------------

    set inner [expr {$ring_width / 4.0}]
    set sides [list \
        [list 0 0 $width $ring_width] \
        [list 0 [expr {$height - $ring_width}] $width $height] \
        [list 0 0 $ring_width $height] \
        [list [expr {$width - $ring_width}] 0 $width $height]]
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1
        rect ptap  $sx0 $sy0 $sx1 $sy1
        rect li    $sx0 $sy0 $sx1 $sy1
        rect m1    $sx0 $sy0 $sx1 $sy1
    }
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1
        set cx0 [expr {$sx0 + $inner}]
        set cy0 [expr {$sy0 + $inner}]
        set cx1 [expr {$sx1 - $inner}]
        set cy1 [expr {$sy1 - $inner}]
        rect psc   $cx0 $cy0 $cx1 $cy1
        rect mcon  $cx0 $cy0 $cx1 $cy1
    }

    # ------------------------------------------------------------------------
    # Dummies
    # ------------------------------------------------------------------------

    # The end dummies give the outer units the same neighbours as the
    # inner ones. Their gate, source and drain are tied to the ring on met1.
    foreach row {0 1} {
        foreach end {l r} {
            lassign $dummy_box($row,$end) dx0 dy0 dx1 dy1
            rect m1 $dx0 $dy0 $dx1 $dy1
            set yc $row_y($row)
            if {$end eq "l"} {
                rect m1 $ring_width [expr {$yc - 0.5}] $dx0 [expr {$yc + 0.5}]
            } else {
                rect m1 $dx1 [expr {$yc - 0.5}] [expr {$width - $ring_width}] \
                    [expr {$yc + 0.5}]
            }
        }
    }

    # ------------------------------------------------------------------------
    # Source and drain tracks
    # ------------------------------------------------------------------------

    # The source tracks lie outside, each next to a LOP bus in one row and
    # a LON bus in the other, so they shield the drains and the LO coupling
    # into DP and DN cancels. Met1 is repainted under every via1 because
    # Magic does not count the subcell's stripe towards the via end overlap.
    foreach row {0 1} {
        set yc $row_y($row)
        set order [lindex $tracks $row]
        for {set t 0} {$t < 4} {incr t} {
            set track_of($row,[lindex $order $t]) $t
            rect m2 $array_lo [expr {$yc + $track_lo($t)}] \
                $array_hi [expr {$yc + $track_hi($t)}]
        }
        for {set col 0} {$col < $columns} {incr col} {
            set key $unit_key($row,$col)
            lassign $unit_box($row,$col) ux0 uy0 ux1 uy1
            set pitch [expr {($ux1 - $ux0 - 2 * $stripe_inset) / $unit_nf}]
            for {set s 0} {$s <= $unit_nf} {incr s} {
                if {$s % 2 == 0} {
                    set net $device_drain($key)
                } else {
                    set net $device_source($key)
                }
                set t $track_of($row,$net)
                set sx [expr {$ux0 + $stripe_inset + $s * $pitch}]
                set vy0 [expr {$yc + $track_lo($t) + 0.2}]
                set vy1 [expr {$yc + $track_hi($t) - 0.2}]
                rect m1   [expr {$sx - 0.13}] [expr {$vy0 - 0.1}] \
                    [expr {$sx + 0.13}] [expr {$vy1 + 0.1}]
                rect via1 [expr {$sx - 0.13}] $vy0 [expr {$sx + 0.13}] $vy1
            }
        }
    }

    # ------------------------------------------------------------------------
    # Gate bars and buses
    # ------------------------------------------------------------------------

    # Bus order from the bottom is LOP, LON, row, LOP, LON, row, LOP, LON,
    # so LOP and LON columns cross the other net's buses equally often.
    set y_bus(bottom,LOP) [expr {$row_y(0) - $far_hi}]
    set y_bus(bottom,LON) [expr {$row_y(0) - $near_hi}]
    set y_bus(middle,LOP) [expr {$row_y(0) + $near_lo}]
    set y_bus(middle,LON) [expr {$row_y(0) + $far_lo}]
    set y_bus(top,LOP)    [expr {$row_y(1) + $near_lo}]
    set y_bus(top,LON)    [expr {$row_y(1) + $far_lo}]

    # Each bus stops one space short of the opposite spine, so both buses
    # pass wholly under every plate and see the same drain coupling.
    set lop_end [expr {$width - $spine_width - $bus_space}]
    set lon_end [expr {$spine_width + $bus_space}]
    foreach level {bottom middle top} {
        set by $y_bus($level,LOP)
        rect m2 0 $by $lop_end [expr {$by + $bus_width}]
        set by $y_bus($level,LON)
        rect m2 $lon_end $by $width [expr {$by + $bus_width}]
    }

    # Gate bars
    foreach row {0 1} {
        set yc $row_y($row)
        for {set col 0} {$col < $columns} {incr col} {
            lassign $unit_box($row,$col) ux0 uy0 ux1 uy1
            set pitch [expr {($ux1 - $ux0 - 2 * $stripe_inset) / $unit_nf}]
            set bx0 [expr {$ux0 + $pitch / 2.0}]
            set bx1 [expr {$ux1 - $pitch / 2.0}]
            rect m1 $bx0 [expr {$yc + $bar_lo}] $bx1 [expr {$yc + $bar_hi}]
            rect m1 $bx0 [expr {$yc - $bar_hi}] $bx1 [expr {$yc - $bar_lo}]
        }
    }

    # Stubs, bridging both rows
    set half_stub [expr {$stub_width / 2.0}]
    for {set col 0} {$col < $columns} {incr col} {
        set sx0 [expr {$centre($col) - $half_stub}]
        set sx1 [expr {$centre($col) + $half_stub}]
        set gate0 $device_gate($unit_key(0,$col))
        set gate1 $device_gate($unit_key(1,$col))
        if {$gate0 ne $gate1} {
            error "elkhorn_quad: column $col mixes $gate0 and $gate1"
        }

        set by $y_bus(bottom,$gate0)
        rect m1   $sx0 $by $sx1 [expr {$row_y(0) - $bar_hi}]
        rect via1 $sx0 [expr {$by + 0.1}] $sx1 [expr {$by + $bus_width - 0.1}]

        set by $y_bus(middle,$gate0)
        rect m1   $sx0 [expr {$row_y(0) + $bar_hi}] $sx1 [expr {$row_y(1) - $bar_hi}]
        rect via1 $sx0 [expr {$by + 0.1}] $sx1 [expr {$by + $bus_width - 0.1}]

        set by $y_bus(top,$gate1)
        rect m1   $sx0 [expr {$row_y(1) + $bar_hi}] $sx1 [expr {$by + $bus_width}]
        rect via1 $sx0 [expr {$by + 0.1}] $sx1 [expr {$by + $bus_width - 0.1}]
    }

    # Side spines
    set lop_spine [list 0 $y_bus(bottom,LOP) $spine_width \
        [expr {$y_bus(top,LOP) + $bus_width}]]
    set lon_spine [list [expr {$width - $spine_width}] $y_bus(bottom,LON) \
        $width [expr {$y_bus(top,LON) + $bus_width}]]
    rect m2 {*}$lop_spine
    rect m2 {*}$lon_spine

    # ------------------------------------------------------------------------
    # Straps and plates
    # ------------------------------------------------------------------------

    # OUTP and DP are collected in the left half, OUTN and DN in the
    # mirrored right half. Both drain nets run to the same depth and both
    # source nets to the same height, so each pair matches in length and
    # crossings.
    set drain_stop [expr {$row_y(0) + \
        min($track_lo($track_of(0,OUTP)), $track_lo($track_of(0,OUTN)))}]
    set source_stop [expr {$row_y(1) + \
        max($track_hi($track_of(1,DP)), $track_hi($track_of(1,DN)))}]
    set top_plate    [expr {$height - $plate_depth}]
    for {set col 0} {$col < $columns} {incr col} {
        set c $centre($col)
        if {$col < $half_cols} {
            set drain OUTP
            set source DP
            set drain_x0  [expr {$c - $strap_offset - $strap_width}]
            set source_x0 [expr {$c + $strap_offset}]
        } else {
            set drain OUTN
            set source DN
            set drain_x0  [expr {$c + $strap_offset}]
            set source_x0 [expr {$c - $strap_offset - $strap_width}]
        }
        set drain_x1  [expr {$drain_x0 + $strap_width}]
        set source_x1 [expr {$source_x0 + $strap_width}]
        lappend strap_x($drain)  $drain_x0 $drain_x1
        lappend strap_x($source) $source_x0 $source_x1

        rect m3 $drain_x0 $drain_stop $drain_x1 $top_plate
        rect m3 $source_x0 $plate_depth $source_x1 $source_stop
        foreach row {0 1} {
            set yc $row_y($row)
            set t $track_of($row,$drain)
            rect via2 [expr {$drain_x0 + 0.1}] [expr {$yc + $track_lo($t) + 0.1}] \
                [expr {$drain_x1 - 0.1}] [expr {$yc + $track_hi($t) - 0.1}]
            set t $track_of($row,$source)
            rect via2 [expr {$source_x0 + 0.1}] [expr {$yc + $track_lo($t) + 0.1}] \
                [expr {$source_x1 - 0.1}] [expr {$yc + $track_hi($t) - 0.1}]
        }
    }

    foreach net {OUTP OUTN DP DN} {
        set xs [lsort -real $strap_x($net)]
        set plate_x0($net) [lindex $xs 0]
        set plate_x1($net) [lindex $xs end]
    }
    foreach net {OUTP OUTN} {
        set plate($net) [list $plate_x0($net) $top_plate $plate_x1($net) $height]
    }
    foreach net {DP DN} {
        set plate($net) [list $plate_x0($net) 0 $plate_x1($net) $plate_depth]
    }
    foreach net {OUTP OUTN DP DN} {
        rect m3 {*}$plate($net)
    }

    # ------------------------------------------------------------------------
    # VSS tap
    # ------------------------------------------------------------------------

    # Corner stack to the ring
    set vss_pin [list 0 0 $vss_width $vss_depth]
    rect m2   0 0 $vss_width $ring_width
    rect via1 0.2 0.15 [expr {$vss_width - 0.2}] [expr {$ring_width - 0.15}]
    rect via2 0.2 0.1  [expr {$vss_width - 0.2}] [expr {$ring_width - 0.1}]
    rect m3   {*}$vss_pin

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    set mid [expr {$height / 2.0}]
    set lop_pin [list 0 [expr {$mid - $pin_height / 2.0}] \
        $spine_width [expr {$mid + $pin_height / 2.0}]]
    set lon_pin [list [expr {$width - $spine_width}] [expr {$mid - $pin_height / 2.0}] \
        $width [expr {$mid + $pin_height / 2.0}]]

    port_label OUTP met3 $plate(OUTP) 1
    port_label OUTN met3 $plate(OUTN) 2
    port_label LOP  met2 $lop_pin     3
    port_label LON  met2 $lon_pin     4
    port_label DP   met3 $plate(DP)   5
    port_label DN   met3 $plate(DN)   6
    port_label VSS  met3 $vss_pin     7

    select clear
    box values 0 0 0 0
    return [list [format %.3f $width] [format %.3f $height]]
}

proc draw_elkhorn_quad {} {
    return [elkhorn_quad::draw]
}
