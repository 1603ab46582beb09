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

    # spaces: Metal1 (M1.b), wide Metal1 (M1.e) and the parallel run
    # beyond which it applies, Activ (Act.b) and gate contact to Activ
    # (Cnt.f)
    variable metal_space  0.18
    variable wide_space   0.22
    variable wide_run     1.00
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

# Space from strip Metal1 to a gate bar. Strip Metal1 wider than the
# wide-metal run faces the bar along more than that run (M1.e).
proc mos::bar_space {strip length metal} {
    variable metal_space
    variable wide_space
    variable wide_run
    variable cut_cover
    variable cut_to_gate
    if {$metal eq "strip"} {
        set widest [expr {$strip - max(0.0, ($wide_space - $length) / 2.0)}]
    } else {
        set widest [expr {$strip - $cut_cover - $cut_to_gate}]
    }
    return [expr {$widest > $wide_run + 1e-9 ? $wide_space : $metal_space}]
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
# Strip Metal1 keeps mos::bar_space to a gate bar. The NWell of a p row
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
    set space [bar_space $strip $length $metal]
    set metal_y1 [expr {$y + $metal_inset}]
    set metal_y2 [expr {$y2 - $metal_inset}]
    if {[dict exists $bars below]} {
        set metal_y1 [expr {max($metal_y1, [lindex [dict get $bars below] 3] + $space)}]
    }
    if {[dict exists $bars above]} {
        set metal_y2 [expr {min($metal_y2, [lindex [dict get $bars above] 1] - $space)}]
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

# ----------------------------------------------------------------------
# Finger array
# ----------------------------------------------------------------------

namespace eval mos {
    # Options of mos::array. Rows, fingers, length and width have no
    # default; the row options pass to mos::row.
    variable array_defaults {
        strip     0.46
        gate_gap  0.24
        gate_cut  0.16
        ties      {}
        tie_width 0.40
        tie_gap   0.21
        metal     3
        join      bands
        along     y
        piece     0
        bands     2
        band_gap  0.40
        row_gap   1.00
    }
    variable array_required {rows fingers length width}
    variable row_keys {fingers length width strip gate_gap gate_cut ties tie_width tie_gap}
    variable band_keys {bands band_gap}

    # Via cut with its metal cover, the wide-metal space of Metal2 to
    # Metal5 (Mn.e), and poly space (Gat.b)
    variable via_room     0.30
    variable band_space   0.24
    variable poly_space   0.18
}

proc mos::whole {options key least most} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < $least || $value > $most} {
        if {$most >= 1000000} {
            error "mos: $key is '$value', not a whole number of at least $least"
        }
        error "mos: $key is '$value', not a whole number from $least to $most"
    }
}

# Height of the strip Metal1 of an array row, which mos::row pulls back
# from the gate bar, and of one band over it
proc mos::strip_height {options} {
    variable metal_inset
    variable bar_cover
    dict with options {}
    set space [bar_space $strip $length strip]
    set pull [expr {max($metal_inset, $space + $bar_cover - $gate_gap)}]
    return [expr {$width - $metal_inset - $pull}]
}

proc mos::band_height {span bands band_gap} {
    return [expr {($span - ($bands - 1) * $band_gap) / double($bands)}]
}

# Width of the column over an inner strip: its contact and the metal
# cover on both sides
proc mos::column_width {strip} {
    variable cut_to_gate
    variable metal_cover
    return [expr {$strip - 2 * $cut_to_gate + 2 * $metal_cover}]
}

