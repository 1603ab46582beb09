# ----------------------------------------------------------------------
# esd_dual.tcl  dual diode generator, metal styles A to D
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

namespace eval esd_dual {
    variable keys {
        style fingers finger_width segments segment_space anode_width
        cathode_width gap metal_space top_cathode cathode_offset
        cut cut_gap cut_shift
        bus_width bar_width ring_width well_enclosure well_space pad_bus
    }
    variable top_names {Metal2 2 Metal3 3 Metal4 4 Metal5 5}
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

proc esd_dual::defaults {} {
    return {
        style          A
        fingers        2
        finger_width   40.0
        segments       5
        segment_space  0.80
        anode_width    0.90
        cathode_width  4.00
        gap            0.50
        metal_space    0.24
        top_cathode    Metal5
        cathode_offset {0 0 0 0}
        cut            {}
        cut_gap        0
        cut_shift      0
        bus_width      4.00
        bar_width      1.00
        ring_width     1.00
        well_enclosure 0.50
        well_space     0.50
        pad_bus        4.00
    }
}

proc esd_dual::fail {message} {
    return -code error "esd_dual: $message"
}

proc esd_dual::number {params key} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        fail "$key is '$value', not a number"
    }
    return $value
}

proc esd_dual::check {params} {
    variable keys
    variable top_names

    foreach key $keys {
        if {![dict exists $params $key]} {
            fail "parameter $key is missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            fail "unknown parameter $key"
        }
    }

    set style [string toupper [dict get $params style]]
    if {$style ni {A B C D}} {
        fail "style '[dict get $params style]' is not drawn (A, B, C or D)"
    }

    foreach key {fingers segments} {
        set value [dict get $params $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$key is '$value', not a whole number of at least 1"
        }
    }
    foreach key {finger_width segment_space anode_width cathode_width gap
                 metal_space bus_width bar_width ring_width well_enclosure
                 well_space pad_bus} {
        if {[number $params $key] <= 0} {
            fail "$key is [dict get $params $key], not above zero"
        }
    }

    # Every PAD and rail line is wider than 0.39 um and runs beside its
    # neighbour for more than 1 um, so the wide-line space of Metal2 to
    # Metal5 (Mn.e) holds on every level, Metal1 (M1.e, 0.22 um) included.
    if {[dict get $params metal_space] < 0.24} {
        fail "metal_space [dict get $params metal_space] is under 0.24 um (Mn.e)"
    }
    if {[dict get $params gap] < [dict get $params metal_space]} {
        fail "gap is less than metal_space"
    }
    if {[dict get $params anode_width] < 0.31} {
        fail "anode_width [dict get $params anode_width] leaves no contact row"
    }
    if {[dict get $params cathode_width] < 0.31} {
        fail "cathode_width [dict get $params cathode_width] leaves no contact row"
    }

    set length [expr {[dict get $params finger_width] / [dict get $params segments]}]
    if {abs([draw::snap $length] - $length) > 1e-9} {
        fail "finger_width / segments = $length um is off the 5 nm grid"
    }

    set top [dict get $params top_cathode]
    if {![dict exists $top_names $top]} {
        fail "top_cathode is '$top', not one of [dict keys $top_names]"
    }
    set levels [expr {[dict get $top_names $top] - 1}]
    set offsets [dict get $params cathode_offset]
    if {![string is list $offsets]} {
        fail "cathode_offset '$offsets' is not a list of numbers"
    }
    if {[llength $offsets] != $levels} {
        fail "cathode_offset has [llength $offsets] values, $top needs $levels (Metal2 up)"
    }
    foreach offset $offsets {
        if {![string is double -strict $offset] || $offset < 0} {
            fail "cathode_offset value '$offset' is not a number of at least 0"
        }
    }

    # The style letter names the metal stack, so its parameters must agree
    set offset_sum 0
    foreach offset $offsets {
        set offset_sum [expr {$offset_sum + $offset}]
    }
    set cut [dict get $params cut]
    if {![string is list $cut]} {
        fail "cut '$cut' is not a list of piece lengths"
    }
    foreach key {cut_gap cut_shift} {
        number $params $key
    }
    if {$style in {A B C} && $offset_sum > 0} {
        fail "style $style has no cathode offset, cathode_offset is {$offsets}"
    }
    if {$style eq "D" && $offset_sum == 0} {
        fail "style D needs a cathode offset above zero on some metal"
    }
    if {$style in {A D} && ([llength $cut] > 0
            || [dict get $params cut_gap] != 0 || [dict get $params cut_shift] != 0)} {
        fail "style $style has full stripes, so cut, cut_gap and cut_shift stay empty and 0"
    }
    if {$style in {B C}} {
        cut_check $params $style
    }

    # Cathode metal left on a shared stripe; every level carries a via
    set ext [expr {([dict get $params gap] - [dict get $params metal_space]) / 2.0}]
    set level 2
    foreach offset $offsets {
        set width [expr {[dict get $params cathode_width] + 2 * $ext - 2 * $offset}]
        if {$width < 0.30 - 1e-9} {
            fail [format "cathode offset %s on Metal%d leaves %.3f um of cathode metal, under 0.30 um" \
                $offset $level $width]
        }
        incr level
    }
    return [dict set params style $style]
}

