# ----------------------------------------------------------------------
# test_devices.tcl  MOS rows and poly resistors of magic/lib
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root magic lib mos.tcl]
source [file join $test::root magic lib polyres.tcl]
source [file join $test::root magic lib logic.tcl]

# ----------------------------------------------------------------------
# Recorder in place of Magic
# ----------------------------------------------------------------------

# draw::rect sets the box and paints, so these two keep every rectangle.
set painted {}
set last_box {}

proc box {mode args} {
    set ::last_box [lmap value $args {string map {um ""} $value}]
}

proc paint {type} {
    lappend ::painted [list $type {*}$::last_box]
}

proc drawn {script} {
    set ::painted {}
    uplevel 1 $script
    return $::painted
}

proc of_type {shapes type} {
    set found {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $type} {
            lappend found [lrange $shape 1 end]
        }
    }
    return $found
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

proc row {args} {
    return [mos::check [list fingers 2 length 0.5 width 2.0 {*}$args]]
}

# ----------------------------------------------------------------------
# MOS options
# ----------------------------------------------------------------------

case mos_defaults {
    set options [row]
    assert {[dict get $options strip] == 0.46 && [dict get $options gate] eq "above"}
    assert {[dict get $options metal] eq "strip" && [dict get $options ties] eq ""}
}
expect_fail mos_missing_width {
    mos::check {fingers 2 length 0.5}
} {option width is missing}
expect_fail mos_unknown_option {
    row finger_width 2.0
} {unknown option finger_width}
expect_fail mos_odd_options {
    mos::check {fingers 2 length}
} {not key value pairs}
expect_fail mos_garbled_length {
    row length 0.5um
} {length is '0.5um', not a number}
expect_fail mos_zero_fingers {
    row fingers 0
} {fingers is '0', not a whole number}
expect_fail mos_fraction_fingers {
    row fingers 1.5
} {fingers is '1.5'}
case mos_length_at_limit {
    row length 0.13
}
expect_fail mos_length_past_limit {
    row length 0.125
} {length is 0.125, less than 0.13}
case mos_width_at_limit {
    row width 0.30
}
expect_fail mos_width_past_limit {
    row width 0.295
} {width is 0.295, less than 0.3}
case mos_strip_at_limit {
    row strip 0.38
}
expect_fail mos_strip_past_limit {
    row strip 0.375
} {strip is 0.375, less than 0.38}
expect_fail mos_gate_cut_past_limit {
    row gate_cut 0.155
} {gate_cut is 0.155, less than 0.16}
case mos_gate_gap_at_limit {
    row gate_gap 0.14
}
expect_fail mos_gate_gap_past_limit {
    row gate_gap 0.135
} {gate_gap is 0.135, less than 0.14}
case mos_tie_gap_at_limit {
    row tie_gap 0.21
}
expect_fail mos_tie_gap_past_limit {
    row tie_gap 0.205
} {tie_gap is 0.205, less than 0.21}
expect_fail mos_gate_side {
    row gate left
} {gate is 'left', not above, below or both}
expect_fail mos_metal {
    row metal full
} {metal is 'full', not strip or cut}
expect_fail mos_tie_side {
    row ties {left top}
} {tie side 'top' is not left or right}
expect_fail mos_tie_twice {
    row ties {right right}
} {name a side twice}
case mos_contacts_split {
    row gate both contacts {above below}
}
expect_fail mos_contacts_one_gate_row {
    row gate above contacts {above above}
} {contacts need gate both, not above}
expect_fail mos_contacts_short {
    row gate both contacts {above}
} {contacts name 1 fingers, not 2}
expect_fail mos_contacts_long {
    row gate both contacts {above below above}
} {contacts name 3 fingers, not 2}
expect_fail mos_contacts_side {
    row gate both contacts {above left}
} {contact side 'left' is not above or below}
expect_fail mos_contacts_one_sided {
    row gate both contacts {below below}
} {leave the above row without a finger}
expect_fail mos_kind {
    mos::row q 0 0 fingers 2 length 0.5 width 2.0
} {kind 'q' is not n or p}

