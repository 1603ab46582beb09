# ----------------------------------------------------------------------
# test_generator.tcl  parameter check and batch run of the diode generator
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root magic lib esd_dual.tcl]

proc params {args} {
    return [dict merge [esd_dual::defaults] $args]
}

proc without {key} {
    return [dict remove [esd_dual::defaults] $key]
}

# ----------------------------------------------------------------------
# Parameter check
# ----------------------------------------------------------------------

case generator_defaults_a {
    assert {[dict get [esd_dual::check [params]] style] eq "A"}
}
case generator_defaults_d {
    esd_dual::check [params style d cathode_offset {0.5 1.0 1.5 1.5}]
}
expect_fail generator_missing_key {
    esd_dual::check [without gap]
} {parameter gap is missing}
expect_fail generator_unknown_key {
    esd_dual::check [params fingerz 2]
} {unknown parameter fingerz}
expect_fail generator_not_a_number {
    esd_dual::check [params anode_width 0.9um]
} {anode_width is '0.9um', not a number}
expect_fail generator_zero_fingers {
    esd_dual::check [params fingers 0]
} {fingers is '0', not a whole number}
expect_fail generator_fraction_fingers {
    esd_dual::check [params fingers 1.5]
} {fingers is '1.5'}
expect_fail generator_style_not_drawn {
    esd_dual::check [params style E]
} {style 'E' is not drawn}
expect_fail generator_offsets_short {
    esd_dual::check [params cathode_offset {0.5 1.0 1.5}]
} {cathode_offset has 3 values, Metal5 needs 4}
expect_fail generator_offsets_long {
    esd_dual::check [params top_cathode Metal3 cathode_offset {0 0 0}]
} {cathode_offset has 3 values, Metal3 needs 2}
expect_fail generator_offset_negative {
    esd_dual::check [params cathode_offset {0 -0.1 0 0}]
} {'-0.1' is not a number of at least 0}
expect_fail generator_offset_garbled {
    esd_dual::check [params cathode_offset {0 one 0 0}]
} {'one' is not a number}
expect_fail generator_top_cathode_unknown {
    esd_dual::check [params top_cathode Metal6]
} {top_cathode is 'Metal6'}

# A shared 4.00 um stripe keeps 4.26 - 2 x offset of cathode metal, and
# the least that carries a via is 0.30 um.
case generator_offset_at_limit {
    esd_dual::check [params style D cathode_offset {0 0 0 1.98}]
}
expect_fail generator_offset_past_limit {
    esd_dual::check [params style D cathode_offset {0 0 0 1.985}]
} {offset 1.985 on Metal5 leaves 0.290 um of cathode metal}
case generator_metal_space_at_limit {
    esd_dual::check [params metal_space 0.24]
}
expect_fail generator_metal_space_past_limit {
    esd_dual::check [params metal_space 0.235]
} {metal_space 0.235 is under 0.24}
expect_fail generator_segment_off_grid {
    esd_dual::check [params finger_width 40.001]
} {off the 5 nm grid}
expect_fail generator_negative_gap {
    esd_dual::check [params gap -0.5]
} {gap is -0.5, not above zero}

# ----------------------------------------------------------------------
# Batch runs through tools/magic.sh
# ----------------------------------------------------------------------

# Lays out a scratch project with the generator and one cell script.
proc project {name script} {
    set folder [scratch generator/$name]
    file mkdir $folder/magic $folder/build/gds
    file copy [file join $::test::root magic lib] $folder/magic/lib
    file copy [file join $::test::root tests cases $script.tcl] $folder/magic/$script.tcl
    return $folder
}

case generator_run_small {
    set folder [project small esd_dual_small]
    set result [run -dir $folder bash $test::root/tools/magic.sh gds magic/esd_dual_small.tcl esd_dual_small]
    expect_exit $result 0 {wrote build/gds/esd_dual_small.gds}
    assert {[file size $folder/build/gds/esd_dual_small.gds] > 0}
}
case generator_run_bad_writes_no_gds {
    set folder [project bad esd_dual_bad]
    set stale $folder/build/gds/esd_dual_bad.gds
    close [open $stale w]
    set result [run -dir $folder bash $test::root/tools/magic.sh gds magic/esd_dual_bad.tcl esd_dual_bad]
    expect_exit $result 1 {fingers is '0'}
    assert {![file exists $stale]} "a GDS was left behind"
}
case generator_run_missing_script {
    set folder [project missing esd_dual_small]
    set result [run -dir $folder bash $test::root/tools/magic.sh gds magic/nothing.tcl nothing]
    expect_exit $result 2 {no script magic/nothing.tcl}
}