# Returns the options of an array with defaults filled in, or an error
# naming the first key that is missing, unknown or out of range.
proc mos::array_check {options} {
    variable array_defaults
    variable array_required
    variable row_keys
    variable band_keys
    variable via_room
    variable band_space
    variable poly_space
    variable poly_end
    variable wide_space

    if {[llength $options] % 2} {
        error "mos: options '$options' are not key value pairs"
    }
    foreach key [dict keys $options] {
        if {$key ni $array_required && ![dict exists $array_defaults $key]} {
            error "mos: unknown array option $key"
        }
    }
    foreach key $array_required {
        if {![dict exists $options $key]} {
            error "mos: array option $key is missing"
        }
    }
    set given $options
    set options [dict merge $array_defaults $options]

    # row options, checked as mos::row would
    set row {}
    foreach key $row_keys {
        dict set row $key [dict get $options $key]
    }
    check $row

    whole $options rows  1 1000000
    whole $options metal 2 5
    number $options row_gap [expr {2 * $poly_end + $poly_space}]
    set join [dict get $options join]
    if {$join ni {bands stacks}} {
        error "mos: join is '$join', not bands or stacks"
    }
    set along [dict get $options along]
    if {$along ni {x y}} {
        error "mos: along is '$along', not x or y"
    }

    # Every strip takes a via on its column.
    set strip [dict get $options strip]
    set column [column_width $strip]
    if {$column < $via_room - 1e-9} {
        error [format "mos: strip %s leaves a %.3f um column, less than %.2f for a via" \
            $strip $column $via_room]
    }

    set piece [dict get $options piece]
    if {![string is double -strict $piece] || ($piece != 0 && $piece < $via_room - 1e-9)} {
        error "mos: piece is '$piece', not 0 or a length of at least $via_room"
    }

    set height [strip_height $options]
    if {$join eq "bands"} {
        whole $options bands 2 1000000
        number $options band_gap $band_space
        set height [band_height $height [dict get $options bands] [dict get $options band_gap]]
        if {$height < $via_room - 1e-9} {
            error [format "mos: %d bands leave %.3f um each in a %s um finger, less than %.2f" \
                [dict get $options bands] $height [dict get $options width] $via_room]
        }
    } else {
        foreach key $band_keys {
            if {[dict exists $given $key]} {
                error "mos: $key needs join bands, not $join"
            }
        }
        if {$height < $via_room - 1e-9} {
            error [format "mos: a %s um finger leaves %.3f um of strip Metal1, less than %.2f for a via" \
                [dict get $options width] $height $via_room]
        }
    }

    # Tie Metal1 is pulled back from the outer strips, and it carries the
    # via stack to the sources.
    if {[llength [dict get $options ties]] > 0} {
        set tie_metal [expr {[dict get $options tie_width]
            - max(0.0, $wide_space - [dict get $options tie_gap])}]
        if {$tie_metal < $via_room - 1e-9} {
            error [format "mos: tie_width %s leaves %.3f um of tie Metal1, less than %.2f for a via" \
                [dict get $options tie_width] $tie_metal $via_room]
        }
    }
    return $options
}

# Draws ROWS rows of the same finger row, lower left corner of the
# first active area at X Y. Rows go in pairs that face each other and
# share one gate contact row and bar (the even row has its gate above,
# the odd one below), and the pairs stand ROW_GAP apart. Each source
# and drain strip rises on its own column. Tie columns (TIES, as in
# mos::row) rise the same way and go with the sources.
#
# With JOIN bands the columns stop under Metal(METAL), and horizontal
# bands on Metal(METAL) cross every row, BANDS to a row, source and
# drain in turn from the bottom. A band takes a via from the columns of
# its own kind only. With JOIN stacks every column is stacked up to
# Metal(METAL) along its whole strip, and the two columns of a strip in
# a facing pair join across the shared bar from Metal2 up, so that the
# caller lands the top vias wherever its own rail lies. A PIECE above 0
# cuts every column via into pieces of that length, because Magic's
# resistance extraction joins the two metals of one via area at a
# single point.
#
# ALONG x draws the whole array transposed: gates run along x, the
# fingers stack up in y and the rows stand side by side in x, with the
# lower left corner of the first active area still at X Y.
#
# Options, as key value pairs:
#   rows fingers length width   row count and the mos::row sizes
#   strip gate_gap gate_cut     as in mos::row
#   ties tie_width tie_gap      as in mos::row
#   metal                       band or stack level, Metal2 to Metal5
#   join                        bands or stacks
#   along                       y (gates along y) or x
#   piece                       column via piece length, 0 for whole
#   bands band_gap              bands to a row and the space between them
#   row_gap                     active space between pairs
# Returns a dict: rows (the mos::row dicts), sources and drains (band or
# stack boxes on Metal(METAL)), bars (one gate bar box per contact row),
# box (active areas and ties together) and metal. Transposed rows keep
# the sides of their own frame, so above is right and left is below.
proc mos::array {kind x y args} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "mos: kind '$kind' is not n or p"
    }
    set options [array_check $args]
    if {[dict get $options along] eq "y"} {
        return [array_rows $kind $x $y $options]
    }
    set drawn [draw::transposed {array_rows $kind $y $x $options}]
    return [flip_array $drawn]
}

