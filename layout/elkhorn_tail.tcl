# ----------------------------------------------------------------------------
# elkhorn_tail.tcl    constant-gm reference, tail mirror and bias taps
# ----------------------------------------------------------------------------

namespace eval ::elkhorn_tail {

    # ------------------------------------------------------------------------
    # device sizes, as in ip/elkhorn_tail.spice (W is the total width)
    # ------------------------------------------------------------------------

    # NMOS mirror on NB
    variable XMN1  {W 80    L 1    nf 16}
    variable XMN2  {W 320   L 1    nf 64}
    variable XMT   {W 1600  L 1    nf 320}
    variable XMNB  {W 10    L 1    nf 2}

    # PMOS mirrors on PG and PB
    variable XMP1  {W 480   L 1    nf 96}
    variable XMP2  {W 480   L 1    nf 96}
    variable XMPB  {W 480   L 1    nf 96}
    variable XMPRF {W 640   L 1    nf 128}
    variable XMPLO {W 480   L 1    nf 96}

    # start-up
    variable XMS1  {W 1     L 0.5  nf 1}
    variable XMS2  {W 2     L 0.5  nf 1}
    variable XMS3  {W 0.42  L 8    nf 1}

    # bias tap replicas
    variable XMRRF {W 5     L 0.15 nf 1}
    variable XMRLO {W 5     L 0.15 nf 1}

    # res_high_po at the kit's fixed widths
    variable XRC1  {W 5.73  L 4.75}
    variable XRC2  {W 5.73  L 4.75}
    variable XROFF {W 1.41  L 9.5}
    variable XRLO  {W 1.41  L 19}

    # ------------------------------------------------------------------------
    # floorplan (nm)
    # ------------------------------------------------------------------------
    variable width          112000
    variable height         95000
    variable unit           16
    variable pitch          1290
    variable gap            600

    variable nmos_left      1075
    variable nmos_row0      4750
    variable nmos_pitch     6900

    variable pmos_left      1200
    variable pmos_row0      41300
    variable pmos_pitch     7000

    # met2 bands over the diffusion, from the row centre
    variable bands_tail     {VSS {-2450 -150} TAIL {150 2450}}
    variable bands_middle   {VSS {-2450 -1050} RS {-2450 -1050} NB {-750 650} PG {-750 650} PB {950 2450}}
    variable bands_pg       {VDD {-2450 -1250} PG {-950 -50} NB {250 1150}}
    variable bands_pb       {VDD {-2450 -1250} PB {-950 -50} VB_RF {250 1150} VB_LO {1450 2350}}

    # met1 gate straps over the top gate contacts
    variable strap_nmos     {2660 2950}
    variable strap_pmos     {2705 2995}

    # met3 columns
    variable col_vb_rf      {0 1600}
    variable col_vss_left   {1000 5000}
    variable col_nb         {5600 7600}
    variable col_pb         {9800 10800}
    variable col_pg         {17000 18000}
    variable col_vdd        {20000 26000}
    variable col_tail       {49000 63000}
    variable col_vb_lo      {84000 85000}
    variable col_vss_side   {91600 93600}
    variable col_rs         {95500 96500}
    variable col_nb_right   {104000 105000}
    variable col_vss_right  {106000 111000}

    # VSS and TAIL straps over the NMOS array, and the TAIL bus above it
    variable straps_x0      19400
    variable straps_width   7800
    variable straps_space   600
    variable tail_bus       {35300 41300}
    variable vss_bus        4000

    variable segments       {}
    variable landings       {}
    variable lines          {}
}

# ----------------------------------------------------------------------------
# drawing primitives
# ----------------------------------------------------------------------------
proc ::elkhorn_tail::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc ::elkhorn_tail::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc ::elkhorn_tail::size {device key} {
    variable $device
    return [dict get [set $device] $key]
}

proc ::elkhorn_tail::nm {device key} {
    return [expr {round([size $device $key] * 1000)}]
}

# finger width in nm
proc ::elkhorn_tail::finger {device} {
    return [expr {round([size $device W] * 1000 / [size $device nf])}]
}