# ----------------------------------------------------------------------
# Drawn areas of esd_dual_a against a hand calculation
# ----------------------------------------------------------------------

# Areas in um2 from the default parameters: two ladders of three 4.00 x
# 49.2 rails with bus and bar, 20 segments of 0.9 x 8.0, the fill above
# and below the down ladder, and the outer ring.
proc hand_areas {} {
    set params [esd_dual::defaults]
    dict with params {}
    set width  [expr {($fingers + 1) * $cathode_width + $fingers * ($anode_width + 2 * $gap)}]
    set height [expr {$bus_width + $gap + $finger_width + ($segments - 1) * $segment_space + $gap + $bar_width}]
    set inner  [expr {$width - ($fingers + 1) * $cathode_width}]
    set ladder [expr {($fingers + 1) * $cathode_width * $height + $inner * ($bus_width + $bar_width)}]
    set junction [expr {2 * $fingers * $finger_width * $anode_width}]
    set band   [expr {$well_enclosure + $well_space + $ring_width}]
    set right  [expr {2 * $width + 2 * ($well_space + $well_enclosure) + $ring_width}]
    set fill   [expr {2 * $width * $band}]
    set ring   [expr {2 * ($right - $width) * $ring_width + ($height + 2 * $band - 2 * $ring_width) * $ring_width}]
    return [dict create Activ.drawing [expr {2 * $ladder + $junction + $fill + $ring}] Recog.diode $junction]
}

case generator_areas_by_hand {
    set gds [file join $test::root build gds esd_dual_a.gds]
    assert {[file exists $gds]} "no $gds, run make gds first"
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set result [run $python [file join $test::root tools gds_layers.py] $gds]
    expect_exit $result 0
    set measured {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^esd_dual_a (1 0|99 31) (\S+) (\S+)$} $line -> pair name area]} {
            dict set measured $name $area
        }
    }
    dict for {name expected} [hand_areas] {
        assert {[dict exists $measured $name]} "$name not measured"
        set got [dict get $measured $name]
        assert {abs($got - $expected) < 1e-3} "$name is $got um2, hand calculation $expected um2"
    }
}

# ----------------------------------------------------------------------
# Style letters and cut parameters
# ----------------------------------------------------------------------

proc style_b {args} {
    return [params style B cut 4.8 cut_gap 4.0 cut_shift 0 {*}$args]
}

proc style_c {args} {
    return [params style C cut {4.8 6.0} cut_gap 4.0 cut_shift 4.4 {*}$args]
}

case generator_defaults_b {
    assert {[dict get [esd_dual::check [style_b]] style] eq "B"}
}
case generator_defaults_c {
    assert {[dict get [esd_dual::check [style_c]] style] eq "C"}
}

# style letter against its parameters
expect_fail generator_a_with_cut {
    esd_dual::check [params cut 4.8 cut_gap 4.0]
} {style A has full stripes, so cut, cut_gap and cut_shift stay empty and 0}
expect_fail generator_d_with_cut {
    esd_dual::check [params style D cathode_offset {0.5 1.0 1.5 1.5} cut 4.8 cut_gap 4.0]
} {style D has full stripes, so cut, cut_gap and cut_shift stay empty and 0}
expect_fail generator_a_with_offset {
    esd_dual::check [params cathode_offset {0 0 0 0.5}]
} {style A has no cathode offset, cathode_offset is \{0 0 0 0.5\}}
expect_fail generator_c_with_offset {
    esd_dual::check [style_c cathode_offset {0.5 0 0 0}]
} {style C has no cathode offset}
expect_fail generator_d_without_offset {
    esd_dual::check [params style D]
} {style D needs a cathode offset above zero}
expect_fail generator_b_with_shift {
    esd_dual::check [style_b cut_shift 4.4]
} {style B keeps its pieces aligned, cut_shift is 4.4$}
expect_fail generator_c_shift_zero {
    esd_dual::check [style_c cut_shift 0]
} {style C needs cut_shift above 0 and under the pitch 8.800 um, not 0$}
expect_fail generator_c_shift_pitch {
    esd_dual::check [style_c cut_shift 8.8]
} {style C needs cut_shift above 0 and under the pitch 8.800 um, not 8.8$}
case generator_c_shift_least {
    esd_dual::check [style_c cut_shift 0.005]
}
case generator_c_shift_most {
    esd_dual::check [style_c cut_shift 8.795]
}