# ----------------------------------------------------------------------
# Cut metal of styles B and C
# ----------------------------------------------------------------------

# cut holds the piece length of the PAD stripe and, if it differs, of the
# rail stripe.  One PAD piece sits on each segment, so the cut period
# must equal the segment pitch.
proc esd_dual::cut_lengths {params} {
    set cut [dict get $params cut]
    if {[llength $cut] == 1} {
        lappend cut [lindex $cut 0]
    }
    return $cut
}

proc esd_dual::cut_check {params style} {
    set cut [dict get $params cut]
    if {[llength $cut] < 1 || [llength $cut] > 2} {
        fail "style $style needs cut as one or two piece lengths, not {$cut}"
    }
    foreach value $cut {
        if {![string is double -strict $value] || $value <= 0} {
            fail "cut value '$value' is not a length above zero"
        }
    }
    lassign [cut_lengths $params] anode_piece cathode_piece
    set length [expr {[dict get $params finger_width] / [dict get $params segments]}]
    set pitch  [expr {$length + [dict get $params segment_space]}]
    set gap    [dict get $params cut_gap]
    set shift  [dict get $params cut_shift]
    set space  [dict get $params metal_space]

    if {abs($anode_piece + $gap - $pitch) > 1e-6} {
        fail [format "cut %.7g + cut_gap %.7g is not the segment pitch %.7g um" \
            $anode_piece $gap $pitch]
    }
    if {$anode_piece > $length - 0.14 + 1e-9} {
        fail [format "PAD piece %.3f um leaves no contact inset on a %.3f um segment" \
            $anode_piece $length]
    }
    if {$anode_piece < 0.50 || $cathode_piece < 0.50} {
        fail "cut pieces {$cut} are under 0.50 um, too short for a contact and a via"
    }
    if {$pitch - $cathode_piece < $space - 1e-9} {
        fail [format "rail pieces %.3f um at pitch %.3f um are closer than metal_space" \
            $cathode_piece $pitch]
    }
    if {$style eq "B" && $shift != 0} {
        fail "style B keeps its pieces aligned, cut_shift is $shift"
    }
    if {$style eq "B" && $cathode_piece != $anode_piece} {
        fail "style B has equal PAD and rail pieces, cut is {$cut}"
    }
    if {$style eq "C" && ($shift <= 0 || $shift >= $pitch)} {
        fail [format "style C needs cut_shift above 0 and under the pitch %.3f um, not %s" \
            $pitch $shift]
    }
}

