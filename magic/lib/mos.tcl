# ----------------------------------------------------------------------
# mos.tcl  lv MOS finger rows for Magic
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

namespace eval mos {
    # Magic types of each kind: diffusion, gate, contact, tie, tie contact
    variable kinds {
        n {ndiff nfet ndc psd psc}
        p {pdiff pfet pdc nsd nsc}
    }

    # contacts, their covers and the poly end
    variable contact      0.16
    variable cut_cover    0.07
    variable cut_to_gate  0.11
    variable bar_cover    0.05
    variable metal_cover  0.05
    variable metal_inset  0.02
    variable poly_end     0.18

    # spaces: Metal1 (M1.b), wide Metal1 (M1.e), Activ (Act.b) and gate
    # contact to Activ (Cnt.f)
    variable metal_space  0.18
    variable wide_space   0.22
    variable active_space 0.21
    variable contact_gap  0.14

    # Options of mos::row. Fingers, length and width have no default.
    variable defaults {
        strip     0.46
        gate      above
        gate_gap  0.24
        gate_cut  0.16
        metal     strip
        ties      {}
        contacts  {}
        tie_width 0.30
        tie_gap   0.21
    }
    variable required {fingers length width}
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

proc mos::number {options key least} {
    set value [dict get $options $key]
    if {![string is double -strict $value]} {
        error "mos: $key is '$value', not a number"
    }
    if {$value < $least - 1e-9} {
        error "mos: $key is $value, less than $least"
    }
}

# Returns the options of a row with defaults filled in, or an error
# naming the first key that is missing, unknown or out of range.
proc mos::check {options} {
    variable defaults
    variable required
    variable contact
    variable cut_cover
    variable cut_to_gate
    variable active_space
    variable contact_gap

    if {[llength $options] % 2} {
        error "mos: options '$options' are not key value pairs"
    }
    foreach key [dict keys $options] {
        if {$key ni $required && ![dict exists $defaults $key]} {
            error "mos: unknown option $key"
        }
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            error "mos: option $key is missing"
        }
    }
    set options [dict merge $defaults $options]

    set fingers [dict get $options fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "mos: fingers is '$fingers', not a whole number of at least 1"
    }
    number $options length    0.13
    number $options width     [expr {$contact + 2 * $cut_cover}]
    number $options strip     [expr {$contact + 2 * $cut_to_gate}]
    number $options gate_gap  $contact_gap
    number $options gate_cut  $contact
    number $options tie_width [expr {$contact + 2 * $cut_cover}]
    number $options tie_gap   $active_space

    set gate [dict get $options gate]
    if {$gate ni {above below both}} {
        error "mos: gate is '$gate', not above, below or both"
    }
    set metal [dict get $options metal]
    if {$metal ni {strip cut}} {
        error "mos: metal is '$metal', not strip or cut"
    }
    set ties [dict get $options ties]
    foreach side $ties {
        if {$side ni {left right}} {
            error "mos: tie side '$side' is not left or right"
        }
    }
    if {[llength [lsort -unique $ties]] != [llength $ties]} {
        error "mos: ties '$ties' name a side twice"
    }