# ----------------------------------------------------------------------
# MOS helpers
# ----------------------------------------------------------------------

case mos_span {
    assert {[near [mos::span 8 0.50 0.56] 9.04]}
}

case mos_drains_and_sources {
    set strips {s0 d0 s1 d1 s2 d2 s3}
    assert {[mos::drains $strips] eq {d0 d1 d2}}
    assert {[mos::drains $strips {A B A} A] eq {d0 d2}}
    assert {[mos::drains $strips {A B A} B] eq {d1}}
    assert {[mos::sources $strips] eq {s0 s1 s2 s3}}
}

# ----------------------------------------------------------------------
# MOS drawing
# ----------------------------------------------------------------------

# The rx_cml_in tail: gate contacts 0.18 above the active area, strip
# Metal1 0.18 below the bar, contacts 0.05 inside the Metal1.
case mos_tail_geometry {
    set shapes [drawn {
        set result [mos::row n 10 1.30 fingers 8 length 0.50 width 5.00 strip 0.56 \
            gate_gap 0.18 gate_cut 0.34 metal cut]
    }]
    lassign [dict get $result bars above] x1 y1 x2 y2
    assert {[near $x1 10.56] && [near $y1 6.43] && [near $x2 18.48] && [near $y2 6.87]} "bar $x1 $y1 $x2 $y2"
    lassign [lindex [dict get $result strips] 1] x1 y1 x2 y2
    assert {[near $x1 11.17] && [near $y1 1.32] && [near $x2 11.51] && [near $y2 6.25]} "strip $x1 $y1 $x2 $y2"
    lassign [lindex [of_type $shapes ndc] 0] x1 y1 x2 y2
    assert {[near $x1 10.07] && [near $y1 1.37] && [near $x2 10.45] && [near $y2 6.20]} "contact $x1 $y1 $x2 $y2"
    assert {[llength [of_type $shapes nfet]] == 8}
}

# Gates shorter than a contact get a 0.30 um poly head, and the strip
# Metal1 between them keeps 0.22 um.
case mos_short_gate {
    set shapes [drawn {
        set result [mos::row n 0 0 fingers 3 length 0.13 width 1.0]
    }]
    foreach cut [of_type $shapes pc] {
        lassign $cut x1 - x2
        assert {[near [expr {$x2 - $x1}] 0.16]} "gate contact [expr {$x2 - $x1}] wide"
    }
    set heads 0
    foreach shape [of_type $shapes poly] {
        lassign $shape x1 - x2
        incr heads [near [expr {$x2 - $x1}] 0.30]
    }
    assert {$heads == 3} "$heads poly heads 0.30 um wide, expected 3"
    set strips [dict get $result strips]
    for {set index 1} {$index < [llength $strips]} {incr index} {
        set gap [expr {[lindex $strips $index 0] - [lindex $strips [expr {$index - 1}] 2]}]
        assert {$gap >= 0.22 - 1e-6} "strip Metal1 gap $gap"
    }
}

case mos_both_bars {
    set shapes [drawn {
        set result [mos::row n 0 0 fingers 2 length 0.5 width 2.0 gate both]
    }]
    set bars [dict get $result bars]
    assert {[dict keys $bars] eq {above below}}
    lassign [lindex [dict get $result strips] 0] - y1 - y2
    assert {$y1 - [lindex [dict get $bars below] 3] >= 0.18 - 1e-6}
    assert {[lindex [dict get $bars above] 1] - $y2 >= 0.18 - 1e-6}
    assert {[llength [of_type $shapes pc]] == 4}
}