# Spans along the stripes, from the bottom of the first segment at y_seg.
# Rail pieces are clipped to the ladder from y_low to y_high, and a piece
# that ends near the bus or the bar would leave a sliver, so it is refused.
proc esd_dual::cut_spans {params y_seg y_low y_high bus_top bar_bottom} {
    dict with params {}
    lassign [cut_lengths $params] anode_piece cathode_piece
    set length [expr {$finger_width / $segments}]
    set pitch  [expr {$length + $segment_space}]

    set anode {}
    for {set s 0} {$s < $segments} {incr s} {
        set middle [expr {$y_seg + $s * $pitch + $length / 2.0}]
        lappend anode [list [expr {$middle - $anode_piece / 2.0}] [expr {$middle + $anode_piece / 2.0}]]
    }

    set cathode {}
    for {set s -1} {$s <= $segments} {incr s} {
        set middle [expr {$y_seg + $s * $pitch + $length / 2.0 + $cut_shift}]
        set y1 [expr {max($y_low, $middle - $cathode_piece / 2.0)}]
        set y2 [expr {min($y_high, $middle + $cathode_piece / 2.0)}]
        if {$y2 - $y1 < 1e-9} {
            continue
        }
        foreach {edge end} [list $y1 $bus_top $bar_bottom $y2] {
            set space [expr {$edge - $end}]
            if {$space > 1e-9 && $space < $metal_space - 1e-9} {
                fail [format "a rail piece at y %.3f to %.3f um ends %.3f um from the bus or bar" \
                    $y1 $y2 $space]
            }
        }
        if {$y2 <= $bus_top + 1e-9 || $y1 >= $bar_bottom - 1e-9} {
            continue
        }
        lappend cathode [list $y1 $y2]
    }
    return [dict create anode $anode cathode $cathode]
}

# ----------------------------------------------------------------------
# One diode: rail ladder, anode stripes and metal stack
# ----------------------------------------------------------------------

