# ----------------------------------------------------------------------
# draw.tcl  rectangles, contacts and via stacks for Magic
# ----------------------------------------------------------------------

namespace eval draw {
    variable grid 0.005

    # Magic names of the metal stack, Metal1 to TopMetal2
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    variable vias   {via1 via2 via3 via4 via5 via6}

    # Least via area that Magic cuts, and metal enclosure around it
    variable via_min   {0.20 0.20 0.20 0.20 0.62 1.90}
    variable via_cover {0.05 0.05 0.05 0.05 0.42 0.50}
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {type x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $type rectangle ($x1 $y1 $x2 $y2)"
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $type
}

proc draw::metal {level} {
    variable metals
    return [lindex $metals [expr {$level - 1}]]
}

# Cut area of a via between level and level+1, inset into a rectangle
# that both metals cover; a strip too narrow for a cut is an error.
proc draw::via {level x1 y1 x2 y2} {
    variable vias
    variable via_min
    variable via_cover
    set index [expr {$level - 1}]
    set cover [lindex $via_cover $index]
    set least [lindex $via_min $index]
    set vx1 [expr {$x1 + $cover}]
    set vy1 [expr {$y1 + $cover}]
    set vx2 [expr {$x2 - $cover}]
    set vy2 [expr {$y2 - $cover}]
    if {$vx2 - $vx1 < $least - 1e-6 || $vy2 - $vy1 < $least - 1e-6} {
        error "no room for [lindex $vias $index] in ($x1 $y1 $x2 $y2)"
    }
    rect [lindex $vias $index] $vx1 $vy1 $vx2 $vy2
}

proc draw::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc draw::pin {name layer index use x1 y1 x2 y2 {class inout}} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

# ----------------------------------------------------------------------
# Mirrored halves
# ----------------------------------------------------------------------

# A cell drawn as a left half and its mirror image about the middle of
# WIDTH gives x1 and x2 in left-half coordinates; SIDE right mirrors them.
proc draw::half {width side x1 x2} {
    if {$side eq "left"} {
        return [list $x1 $x2]
    }
    if {$side ne "right"} {
        error "draw: side '$side' is neither left nor right"
    }
    return [list [expr {$width - $x2}] [expr {$width - $x1}]]
}

proc draw::half_rect {width side type x1 y1 x2 y2} {
    lassign [half $width $side $x1 $x2] x1 x2
    rect $type $x1 $y1 $x2 $y2
}

proc draw::half_via {width side level x1 y1 x2 y2} {
    lassign [half $width $side $x1 $x2] x1 x2
    via $level $x1 $y1 $x2 $y2
}