# An ABBA pair: the outer fingers join the upper bar only, the inner ones
# the lower bar only, and each bar runs over its own fingers' heads.
case mos_contacts_geometry {
    set shapes [drawn {
        set result [mos::row n 0 0 fingers 4 length 0.13 width 2.0 gate both \
            contacts {above below below above}]
    }]
    set bars [dict get $result bars]
    lassign [dict get $bars above] x1 - x2
    assert {[near $x1 0.375] && [near $x2 2.445]} "upper bar $x1 $x2"
    lassign [dict get $bars below] x1 - x2
    assert {[near $x1 0.965] && [near $x2 1.855]} "lower bar $x1 $x2"
    assert {[llength [of_type $shapes pc]] == 4} "[llength [of_type $shapes pc]] gate contacts, expected 4"
    set lows {}
    foreach shape [of_type $shapes poly] {
        lassign $shape x1 y1 x2 y2
        if {$y2 <= 0 && [near [expr {$x2 - $x1}] 0.13]} {
            lappend lows [format %.2f $y1]
        }
    }
    assert {[lsort $lows] eq {-0.18 -0.18 -0.47 -0.47}} "poly below the active area $lows"
}

# With both bars at the least gap, a contact fits from 0.44 um up.
case mos_both_bars_at_limit {
    drawn {mos::row n 0 0 fingers 2 length 0.5 width 0.44 gate both gate_gap 0.14}
}
expect_fail mos_both_bars_past_limit {
    drawn {mos::row n 0 0 fingers 2 length 0.5 width 0.435 gate both gate_gap 0.14}
} {no room for a strip contact between the gate bars}

case mos_ties {
    foreach {kind tie cut} {n psd psc p nsd nsc} {
        set shapes [drawn {
            set result [mos::row $kind 0 0 fingers 2 length 0.5 width 2.0 ties {left right}]
        }]
        assert {[llength [of_type $shapes $tie]] == 2 && [llength [of_type $shapes $cut]] == 2} "$kind ties"
        set strips [dict get $result strips]
        set left [dict get $result ties left]
        set right [dict get $result ties right]
        assert {[lindex $strips 0 0] - [lindex $left 2] >= 0.22 - 1e-6} "left tie Metal1"
        assert {[lindex $right 0] - [lindex $strips end 2] >= 0.22 - 1e-6} "right tie Metal1"
    }
}

# ----------------------------------------------------------------------
# MOS arrays
# ----------------------------------------------------------------------

proc array_options {args} {
    return [mos::array_check [list rows 2 fingers 4 length 0.13 width 2.0 {*}$args]]
}

case mos_array_defaults {
    set options [array_options]
    assert {[dict get $options metal] == 3 && [dict get $options bands] == 2}
    assert {[dict get $options ties] eq "" && [dict get $options strip] == 0.46}
}
expect_fail mos_array_missing_rows {
    mos::array_check {fingers 4 length 0.13 width 2.0}
} {array option rows is missing}
expect_fail mos_array_unknown_option {
    array_options gate below
} {unknown array option gate}
expect_fail mos_array_odd_options {
    mos::array_check {rows 2 fingers}
} {not key value pairs}
expect_fail mos_array_zero_rows {
    array_options rows 0
} {rows is '0', not a whole number of at least 1}
expect_fail mos_array_fraction_rows {
    array_options rows 1.5
} {rows is '1.5'}
expect_fail mos_array_row_option {
    array_options length 0.125
} {length is 0.125, less than 0.13}
case mos_array_metal_at_limits {
    array_options metal 2
    array_options metal 5
}
expect_fail mos_array_metal_under_limit {
    array_options metal 1
} {metal is '1', not a whole number from 2 to 5}
expect_fail mos_array_metal_over_limit {
    array_options metal 6
} {metal is '6', not a whole number from 2 to 5}
expect_fail mos_array_garbled_metal {
    array_options metal Metal3
} {metal is 'Metal3'}
expect_fail mos_array_one_band {
    array_options bands 1
} {bands is '1', not a whole number of at least 2}
case mos_array_band_gap_at_limit {
    array_options band_gap 0.24
}
expect_fail mos_array_band_gap_past_limit {
    array_options band_gap 0.235
} {band_gap is 0.235, less than 0.24}
case mos_array_row_gap_at_limit {
    array_options row_gap 0.54
}
expect_fail mos_array_row_gap_past_limit {
    array_options row_gap 0.535
} {row_gap is 0.535, less than 0.54}