    # gate contact row of each finger, for a row whose fingers split
    # between two gate nets
    set contacts [dict get $options contacts]
    if {$contacts ne ""} {
        if {$gate ne "both"} {
            error "mos: contacts need gate both, not $gate"
        }
        if {[llength $contacts] != $fingers} {
            error "mos: contacts name [llength $contacts] fingers, not $fingers"
        }
        foreach side $contacts {
            if {$side ni {above below}} {
                error "mos: contact side '$side' is not above or below"
            }
        }
        foreach side {above below} {
            if {$side ni $contacts} {
                error "mos: contacts leave the $side row without a finger"
            }
        }
    }
    return $options
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

# Width of the active area of FINGERS gates
proc mos::span {fingers length strip} {
    return [expr {$fingers * ($strip + $length) + $strip}]
}

# Poly under a gate contact, at least as wide as the contact needs
proc mos::head {gate_x1 gate_x2} {
    variable contact
    variable cut_cover
    set least [expr {$contact + 2 * $cut_cover}]
    if {$gate_x2 - $gate_x1 >= $least - 1e-9} {
        return [list $gate_x1 $gate_x2]
    }
    set middle [expr {($gate_x1 + $gate_x2) / 2.0}]
    return [list [expr {$middle - $least / 2.0}] [expr {$middle + $least / 2.0}]]
}

# Drain strips, every odd one, or only those named NET when NAMES gives
# a net for each drain from left to right
proc mos::drains {strips {names {}} {net {}}} {
    set found {}
    for {set index 1} {$index < [llength $strips]} {incr index 2} {
        if {$names eq {} || [lindex $names [expr {$index / 2}]] eq $net} {
            lappend found [lindex $strips $index]
        }
    }
    return $found
}

proc mos::sources {strips} {
    set found {}
    for {set index 0} {$index < [llength $strips]} {incr index 2} {
        lappend found [lindex $strips $index]
    }
    return $found
}

# ----------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------

# Draws an n or p finger row with the lower left corner of its active
# area at X Y (um), fingers across x. Options, as key value pairs:
#   fingers length width  gate count, gate length, finger width
#   strip                 source and drain strip width
#   gate                  gate contact row and Metal1 bar: above, below or both
#   gate_gap gate_cut     active edge to gate contact, contact row height
#   metal                 strip Metal1 as wide as the strip or as its contact
#   ties                  tie columns on the left, the right or both
#   tie_width tie_gap     tie column width, and its gap to the active area
#   contacts              with gate both, the row (above or below) of each
#                         finger, so the two bars carry two gate nets
# Strip Metal1 keeps the Metal1 space to a gate bar. The NWell of a p row
# is the caller's. Returns a dict of boxes: active, gates, strips (Metal1,
# sources even, drains odd), cuts, bars (by side) and ties (by side).
proc mos::row {kind x y args} {
    variable kinds
    variable contact
    variable cut_cover
    variable cut_to_gate
    variable bar_cover
    variable metal_cover
    variable metal_inset
    variable metal_space
    variable wide_space
    variable poly_end

    if {![dict exists $kinds $kind]} {
        error "mos: kind '$kind' is not n or p"
    }
    set options [check $args]
    dict with options {}
    lassign [dict get $kinds $kind] diffusion gate_type cut_type tie_type tie_cut_type

    set pitch [expr {$strip + $length}]
    set x2 [expr {$x + [span $fingers $length $strip]}]
    set y2 [expr {$y + $width}]
    draw::rect $diffusion $x $y $x2 $y2

    # gate contact rows
    set sides [expr {$gate eq "both" ? {above below} : [list $gate]}]
    set rows {}
    foreach side $sides {
        if {$side eq "above"} {
            set cut_y1 [expr {$y2 + $gate_gap}]
            set cut_y2 [expr {$cut_y1 + $gate_cut}]
        } else {
            set cut_y2 [expr {$y - $gate_gap}]
            set cut_y1 [expr {$cut_y2 - $gate_cut}]
        }
        dict set rows $side [list $cut_y1 $cut_y2]
    }

    # gates, each joined to its own contact rows
    set gates {}
    set joined {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate_x1 [expr {$x + $strip + $finger * $pitch}]
        set gate_x2 [expr {$gate_x1 + $length}]
        set own [expr {$contacts eq "" ? $sides : [list [lindex $contacts $finger]]}]
        set poly_y1 [expr {"below" in $own ? [lindex [dict get $rows below] 0] - $cut_cover : $y - $poly_end}]
        set poly_y2 [expr {"above" in $own ? [lindex [dict get $rows above] 1] + $cut_cover : $y2 + $poly_end}]
        draw::rect $gate_type $gate_x1 $y $gate_x2 $y2
        draw::rect poly $gate_x1 $poly_y1 $gate_x2 $y
        draw::rect poly $gate_x1 $y2 $gate_x2 $poly_y2
        lappend gates [list $gate_x1 $y $gate_x2 $y2]

        lassign [head $gate_x1 $gate_x2] head_x1 head_x2
        set middle [expr {($gate_x1 + $gate_x2) / 2.0}]
        set cut_x1 [expr {min($gate_x1 + $cut_cover, $middle - $contact / 2.0)}]
        set cut_x2 [expr {max($gate_x2 - $cut_cover, $middle + $contact / 2.0)}]
        foreach side $own {
            lassign [dict get $rows $side] cut_y1 cut_y2
            if {$head_x1 < $gate_x1} {
                draw::rect poly $head_x1 [expr {$cut_y1 - $cut_cover}] $head_x2 [expr {$cut_y2 + $cut_cover}]
            }
            draw::rect pc $cut_x1 $cut_y1 $cut_x2 $cut_y2
            dict lappend joined $side [list $head_x1 $head_x2]
        }
    }

    # gate bars over the contact rows, from the first head on each to the last
    set bars {}
    dict for {side row} $rows {
        lassign $row cut_y1 cut_y2
        set bar_x1 [lindex [dict get $joined $side] 0 0]
        set bar_x2 [lindex [dict get $joined $side] end 1]
        set bar [list $bar_x1 [expr {$cut_y1 - $bar_cover}] $bar_x2 [expr {$cut_y2 + $bar_cover}]]
        draw::rect metal1 {*}$bar
        dict set bars $side $bar
    }

    # strip Metal1 and contact ends, clear of the bars
    set metal_y1 [expr {$y + $metal_inset}]
    set metal_y2 [expr {$y2 - $metal_inset}]
    if {[dict exists $bars below]} {
        set metal_y1 [expr {max($metal_y1, [lindex [dict get $bars below] 3] + $metal_space)}]
    }
    if {[dict exists $bars above]} {
        set metal_y2 [expr {min($metal_y2, [lindex [dict get $bars above] 1] - $metal_space)}]
    }
    set cut_y1 [expr {max($y + $cut_cover, $metal_y1 + $metal_cover)}]
    set cut_y2 [expr {min($y2 - $cut_cover, $metal_y2 - $metal_cover)}]
    if {$cut_y2 - $cut_y1 < $contact - 1e-9} {
        error "mos: no room for a strip contact between the gate bars"
    }

    # Source and drain strips. Strip Metal1 beside a gate shorter than the
    # wide-metal space (M1.e) is pulled back from the gate.
    set pullback [expr {max(0.0, ($wide_space - $length) / 2.0)}]
    set strips {}
    set cuts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set strip_x1 [expr {$x + $index * $pitch}]
        set strip_x2 [expr {$strip_x1 + $strip}]
        set cut_x1 [expr {$strip_x1 + ($index == 0 ? $cut_cover : $cut_to_gate)}]
        set cut_x2 [expr {$strip_x2 - ($index == $fingers ? $cut_cover : $cut_to_gate)}]
        draw::rect $cut_type $cut_x1 $cut_y1 $cut_x2 $cut_y2
        lappend cuts [list $cut_x1 $cut_y1 $cut_x2 $cut_y2]
        if {$metal eq "strip"} {
            set box [list [expr {$strip_x1 + ($index == 0 ? 0 : $pullback)}] $metal_y1 \
                [expr {$strip_x2 - ($index == $fingers ? 0 : $pullback)}] $metal_y2]
        } else {
            set box [list $cut_x1 $metal_y1 $cut_x2 $metal_y2]
        }
        draw::rect metal1 {*}$box
        lappend strips $box
    }