# cut, cut_gap and cut_shift values
expect_fail generator_cut_empty {
    esd_dual::check [style_b cut {}]
} {style B needs cut as one or two piece lengths, not \{\}}
expect_fail generator_cut_three {
    esd_dual::check [style_c cut {4.8 6.0 6.0}]
} {style C needs cut as one or two piece lengths, not \{4.8 6.0 6.0\}}
expect_fail generator_cut_garbled {
    esd_dual::check [style_b cut 4.8um]
} {cut value '4.8um' is not a length above zero}
expect_fail generator_cut_unbalanced {
    esd_dual::check [style_b cut "\{4.8"]
} {esd_dual: .*cut}
expect_fail generator_cut_zero {
    esd_dual::check [style_c cut {4.8 0}]
} {cut value '0' is not a length above zero}
expect_fail generator_cut_negative {
    esd_dual::check [style_b cut -4.8]
} {cut value '-4.8' is not a length above zero}
expect_fail generator_cut_gap_garbled {
    esd_dual::check [style_b cut_gap 4,0]
} {cut_gap is '4,0', not a number}
expect_fail generator_cut_gap_empty {
    esd_dual::check [style_b cut_gap {}]
} {cut_gap is '', not a number}
expect_fail generator_cut_shift_garbled {
    esd_dual::check [style_c cut_shift half]
} {cut_shift is 'half', not a number}

# Segment pitch 8.0 + 0.80 = 8.8 um, matched to 1e-6 um
case generator_cut_pitch_inside {
    esd_dual::check [style_b cut_gap 4.0000009]
}
expect_fail generator_cut_pitch_over {
    esd_dual::check [style_b cut_gap 4.0000011]
} {cut 4.8 \+ cut_gap 4.000001 is not the segment pitch 8.8 um}
expect_fail generator_cut_pitch_under {
    esd_dual::check [style_b cut_gap 3.9999989]
} {cut 4.8 \+ cut_gap 3.999999 is not the segment pitch 8.8 um}
expect_fail generator_a_with_shift {
    esd_dual::check [params cut_shift 4.4]
} {style A has full stripes}
expect_fail generator_a_garbled_gap {
    esd_dual::check [params cut_gap abc]
} {cut_gap is 'abc', not a number}
expect_fail generator_b_unequal_pieces {
    esd_dual::check [style_b cut {4.8 6.0}]
} {style B has equal PAD and rail pieces}
expect_fail generator_offset_unbalanced {
    esd_dual::check [params style D cathode_offset "\{0.5 1 1.5 1.5"]
} {cathode_offset '.*' is not a list}

# PAD piece at most 8.0 - 0.14 = 7.86 um
case generator_pad_piece_at_limit {
    esd_dual::check [style_b cut 7.86 cut_gap 0.94]
}
expect_fail generator_pad_piece_past_limit {
    esd_dual::check [style_b cut 7.865 cut_gap 0.935]
} {PAD piece 7.865 um leaves no contact inset on a 8.000 um segment}

# Pieces at least 0.50 um, the short one first and then second
case generator_piece_at_limit {
    esd_dual::check [style_b cut 0.50 cut_gap 8.30]
}
case generator_rail_piece_at_limit {
    esd_dual::check [style_c cut {4.8 0.50}]
}
expect_fail generator_pad_piece_short {
    esd_dual::check [style_c cut {0.495 6.0} cut_gap 8.305]
} {cut pieces \{0.495 6.0\} are under 0.50 um}
expect_fail generator_rail_piece_short {
    esd_dual::check [style_c cut {4.8 0.495}]
} {cut pieces \{4.8 0.495\} are under 0.50 um}

