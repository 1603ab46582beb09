# ----------------------------------------------------------------------
# polyres.tcl  rppd and rhigh poly resistors for Magic
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

namespace eval polyres {
    # Magic type of each body
    variable kinds {
        rppd  ppolyres
        rhigh xpolyres
    }

    # poly head, as the kit's generator draws it
    variable head_space  0.20
    variable contact     0.16
    variable poly_over   0.07
    variable metal_over  0.05
    variable metal_inset 0.02

    # EXTBlock around the poly (Rppd.d)
    variable extblock    0.18

    variable defaults {
        kind  rppd
        along y
    }
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

proc polyres::check {options} {
    variable kinds
    variable defaults
    if {[llength $options] % 2} {
        error "polyres: options '$options' are not key value pairs"
    }
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "polyres: unknown option $key"
        }
    }
    set options [dict merge $defaults $options]
    set kind [dict get $options kind]
    if {![dict exists $kinds $kind]} {
        error "polyres: kind '$kind' is not [join [dict keys $kinds] " or "]"
    }
    set along [dict get $options along]
    if {$along ni {x y}} {
        error "polyres: along is '$along', not x or y"
    }
    return $options
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

# Length of one poly head, body edge to poly end
proc polyres::head {} {
    variable head_space
    variable contact
    variable poly_over
    return [expr {$head_space + $contact + $poly_over}]
}

# Box with its x and y swapped, so one drawing serves both directions
proc polyres::turn {along box} {
    if {$along eq "y"} {
        return $box
    }
    lassign $box a1 b1 a2 b2
    return [list $b1 $a1 $b2 $a2]
}

# ----------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------

# Draws a resistor whose body (the resistive poly, without heads) is
# X1 Y1 X2 Y2 in um, with a poly head, a contact row and a Metal1 patch
# at each end. Options: kind (rppd or rhigh) and along (y or x, the
# current's direction). Returns a dict of boxes: body, poly (heads
# included), low and high (head Metal1 at the lower or left end and at
# the upper or right end) and block, the EXTBlock rectangle that the
# caller hands to marker::place with its other blocks.
proc polyres::draw {x1 y1 x2 y2 args} {
    variable kinds
    variable head_space
    variable contact
    variable poly_over
    variable metal_over
    variable metal_inset
    variable extblock

    set options [check $args]
    set along [dict get $options along]
    set body_type [dict get $kinds [dict get $options kind]]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "polyres: empty body ($x1 $y1 $x2 $y2)"
    }

    # across (a) and along (b) the current
    lassign [turn $along [list $x1 $y1 $x2 $y2]] a1 b1 a2 b2
    if {$a2 - $a1 < $contact + 2 * $poly_over - 1e-9} {
        error "polyres: body [expr {$a2 - $a1}] um wide, too narrow for a head contact"
    }
    set head   [head]
    set bottom [expr {$b1 - $head}]
    set top    [expr {$b2 + $head}]
    set low    [expr {$b1 - $head_space}]
    set high   [expr {$b2 + $head_space}]
    set ca1    [expr {$a1 + $poly_over}]
    set ca2    [expr {$a2 - $poly_over}]
    set ma1    [expr {$a1 + $metal_inset}]
    set ma2    [expr {$a2 - $metal_inset}]

    set shapes [list \
        $body_type [list $a1 $b1 $a2 $b2] \
        poly       [list $a1 $bottom $a2 $b1] \
        poly       [list $a1 $b2 $a2 $top] \
        pc         [list $ca1 [expr {$low - $contact}] $ca2 $low] \
        pc         [list $ca1 $high $ca2 [expr {$high + $contact}]]]
    foreach {type box} $shapes {
        draw::rect $type {*}[turn $along $box]
    }

    set metal_low  [list $ma1 [expr {$low - $contact - $metal_over}] $ma2 [expr {$low + $metal_over}]]
    set metal_high [list $ma1 [expr {$high - $metal_over}] $ma2 [expr {$high + $contact + $metal_over}]]
    foreach box [list $metal_low $metal_high] {
        draw::rect metal1 {*}[turn $along $box]
    }

    set block [list [expr {$a1 - $extblock}] [expr {$bottom - $extblock}] \
        [expr {$a2 + $extblock}] [expr {$top + $extblock}]]
    return [dict create \
        body  [list $x1 $y1 $x2 $y2] \
        poly  [turn $along [list $a1 $bottom $a2 $top]] \
        low   [turn $along $metal_low] \
        high  [turn $along $metal_high] \
        block [turn $along $block]]
}
