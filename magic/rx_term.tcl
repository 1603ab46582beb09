# ----------------------------------------------------------------------
# rx_term.tcl  input termination, 50 ohm rppd per side to VCM
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib marker.tcl]

namespace eval rx_term {
    # resistor body, current along y
    variable width       40.0
    variable length      7.425

    # poly head, as the kit's rppd generator draws it
    variable head_space  0.20
    variable contact     0.16
    variable poly_over   0.07
    variable metal_over  0.05
    variable metal_inset 0.02

    # The lower pSD edge must stay 0.31 um from the tap strip's pSD
    # (y = 0.25), and the resistors' pSD must be merged or 0.31 um apart.
    variable bottom      0.80
    variable margin      0.44
    variable gap         0.72

    # EXTBlock over the poly (Rppd.d)
    variable extblock    0.18

    # head metal and the via columns down to the VCM track
    variable rail_space  0.21
    variable pin_height  1.20
    variable vcm_top     9.60
    variable columns     8
    variable column      0.96
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc rx_term::sites {} {
    variable width
    variable margin
    variable gap
    set least [expr {2 * $margin + 2 * $width + $gap}]
    return [expr {int(ceil($least / $slice::pitch - 1e-6))}]
}

proc rx_term::head {} {
    variable head_space
    variable contact
    variable poly_over
    return [expr {$head_space + $contact + $poly_over}]
}

# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

# Body from y1 to y2 with a contact row in the head at each end
proc rx_term::resistor {x1 x2 y1 y2} {
    variable head_space
    variable contact
    variable poly_over
    set head [head]

    draw::rect ppolyres $x1 $y1 $x2 $y2
    draw::rect poly $x1 [expr {$y1 - $head}] $x2 $y1
    draw::rect poly $x1 $y2 $x2 [expr {$y2 + $head}]

    set cx1  [expr {$x1 + $poly_over}]
    set cx2  [expr {$x2 - $poly_over}]
    set low  [expr {$y1 - $head_space}]
    set high [expr {$y2 + $head_space}]
    draw::rect pc $cx1 [expr {$low - $contact}] $cx2 $low
    draw::rect pc $cx1 $high $cx2 [expr {$high + $contact}]
}

# Lower head: Metal1 on the contact row, Metal2 pin over it
proc rx_term::input {name index x1 x2 y1} {
    variable head_space
    variable metal_over
    variable metal_inset
    variable rail_space
    variable pin_height

    set mx1 [expr {$x1 + $metal_inset}]
    set mx2 [expr {$x2 - $metal_inset}]
    set my1 [expr {[lindex [slice::rail VSS] 1] + $rail_space}]
    set my2 [expr {$y1 - $head_space + $metal_over}]
    set py2 [expr {$my1 + $pin_height}]

    draw::rect metal1 $mx1 $my1 $mx2 $my2
    draw::rect metal2 $mx1 $my1 $mx2 $py2
    draw::via 1 $mx1 $my1 $mx2 $my2
    draw::pin $name metal2 $index signal $mx1 $my1 $mx2 $py2
}

# Upper heads: one Metal1 strip over both contact rows, and via columns
# from it to the VCM track on Metal5
proc rx_term::common {x1 x2 y2 starts} {
    variable width
    variable head_space
    variable metal_over
    variable metal_inset
    variable vcm_top
    variable columns
    variable column

    set my1 [expr {$y2 + $head_space - $metal_over}]
    draw::rect metal1 [expr {$x1 + $metal_inset}] $my1 [expr {$x2 - $metal_inset}] $vcm_top

    lassign [slice::track VCM] ty1 ty2
    set pitch [expr {$width / $columns}]
    foreach start $starts {
        for {set index 0} {$index < $columns} {incr index} {
            set middle [expr {$start + ($index + 0.5) * $pitch}]
            set cx1 [expr {$middle - $column / 2.0}]
            set cx2 [expr {$middle + $column / 2.0}]
            draw::rect metal2 $cx1 $my1 $cx2 $vcm_top
            draw::rect metal3 $cx1 $my1 $cx2 $vcm_top
            draw::rect metal4 $cx1 $ty1 $cx2 $vcm_top
            foreach level {1 2 3} {
                draw::via $level $cx1 $my1 $cx2 $vcm_top
            }
            draw::via 4 $cx1 $ty1 $cx2 $ty2
        }
    }
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc rx_term::draw {cell} {
    variable width
    variable length
    variable bottom
    variable margin
    variable extblock

    set cell_width [slice::template $cell [sites] 3]
    set y1 [expr {$bottom + [head]}]
    set y2 [expr {$y1 + $length}]
    set top [expr {$y2 + [head]}]
    set left  $margin
    set right [expr {$cell_width - $margin - $width}]

    set blocks {}
    foreach {name index x1} [list INP 1 $left INN 2 $right] {
        set x2 [expr {$x1 + $width}]
        resistor $x1 $x2 $y1 $y2
        input $name $index $x1 $x2 $y1
        lappend blocks [list [expr {$x1 - $extblock}] [expr {$bottom - $extblock}] \
            [expr {$x2 + $extblock}] [expr {$top + $extblock}]]
    }
    common $left [expr {$right + $width}] $y2 [list $left $right]
    marker::place ${cell}_extblock 111 0 $blocks
}

rx_term::draw rx_term