# Two bands and their gap fill the strip Metal1 of a 1.04 um finger
# with 0.30 um bands.
case mos_array_band_height_at_limit {
    array_options width 1.04
}
expect_fail mos_array_band_height_past_limit {
    array_options width 1.03
} {2 bands leave 0.295 um each in a 1.03 um finger, less than 0.30}
case mos_array_tie_width_at_limit {
    array_options ties left tie_width 0.31
}
expect_fail mos_array_tie_width_past_limit {
    array_options ties left tie_width 0.305
} {tie_width 0.305 leaves 0.295 um of tie Metal1}
expect_fail mos_array_kind {
    mos::array q 0 0 rows 2 fingers 4 length 0.13 width 2.0
} {kind 'q' is not n or p}

# Three rows: a facing pair with one contact row, and a third row alone.
# Each row takes via1 on its three strips and its tie, via2 from the
# two sources and the tie to the source band, and from the drain to the
# drain band.
case mos_array_geometry {
    set shapes [drawn {
        set result [mos::array n 0 0 rows 3 fingers 2 length 0.13 width 2.0 ties left]
    }]
    set rows [dict get $result rows]
    assert {[llength $rows] == 3}
    assert {[llength [dict get $result bars]] == 2} "[llength [dict get $result bars]] bars, expected 2"
    assert {[dict get [lindex $rows 0] bars above] eq [dict get [lindex $rows 1] bars below]} \
        "the pair does not share its gate bar"
    assert {[llength [dict get $result sources]] == 3 && [llength [dict get $result drains]] == 3}
    assert {[llength [of_type $shapes via1]] == 12} "[llength [of_type $shapes via1]] via1 areas"
    assert {[llength [of_type $shapes via2]] == 12} "[llength [of_type $shapes via2]] via2 areas"
    assert {[llength [of_type $shapes metal3]] == 6}

    set drain_x [lindex [mos::drains [dict get [lindex $rows 0] strips]] 0 0]
    lassign [lindex [dict get $result drains] 0] - dy1 - dy2
    foreach via [of_type $shapes via2] {
        lassign $via x1 y1 x2 y2
        if {$y1 >= $dy1 - 1e-6 && $y2 <= $dy2 + 1e-6} {
            assert {$x1 > $drain_x} "a via2 on the first drain band at x $x1 is off the drain"
        }
    }

    # pairs stand row_gap apart, active to active
    set low  [lindex [dict get [lindex $rows 1] active] 3]
    set high [lindex [dict get [lindex $rows 2] active] 1]
    assert {[near [expr {$high - $low}] 1.00]} "row gap [expr {$high - $low}]"
}

# The outline takes the outer edge on each side, whichever side's tie
# reaches further.
case mos_array_box {
    foreach ties {left right {left right}} {
        drawn {
            set result [mos::array n 5 1 rows 1 fingers 2 length 0.13 width 2.0 ties $ties]
        }
        lassign [dict get $result box] x1 y1 x2 y2
        set row [lindex [dict get $result rows] 0]
        lassign [dict get $row active] ax1 ay1 ax2 ay2
        set left  [expr {"left" in $ties ? [lindex [dict get $row ties left] 0] : $ax1}]
        set right [expr {"right" in $ties ? [lindex [dict get $row ties right] 2] : $ax2}]
        assert {[near $x1 $left] && [near $x2 $right]} "ties $ties: box $x1 $x2, expected $left $right"
        assert {[near $y1 $ay1] && [near $y2 $ay2]}
    }
}

# Every strip takes a via on its column, so the column of an inner
# strip (its contact and 0.05 um each side) must reach 0.30 um.
case mos_array_strip_at_limit {
    array_options strip 0.42
}
expect_fail mos_array_strip_past_limit {
    array_options strip 0.415
} {strip 0.415 leaves a 0.295 um column, less than 0.30}
expect_fail mos_array_join {
    array_options join plates
} {join is 'plates', not bands or stacks}
expect_fail mos_array_along {
    array_options along z
} {along is 'z', not x or y}
case mos_array_piece_at_limits {
    array_options piece 0
    array_options piece 0.30
}
expect_fail mos_array_piece_past_limit {
    array_options piece 0.295
} {piece is '0.295', not 0 or a length of at least 0.30}
expect_fail mos_array_garbled_piece {
    array_options piece long
} {piece is 'long'}
expect_fail mos_array_stacks_bands {
    array_options join stacks bands 4
} {bands needs join bands, not stacks}
expect_fail mos_array_stacks_band_gap {
    array_options join stacks band_gap 0.5
} {band_gap needs join bands, not stacks}

