# ----------------------------------------------------------------------------
# elkhorn_ifbuf.tcl    source-follower IF buffer and its current sinks
# ----------------------------------------------------------------------------

namespace eval ::elkhorn_ifbuf {

    # ------------------------------------------------------------------------
    # sizes from ip/elkhorn_ifbuf.spice {W L nf}
    # ------------------------------------------------------------------------
    variable follower_size  {60  0.15 12}
    variable sink_size      {240 1    48}

    # dummy fingers at each end of a row
    variable follower_dummy 2
    variable sink_dummy     1

    # ------------------------------------------------------------------------
    # floorplan, in um
    # ------------------------------------------------------------------------
    variable sink_rows      2
    variable ring_x         2.00
    variable ring_y         0.60
    variable tap_gap        0.50
    variable row_pitch      6.90
    variable diffusion_gap  0.27
    variable nb_line        {0.30 1.30}
    variable riser          {0.70 1.30}

    # met2 bands and met1 gate straps, from the row centre
    variable band_low       {-2.45 -0.15}
    variable band_high      {0.15 2.45}
    variable strap          {2.66 2.95}

    # met3 columns over the sinks, as distances from the centre line; the
    # N side is the mirror image
    variable columns        {VSS 0 0.9 OUT 1.3 6.0 VSS 6.4 12.0 OUT 12.4 18.5 VSS 18.9 27.0}

    # input pins, from the follower row centre
    variable input_pin      {1.60 2.90}
    variable pin_depth      3.00
    variable nb_pin_h       1.00