# Draws one diode with its rail ladder from x0, y0 up.  Returns the
# rail and anode columns and the bus box for the caller.
proc esd_dual::diode {params kind x0 y0} {
    dict with params {}
    if {$kind eq "up"} {
        set rail_type  nsd
        set rail_cont  nsc
        set anode_type pdiode
        set anode_cont pdic
    } else {
        set rail_type  psd
        set rail_cont  psc
        set anode_type ndiode
        set anode_cont ndic
    }

    set pitch   [expr {$cathode_width + 2 * $gap + $anode_width}]
    set width   [expr {($fingers + 1) * $cathode_width + $fingers * ($anode_width + 2 * $gap)}]
    set length  [expr {$finger_width / $segments}]
    set span    [expr {$segments * $length + ($segments - 1) * $segment_space}]
    set ext     [expr {($gap - $metal_space) / 2.0}]
    set y_seg   [expr {$y0 + $bus_width + $gap}]
    set y_bar   [expr {$y_seg + $span + $gap}]
    set y_top   [expr {$y_bar + $bar_width}]
    set x1      $x0
    set x2      [expr {$x0 + $width}]
    set bus_top [expr {$y0 + $bus_width + $ext}]
    set bar_bottom [expr {$y_bar - $ext}]

    # Styles B and C cut every metal below the top cathode metal
    set cut_style [expr {[llength $cut] > 0}]
    if {$cut_style} {
        set spans [cut_spans $params $y_seg $y0 $y_top $bus_top $bar_bottom]
        set anode_spans   [dict get $spans anode]
        set cathode_spans [dict get $spans cathode]
    }

    # rail ladder: rails, bottom bus and top bar in one Activ shape
    set rails {}
    for {set r 0} {$r <= $fingers} {incr r} {
        set rx [expr {$x0 + $r * $pitch}]
        lappend rails [list $rx [expr {$rx + $cathode_width}]]
        draw::rect $rail_type $rx $y0 [expr {$rx + $cathode_width}] $y_top
    }
    draw::rect $rail_type $x1 $y0 $x2 [expr {$y0 + $bus_width}]
    draw::rect $rail_type $x1 $y_bar $x2 $y_top

    set anodes {}
    for {set f 0} {$f < $fingers} {incr f} {
        set ax [expr {$x0 + $cathode_width + $gap + $f * $pitch}]
        lappend anodes [list $ax [expr {$ax + $anode_width}]]
    }

    # Metal1 cathode: ladder grown into the gaps, outer edges flush
    set rail_spans [list [list $y0 $y_top]]
    if {$cut_style} {
        set rail_spans $cathode_spans
    }
    set cathode_m1 {}
    foreach rail $rails {
        lassign $rail rx1 rx2
        set mx1 [expr {$rx1 == $x1 ? $rx1 : $rx1 - $ext}]
        set mx2 [expr {$rx2 == $x2 ? $rx2 : $rx2 + $ext}]
        foreach rail_span $rail_spans {
            lappend cathode_m1 [list $mx1 [lindex $rail_span 0] $mx2 [lindex $rail_span 1]]
        }
    }
    lappend cathode_m1 [list $x1 $y0 $x2 $bus_top]
    lappend cathode_m1 [list $x1 $bar_bottom $x2 $y_top]
    foreach box $cathode_m1 {
        draw::rect metal1 {*}$box
    }

    # Metal1 anode stripes, or one piece on each segment
    set anode_y1 [expr {$y_seg - $ext}]
    set anode_y2 [expr {$y_seg + $span + $ext}]
    set pad_spans [list [list $anode_y1 $anode_y2]]
    if {$cut_style} {
        set pad_spans $anode_spans
    }
    set anode_pieces {}
    foreach anode $anodes {
        lassign $anode ax1 ax2
        foreach pad_span $pad_spans {
            lassign $pad_span py1 py2
            set box [list [expr {$ax1 - $ext}] $py1 [expr {$ax2 + $ext}] $py2]
            lappend anode_pieces $box
            draw::rect metal1 {*}$box
        }
    }

    # Upper cathode metal, pulled back by each level's offset
    set level 2
    set top_level [expr {1 + [llength $cathode_offset]}]
    set cathode_boxes [dict create 1 $cathode_m1]
    foreach offset $cathode_offset {
        set boxes {}
        foreach rail $rails {
            lassign $rail rx1 rx2
            set mx1 [expr {$rx1 == $x1 ? $rx1 : $rx1 - $ext + $offset}]
            set mx2 [expr {$rx2 == $x2 ? $rx2 : $rx2 + $ext - $offset}]
            if {$cut_style && $level < $top_level} {
                foreach rail_span $rail_spans {
                    lappend boxes [list $mx1 [lindex $rail_span 0] $mx2 [lindex $rail_span 1]]
                }
            } else {
                lappend boxes [list $mx1 $y0 $mx2 [expr {$y_top - $offset}]]
            }
        }
        lappend boxes [list $x1 $y0 $x2 [expr {$y0 + $bus_width + $ext - $offset}]]
        foreach box $boxes {
            draw::rect [draw::metal $level] {*}$box
        }
        dict set cathode_boxes $level $boxes
        incr level
    }

    # Anode stacks run up past the top bar to the PAD bus.  In styles B
    # and C only the top level does, and the levels below are pieces.
    set pad_y1 [expr {$y_top + $metal_space}]
    set anode_boxes {}
    foreach anode $anodes {
        lassign $anode ax1 ax2
        set box [list [expr {$ax1 - $ext}] $anode_y1 [expr {$ax2 + $ext}] $pad_y1]
        lappend anode_boxes $box
        for {set level 2} {$level <= $top_level} {incr level} {
            if {$cut_style && $level < $top_level} {
                continue
            }
            draw::rect [draw::metal $level] {*}$box
        }
    }
    if {$cut_style} {
        foreach piece $anode_pieces {
            for {set level 2} {$level < $top_level} {incr level} {
                draw::rect [draw::metal $level] {*}$piece
            }
        }
    }

    # FEOL devices and contacts, one Activ island per segment.  Cut
    # styles keep contacts only under their Metal1 pieces.
    foreach anode $anodes {
        lassign $anode ax1 ax2
        for {set s 0} {$s < $segments} {incr s} {
            set sy [expr {$y_seg + $s * ($length + $segment_space)}]
            draw::rect $anode_type $ax1 $sy $ax2 [expr {$sy + $length}]
            set cy1 [expr {$sy + 0.07}]
            set cy2 [expr {$sy + $length - 0.07}]
            if {$cut_style} {
                lassign [lindex $anode_spans $s] cy1 cy2
            }
            draw::rect $anode_cont [expr {$ax1 + 0.07}] $cy1 [expr {$ax2 - 0.07}] $cy2
        }
    }
    # Contact areas of a rail piece stay 0.4 um from those of the bus and
    # the bar, because Magic cuts each area on its own grid.
    set contact_low  [expr {$y0 + 0.07}]
    set contact_high [expr {$y_top - 0.07}]
    if {$cut_style} {
        set contact_low  [expr {$y0 + $bus_width - 0.07 + 0.40}]
        set contact_high [expr {$y_bar + 0.07 - 0.40}]
    }
    foreach rail $rails {
        lassign $rail rx1 rx2
        foreach rail_span $rail_spans {
            lassign $rail_span ry1 ry2
            set cy1 [expr {max($ry1, $contact_low)}]
            set cy2 [expr {min($ry2, $contact_high)}]
            if {$cy2 - $cy1 >= 0.30} {
                draw::rect $rail_cont [expr {$rx1 + 0.07}] $cy1 [expr {$rx2 - 0.07}] $cy2
            }
        }
    }
    draw::rect $rail_cont [expr {$x1 + 0.07}] [expr {$y0 + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y0 + $bus_width - 0.07}]
    draw::rect $rail_cont [expr {$x1 + 0.07}] [expr {$y_bar + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y_top - 0.07}]

    # Via stacks on cathode and anode metal
    for {set level 1} {$level < $top_level} {incr level} {
        foreach lower [dict get $cathode_boxes $level] {
            foreach upper [dict get $cathode_boxes [expr {$level + 1}]] {
                set both [draw::overlap $lower $upper]
                if {$both ne {}} {
                    lassign $both bx1 by1 bx2 by2
                    if {$bx2 - $bx1 >= 0.30 && $by2 - $by1 >= 0.30} {
                        draw::via $level {*}$both
                    }
                }
            }
        }
        if {$cut_style} {
            foreach piece $anode_pieces {
                draw::via $level {*}$piece
            }
            continue
        }
        foreach box $anode_boxes {
            lassign $box bx1 by1 bx2 by2
            if {$level == 1} {
                set by2 $anode_y2
            }
            draw::via $level $bx1 $by1 $bx2 $by2
        }
    }

    # The outlet to the pin keeps the top cathode metal's pull-back.
    set bus_y2 [expr {min($y0 + $bus_width, $y0 + $bus_width + $ext - [lindex $cathode_offset end])}]
    return [dict create x1 $x1 x2 $x2 y_top $y_top pad_y1 $pad_y1 \
        top_level $top_level anodes $anode_boxes \
        bus [list $x1 $y0 $x2 $bus_y2]]
}