# With stacks the whole strip Metal1 (the finger less 0.04 um) takes
# the vias, and no band divides it.
case mos_array_stacks_width_at_limit {
    array_options join stacks width 0.34
}
expect_fail mos_array_stacks_width_past_limit {
    array_options join stacks width 0.335
} {a 0.335 um finger leaves 0.295 um of strip Metal1, less than 0.30}

# Strip Metal1 of 0.13 um gates is 0.045 um narrower than the strip on
# each gate side, so an outer strip over 1.045 um runs more than 1 um
# along the bar and keeps the wide-metal space.
case mos_bar_space_at_limit {
    assert {[near [mos::bar_space 1.045 0.13 strip] 0.18]}
    assert {[near [mos::bar_space 1.05 0.13 strip] 0.22]}
    assert {[near [mos::bar_space 1.18 0.13 cut] 0.18]}
    assert {[near [mos::bar_space 1.185 0.13 cut] 0.22]}
}
case mos_row_wide_strip_space {
    drawn {
        set result [mos::row n 0 0 fingers 2 length 0.13 width 2.0 strip 1.25]
    }
    set bar [dict get $result bars above]
    foreach strip [dict get $result strips] {
        set space [expr {[lindex $bar 1] - [lindex $strip 3]}]
        assert {[near $space 0.22]} "strip Metal1 $space under the bar"
    }
}

# A facing pair with stacks to Metal3: each strip's two columns join
# on Metal2 and Metal3 across the shared bar, the ties join too, and
# the vias stay on each row's own columns.
case mos_array_stacks_geometry {
    set shapes [drawn {
        set result [mos::array n 0 0 rows 2 fingers 2 length 0.13 width 2.0 ties left \
            metal 3 join stacks]
    }]
    assert {[llength [dict get $result sources]] == 3} "sources [dict get $result sources]"
    assert {[llength [dict get $result drains]] == 1}
    set rows [dict get $result rows]
    set low  [lindex [dict get [lindex $rows 0] active] 1]
    set high [lindex [dict get [lindex $rows 1] active] 3]
    foreach stack [concat [dict get $result sources] [dict get $result drains]] {
        lassign $stack - y1 - y2
        assert {$y1 >= $low && $y2 <= $high && $y2 - $y1 > 4.0} "stack $stack does not span the pair"
    }
    assert {[llength [of_type $shapes via1]] == 8} "[llength [of_type $shapes via1]] via1 areas"
    assert {[llength [of_type $shapes via2]] == 8} "[llength [of_type $shapes via2]] via2 areas"
    assert {[llength [of_type $shapes metal3]] == 12}
    set bar [lindex [dict get $result bars] 0]
    foreach via [concat [of_type $shapes via1] [of_type $shapes via2]] {
        assert {[draw::overlap $via $bar] eq {}} "a via at $via over the gate bar"
    }
}

# Pieces: a 2.46 um column with 0.5 um pieces takes three, 0.2 um apart
# and centred, and a piece longer than the column leaves one area.
case mos_array_stacks_pieces {
    set shapes [drawn {
        mos::array n 0 0 rows 1 fingers 1 length 0.13 width 2.5 metal 2 join stacks piece 0.50
    }]
    set vias [lsort -real -index 1 [of_type $shapes via1]]
    assert {[llength $vias] == 6} "[llength $vias] via1 areas"
    lassign [lindex $vias 0] - a1 - a2
    lassign [lindex $vias 2] - b1 - b2
    assert {[near [expr {$b1 - $a2}] 0.30]} "piece gap [expr {$b1 - $a2}] inside the cover"
    set shapes [drawn {
        mos::array n 0 0 rows 1 fingers 1 length 0.13 width 2.5 metal 2 join stacks piece 3.0
    }]
    assert {[llength [of_type $shapes via1]] == 2}
}