# Rail pieces at least metal_space apart, so at most 8.8 - 0.24 = 8.56 um
case generator_rail_gap_at_limit {
    esd_dual::check [style_c cut {4.8 8.56}]
}
expect_fail generator_rail_gap_past_limit {
    esd_dual::check [style_c cut {4.8 8.565}]
} {rail pieces 8.565 um at pitch 8.800 um are closer than metal_space}

# ----------------------------------------------------------------------
# Cut spans against a hand calculation
# ----------------------------------------------------------------------

# Heights in the cell from the defaults: the ring band puts y0 at 2.0,
# then bus 4.0 and gap 0.5 give y_seg 6.5, five 8.0 um segments 0.8 apart
# end at 49.7, and gap 0.5 and bar 1.0 give y_top 51.2.  Metal1 grows
# (0.5 - 0.24) / 2 = 0.13 um past the bus (6.13) and below the bar (50.07).
set ladder {y_seg 6.5 y_low 2.0 y_high 51.2 bus_top 6.13 bar_bottom 50.07}

proc spans {params} {
    dict with ::ladder {}
    return [esd_dual::cut_spans $params $y_seg $y_low $y_high $bus_top $bar_bottom]
}

proc same_spans {got expected} {
    assert {[llength $got] == [llength $expected]} "[llength $got] spans, expected [llength $expected]: $got"
    foreach span $got want $expected {
        foreach value $span target $want {
            assert {abs($value - $target) < 1e-9} "span {$span}, expected {$want}"
        }
    }
}

# Segment centres at 6.5 + 4.0 + 8.8 s
set segment_centres {10.5 19.3 28.1 36.9 45.7}

case generator_spans_b_pad {
    set pad [dict get [spans [style_b]] anode]
    assert {[llength $pad] == 5} "[llength $pad] PAD spans: $pad"
    foreach span $pad centre $segment_centres {
        lassign $span y1 y2
        assert {abs(($y1 + $y2) / 2.0 - $centre) < 1e-9} "PAD span {$span} is off the segment centre $centre"
        assert {abs($y2 - $y1 - 4.8) < 1e-9} "PAD span {$span} is not 4.8 um long"
    }
}

# Pieces -1 (ends 4.1, under the bus) and 5 (starts 52.1, over y_top) drop out
case generator_spans_b_rail {
    set spans [spans [style_b]]
    same_spans [dict get $spans cathode] {{8.1 12.9} {16.9 21.7} {25.7 30.5} {34.5 39.3} {43.3 48.1}}
    same_spans [dict get $spans cathode] [dict get $spans anode]
}

# Rail piece s is centred at 14.9 + 8.8 s for s = -1 to 5.  Piece -1 (3.1
# to 9.1) runs into the bus whole, piece 4 (47.1 to 53.1) is clipped at
# y_top 51.2 and piece 5 starts above it.
case generator_spans_c_rail {
    set rail [dict get [spans [style_c]] cathode]
    assert {[llength $rail] == 6} "[llength $rail] rail spans, expected 6: $rail"
    foreach span [lrange $rail 1 4] centre [lrange $segment_centres 0 3] {
        lassign $span y1 y2
        assert {abs(($y1 + $y2) / 2.0 - $centre - 4.4) < 1e-9} "rail span {$span} is not 4.4 um above $centre"
        assert {abs($y2 - $y1 - 6.0) < 1e-9} "rail span {$span} is not 6.0 um long"
    }
    same_spans [lrange $rail 0 0] {{3.1 9.1}}
    same_spans [lrange $rail end end] {{47.1 51.2}}
}

# Piece -1 starts at 6.5 + 4.0 - 8.8 - 3.0 + shift = shift - 1.3, so shift 7.5 puts it 0.07 um above bus_top
expect_fail generator_spans_near_bus {
    esd_dual::check [style_c cut_shift 7.5]
    spans [style_c cut_shift 7.5]
} {a rail piece at y 6.200 to 12.200 um ends 0.070 um from the bus or bar}
case generator_spans_bus_at_limit {
    spans [style_c cut_shift 7.67]
}