    # Tie columns beside the active area. Their Metal1 keeps the wide-metal
    # space to the outer strips.
    set tie_boxes {}
    foreach side $ties {
        if {$side eq "left"} {
            set tie_x2 [expr {$x - $tie_gap}]
            set tie_x1 [expr {$tie_x2 - $tie_width}]
            set metal_x1 $tie_x1
            set metal_x2 [expr {min($tie_x2, [lindex $strips 0 0] - $wide_space)}]
        } else {
            set tie_x1 [expr {$x2 + $tie_gap}]
            set tie_x2 [expr {$tie_x1 + $tie_width}]
            set metal_x1 [expr {max($tie_x1, [lindex $strips end 2] + $wide_space)}]
            set metal_x2 $tie_x2
        }
        set tie_cut [list [expr {$tie_x1 + $cut_cover}] [expr {$y + $cut_cover}] \
            [expr {$tie_x2 - $cut_cover}] [expr {$y2 - $cut_cover}]]
        if {$metal_x1 > [lindex $tie_cut 0] + 1e-9 || $metal_x2 < [lindex $tie_cut 2] - 1e-9} {
            error "mos: tie_gap $tie_gap leaves no room for the tie's Metal1"
        }
        draw::rect $tie_type $tie_x1 $y $tie_x2 $y2
        draw::rect $tie_cut_type {*}$tie_cut
        set box [list $metal_x1 [expr {$y + $metal_inset}] $metal_x2 [expr {$y2 - $metal_inset}]]
        draw::rect metal1 {*}$box
        dict set tie_boxes $side $box
    }

    return [dict create active [list $x $y $x2 $y2] gates $gates strips $strips \
        cuts $cuts bars $bars ties $tie_boxes]
}