# Along x paints the along-y array with x and y exchanged, and returns
# its boxes exchanged the same way.
case mos_array_along_x {
    set options {rows 2 fingers 3 length 0.13 width 2.0 ties right metal 4 join stacks piece 0.5}
    set plain [drawn {
        set upright [mos::array n 1.0 3.0 {*}$options]
    }]
    set turned [drawn {
        set across [mos::array n 3.0 1.0 {*}$options along x]
    }]
    set flipped [lmap shape $plain {list [lindex $shape 0] {*}[draw::flip [lrange $shape 1 end]]}]
    assert {[lsort $flipped] eq [lsort $turned]} "along x is not the transposed array"
    foreach key {sources drains bars} {
        assert {[lmap box [dict get $upright $key] {draw::flip $box}] eq [dict get $across $key]} $key
    }
    assert {[draw::flip [dict get $upright box]] eq [dict get $across box]}
    assert {[dict get [lindex [dict get $across rows] 0] ties right] eq \
        [draw::flip [dict get [lindex [dict get $upright rows] 0] ties right]]}
}

# An error inside a transposed script leaves later drawing upright.
case draw_transposed_error {
    catch {draw::transposed {error planted}}
    set shapes [drawn {draw::rect metal1 1 2 3 5}]
    assert {$shapes eq {{metal1 1.000 2.000 3.000 5.000}}} "shapes $shapes"
}
expect_fail draw_transposed_passes_error {
    draw::transposed {error planted}
} {planted}

# ----------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------

# The NMOS ends 0.34 below the well edge and the PMOS starts 0.32 above
# it, and both rows share one gate contact row.
case logic_inverter_rows {
    set shapes [drawn {
        set result [logic::inverter 2.0 1.0 1.6]
    }]
    lassign [dict get $result n active] - y1 - y2
    assert {[near $y1 8.46] && [near $y2 9.46]} "NMOS $y1 $y2"
    lassign [dict get $result p active] - y1 - y2
    assert {[near $y1 10.12] && [near $y2 11.72]} "PMOS $y1 $y2"
    assert {[dict get $result n bars above] eq [dict get $result p bars below]} "two gate bars"
    assert {[llength [lsort -unique [of_type $shapes pc]]] == 1} "gate contacts [of_type $shapes pc]"
}

case logic_inverter_sides {
    foreach {input pad_x1 output_x1} {left 1.38 2.695 right 3.27 2.06} {
        set result [dict create]
        drawn {
            set result [logic::inverter 2.0 1.0 1.6 $input]
        }
        lassign [dict get $result input] x1 - x2
        assert {[near $x1 $pad_x1] && [near [expr {$x2 - $x1}] 0.40]} "$input pad at $x1 $x2"
        lassign [dict get $result output] x1 y1 x2 y2
        assert {[near $x1 $output_x1] && [near [expr {$x2 - $x1}] 0.30]} "$input output at $x1 $x2"
        assert {[near $y1 9.14] && [near $y2 10.44]} "$input output from $y1 to $y2"
    }
}

# The source strips run into the rails: VSS at y = 0, VDD at the height.
case logic_inverter_sources {
    set shapes [drawn {
        logic::inverter 2.0 1.0 1.6 right
    }]
    set rails {}
    foreach shape [of_type $shapes metal1] {
        lassign $shape x1 y1 x2 y2
        if {[near $y1 0] || [near $y2 $slice::height]} {
            lappend rails [format "%.3f %.3f" $x1 $x2]
        }
    }
    assert {$rails eq {{2.635 3.050} {2.635 3.050}}} "rail strips $rails"
}

expect_fail logic_inverter_side {
    drawn {logic::inverter 2.0 1.0 1.6 top}
} {input side 'top' is not left or right}