proc ::elkhorn_tail::place {inst generator params cx cy} {
    box 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    set dx [expr {round($cx / 5.0 - ($x0 + $x1) / 2.0)}]
    set dy [expr {round($cy / 5.0 - ($y0 + $y1) / 2.0)}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
}

# Full via coverage puts mcons too close in the ring corners, and on the
# smallest rings 90 % does too; 70 % is clean on every ring used here.
proc ::elkhorn_tail::resistor {device cx cy} {
    set w [size $device W]
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    place $device $generator [list w $w l [size $device L] \
        viagb 70 viagt 70 viagl 70 viagr 70] $cx $cy
}

proc ::elkhorn_tail::single {device type cx cy} {
    place $device sky130_fd_pr__${type}_01v8 [list w [expr {[finger $device] / 1000.0}] \
        l [size $device L] nf 1 guard 1 viagb 70 viagt 70 viagl 70 viagr 70] $cx $cy
}

# terminals of a single-finger transistor, from its centre
proc ::elkhorn_tail::terminals {device type} {
    set w [finger $device]
    set l [nm $device L]
    return [dict create \
        stripe      [expr {$l / 2 + 145}] \
        half        [expr {$w / 2}] \
        pad         [expr {$w / 2 + ($type eq "pfet" ? 205 : 160)}] \
        pad_half    [expr {max($l / 2 - 20, 145)}] \
        ring_x      [expr {$l / 2 + 830}] \
        ring_y      [expr {$w / 2 + ($type eq "pfet" ? 945 : 900)}]]
}

# terminals of a resistor: a via range that lies inside either end
# contact for both widths, and the outer edge of its ring
proc ::elkhorn_tail::ends {device} {
    set l [nm $device L]
    return [dict create \
        pad         [expr {$l / 2 + 100}] \
        end         [expr {$l / 2 + 1850}] \
        pad_half    [expr {[nm $device W] / 2 - 250}] \
        ring        [expr {$l / 2 + 2760}]]
}

# ----------------------------------------------------------------------------
# wiring primitives
# ----------------------------------------------------------------------------

# met1 to met3 over a met1 area at least 290 nm tall
proc ::elkhorn_tail::stack {x0 y0 x1 y1} {
    rect metal2 [expr {$x0 + 50}] $y0 [expr {$x1 - 50}] $y1
    rect via1 [expr {$x0 + 100}] $y0 [expr {$x1 - 100}] $y1
    rect via2 [expr {$x0 + 120}] $y0 [expr {$x1 - 120}] $y1
}

# via1 on a met1 terminal; met1 grows sideways and met2 lengthways around it
proc ::elkhorn_tail::drop {x0 y0 x1 y1} {
    rect metal1 [expr {$x0 - 30}] $y0 [expr {$x1 + 30}] $y1
    rect metal2 $x0 [expr {$y0 - 30}] $x1 [expr {$y1 + 30}]
    rect via1 $x0 $y0 $x1 $y1
}

# met2 that the met3 lines of its net drop onto
proc ::elkhorn_tail::segment {net x0 y0 x1 y1} {
    variable segments
    lappend segments [list $net $x0 $y0 $x1 $y1]
}

# met1 that the met3 lines of its net stack onto
proc ::elkhorn_tail::landing {net x0 y0 x1 y1} {
    variable landings
    rect metal1 $x0 $y0 $x1 $y1
    lappend landings [list $net $x0 $y0 $x1 $y1]
}

proc ::elkhorn_tail::line {net x0 y0 x1 y1} {
    variable lines
    rect metal3 $x0 $y0 $x1 $y1
    lappend lines [list $net $x0 $y0 $x1 $y1]
}

# grow the met2 segment of net that holds y until it reaches x
proc ::elkhorn_tail::reach {net y x} {
    variable segments
    set best -1
    set index 0
    foreach segment $segments {
        lassign $segment owner x0 y0 x1 y1
        if {$owner eq $net && $y0 <= $y && $y <= $y1} {
            set distance [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0)}]
            if {$best < 0 || $distance < $best} {
                set best $distance
                set found $index
            }
        }
        incr index
    }
    if {$best < 0} { error "elkhorn_tail: no $net segment at y=$y" }
    lassign [lindex $segments $found] owner x0 y0 x1 y1
    lset segments $found [list $owner [expr {min($x0, $x)}] $y0 [expr {max($x1, $x)}] $y1]
}

# reach a vertical met1 line at x and drop onto it
proc ::elkhorn_tail::tie {net y x} {
    variable segments
    reach $net $y [expr {$x - 150}]
    reach $net $y [expr {$x + 150}]
    foreach segment $segments {
        lassign $segment owner x0 y0 x1 y1
        if {$owner eq $net && $y0 <= $y && $y <= $y1 && $x0 < $x && $x < $x1} {
            rect via1 [expr {$x - 130}] [expr {$y0 + 60}] [expr {$x + 130}] [expr {$y1 - 60}]
            return
        }
    }
}

proc ::elkhorn_tail::overlap {a0 a1 b0 b1} {
    return [list [expr {max($a0, $b0)}] [expr {min($a1, $b1)}]]
}

# paint the met2 segments, then via2 and via stacks wherever a met3 line
# crosses a segment or landing of its own net
proc ::elkhorn_tail::connect {} {
    variable segments
    variable landings
    variable lines

    foreach segment $segments {
        lassign $segment net x0 y0 x1 y1
        rect metal2 $x0 $y0 $x1 $y1
    }
    foreach line $lines {
        lassign $line net lx0 ly0 lx1 ly1
        foreach segment $segments {
            lassign $segment owner x0 y0 x1 y1
            if {$owner ne $net} continue
            lassign [overlap $x0 $x1 $lx0 $lx1] a b
            lassign [overlap $y0 $y1 $ly0 $ly1] c d
            if {$b - $a < 500 || $d - $c < 400} continue
            rect via2 [expr {$a + 100}] [expr {$c + 80}] [expr {$b - 100}] [expr {$d - 80}]
        }
        foreach landing $landings {
            lassign $landing owner x0 y0 x1 y1
            if {$owner ne $net} continue
            lassign [overlap $x0 $x1 $lx0 $lx1] a b
            if {$b - $a < 500 || $ly0 > $y0 - 100 || $ly1 < $y1 + 100} continue
            stack $a $y0 $b $y1
        }
    }
}

# ----------------------------------------------------------------------------
# one row of 5 um by 1 um fingers
# ----------------------------------------------------------------------------

