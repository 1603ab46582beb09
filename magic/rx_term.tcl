# ----------------------------------------------------------------------
# rx_term.tcl  input termination, 50 ohm rppd per side to VCM
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]
source [file join $::ciopad_root magic lib marker.tcl]
source [file join $::ciopad_root magic lib polyres.tcl]

namespace eval rx_term {
    # resistor body, current along y
    variable width       40.0
    variable length      7.425

    # The lower pSD edge must stay 0.31 um from the tap strip's pSD
    # (y = 0.25), and the resistors' pSD must be merged or 0.31 um apart.
    variable bottom      0.80
    variable margin      0.44
    variable gap         0.72

    # head metal and the via columns down to the VCM track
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

# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

# Lower head: Metal1 down from the contact row, Metal2 pin over it
proc rx_term::input {name index head} {
    variable pin_height

    lassign $head mx1 - mx2 my2
    set my1 [expr {[lindex [slice::rail VSS] 1] + $slice::rail_space}]
    set py2 [expr {$my1 + $pin_height}]

    draw::rect metal1 $mx1 $my1 $mx2 $my2
    draw::rect metal2 $mx1 $my1 $mx2 $py2
    draw::via 1 $mx1 $my1 $mx2 $my2
    draw::pin $name metal2 $index signal $mx1 $my1 $mx2 $py2
}

# Upper heads: one Metal1 strip from the left head to the right one, and
# via columns from it to the VCM track on Metal5
proc rx_term::common {left right starts} {
    variable width
    variable vcm_top
    variable columns
    variable column

    lassign $left mx1 my1
    set mx2 [lindex $right 2]
    draw::rect metal1 $mx1 $my1 $mx2 $vcm_top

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

    set cell_width [slice::template $cell [sites] 3]
    set y1 [expr {$bottom + [polyres::head]}]
    set y2 [expr {$y1 + $length}]
    set left  $margin
    set right [expr {$cell_width - $margin - $width}]

    set blocks {}
    set heads {}
    foreach {name index x1} [list INP 1 $left INN 2 $right] {
        set resistor [polyres::draw $x1 $y1 [expr {$x1 + $width}] $y2]
        input $name $index [dict get $resistor low]
        lappend heads [dict get $resistor high]
        lappend blocks [dict get $resistor block]
    }
    common {*}$heads [list $left $right]
    marker::place ${cell}_extblock 111 0 $blocks
}

rx_term::draw rx_term