# ----------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------

case polyres_rppd_along_y {
    set shapes [drawn {
        set result [polyres::draw 1 2 5 6]
    }]
    assert {[of_type $shapes ppolyres] eq {{1.000 2.000 5.000 6.000}}}
    assert {[dict get $result poly] eq {1 1.57 5 6.43}} "poly [dict get $result poly]"
    lassign [dict get $result block] x1 y1 x2 y2
    assert {[near $x1 0.82] && [near $y1 1.39] && [near $x2 5.18] && [near $y2 6.61]} "block [dict get $result block]"
    lassign [dict get $result low] x1 y1 x2 y2
    assert {[near $x1 1.02] && [near $y1 1.59] && [near $x2 4.98] && [near $y2 1.85]} "low [dict get $result low]"
}

case polyres_rhigh_along_x {
    set shapes [drawn {
        set result [polyres::draw 2 20 30 20.5 kind rhigh along x]
    }]
    assert {[of_type $shapes xpolyres] eq {{2.000 20.000 30.000 20.500}}}
    lassign [dict get $result high] x1 y1 x2 y2
    assert {[near $x1 30.15] && [near $y1 20.02] && [near $x2 30.41] && [near $y2 20.48]} "high [dict get $result high]"
    assert {[llength [of_type $shapes pc]] == 2}
}

case polyres_width_at_limit {
    drawn {polyres::draw 0 0 0.30 2}
}
expect_fail polyres_width_past_limit {
    drawn {polyres::draw 0 0 0.295 2}
} {too narrow for a head contact}
expect_fail polyres_empty_body {
    drawn {polyres::draw 0 2 1 2}
} {empty body}
expect_fail polyres_kind {
    polyres::draw 0 0 1 2 kind rsil
} {kind 'rsil' is not rppd or rhigh}
expect_fail polyres_along {
    polyres::draw 0 0 1 2 along z
} {along is 'z', not x or y}
expect_fail polyres_unknown_option {
    polyres::draw 0 0 1 2 width 1
} {unknown option width}

# ----------------------------------------------------------------------
# Batch runs through tools/magic.sh
# ----------------------------------------------------------------------

proc project {name script} {
    set folder [scratch devices/$name]
    file mkdir $folder/magic $folder/build/gds
    file copy [file join $::test::root magic lib] $folder/magic/lib
    file copy [file join $::test::root tests cases $script.tcl] $folder/magic/$script.tcl
    return $folder
}

case devices_run_trial {
    set folder [project trial devices_trial]
    set result [run -dir $folder bash $test::root/tools/magic.sh gds magic/devices_trial.tcl devices_trial]
    expect_exit $result 0 {wrote build/gds/devices_trial.gds}
    set log [read_file $folder/build/log/magic_gds_devices_trial.log]
    assert {[string match "*devices_trial: no Magic DRC error*" $log]} "the trial did not run its rule check"
}

# A copy with a Metal1 sliver planted before the rule check must fail.
case devices_run_trial_planted {
    set folder [project planted devices_trial]
    set path $folder/magic/devices_trial.tcl
    set text [read_file $path]
    set mark "# Magic's rule check"
    assert {[string first $mark $text] >= 0} "no rule check in the trial"
    set plant "# deliberate test bug: a Metal1 sliver under the least width\ndraw::rect metal1 40 2 40.1 3\n"
    write_file $path "# deliberate test bug in this copy, see the planted line below\n[string map [list $mark "$plant$mark"] $text]"
    set result [run -dir $folder bash $test::root/tools/magic.sh gds magic/devices_trial.tcl devices_trial]
    expect_exit $result 1 {devices_trial: 1 Magic DRC errors}
}

case devices_run_crowded {
    set folder [project crowded devices_crowded]
    set result [run -dir $folder bash $test::root/tools/magic.sh gds magic/devices_crowded.tcl devices_crowded]
    expect_exit $result 1 {no room for a strip contact}
    assert {![file exists $folder/build/gds/devices_crowded.gds]} "a GDS was written"
}

finish