    variable segments       {}
    variable lines          {}
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
proc ::elkhorn_ifbuf::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ::elkhorn_ifbuf::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# finger pitch of the kit's mos generator for gate length l
proc ::elkhorn_ifbuf::pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# half width of the generator's met1 gate pad
proc ::elkhorn_ifbuf::pad_half {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# The box reads back in the caller's units, so it is scaled by a 1 um box.
proc ::elkhorn_ifbuf::bbox {instance} {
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

proc ::elkhorn_ifbuf::place {instance parameters cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance {*}$parameters
    lassign [bbox $instance] x0 y0 x1 y1
    select cell $instance
    move to [um [expr {$cx - ($x1 - $x0) / 2.0}]]um [um [expr {$cy - ($y1 - $y0) / 2.0}]]um
    select clear
}

# via1 on a 0.29 um met1 strap, met1 grown sideways and met2 lengthways
proc ::elkhorn_ifbuf::drop {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
    rect metal2 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# met1 to met3 over a met1 area at least 0.29 um tall
proc ::elkhorn_ifbuf::stack {x0 y0 x1 y1} {
    rect metal2 [expr {$x0 + 0.05}] $y0 [expr {$x1 - 0.05}] $y1
    rect via1 [expr {$x0 + 0.10}] $y0 [expr {$x1 - 0.10}] $y1
    rect via2 [expr {$x0 + 0.12}] $y0 [expr {$x1 - 0.12}] $y1
}

proc ::elkhorn_ifbuf::segment {net x0 y0 x1 y1} {
    variable segments
    rect metal2 $x0 $y0 $x1 $y1
    lappend segments [list $net [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1]
}

proc ::elkhorn_ifbuf::line {net x0 y0 x1 y1} {
    variable lines
    rect metal3 $x0 $y0 $x1 $y1
    lappend lines [list $net [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1]
}

# via2 wherever a met3 line crosses a met2 segment of its own net
proc ::elkhorn_ifbuf::connect {} {
    variable segments
    variable lines
    foreach line $lines {
        lassign $line net lx0 ly0 lx1 ly1
        foreach segment $segments {
            lassign $segment owner sx0 sy0 sx1 sy1
            if {$owner ne $net} continue
            set x0 [expr {max($lx0, $sx0)}]
            set x1 [expr {min($lx1, $sx1)}]
            set y0 [expr {max($ly0, $sy0)}]
            set y1 [expr {min($ly1, $sy1)}]
            if {$x1 - $x0 < 0.5 || $y1 - $y0 < 0.4} continue
            rect via2 [expr {$x0 + 0.10}] [expr {$y0 + 0.08}] [expr {$x1 - 0.10}] [expr {$y1 - 0.08}]
        }
    }
}

# ----------------------------------------------------------------------------
# one row of fingers
# ----------------------------------------------------------------------------

# Units are {instance nf gate even odd} or the word gap, where even and odd
# name the nets of a unit's stripes counted from its own left end. A unit
# shares its first stripe with the one before, so that a row is one
# unbroken run of fingers; a gap starts a new diffusion. Stripes on a net
# with no band are left to the caller. Returns the stripes as {x net} and
# the fingers as {x gate index}, index counting within the unit.
proc ::elkhorn_ifbuf::row {size cx y units bands} {
    variable diffusion_gap
    lassign $size w l
    set pitch [pitch $l]
    set span 0
    foreach unit $units {
        if {$unit eq "gap"} {
            set span [expr {$span + 0.29 + $diffusion_gap}]
        } else {
            set span [expr {$span + [lindex $unit 1] * $pitch}]
        }
    }

    set x [expr {$cx - $span / 2.0}]
    set fresh 1
    set stripes {}
    set fingers {}
    foreach unit $units {
        if {$unit eq "gap"} {
            set x [expr {$x + 0.29 + $diffusion_gap}]
            set fresh 1
            continue
        }
        lassign $unit instance nf gate even odd
        if {!$fresh} {
            if {[lindex $stripes end 1] ne $even} {
                error "elkhorn_ifbuf: $instance cannot share a stripe at x=$x"
            }
            set stripes [lrange $stripes 0 end-1]
        }
        set fresh 0
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [list [expr {$x + $i * $pitch}] [expr {$i % 2 ? $odd : $even}]]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend fingers [list [expr {$x + ($i + 0.5) * $pitch}] $gate $i]
        }
        place $instance [list w $w l $l nf $nf guard 0] [expr {$x + $nf * $pitch / 2.0}] $y
        set x [expr {$x + $nf * $pitch}]
    }

    # stripes down to their band
    foreach stripe $stripes {
        lassign $stripe sx net
        if {![dict exists $bands $net]} continue
        lassign [dict get $bands $net] b0 b1
        rect metal1 [expr {$sx - 0.13}] [expr {$y + $b0 + 0.03}] [expr {$sx + 0.13}] [expr {$y + $b1 - 0.03}]
        rect via1 [expr {$sx - 0.13}] [expr {$y + $b0 + 0.06}] [expr {$sx + 0.13}] [expr {$y + $b1 - 0.06}]
    }

    # each run of one net within a band is one met2 segment
    set shared {}
    dict for {net range} $bands {
        dict lappend shared $range $net
    }
    dict for {range nets} $shared {
        lassign $range b0 b1
        set run {}
        foreach stripe [concat $stripes {{0 {}}}] {
            lassign $stripe sx net
            if {$net ne "" && $net ni $nets} continue
            if {$run ne "" && [lindex $run 2] eq $net} {
                lset run 1 $sx
                continue
            }
            if {$run ne ""} {
                lassign $run a b owner
                segment $owner [expr {$a - 0.13}] [expr {$y + $b0}] [expr {$b + 0.13}] [expr {$y + $b1}]
            }
            set run [list $sx $sx $net]
        }
    }
    return [list $stripes $fingers]
}

# Gate straps over runs of pads on one net. sides gives the side of the
# pads of even and odd fingers within a unit. Dummy pads (gate VSS) run to
# the tap rung beyond them. Returns the straps as {net side first last},
# with the centres of their end pads.
proc ::elkhorn_ifbuf::straps {fingers l y sides rung} {
    variable strap
    lassign $strap s0 s1
    set half [pad_half $l]
    set result {}
    foreach side {1 -1} {
        set run {}
        foreach finger [concat $fingers {{0 {} 0}}] {
            lassign $finger fx gate index
            if {$gate ne "" && [lindex $sides [expr {$index % 2}]] != $side} continue
            if {$gate eq "VSS"} {
                rect metal1 [expr {$fx - $half}] [expr {$y + $side * $s0}] [expr {$fx + $half}] [expr {$y + $side * $rung}]
            }
            if {$run ne "" && [lindex $run 2] eq $gate} {
                lset run 1 $fx
                continue
            }
            if {$run ne "" && [lindex $run 2] ne "VSS"} {
                lassign $run a b net
                set x0 [expr {$a - $half - 0.015}]
                set x1 [expr {$b + $half + 0.015}]
                rect metal1 $x0 [expr {$y + $side * $s0}] $x1 [expr {$y + $side * $s1}]
                lappend result [list $net $side $a $b]
            }
            set run [list $fx $fx $gate]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# tap ring with rungs between the rows
# ----------------------------------------------------------------------------
proc ::elkhorn_ifbuf::ladder {x0 x1 rungs} {
    set y0 [lindex $rungs 0]
    set y1 [lindex $rungs end]

    # tap and li run on past the contact ends (licon.7, li.5)
    foreach {layer grow} {psubdiff 0.205 locali 0.165} {
        foreach x [list $x0 $x1] {
            rect $layer [expr {$x - 0.085}] [expr {$y0 - $grow}] [expr {$x + 0.085}] [expr {$y1 + $grow}]
        }
        foreach y $rungs {
            rect $layer [expr {$x0 - $grow}] [expr {$y - 0.085}] [expr {$x1 + $grow}] [expr {$y + 0.085}]
        }
    }
    foreach x [list $x0 $x1] {
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
        rect metal1 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    }
    foreach y $rungs {
        rect psubdiffcont [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$x1 + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    }
}

proc ::elkhorn_ifbuf::pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    set ::pin(elkhorn_ifbuf,$name) [list $layer [um $x0] [um $y0] [um $x1] [um $y1]]
}

# ----------------------------------------------------------------------------
# elkhorn_ifbuf
# ----------------------------------------------------------------------------
proc ::elkhorn_ifbuf::draw {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    set saved_units [units]
    set saved_snap [snap]
    units internal
    snap internal
    set segments {}
    set lines {}

    # A second call starts from an empty cell. Area selection skips the
    # subcells, so they are deleted by name.
    load elkhorn_ifbuf
    foreach instance [cellname list childinst elkhorn_ifbuf] {
        select cell $instance
        delete
    }
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    select clear

    lassign $follower_size fw fl fnf
    lassign $sink_size sw sl snf
    set finger [expr {double($fw) / $fnf}]
    if {double($sw) / $snf != $finger || $snf % (2 * $sink_rows) != 0 || $fnf % 2 != 0} {
        error "elkhorn_ifbuf: followers and sinks must share one finger width and split evenly"
    }
    set unit_nf [expr {$snf / $sink_rows}]
    set follower [list $finger $fl]
    set sink [list $finger $sl]

    # ------------------------------------------------------------------------
    # floorplan
    # ------------------------------------------------------------------------
    set sink_fingers [expr {2 * ($unit_nf + $sink_dummy)}]
    set sink_half    [expr {$sink_fingers * [pitch $sl] / 2.0 + 0.145}]
    set middle       [expr {$ring_x + $tap_gap + $sink_half}]
    set width        [expr {2 * $middle}]
    set ring0        $ring_x
    set ring1        [expr {$width - $ring_x}]
    set rung         [expr {$row_pitch / 2.0}]

    set follower_y   [expr {$ring_y + $rung}]
    set rows_y       {}
    for {set r 1} {$r <= $sink_rows} {incr r} {
        lappend rows_y [expr {$follower_y + $r * $row_pitch}]
    }
    set first_y      [lindex $rows_y 0]
    set last_y       [lindex $rows_y end]
    set height       [expr {$last_y + $rung + $ring_y}]
    set vdd_top      [expr {$follower_y + [lindex $band_low 1] - 0.05}]
    set vss_bottom   [expr {$last_y + [lindex $band_high 0] + 0.05}]
    set out_top      [expr {$last_y + [lindex $band_low 1] - 0.05}]

    # ------------------------------------------------------------------------
    # followers
    # ------------------------------------------------------------------------

    # XFP and XFN share the centre drain stripe, and a two-finger dummy
    # on VSS ends the row on each side. The dummies stand on their own
    # diffusion, since a dummy that shared the outer drain stripe would not
    # be a shorted device. Drains take the lower band, sources the upper. At
    # L = 0.15 the generator alternates gate pads (even fingers below, odd
    # above), so each gate has a strap on either side.
    lassign [row $follower $middle $follower_y \
        [list [list XFD1 $follower_dummy VSS VSS VSS] gap [list XFP $fnf INP VDD OUTP] \
            [list XFN $fnf INN VDD OUTN] gap [list XFD2 $follower_dummy VSS VSS VSS]] \
        [list VDD $band_low OUTP $band_high OUTN $band_high]] stripes fingers
    set straps [straps $fingers $fl $follower_y {-1 1} $rung]

    # dummies under met1 from rung to rung
    foreach ends [list [lrange $stripes 0 $follower_dummy] [lrange $stripes end-$follower_dummy end]] {
        rect metal1 [expr {[lindex $ends 0 0] - 0.13}] [expr {$follower_y - $rung}] \
            [expr {[lindex $ends end 0] + 0.13}] [expr {$follower_y + $rung}]
    }

    # Each gate leaves its straps at the outer end, where a met2 riser
    # outside the row joins the two and meets the input pin on met3.
    set left  [lindex $stripes 0 0]
    set right [lindex $stripes end 0]
    lassign $riser r0 r1
    set risers [list INP [list [expr {$left - $r1}] [expr {$left - $r0}]] \
        INN [list [expr {$right + $r0}] [expr {$right + $r1}]]]
    lassign $strap s0 s1
    foreach item $straps {
        lassign $item net side a b
        lassign [dict get $risers $net] x0 x1
        set x [expr {$net eq "INP" ? $a : $b}]
        set y0 [expr {$follower_y + min($side * $s0, $side * $s1)}]
        set y1 [expr {$follower_y + max($side * $s0, $side * $s1)}]
        drop $x $y0 $y1
        rect metal2 $x0 [expr {$y0 - 0.03}] $x [expr {$y1 + 0.03}]
    }
    set in0 [expr {$follower_y + [lindex $input_pin 0]}]
    set in1 [expr {$follower_y + [lindex $input_pin 1]}]
    dict for {net span} $risers {
        lassign $span x0 x1
        rect metal2 $x0 [expr {$follower_y - $s1 - 0.03}] $x1 [expr {$follower_y + $s1 + 0.03}]
        rect via2 [expr {$x0 + 0.10}] [expr {$in0 + 0.10}] [expr {$x1 - 0.10}] [expr {$in1 - 0.10}]
    }
    line INP 0 $in0 [lindex [dict get $risers INP] 1] $in1
    line INN [lindex [dict get $risers INN] 0] $in0 $width $in1

    # ------------------------------------------------------------------------
    # sinks
    # ------------------------------------------------------------------------

    # Each row holds half of XSP at the left and half of XSN at the right
    # about a shared source stripe, with a shorted dummy at both ends.
    # Drains take the lower band, sources the upper, and one NB strap runs
    # over the top pads to a met2 line at the left edge.
    lassign $nb_line nb0 nb1
    set r 0
    foreach y $rows_y {
        incr r
        lassign [row $sink $middle $y \
            [list [list XS${r}D1 $sink_dummy VSS VSS VSS] [list XSP$r $unit_nf NB VSS OUTP] \
                [list XSN$r $unit_nf NB VSS OUTN] [list XS${r}D2 $sink_dummy VSS VSS VSS]] \
            [list OUTP $band_low OUTN $band_low VSS $band_high]] stripes fingers
        foreach item [straps $fingers $sl $y {1 1} $rung] {
            lassign $item net side a b
            drop $a [expr {$y + $s0}] [expr {$y + $s1}]
            rect metal2 $nb0 [expr {$y + $s0 - 0.03}] $a [expr {$y + $s1 + 0.03}]
        }
    }
    rect metal2 $nb0 0 $nb1 [expr {$last_y + $s1 + 0.03}]

    # ------------------------------------------------------------------------
    # substrate ring, VSS
    # ------------------------------------------------------------------------
    set rungs [list [expr {$follower_y - $rung}]]
    foreach y [concat $follower_y $rows_y] {
        lappend rungs [expr {$y + $rung}]
    }
    ladder $ring0 $ring1 $rungs
    set top_rung [lindex $rungs end]
    stack [expr {$ring0 + 0.5}] [expr {$top_rung - 0.15}] [expr {$ring1 - 0.5}] [expr {$top_rung + 0.15}]

    # ------------------------------------------------------------------------
    # met3
    # ------------------------------------------------------------------------

    # The inner OUT columns reach down to the follower sources, and a bar
    # over the lower sink drains takes OUT to the side pins.
    line VDD 0 0 $width $vdd_top
    line VSS 0 $vss_bottom $width $height
    set out_low [expr {$first_y + [lindex $band_low 0]}]
    set out_high [expr {$first_y + [lindex $band_low 1] - 0.10}]
    set vss_low [expr {$first_y + [lindex $band_high 0]}]
    set inner_edge {}
    foreach {net d0 d1} $columns {
        foreach side {P N} sign {-1 1} {
            set x0 [expr {$middle + $sign * $d0}]
            set x1 [expr {$middle + $sign * $d1}]
            if {$net eq "VSS"} {
                line VSS $x0 $vss_low $x1 $height
            } else {
                set bottom [expr {$inner_edge eq "" ? $follower_y + [lindex $band_high 0] + 0.05 : $out_low}]
                line OUT$side $x0 $bottom $x1 $out_top
            }
        }
        if {$net eq "OUT" && $inner_edge eq ""} { set inner_edge $d0 }
    }
    line OUTP 0 $out_low [expr {$middle - $inner_edge}] $out_high
    line OUTN [expr {$middle + $inner_edge}] $out_low $width $out_high

    connect

    # ------------------------------------------------------------------------
    # pins, in the schematic's port order
    # ------------------------------------------------------------------------
    set right_pin [expr {$width - $pin_depth}]
    pin VDD  1 met3 0          0           $width $vdd_top
    pin VSS  2 met3 0          $vss_bottom $width $height
    pin INP  3 met3 0          $in0        $pin_depth $in1
    pin INN  4 met3 $right_pin $in0        $width $in1
    pin OUTP 5 met3 0          $out_low    $pin_depth $out_high
    pin OUTN 6 met3 $right_pin $out_low    $width $out_high
    pin NB   7 met2 $nb0       0           $nb1   $nb_pin_h

    select clear
    box values 0 0 0 0
    units {*}$saved_units
    snap $saved_snap
}

proc draw_elkhorn_ifbuf {} {
    ::elkhorn_ifbuf::draw
}
