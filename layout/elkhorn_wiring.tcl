# ----------------------------------------------------------------------------
# elkhorn_wiring.tcl    straps, vias and placement for the top scripts
# ----------------------------------------------------------------------------

namespace eval wiring {
    namespace export grid rect via stack label_port size place
}

proc wiring::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc wiring::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# a via between two metals over a rectangle, with both metals grown round it
proc wiring::via {upper x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set lower [dict get {m2 m1 m3 m2 m4 m3 m5 m4} $upper]
    set cutlayer [dict get {m2 via1 m3 via2 m4 via3 m5 via4} $upper]
    set inset [dict get {m2 0.06 m3 0.1 m4 0.1 m5 0.2} $upper]
    rect $lower $x0 $y0 $x1 $y1
    rect $upper $x0 $y0 $x1 $y1
    rect $cutlayer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

proc wiring::stack {from to x0 y0 x1 y1} {
    set order {m1 m2 m3 m4 m5}
    for {set i [expr {[lsearch $order $from] + 1}]} {$i <= [lsearch $order $to]} {incr i} {
        via [lindex $order $i] $x0 $y0 $x1 $y1
    }
}

proc wiring::label_port {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}

proc wiring::size {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
}

# place a block with its lower-left corner at (x, y); mirrored blocks keep it
proc wiring::place {cell instance x y {orientation ""}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    identify $instance
    select clear
}