# The rows, columns and bands of mos::array in the frame of mos::row
proc mos::array_rows {kind x y options} {
    variable row_keys
    variable metal_cover
    dict with options {}

    set row_options {}
    foreach key $row_keys {
        dict set row_options $key [dict get $options $key]
    }
    set pair_step [expr {$width + 2 * $gate_gap + $gate_cut}]
    set top [expr {$join eq "stacks" ? $metal : $metal - 1}]

    set drawn {}
    set sources {}
    set drains {}
    set bars {}
    set box {}
    set lower {}
    for {set index 0} {$index < $rows} {incr index} {
        set pair [expr {$index / 2}]
        set row_y [expr {$y + $pair * ($width + $pair_step + $row_gap) + ($index % 2) * $pair_step}]
        set side [expr {$index % 2 ? "below" : "above"}]
        set row [row $kind $x $row_y {*}$row_options gate $side]
        lappend drawn $row
        if {$index % 2 == 0} {
            lappend bars [dict get $row bars above]
        }

        # strip and tie columns
        set strips [dict get $row strips]
        set columns {}
        foreach strip $strips cut [dict get $row cuts] {
            lassign $strip - y1 - y2
            lassign $cut x1 - x2
            lappend columns [list [expr {$x1 - $metal_cover}] $y1 [expr {$x2 + $metal_cover}] $y2]
        }
        set tie_columns [dict values [dict get $row ties]]
        foreach column [concat $columns $tie_columns] {
            for {set level 2} {$level <= $top} {incr level} {
                draw::rect [draw::metal $level] {*}$column
                draw::via_pieces [expr {$level - 1}] {*}$column $piece
            }
        }

        if {$join eq "stacks"} {
            # an odd row joins its columns to the even row below it
            if {$index % 2 == 0} {
                set lower [list $columns $tie_columns]
                if {$index == $rows - 1} {
                    lappend sources {*}[sources $columns] {*}$tie_columns
                    lappend drains {*}[drains $columns]
                }
            } else {
                set joined {}
                set joined_ties {}
                foreach below [lindex $lower 0] above $columns {
                    lappend joined [list {*}[lrange $below 0 1] {*}[lrange $above 2 3]]
                }
                foreach below [lindex $lower 1] above $tie_columns {
                    lappend joined_ties [list {*}[lrange $below 0 1] {*}[lrange $above 2 3]]
                }
                foreach column [concat $joined $joined_ties] {
                    for {set level 2} {$level <= $metal} {incr level} {
                        draw::rect [draw::metal $level] {*}$column
                    }
                }
                lappend sources {*}[sources $joined] {*}$joined_ties
                lappend drains {*}[drains $joined]
            }
        } else {
            # bands across the row
            lassign [lindex $strips 0] band_x1 band_y1 - band_y2
            set band_x2 [lindex $strips end 2]
            set band_h [band_height [expr {$band_y2 - $band_y1}] $bands $band_gap]
            foreach column $tie_columns {
                set band_x1 [expr {min($band_x1, [lindex $column 0])}]
                set band_x2 [expr {max($band_x2, [lindex $column 2])}]
            }
            for {set band 0} {$band < $bands} {incr band} {
                set by1 [expr {$band_y1 + $band * ($band_h + $band_gap)}]
                set band_box [list $band_x1 $by1 $band_x2 [expr {$by1 + $band_h}]]
                draw::rect [draw::metal $metal] {*}$band_box
                if {$band % 2 == 0} {
                    lappend sources $band_box
                    set joined [concat [sources $columns] $tie_columns]
                } else {
                    lappend drains $band_box
                    set joined [drains $columns]
                }
                foreach column $joined {
                    draw::via [expr {$metal - 1}] {*}[draw::overlap $column $band_box]
                }
            }
        }

        # outline of active areas and ties
        lassign [dict get $row active] ax1 ay1 ax2 ay2
        foreach column $tie_columns {
            set ax1 [expr {min($ax1, [lindex $column 0])}]
            set ax2 [expr {max($ax2, [lindex $column 2])}]
        }
        if {$box eq {}} {
            set box [list $ax1 $ay1 $ax2 $ay2]
        } else {
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $ax1)}] [expr {min($by1, $ay1)}] \
                [expr {max($bx2, $ax2)}] [expr {max($by2, $ay2)}]]
        }
    }
    return [dict create rows $drawn sources $sources drains $drains bars $bars box $box metal $metal]
}

# Every box of an array's dict with x and y exchanged
proc mos::flip_array {drawn} {
    set rows {}
    foreach row [dict get $drawn rows] {
        set flipped [dict create active [draw::flip [dict get $row active]]]
        foreach key {gates strips cuts} {
            dict set flipped $key [lmap box [dict get $row $key] {draw::flip $box}]
        }
        foreach key {bars ties} {
            dict set flipped $key [dict map {side box} [dict get $row $key] {draw::flip $box}]
        }
        lappend rows $flipped
    }
    set result [dict create rows $rows metal [dict get $drawn metal]]
    foreach key {sources drains bars} {
        dict set result $key [lmap box [dict get $drawn $key] {draw::flip $box}]
    }
    dict set result box [draw::flip [dict get $drawn box]]
    return $result
}