# finger holds the generator's w and l, units a list of {instance nf gate
# drain source} or the word gap. A unit shares its first stripe with the one
# before, so that a row is one unbroken run of fingers; a gap starts a new
# diffusion. Instances named D* are dummies, whose gates tie to their outer
# stripe.
proc ::elkhorn_tail::row {type finger y x units bands strap} {
    variable pitch
    variable gap
    variable segments
    variable landings

    lassign $strap s0 s1
    set pad [expr {$s0 + 230}]
    set stripes {}
    set fingers {}
    set fresh 1
    set index 0
    foreach unit $units {
        incr index
        if {$unit eq "gap"} {
            set x [expr {$x + $gap}]
            set fresh 1
            continue
        }
        lassign $unit inst nf gate drain source
        set dummy [string match D* $inst]
        if {!$fresh} {
            if {[lindex $stripes end 1] ne $source} { error "elkhorn_tail: $inst cannot share a stripe at x=$x" }
            set stripes [lrange $stripes 0 end-1]
        }
        set fresh 0
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [list [expr {$x + $i * $pitch}] [expr {$i % 2 ? $drain : $source}]]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend fingers [list [expr {$x + $i * $pitch + $pitch / 2}] $gate $dummy]
        }
        place $inst sky130_fd_pr__${type}_01v8 [concat $finger [list nf $nf guard 0]] \
            [expr {$x + $nf * $pitch / 2}] $y

        if {$dummy} {
            set end [expr {$x + $nf * $pitch}]
            if {$index == 1} {
                rect metal1 [expr {$x - 115}] [expr {$y + 2400}] [expr {$x + 115}] [expr {$y + $pad}]
                rect metal1 [expr {$x - 115}] [expr {$y + $s0}] [expr {$end - 165}] [expr {$y + $pad}]
            } else {
                rect metal1 [expr {$end - 115}] [expr {$y + 2400}] [expr {$end + 115}] [expr {$y + $pad}]
                rect metal1 [expr {$x + 165}] [expr {$y + $s0}] [expr {$end + 115}] [expr {$y + $pad}]
            }
        }
        set x [expr {$x + $nf * $pitch}]
    }

    # gate straps over runs of active fingers on one gate net
    set run {}
    foreach finger [concat $fingers {{0 {} 1}}] {
        lassign $finger fx gate dummy
        if {!$dummy && ($run eq "" || [lindex $run 2] eq $gate)} {
            if {$run eq ""} { set run [list $fx $fx $gate] } else { lset run 1 $fx }
            continue
        }
        if {$run ne ""} {
            lassign $run a b net
            set x0 [expr {$a - $pitch / 2 + 165}]
            set x1 [expr {$b + $pitch / 2 - 165}]
            rect metal1 $x0 [expr {$y + $s0}] $x1 [expr {$y + $s1}]
            lappend landings [list $net $x0 [expr {$y + $s0}] $x1 [expr {$y + $s1}]]
        }
        if {$dummy} { set run {} } else { set run [list $fx $fx $gate] }
    }

    # stripes down to their band
    foreach stripe $stripes {
        lassign $stripe sx net
        lassign [dict get $bands $net] b0 b1
        rect metal1 [expr {$sx - 130}] [expr {$y + $b0 + 30}] [expr {$sx + 130}] [expr {$y + $b1 - 30}]
        rect via1 [expr {$sx - 130}] [expr {$y + $b0 + 60}] [expr {$sx + 130}] [expr {$y + $b1 - 60}]
    }

    # each run of one net within a band is one met2 segment
    set shared {}
    dict for {net range} $bands { dict lappend shared $range $net }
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
                segment $owner [expr {$a - 130}] [expr {$y + $b0}] [expr {$b + 130}] [expr {$y + $b1}]
            }
            set run [list $sx $sx $net]
        }
    }
}

# ----------------------------------------------------------------------------
# tap ring with rungs between the rows
# ----------------------------------------------------------------------------
proc ::elkhorn_tail::ladder {contact net x0 x1 rungs} {
    set y0 [lindex $rungs 0]
    set y1 [lindex $rungs end]
    set tap [dict get {psubdiffcont psubdiff nsubdiffcont nsubdiff} $contact]

    # tap and li run on past the contact ends (licon.7, li.5)
    foreach {layer grow} [list $tap 205 locali 165] {
        foreach x [list $x0 $x1] {
            rect $layer [expr {$x - 85}] [expr {$y0 - $grow}] [expr {$x + 85}] [expr {$y1 + $grow}]
        }
        foreach y $rungs {
            rect $layer [expr {$x0 - $grow}] [expr {$y - 85}] [expr {$x1 + $grow}] [expr {$y + 85}]
        }
    }
    foreach x [list $x0 $x1] {
        rect $contact [expr {$x - 85}] [expr {$y0 - 85}] [expr {$x + 85}] [expr {$y1 + 85}]
        rect viali [expr {$x - 85}] [expr {$y0 - 85}] [expr {$x + 85}] [expr {$y1 + 85}]
        rect metal1 [expr {$x - 150}] [expr {$y0 - 150}] [expr {$x + 150}] [expr {$y1 + 150}]
    }
    foreach y $rungs {
        rect $contact [expr {$x0 - 85}] [expr {$y - 85}] [expr {$x1 + 85}] [expr {$y + 85}]
        rect viali [expr {$x0 - 85}] [expr {$y - 85}] [expr {$x1 + 85}] [expr {$y + 85}]
        landing $net [expr {$x0 - 150}] [expr {$y - 150}] [expr {$x1 + 150}] [expr {$y + 150}]
    }
}

# ----------------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------------
proc ::elkhorn_tail::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
    set ::pin(elkhorn_tail,$name) [list [string map {metal met} $layer] \
        [expr {$x0 / 1000.0}] [expr {$y0 / 1000.0}] [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}]]
}