# ----------------------------------------------------------------------
# The cell
# ----------------------------------------------------------------------

# The capacitance study builds variants of a cell with one metal's
# cathode offset set to zero (magic.sh sets ::ciopad_flat_metal).
proc esd_dual::flatten {params metal} {
    variable top_names

    set offsets [dict get $params cathode_offset]
    if {![dict exists $top_names $metal]} {
        fail "flat metal '$metal' is not one of [dict keys $top_names]"
    }
    set index [expr {[dict get $top_names $metal] - 2}]
    if {$index >= [llength $offsets]} {
        fail "flat metal $metal is above top_cathode [dict get $params top_cathode]"
    }
    return [dict set params cathode_offset [lreplace $offsets $index $index 0]]
}

proc esd_dual::draw {cell params} {
    set params [check $params]
    if {[info exists ::ciopad_flat_metal] && $::ciopad_flat_metal ne ""} {
        set params [flatten $params $::ciopad_flat_metal]
    }
    dict with params {}

    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0

    # Magic grows pSD 0.03 um past p+ Activ, and the neighbour of a
    # pad-side cell may hold nSD there, so the drawing keeps that edge.
    set edge 0.03
    set band [expr {$well_enclosure + $well_space + $ring_width}]
    set diode_width [expr {($fingers + 1) * $cathode_width + $fingers * ($anode_width + 2 * $gap)}]
    set y0 [expr {$edge + $band}]

    # down diode at the left, its ladder joined to the outer ring
    set down [diode $params down $edge $y0]
    set y_top [dict get $down y_top]

    # up diode in its NWell
    set well_x1 [expr {$edge + $diode_width + $well_space}]
    set up_x0   [expr {$well_x1 + $well_enclosure}]
    set up [diode $params up $up_x0 $y0]
    set well_x2 [expr {$up_x0 + $diode_width + $well_enclosure}]
    draw::rect nwell $well_x1 [expr {$y0 - $well_enclosure}] \
        $well_x2 [expr {$y_top + $well_enclosure}]

    # outer P+ ring on VSS
    set x_right  [expr {$well_x2 + $well_space + $ring_width}]
    set ring_top [expr {$y_top + $band}]
    set ring_x1  [expr {$x_right - $ring_width}]
    set ring_y1  $edge
    set down_x2  [expr {$edge + $diode_width}]
    set ring {}
    lappend ring [list $down_x2 $ring_y1 $x_right [expr {$ring_y1 + $ring_width}]]
    lappend ring [list $down_x2 [expr {$ring_top - $ring_width}] $x_right $ring_top]
    lappend ring [list $ring_x1 $ring_y1 $x_right $ring_top]
    lappend ring [list $edge $ring_y1 $down_x2 $y0]
    lappend ring [list $edge $y_top $down_x2 $ring_top]
    foreach box $ring {
        draw::rect psd {*}$box
        draw::rect metal1 {*}$box
    }

    # Contact areas of the ring stay 0.4 um apart, because Magic cuts
    # small and large areas on different grids and they collide.
    set inset 0.07
    set apart 0.40
    set cut_x1 [expr {$down_x2 + $apart}]
    set cut_x2 [expr {$ring_x1 - $apart}]
    set cut_y1 [expr {$ring_y1 + $inset}]
    set cuts {}
    lappend cuts [list $cut_x1 $cut_y1 $cut_x2 [expr {$ring_y1 + $ring_width - $inset}]]
    lappend cuts [list $cut_x1 [expr {$ring_top - $ring_width + $inset}] $cut_x2 [expr {$ring_top - $inset}]]
    lappend cuts [list [expr {$ring_x1 + $inset}] $cut_y1 [expr {$x_right - $inset}] [expr {$ring_top - $inset}]]
    lappend cuts [list [expr {$edge + $inset}] $cut_y1 [expr {$down_x2 - $inset}] [expr {$y0 - $inset}]]
    lappend cuts [list [expr {$edge + $inset}] [expr {$y_top + $inset}] [expr {$down_x2 - $inset}] [expr {$ring_top - $inset}]]
    foreach box $cuts {
        draw::rect psc {*}$box
    }

    # PAD bus over the top bar joins every anode stack
    set top_level [dict get $down top_level]
    set pad_y1 [dict get $down pad_y1]
    set pad_y2 [expr {$pad_y1 + $pad_bus}]
    set pad_x1 [lindex [dict get $down anodes] 0 0]
    set pad_x2 [lindex [dict get $up anodes] end 2]
    set pad_metal [draw::metal $top_level]
    draw::rect $pad_metal $pad_x1 $pad_y1 $pad_x2 $pad_y2
    for {set level $top_level} {$level < 7} {incr level} {
        draw::rect [draw::metal [expr {$level + 1}]] $pad_x1 $pad_y1 $pad_x2 $pad_y2
    }
    for {set level $top_level} {$level < 7} {incr level} {
        draw::via $level $pad_x1 $pad_y1 $pad_x2 $pad_y2
    }

    # VSS and VDD leave the buses on the top cathode metal
    set top_cathode_metal [draw::metal $top_level]
    foreach diode [list $down $up] {
        lassign [dict get $diode bus] bx1 by1 bx2 by2
        draw::rect $top_cathode_metal $bx1 0 $bx2 $by2
    }

    # pins
    draw::pin PAD metal7 1 signal $pad_x1 $pad_y1 $pad_x2 $pad_y2
    lassign [dict get $up bus] bx1 by1 bx2 by2
    draw::pin VDD $top_cathode_metal 2 power $bx1 0 $bx2 $by2
    lassign [dict get $down bus] bx1 by1 bx2 by2
    draw::pin VSS $top_cathode_metal 3 ground $bx1 0 $bx2 $by2

    # abutment box
    set right [expr {$x_right + $edge}]
    set top   [expr {max($ring_top + $edge, $pad_y2)}]
    units internal
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($right * 200)}] [expr {round($top * 200)}]]
    units microns
    return [list 0 0 $right $top]
}
