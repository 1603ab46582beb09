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
    esd_dual::check [params style B]
} {style 'B' is not drawn}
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

# A shared 4.00 um stripe keeps 4.29 - 2 x offset of cathode metal, and
# the least that carries a via is 0.30 um.
case generator_offset_at_limit {
    esd_dual::check [params cathode_offset {0 0 0 1.995}]
}
expect_fail generator_offset_past_limit {
    esd_dual::check [params cathode_offset {0 0 0 2.0}]
} {offset 2.0 on Metal5 leaves 0.290 um of cathode metal}
case generator_metal_space_at_limit {
    esd_dual::check [params metal_space 0.21]
}
expect_fail generator_metal_space_past_limit {
    esd_dual::check [params metal_space 0.205]
} {metal_space 0.205 is under 0.21}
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

finish