# Piece 4 ends at 6.5 + 4.0 + 35.2 + 3.0 + shift = 48.7 + shift, so shift 1.2 stops it 0.17 um under bar_bottom
expect_fail generator_spans_near_bar {
    esd_dual::check [style_c cut_shift 1.2]
    spans [style_c cut_shift 1.2]
} {a rail piece at y 43.900 to 49.900 um ends 0.170 um from the bus or bar}
case generator_spans_bar_at_limit {
    spans [style_c cut_shift 1.13]
}

# ----------------------------------------------------------------------
# Segment pieces in the built layouts
# ----------------------------------------------------------------------

set python_exe     [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set segment_script [file join $test::root tests cases segment_pieces.py]

# Returns the island lines of one GDS as a list and the metal lines as a
# dict of pieces and most islands under one piece.
proc segment_pieces {gds} {
    assert {[file exists $gds]} "no $gds, run make gds first"
    set result [run $::python_exe $::segment_script $gds]
    expect_exit $result 0
    set islands {}
    set metals {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^island \d+ (\S+) \S+ metal (\d) contacts (\d+) bare (\d+)$} $line -> x metal contacts bare]} {
            lappend islands [list $x $metal $contacts $bare $line]
        } elseif {[regexp {^(Metal\d) pieces (\d+) most (\d+)$} $line -> name pieces most]} {
            dict set metals $name [list $pieces $most]
        }
    }
    return [list $islands $metals]
}

# Two diodes of two fingers, so four stripes of five segments each
foreach cell {b c} {
    case generator_segments_$cell {
        lassign [segment_pieces [file join $test::root build gds esd_dual_$cell.gds]] islands metals
        assert {[llength $islands] == 20} "[llength $islands] diode islands, expected 20"
        set columns {}
        foreach island $islands {
            lassign $island x metal contacts bare line
            dict incr columns $x
            assert {$metal == 1} "no Metal1 on $line"
            assert {$contacts > 0} "no contact in $line"
            assert {$bare == 0} "contacts outside Metal1 in $line"
        }
        assert {[lsort -unique [dict values $columns]] eq "5" && [dict size $columns] == 4} \
            "islands per stripe: $columns"
        foreach name {Metal1 Metal2 Metal3 Metal4} {
            assert {[dict exists $metals $name]} "$name not measured"
            assert {[dict get $metals $name] eq {20 1}} \
                "$name: [join [dict get $metals $name] { pieces, most islands under one: }]"
        }
        assert {[dict exists $metals Metal5]} "Metal5 not measured"
        assert {[dict get $metals Metal5] eq {1 20}} \
            "Metal5: [join [dict get $metals Metal5] { pieces, most islands under one: }]"
    }
}

# Full stripes of A hold a whole stripe under one piece
case generator_segments_a_stripes {
    lassign [segment_pieces [file join $test::root build gds esd_dual_a.gds]] islands metals
    foreach name {Metal1 Metal2 Metal3 Metal4} {
        assert {[dict get $metals $name] eq {4 5}} \
            "$name: [join [dict get $metals $name] { pieces, most islands under one: }]"
    }
}

case generator_segments_missing_gds {
    set folder [scratch generator/segments_missing]
    set result [run $python_exe $segment_script $folder/esd_dual_b.gds]
    expect_exit $result 1 {^segment_pieces: .*esd_dual_b\.gds: no such file$}
}
case generator_segments_empty_gds {
    set folder [scratch generator/segments_empty]
    close [open $folder/esd_dual_b.gds w]
    set result [run $python_exe $segment_script $folder/esd_dual_b.gds]
    expect_exit $result 1 {^segment_pieces: .*esd_dual_b\.gds: cannot read}
}
case generator_segments_no_islands {
    set folder [scratch generator/segments_bare]
    set gds $folder/bare.gds
    expect_exit [run $python_exe -c [join [list \
        "import klayout.db as db" \
        "layout = db.Layout()" \
        "cell = layout.create_cell('bare')" \
        "cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))" \
        "layout.write('$gds')"] \n]] 0
    set result [run $python_exe $segment_script $gds]
    expect_exit $result 1 {no Activ island under Recog\.diode}
}

finish
