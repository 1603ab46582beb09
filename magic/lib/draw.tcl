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

    # set while draw::transposed runs a script
    variable swap 0
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {type x1 y1 x2 y2} {
    variable swap
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $type rectangle ($x1 $y1 $x2 $y2)"
    }
    if {$swap} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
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

# Via in pieces PIECE long along the longer side of a box, GAP apart
# and centred, or one via area when PIECE is 0 or the box is shorter.
proc draw::via_pieces {level x1 y1 x2 y2 piece {gap 0.20}} {
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    set low  [expr {$along_x ? $x1 : $y1}]
    set high [expr {$along_x ? $x2 : $y2}]
    set count [expr {$piece > 0 ? int(floor(($high - $low + $gap) / ($piece + $gap) + 1e-9)) : 0}]
    if {$count < 2} {
        via $level $x1 $y1 $x2 $y2
        return
    }
    set start [expr {($low + $high - $count * $piece - ($count - 1) * $gap) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set a [expr {$start + $index * ($piece + $gap)}]
        set b [expr {$a + $piece}]
        if {$along_x} {
            via $level $a $y1 $b $y2
        } else {
            via $level $x1 $a $x2 $b
        }
    }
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

# ----------------------------------------------------------------------
# Transposed drawing
# ----------------------------------------------------------------------

# Runs SCRIPT in the caller's scope with x and y exchanged in every
# rectangle it paints, so a generator that draws along x draws along y.
proc draw::transposed {script} {
    variable swap
    set swap [expr {!$swap}]
    set code [catch {uplevel 1 $script} result options]
    set swap [expr {!$swap}]
    return -options $options $result
}

proc draw::flip {box} {
    lassign $box x1 y1 x2 y2
    return [list $y1 $x1 $y2 $x2]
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