# ----------------------------------------------------------------------------
# the block
# ----------------------------------------------------------------------------
proc draw_elkhorn_tail {} {
    foreach name [info vars ::elkhorn_tail::*] {
        namespace upvar ::elkhorn_tail [namespace tail $name] [namespace tail $name]
    }

    if {[cellname list exists elkhorn_tail] ne 0} {
        error "elkhorn_tail: the cell is already in memory"
    }
    set saved_units [units]
    set saved_snap [snap]
    units internal
    snap internal
    set segments {}
    set landings {}
    set lines {}
    cellname create elkhorn_tail
    load elkhorn_tail

    # ------------------------------------------------------------------------
    # unit counts
    # ------------------------------------------------------------------------
    foreach device {XMN1 XMN2 XMT XMNB XMP1 XMP2 XMPB XMPRF XMPLO} {
        if {[::elkhorn_tail::size $device L] != 1 || [::elkhorn_tail::finger $device] != 5000} {
            error "elkhorn_tail: $device is not made of 5 um by 1 um fingers"
        }
    }
    foreach device {XMN2 XMT XMP1 XMP2 XMPB XMPRF XMPLO} {
        set count_of($device) [expr {[::elkhorn_tail::size $device nf] / $unit}]
    }
    set half [expr {[::elkhorn_tail::size XMN1 nf] / 2}]
    foreach {kind device} {nmos XMT pmos XMP1} {
        set finger_$kind [list w [expr {[::elkhorn_tail::finger $device] / 1000.0}] l [::elkhorn_tail::size $device L]]
    }
    set xmnb_fingers [::elkhorn_tail::size XMNB nf]

    # ------------------------------------------------------------------------
    # NMOS mirror
    # ------------------------------------------------------------------------

    # XMT fills four rows around the middle row, so that its centroid falls
    # on XMN1, which is split in halves at the two ends of XMN2 in the middle
    # row. XMNB sits next to XMN1. Two dummy fingers end every XMT row and
    # one ends the middle row.
    set count 0
    for {set r 0} {$r < 5} {incr r} {
        if {$r == 2} continue
        set row [list [list DN_${r}a 2 VSS VSS VSS]]
        for {set i 0} {$i < $count_of(XMT) / 4} {incr i} {
            lappend row [list XMT_[incr count] $unit NB TAIL VSS]
        }
        lappend row [list DN_${r}b 2 VSS VSS VSS]
        set rows($r) $row
    }
    if {$count != $count_of(XMT) || 2 * $half != [::elkhorn_tail::size XMN1 nf]} {
        error "elkhorn_tail: XMT or XMN1 does not fit the NMOS rows"
    }
    set rows(2) [list [list DN_2a 1 VSS VSS VSS] [list XMNB $xmnb_fingers NB PB VSS] \
        [list XMN1_a $half NB NB VSS] gap]
    for {set i 1} {$i <= $count_of(XMN2)} {incr i} {
        lappend rows(2) [list XMN2_$i $unit NB PG RS]
    }
    lappend rows(2) gap [list XMN1_b $half NB NB VSS] [list DN_2b 1 VSS VSS VSS]

    set tail_fingers [expr {4 + $count_of(XMT) / 4 * $unit}]
    set middle_fingers [expr {2 + $xmnb_fingers + 2 * $half + $count_of(XMN2) * $unit}]
    set nmos_right [expr {$nmos_left + $middle_fingers * $pitch + 2 * $gap + 290}]
    set nmos_center [expr {($nmos_left + $nmos_right) / 2}]
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$nmos_row0 + $r * $nmos_pitch}]
        if {$r == 2} {
            ::elkhorn_tail::row nfet $finger_nmos $y [expr {$nmos_left + 145}] $rows(2) $bands_middle $strap_nmos
        } else {
            ::elkhorn_tail::row nfet $finger_nmos $y [expr {$nmos_center - $tail_fingers * $pitch / 2}] $rows($r) $bands_tail $strap_nmos
        }
    }

    # p-tap ring and rungs, VSS bands out to the ring
    set nmos_ring0 [expr {$nmos_left - 500}]
    set nmos_ring1 [expr {$nmos_right + 500}]
    set rungs {}
    for {set r 0} {$r <= 5} {incr r} {
        lappend rungs [expr {$nmos_row0 - $nmos_pitch / 2 + $r * $nmos_pitch}]
    }
    ::elkhorn_tail::ladder psubdiffcont VSS $nmos_ring0 $nmos_ring1 $rungs
    set nmos_top_rung [lindex $rungs end]
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$nmos_row0 + $r * $nmos_pitch - 1700}]
        ::elkhorn_tail::tie VSS $y $nmos_ring0
        ::elkhorn_tail::tie VSS $y $nmos_ring1
    }

    # ------------------------------------------------------------------------
    # PMOS mirrors
    # ------------------------------------------------------------------------

    # The PG mirror (A = XMP1, B = XMP2) takes the three rows next to the
    # NMOS array, the PB mirror (B = XMPB, R = XMPRF, L = XMPLO) the five
    # above. Both patterns are point-symmetric about the array centre, and
    # two dummy fingers end every row.
    set pattern {ABBA BAAB ABBA RBLR BRRL LBBL LRRB RLBR}
    set kinds_pg {A {XMP1 PG PG} B {XMP2 PG NB}}
    set kinds_pb {B {XMPB PB PB} R {XMPRF PB VB_RF} L {XMPLO PB VB_LO}}
    set pmos_fingers [expr {4 + [string length [lindex $pattern 0]] * $unit}]
    set pmos_right [expr {$pmos_left + $pmos_fingers * $pitch + 290}]
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$pmos_row0 + $r * $pmos_pitch}]
        set row [list [list DP_${r}a 2 VDD VDD VDD]]
        foreach letter [split [lindex $pattern $r] {}] {
            lassign [dict get [expr {$r < 3 ? $kinds_pg : $kinds_pb}] $letter] device gate drain
            lappend row [list ${device}_[incr used($device)] $unit $gate $drain VDD]
        }
        lappend row [list DP_${r}b 2 VDD VDD VDD]
        ::elkhorn_tail::row pfet $finger_pmos $y [expr {$pmos_left + 145}] $row \
            [expr {$r < 3 ? $bands_pg : $bands_pb}] $strap_pmos
    }
    foreach device {XMP1 XMP2 XMPB XMPRF XMPLO} {
        if {$used($device) != $count_of($device)} {
            error "elkhorn_tail: $device does not fit the PMOS pattern"
        }
    }

    # n-tap ring and rungs in one n-well, VDD bands out to the ring
    set pmos_ring0 [expr {$pmos_left - 500}]
    set pmos_ring1 [expr {$pmos_right + 500}]
    set rungs {}
    for {set r 0} {$r <= 8} {incr r} {
        lappend rungs [expr {$pmos_row0 - $pmos_pitch / 2 + $r * $pmos_pitch}]
    }
    ::elkhorn_tail::ladder nsubdiffcont VDD $pmos_ring0 $pmos_ring1 $rungs
    ::elkhorn_tail::rect nwell [expr {$pmos_ring0 - 400}] [expr {[lindex $rungs 0] - 400}] \
        [expr {$pmos_ring1 + 400}] [expr {[lindex $rungs end] + 400}]
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$pmos_row0 + $r * $pmos_pitch - 1800}]
        ::elkhorn_tail::tie VDD $y $pmos_ring0
        ::elkhorn_tail::tie VDD $y $pmos_ring1
    }

    # ------------------------------------------------------------------------
    # side column
    # ------------------------------------------------------------------------

    # XRC1 and XRC2 sit on the NMOS ring, where the RS line comes up. XROFF
    # and XRLO stand at the right edge with the replica diodes beside them,
    # so that VOFF and QS stay short, and each diode takes its bias track
    # straight from the PMOS array. The start-up devices fill the space
    # between the n-well and the diodes.
    set pg          [expr {$pmos_row0 + 2 * $pmos_pitch}]
    set vb_rf       [expr {$pmos_row0 + 3 * $pmos_pitch}]
    set vb_lo       [expr {$pmos_row0 + 4 * $pmos_pitch}]

    set rc_ends     [::elkhorn_tail::ends XRC1]
    set roff_ends   [::elkhorn_tail::ends XROFF]
    set rlo_ends    [::elkhorn_tail::ends XRLO]
    set rf_pins     [::elkhorn_tail::terminals XMRRF nfet]
    set lo_pins     [::elkhorn_tail::terminals XMRLO nfet]
    set ms1_pins    [::elkhorn_tail::terminals XMS1 nfet]
    set ms2_pins    [::elkhorn_tail::terminals XMS2 nfet]
    set ms3_pins    [::elkhorn_tail::terminals XMS3 pfet]

    set rc_xs       {95200 103000}
    set rc_y        [expr {$nmos_top_rung + 1200 + [dict get $rc_ends ring]}]
    set divider_x   110000
    set roff_y      [expr {$rc_y + [dict get $roff_ends pad] - [dict get $rc_ends pad]}]
    set rlo_y       [expr {$roff_y + [dict get $roff_ends ring] + [dict get $rlo_ends ring] + 1000}]
    set diode_x     106500
    set rf_diode_y  [expr {$vb_rf - [dict get $rf_pins half]}]
    set lo_diode_y  [expr {$vb_lo + 1400 + [dict get $lo_pins half]}]
    set startup_x   96000
    set ms1_y       [expr {$pg - 500}]
    set ms2_y       59300
    set ms3_x       98000
    set ms3_y       50500
    set su_x        100300

    ::elkhorn_tail::resistor XRC1 [lindex $rc_xs 0] $rc_y
    ::elkhorn_tail::resistor XRC2 [lindex $rc_xs 1] $rc_y
    ::elkhorn_tail::resistor XROFF $divider_x $roff_y
    ::elkhorn_tail::resistor XRLO $divider_x $rlo_y
    ::elkhorn_tail::single XMRRF nfet $diode_x $rf_diode_y
    ::elkhorn_tail::single XMRLO nfet $diode_x $lo_diode_y
    ::elkhorn_tail::single XMS1 nfet $startup_x $ms1_y
    ::elkhorn_tail::single XMS2 nfet $startup_x $ms2_y
    ::elkhorn_tail::single XMS3 pfet $ms3_x $ms3_y

    # XRC: RS at the top, VSS and the ring at the bottom
    dict with rc_ends {
        foreach x $rc_xs {
            ::elkhorn_tail::drop [expr {$x - $pad_half}] [expr {$rc_y + $pad}] [expr {$x + $pad_half}] [expr {$rc_y + $end}]
            ::elkhorn_tail::drop [expr {$x - $pad_half}] [expr {$rc_y - $end}] [expr {$x + $pad_half}] [expr {$rc_y - $pad}]
            ::elkhorn_tail::rect metal1 [expr {$x - $pad_half}] [expr {$rc_y - $ring + 40}] \
                [expr {$x + $pad_half}] [expr {$rc_y - $end}]
        }
        ::elkhorn_tail::segment RS [expr {[lindex $rc_xs 0] - $pad_half}] [expr {$rc_y + $pad - 30}] \
            [expr {[lindex $rc_xs 1] + $pad_half}] [expr {$rc_y + $end + 30}]
        set vss_y0 [expr {$rc_y - $end - 30}]
        set vss_y1 [expr {$rc_y - $pad + 30}]
    }

    # XROFF: VSS at the bottom, VOFF at the top
    dict with roff_ends {
        ::elkhorn_tail::drop [expr {$divider_x - $pad_half}] [expr {$roff_y - $end}] [expr {$divider_x + $pad_half}] [expr {$roff_y - $pad}]
        ::elkhorn_tail::rect metal1 [expr {$divider_x - $pad_half}] [expr {$roff_y - $ring + 40}] \
            [expr {$divider_x + $pad_half}] [expr {$roff_y - $end}]
        ::elkhorn_tail::segment VSS [lindex $col_vss_side 0] $vss_y0 [expr {$divider_x + $pad_half}] $vss_y1
        ::elkhorn_tail::drop [expr {$divider_x - $pad_half}] [expr {$roff_y + $pad}] [expr {$divider_x + $pad_half}] [expr {$roff_y + $end}]
        set voff_bottom [expr {$roff_y + $pad - 30}]
    }

    # XRLO: VOFF at the bottom, QS at the top, ring to VSS at the top
    dict with rlo_ends {
        ::elkhorn_tail::drop [expr {$divider_x - $pad_half}] [expr {$rlo_y - $end}] [expr {$divider_x + $pad_half}] [expr {$rlo_y - $pad}]
        ::elkhorn_tail::drop [expr {$divider_x - $pad_half}] [expr {$rlo_y + $pad}] [expr {$divider_x + $pad_half}] [expr {$rlo_y + $end}]
        ::elkhorn_tail::landing VSS [expr {$divider_x - 1200}] [expr {$rlo_y + $ring - 200}] \
            [expr {$divider_x + 1000}] [expr {$rlo_y + $ring + 100}]
        set divider_half $pad_half
        set qs_top [expr {$rlo_y + $end + 30}]
    }

    # replica diodes: the drain stripe takes the gate next to its bias
    # track, the source runs to the divider, the ring to VSS on the far side
    foreach {y side} [list $rf_diode_y 1 $lo_diode_y -1] {
        dict with [expr {$side > 0 ? {rf_pins} : {lo_pins}}] {
            set inner [expr {$y + $side * $pad}]
            set outer [expr {$y + $side * ($pad + 230)}]
            set d [expr {$diode_x + $stripe}]
            set s [expr {$diode_x - $stripe}]
            ::elkhorn_tail::rect metal1 [expr {$diode_x - $pad_half}] [expr {min($inner, $outer)}] \
                [expr {$d + 115}] [expr {max($inner, $outer)}]
            ::elkhorn_tail::rect metal1 [expr {$d - 115}] [expr {min($y + $side * ($half - 100), $outer)}] \
                [expr {$d + 115}] [expr {max($y + $side * ($half - 100), $outer)}]

            # the unused gate contact is below the met1 minimum area
            ::elkhorn_tail::rect metal1 [expr {$diode_x - 250}] [expr {min($y - $side * $pad, $y - $side * ($pad + 230))}] \
                [expr {$diode_x + 250}] [expr {max($y - $side * $pad, $y - $side * ($pad + 230))}]

            set far [expr {$y - $side * $ring_y}]
            ::elkhorn_tail::landing VSS [expr {$diode_x - 400}] [expr {min($far, $far + $side * 300)}] \
                [expr {$diode_x + $ring_x - 55}] [expr {max($far, $far + $side * 300)}]

            set source [expr {$y - $side * ($half - 100)}]
            set source [list [expr {min($source, $source + $side * 500)}] [expr {max($source, $source + $side * 500)}]]
            ::elkhorn_tail::drop [expr {$s - 130}] [lindex $source 0] [expr {$s + 130}] [lindex $source 1]
            ::elkhorn_tail::rect metal2 [expr {$s - 230}] [expr {[lindex $source 0] - 100}] \
                [expr {$divider_x + $divider_half}] [expr {[lindex $source 1] + 50}]
        }
    }

    # VOFF and QS verticals at the resistors
    ::elkhorn_tail::rect metal2 [expr {$divider_x - $divider_half}] $voff_bottom [expr {$divider_x + $divider_half}] \
        [expr {$rf_diode_y - [dict get $rf_pins half] + 650}]
    ::elkhorn_tail::rect metal2 [expr {$divider_x - $divider_half}] [expr {$lo_diode_y + [dict get $lo_pins half] - 700}] \
        [expr {$divider_x + $divider_half}] $qs_top

    # bias tracks out of the PMOS array to the diode drains
    set d [expr {$diode_x + [dict get $rf_pins stripe]}]
    ::elkhorn_tail::drop [expr {$d - 130}] [expr {$vb_rf - 700}] [expr {$d + 130}] [expr {$vb_rf - 200}]
    ::elkhorn_tail::rect metal2 [expr {$d - 220}] [expr {$vb_rf - 800}] [expr {$d + 230}] [expr {$vb_rf + 1150}]
    ::elkhorn_tail::reach VB_RF [expr {$vb_rf + 700}] [expr {$d + 230}]
    ::elkhorn_tail::drop [expr {$d - 130}] [expr {$vb_lo + 1500}] [expr {$d + 130}] [expr {$vb_lo + 2300}]
    ::elkhorn_tail::reach VB_LO [expr {$vb_lo + 1900}] $width

    # XMS1: drain on the PG track, source to its ring, gate to SU
    dict with ms1_pins {
        ::elkhorn_tail::reach PG [expr {$pg - 500}] [expr {$startup_x + $stripe + 255}]
        set v [expr {min($half - 100, 350)}]
        ::elkhorn_tail::rect metal1 [expr {$startup_x + $stripe - 130}] [expr {$ms1_y - $v - 30}] \
            [expr {$startup_x + $stripe + 130}] [expr {$ms1_y + $v + 30}]
        ::elkhorn_tail::rect via1 [expr {$startup_x + $stripe - 130}] [expr {$ms1_y - $v}] \
            [expr {$startup_x + $stripe + 130}] [expr {$ms1_y + $v}]
        set gate1 [expr {$ms1_y + $pad}]
        ::elkhorn_tail::drop [expr {$startup_x - 200}] $gate1 [expr {$startup_x + 200}] [expr {$gate1 + 320}]
    }

    # XMS2: gate to NB, drain to SU
    dict with ms2_pins {
        set gate2 [expr {$ms2_y + $pad}]
        ::elkhorn_tail::drop [expr {$startup_x - 200}] $gate2 [expr {$startup_x + 200}] [expr {$gate2 + 290}]
        ::elkhorn_tail::segment NB [expr {$startup_x - 300}] [expr {$gate2 - 110}] \
            [expr {[lindex $col_nb_right 1] - 50}] [expr {$gate2 + 390}]
        ::elkhorn_tail::drop [expr {$startup_x + $stripe - 130}] [expr {$ms2_y - 250}] \
            [expr {$startup_x + $stripe + 130}] [expr {$ms2_y + 250}]
    }

    # start-up sources to their rings, rings to the VSS line at the left;
    # the ring vias cover 70 % of a side, so the landings stay near the
    # middle of the rings and clear of the PG track
    foreach {t y landing} [list $ms1_pins $ms1_y 650 $ms2_pins $ms2_y -1000] {
        dict with t {
            ::elkhorn_tail::rect metal1 [expr {$startup_x - $ring_x + 80}] [expr {$y - 200}] \
                [expr {$startup_x - $stripe + 115}] [expr {$y + 200}]
            ::elkhorn_tail::landing VSS [lindex $col_vss_side 0] [expr {$y + $landing}] \
                [expr {$startup_x - $ring_x + 180}] [expr {$y + $landing + 300}]
        }
    }

    # XMS3: source and body to the PMOS ring, gate to VSS, drain to SU
    dict with ms3_pins {
        set s [expr {$ms3_x - $stripe}]
        ::elkhorn_tail::rect metal1 [expr {$ms3_x - $ring_x + 130}] [expr {$ms3_y - 150}] \
            [expr {$s + 115}] [expr {$ms3_y + 150}]
        ::elkhorn_tail::rect metal2 [expr {$pmos_ring1 - 200}] [expr {$ms3_y - 200}] \
            [expr {$s + 95}] [expr {$ms3_y + 200}]
        ::elkhorn_tail::rect via1 [expr {$ms3_x - $ring_x + 330}] [expr {$ms3_y - 130}] \
            [expr {$s + 65}] [expr {$ms3_y + 130}]
        ::elkhorn_tail::rect via1 [expr {$pmos_ring1 - 130}] [expr {$ms3_y - 130}] \
            [expr {$pmos_ring1 + 130}] [expr {$ms3_y + 130}]
        set gate3 [expr {$ms3_y - $pad - 230}]
        ::elkhorn_tail::drop [expr {$ms3_x - $pad_half + 80}] [expr {$gate3 - 60}] \
            [expr {$ms3_x - $pad_half + 680}] [expr {$gate3 + 230}]
        ::elkhorn_tail::segment VSS [expr {[lindex $col_vss_side 0] + 100}] [expr {$gate3 - 200}] \
            [expr {$ms3_x - $pad_half + 680}] [expr {$gate3 + 260}]
        set d3 [expr {$ms3_x + $stripe}]
        ::elkhorn_tail::drop [expr {$d3 - 130}] [expr {$ms3_y - 200}] [expr {$d3 + 130}] [expr {$ms3_y + 200}]
    }

    # SU
    ::elkhorn_tail::rect metal2 $su_x [expr {$ms3_y - 250}] [expr {$su_x + 400}] [expr {$ms2_y + 300}]
    ::elkhorn_tail::rect metal2 $su_x [expr {$ms3_y - 250}] [expr {$d3 + 160}] [expr {$ms3_y + 250}]
    ::elkhorn_tail::rect metal2 [expr {$startup_x - 250}] [expr {$gate1 - 30}] [expr {$su_x + 400}] [expr {$gate1 + 350}]
    ::elkhorn_tail::rect metal2 [expr {$startup_x + 200}] [expr {$ms2_y - 300}] [expr {$su_x + 400}] [expr {$ms2_y + 300}]

    # ------------------------------------------------------------------------
    # met3
    # ------------------------------------------------------------------------
    set nmos_top    [expr {$nmos_row0 + 4 * $nmos_pitch}]
    set middle      [expr {$nmos_row0 + 2 * $nmos_pitch}]
    set pmos_top    [expr {$pmos_row0 + 7 * $pmos_pitch}]
    set nmos_gate   [expr {$nmos_row0 + [lindex $strap_nmos 0] - 100}]
    set vss_top     [expr {$nmos_top - 100}]
    lassign $tail_bus bus0 bus1

    # VSS runs down to a bus on the bottom edge and TAIL up to a bus over
    # the NMOS ring, then on to the top edge. The straps alternate so that
    # every XMT unit sees about the same source and drain wiring.
    ::elkhorn_tail::line VSS 0 0 $width $vss_bus
    ::elkhorn_tail::line VSS [lindex $col_vss_left 0] 0 [lindex $col_vss_left 1] $vss_top
    set x $straps_x0
    foreach net {VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS} {
        set x1 [expr {$x + $straps_width}]
        if {$net eq "VSS"} {
            ::elkhorn_tail::line VSS $x 0 $x1 $vss_top
        } else {
            ::elkhorn_tail::line TAIL $x [expr {$vss_bus + 800}] $x1 $bus1
            lappend tail_straps $x $x1
        }
        set x [expr {$x1 + $straps_space}]
    }
    ::elkhorn_tail::line TAIL [lindex $tail_straps 0] $bus0 [lindex $tail_straps end] $bus1
    ::elkhorn_tail::line TAIL [lindex $col_tail 0] $bus0 [lindex $col_tail 1] $height

    # side column
    ::elkhorn_tail::line VSS [lindex $col_vss_right 0] 0 [lindex $col_vss_right 1] [expr {$rlo_y + [dict get $rlo_ends ring] + 1500}]
    ::elkhorn_tail::line VSS [lindex $col_vss_side 0] $bus0 [lindex $col_vss_side 1] [expr {$ms2_y - 300}]
    ::elkhorn_tail::line RS [lindex $col_rs 0] [expr {$middle - 2600}] [lindex $col_rs 1] [expr {$rc_y + 4800}]
    ::elkhorn_tail::line NB [lindex $col_nb_right 0] $nmos_gate [lindex $col_nb_right 1] [expr {$ms2_y + 2000}]

    # bias nets, clear of the TAIL bus
    ::elkhorn_tail::line NB [lindex $col_nb 0] $nmos_gate [lindex $col_nb 1] $height
    ::elkhorn_tail::line PB [lindex $col_pb 0] [expr {$middle + 800}] [lindex $col_pb 1] [expr {$pmos_top + 3100}]
    ::elkhorn_tail::line PG [lindex $col_pg 0] [expr {$middle - 900}] [lindex $col_pg 1] [expr {$pg + 3100}]
    ::elkhorn_tail::line VDD [lindex $col_vdd 0] [expr {$pmos_row0 - 3800}] [lindex $col_vdd 1] $height
    ::elkhorn_tail::line VB_RF [lindex $col_vb_rf 0] $vb_rf [lindex $col_vb_rf 1] [expr {$pmos_top + 1300}]
    ::elkhorn_tail::line VB_LO [lindex $col_vb_lo 0] $vb_rf [lindex $col_vb_lo 1] [expr {$pmos_top + 2500}]

    # band segments out under their columns
    ::elkhorn_tail::reach PB [expr {$middle + 1500}] [expr {[lindex $col_pb 1] + 200}]
    ::elkhorn_tail::reach PG $middle [expr {[lindex $col_pg 0] - 100}]
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$pmos_row0 + $r * $pmos_pitch}]
        set letters [lindex $pattern $r]
        if {$r < 3} {
            ::elkhorn_tail::reach PG [expr {$y - 500}] [expr {[lindex $col_pg 0] - 100}]
            ::elkhorn_tail::reach NB [expr {$y + 700}] [expr {[lindex $col_nb 0] - 100}]
            continue
        }
        if {[string first B $letters] >= 0} {
            ::elkhorn_tail::reach PB [expr {$y - 500}] [expr {[lindex $col_pb 0] - 100}]
        }
        if {[string first R $letters] >= 0} {
            ::elkhorn_tail::reach VB_RF [expr {$y + 700}] [expr {[lindex $col_vb_rf 0] + 100}]
        }
        if {[string first L $letters] >= 0} {
            ::elkhorn_tail::reach VB_LO [expr {$y + 1900}] [expr {[lindex $col_vb_lo 1] + 100}]
        }
    }

    ::elkhorn_tail::connect

    # ------------------------------------------------------------------------
    # pins, in the schematic's port order
    # ------------------------------------------------------------------------
    set top [expr {$height - 2000}]
    set side [expr {$vb_rf + 2 * $pmos_pitch}]
    ::elkhorn_tail::pin VDD   metal3 [lindex $col_vdd 0]    $top                  [lindex $col_vdd 1]   $height
    ::elkhorn_tail::pin VSS   metal3 0                      0                     $width                $vss_bus
    ::elkhorn_tail::pin TAIL  metal3 [lindex $col_tail 0]   $top                  [lindex $col_tail 1]  $height
    ::elkhorn_tail::pin VB_RF metal3 0                      [expr {$side - 2000}] [lindex $col_vb_rf 1] [expr {$side + 2000}]
    ::elkhorn_tail::pin VB_LO metal2 [expr {$width - 2000}] [expr {$vb_lo + 900}] $width                [expr {$vb_lo + 2900}]
    ::elkhorn_tail::pin NB    metal3 [lindex $col_nb 0]     $top                  [lindex $col_nb 1]    $height

    select clear
    box 0 0 0 0
    units {*}$saved_units
    snap $saved_snap
}
