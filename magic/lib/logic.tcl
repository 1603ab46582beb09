# ----------------------------------------------------------------------
# logic.tcl  CMOS inverters across the NWell edge of a slice row
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] mos.tcl]

namespace eval logic {
    # The NMOS ends below the well edge (NW.d 0.31) and the PMOS starts
    # inside it (NW.c 0.31), and one gate contact row between them serves
    # both.
    variable n_space  0.34
    variable p_space  0.32
    variable length   0.13
    variable strip    0.46
    variable gate_cut 0.16

    # input pad on Metal1 and Metal2, kept off the source strip by the
    # wide-metal space (M1.e), and the output column on Metal2
    variable pad      0.40
    variable pad_gap  0.22
    variable column   0.30
    variable via      0.30
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc logic::span {} {
    variable length
    variable strip
    return [mos::span 1 $length $strip]
}

# Width from the outer edge of the input pad to the far side of the active area
proc logic::extent {} {
    variable pad
    variable pad_gap
    return [expr {$pad + $pad_gap + [span]}]
}

proc logic::middle {box} {
    lassign $box x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

# ----------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------

# Draws an inverter with the left edge of both active areas at X: an
# NMOS N_WIDTH wide below the NWell edge with its source on the VSS rail,
# a PMOS P_WIDTH wide above it with its source on the VDD rail, and the
# common gate contact between them. INPUT (left or right) is the side of
# the input pad, and the drains lie on the other side. Returns a dict of
# Metal2 boxes: input (the pad) and output (the column from the NMOS
# drain to the PMOS drain), and the two rows' dicts n and p.
proc logic::inverter {x n_width p_width {input left}} {
    variable n_space
    variable p_space
    variable length
    variable strip
    variable gate_cut
    variable pad
    variable pad_gap
    variable column
    variable via

    if {$input ni {left right}} {
        error "logic: input side '$input' is not left or right"
    }
    set n_top    [expr {$slice::well_bottom - $n_space}]
    set p_bottom [expr {$slice::well_bottom + $p_space}]
    set gate_gap [expr {($p_bottom - $n_top - $gate_cut) / 2.0}]
    set common [list fingers 1 length $length strip $strip gate_cut $gate_cut gate_gap $gate_gap]
    set n [mos::row n $x [expr {$n_top - $n_width}] width $n_width gate above {*}$common]
    set p [mos::row p $x $p_bottom width $p_width gate below {*}$common]

    # sources to the rails
    set source [expr {$input eq "left" ? 0 : 1}]
    set drain  [expr {1 - $source}]
    lassign [lindex [dict get $n strips] $source] x1 - x2 y2
    draw::rect metal1 $x1 0 $x2 $y2
    lassign [lindex [dict get $p strips] $source] x1 y1 x2
    draw::rect metal1 $x1 $y1 $x2 $slice::height

    # output column over both drains
    # The outer strip's middle falls between grid points, so the column
    # is snapped whole to keep its width.
    set cx1 [draw::snap [expr {[middle [lindex [dict get $n strips] $drain]] - $column / 2.0}]]
    set cx2 [expr {$cx1 + $column}]
    set low  [lindex [dict get $n strips] $drain 3]
    set high [lindex [dict get $p strips] $drain 1]
    draw::via 1 $cx1 [expr {$low - $via}] $cx2 $low
    draw::via 1 $cx1 $high $cx2 [expr {$high + $via}]
    set output [list $cx1 [expr {$low - $via}] $cx2 [expr {$high + $via}]]
    draw::rect metal2 {*}$output

    # input pad beside the source strip, joined to the gate bar
    lassign [dict get $n bars above] bx1 by1 bx2 by2
    lassign [dict get $n active] ax1 - ax2
    if {$input eq "left"} {
        set px2 [expr {$ax1 - $pad_gap}]
        set px1 [expr {$px2 - $pad}]
        draw::rect metal1 $px1 $by1 $bx1 $by2
    } else {
        set px1 [expr {$ax2 + $pad_gap}]
        set px2 [expr {$px1 + $pad}]
        draw::rect metal1 $bx2 $by1 $px2 $by2
    }
    set bar_middle [expr {($by1 + $by2) / 2.0}]
    set box [list $px1 [expr {$bar_middle - $pad / 2.0}] $px2 [expr {$bar_middle + $pad / 2.0}]]
    draw::rect metal1 {*}$box
    draw::rect metal2 {*}$box
    draw::via 1 {*}$box

    return [dict create input $box output $output n $n p $p]
}
