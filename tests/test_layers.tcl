# ----------------------------------------------------------------------
# test_layers.tcl  tests of tools/layers.tcl on generated cells
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set python_exe  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tclsh       [info nameofexecutable]
set layers_tool [file join $test::root tools layers.tcl]
set gds_layers  [file join $test::root tools gds_layers.py]
set generator   [file join $test::root tests cases layers_cells.py]
set folder      [scratch layers]
set gds_folder  [file join $folder build gds]

# Runs layers.tcl from the scratch folder, so build/gds is the generated one.
proc layers {args} {
    run -dir $::folder $::tclsh $::layers_tool {*}$args
}

# Writes an interpreter stand-in that runs BODY for an XOR query and
# passes every other query to the real interpreter.
proc xor_stand_in {name body} {
    set path [file join $::folder $name]
    write_file $path [join [list \
        "#!/bin/sh" \
        "if \[ \"\$2\" != --xor \]; then exec '$::python_exe' \"\$@\"; fi" \
        $body \
        ""] \n]
    file attributes $path -permissions 0755
    return $path
}

proc layers_with {python args} {
    run -dir $::folder -env [list PYTHON_EXE $python] $::tclsh $::layers_tool {*}$args
}

# ----------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------

case layers_cells {
    expect_exit [run $python_exe $generator $gds_folder] 0
    foreach cell {equal_a equal_d step_base step_wide step_moved shape_wide shape_tall
                  nested_d fine_grid nbulay unlisted inside_edge inside_left inside_bottom
                  inside_right inside_top inside_both inside_none inside_two inside_text} {
        assert {[file size $gds_folder/$cell.gds] > 0} "no $gds_folder/$cell.gds"
    }
}

# ----------------------------------------------------------------------
# Equal areas
# ----------------------------------------------------------------------

case layers_equal {
    set result [layers -equal {Activ pSD} equal_a equal_d]
    expect_exit $result 0 {^layers: pass$}
    expect_exit $result 0 {^  name +equal_a +equal_d +xor equal_d  result$}
    expect_exit $result 0 {^  Activ\.drawing +40\.000000 +40\.000000 +0\.000000  equal$}
    expect_exit $result 0 {^  pSD\.drawing +40\.000000 +40\.000000 +0\.000000  equal$}
}

case layers_step_a_larger {
    set result [layers -equal Activ step_wide step_base]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing differs: step_wide 40\.020000, step_base 40\.000000$}
}

case layers_step_d_larger {
    set result [layers -equal Activ step_base step_wide]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing differs: step_base 40\.000000, step_wide 40\.020000$}
}

# The area is inside the tolerance, the 1 x 1 nm box still fails the XOR.
case layers_tolerance_limit {
    set result [layers -equal Activ edge_base edge_limit]
    expect_exit $result 1 {^  Activ\.drawing +40\.000000 +40\.000001 +0\.000001  differs$}
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing shapes differ between edge_base and edge_limit, XOR 0\.000001 um2 in 1 polygon$}
    assert {![regexp -line {FAIL Activ\.drawing differs:} [dict get $result output]]} "area outside the tolerance"
}

case layers_tolerance_past {
    set result [layers -equal Activ edge_base edge_past]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing differs: edge_base 40\.000000, edge_past 40\.000002$}
}

# ----------------------------------------------------------------------
# Equal shapes
# ----------------------------------------------------------------------

case layers_xor_moved {
    set result [layers -equal Activ step_base step_moved]
    expect_exit $result 1 {^  Activ\.drawing +40\.000000 +40\.000000 +0\.040000  differs$}
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing shapes differ between step_base and step_moved, XOR 0\.040000 um2 in 2 polygons$}
    assert {![regexp -line {FAIL Activ\.drawing differs:} [dict get $result output]]} "areas differ"
}

case layers_xor_moved_reversed {
    set result [layers -equal Activ step_moved step_base]
    expect_exit $result 1 {^  Activ\.drawing +40\.000000 +40\.000000 +0\.040000  differs$}
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing shapes differ between step_moved and step_base, XOR 0\.040000 um2 in 2 polygons$}
}

case layers_xor_reshaped {
    set result [layers -equal Activ shape_wide shape_tall]
    expect_exit $result 1 {^  Activ\.drawing +2\.000000 +2\.000000 +2\.000000  differs$}
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing shapes differ between shape_wide and shape_tall, XOR 2\.000000 um2 in 1 polygon$}
}

case layers_xor_wider {
    set result [layers -equal Activ step_wide step_base]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing shapes differ between step_wide and step_base, XOR 0\.020000 um2 in 1 polygon$}
}

case layers_xor_nested {
    set result [layers -equal Activ equal_a nested_d]
    expect_exit $result 0 {^  Activ\.drawing +40\.000000 +40\.000000 +0\.000000  equal$}
}

case layers_xor_three_cells {
    set result [layers -equal Activ equal_a equal_d step_moved]
    expect_exit $result 1 {^  name +equal_a +equal_d +step_moved +xor equal_d +xor step_moved  result$}
    expect_exit $result 1 {^  Activ\.drawing +40\.000000 +40\.000000 +40\.000000 +0\.000000 +0\.040000  differs$}
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing shapes differ between equal_a and step_moved, XOR 0\.040000 um2 in 2 polygons$}
    expect_exit $result 1 {^layers: FAIL, problems: 1$}
}

case layers_xor_direct {
    set result [run -dir $gds_folder $python_exe $gds_layers --xor equal_a.gds equal_d.gds 1/0 7/0]
    expect_exit $result 0 {^equal_a equal_d 1 0 0 0\.000000$}
    expect_exit $result 0 {^equal_a equal_d 7 0 0 0\.000000$}
}

case layers_one_sided {
    set result [layers -equal {Activ pSD} only_a only_d]
    expect_exit $result 1 {^layers equal: FAIL pSD\.drawing differs: only_a 40\.000000, only_d -$}
}

case layers_one_sided_reversed {
    set result [layers -equal {Activ pSD} only_d only_a]
    expect_exit $result 1 {^layers equal: FAIL pSD\.drawing differs: only_d -, only_a 40\.000000$}
}

# ----------------------------------------------------------------------
# Layer table
# ----------------------------------------------------------------------

case layers_nbulay {
    set result [layers nbulay]
    expect_exit $result 1 {^layers nbulay: FAIL forbidden layer nBuLay\.drawing \(32/0\), 72\.000000 um2$}
}

case layers_unlisted {
    set table [run $python_exe $gds_layers --table]
    expect_exit $table 0 {^1 0 Activ\.drawing$}
    assert {![regexp -line {^250 7 } [dict get $table output]]} "250/7 is in the kit's layer table"
    set result [layers unlisted]
    expect_exit $result 1 {^layers unlisted: FAIL layer 250/7 is not in the kit's layer table, 40\.000000 um2$}
}

# ----------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------

proc inside {args} {
    layers -inside prBoundary.boundary {*}$args
}

case layers_inside_edge {
    set result [inside inside_edge]
    expect_exit $result 0 {^layers inside_edge: every layer inside prBoundary\.boundary$}
    expect_exit $result 0 {^layers: pass$}
}

foreach side {left bottom right top} {
    case layers_inside_$side [string map [list SIDE $side] {
        set result [inside inside_SIDE]
        expect_exit $result 1 {^layers inside_SIDE: FAIL Activ\.drawing reaches 0\.005000 um past the SIDE edge of prBoundary\.boundary$}
        expect_exit $result 1 {^layers: FAIL, problems: 1$}
    }]
}

# Two layers out on two sides give two problems.
case layers_inside_both {
    set result [inside inside_both]
    expect_exit $result 1 {^layers inside_both: FAIL Activ\.drawing reaches 0\.005000 um past the left edge}
    expect_exit $result 1 {^layers inside_both: FAIL pSD\.drawing reaches 0\.010000 um past the top edge}
    expect_exit $result 1 {^layers: FAIL, problems: 2$}
}

case layers_inside_text {
    set result [inside inside_text]
    expect_exit $result 1 {^layers inside_text: FAIL Metal1\.text reaches 0\.005000 um past the right edge}
}

case layers_inside_none {
    expect_exit [inside inside_none] 1 {^layers inside_none: FAIL no prBoundary\.boundary shape$}
}

case layers_inside_two {
    expect_exit [inside inside_two] 1 {^layers inside_two: FAIL prBoundary\.boundary is no single rectangle: 30\.000000 um2}
}

case layers_inside_missing_gds {
    expect_exit [inside absent] 1 {^layers absent: FAIL boundary not checked, no layer list$}
}

case layers_inside_unknown_layer {
    expect_exit [layers -inside prBoundary.nothing inside_edge] 2 {no layer prBoundary\.nothing in the kit's layer table}
}

# The built dual diodes pass, and a copy with the pSD shape nearest each
# edge moved 5 nm outwards fails on that edge alone.
case layers_inside_cells {
    set cells {esd_dual_a esd_dual_b esd_dual_c esd_dual_d}
    foreach cell $cells {
        file copy -force [file join $test::root build gds $cell.gds] $gds_folder
    }
    set result [inside {*}$cells]
    foreach cell $cells {
        expect_exit $result 0 "^layers $cell: every layer inside prBoundary\\.boundary\$"
    }
}

case layers_inside_cells_moved {
    set mover [file join $test::root tests cases moved_shape.py]
    set source [file join $test::root build gds esd_dual_a.gds]
    foreach side {left bottom right} {
        set moved [file join $folder moved_$side]
        file mkdir $moved/build/gds
        expect_exit [run $python_exe $mover $source $moved/build/gds/esd_dual_a.gds 14/0 $side 5] 0
        set result [run -dir $moved $tclsh $layers_tool -inside prBoundary.boundary esd_dual_a]
        expect_exit $result 1 "^layers esd_dual_a: FAIL pSD\\.drawing reaches 0\\.005000 um past the $side edge of prBoundary\\.boundary\$"
        expect_exit $result 1 {^layers: FAIL, problems: 1$}
    }
}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

case layers_missing_gds {
    set result [layers -equal Activ equal_a absent]
    expect_exit $result 1 {^layers absent: FAIL missing GDS build/gds/absent\.gds$}
    expect_exit $result 1 {^layers equal: FAIL not compared, no layer list for absent$}
}

case layers_garbled_gds {
    write_file $gds_folder/garbled.gds "HEADER 600\nBGNLIB\n"
    set result [layers garbled]
    expect_exit $result 1 {^layers garbled: FAIL gds_layers\.py exit 1: .*build/gds/garbled\.gds: cannot read}
}

# The stand-in passes the table query to the real interpreter and prints
# a layer line without an area.
case layers_garbled_output {
    set stand_in [file join $folder garbled_python]
    write_file $stand_in [join [list \
        "#!/bin/sh" \
        "if \[ \"\$2\" = --table \]; then exec '$python_exe' \"\$@\"; fi" \
        "echo 'equal_a 1 0 Activ.drawing forty'" \
        ""] \n]
    file attributes $stand_in -permissions 0755
    set result [run -dir $folder -env [list PYTHON_EXE $stand_in] $tclsh $layers_tool equal_a]
    expect_exit $result 1 {^layers equal_a: FAIL garbled line from gds_layers\.py: "equal_a 1 0 Activ\.drawing forty"$}
}

case layers_xor_other_grid {
    set result [layers -equal Activ equal_a fine_grid]
    expect_exit $result 1 {^layers equal: FAIL no XOR of fine_grid against equal_a, gds_layers\.py exit 1: .*fine_grid\.gds: database unit 0\.0005 um}
    expect_exit $result 1 {^  Activ\.drawing +40\.000000 +40\.000000 +\?  unchecked$}
}

case layers_xor_missing_gds {
    set result [run -dir $gds_folder $python_exe $gds_layers --xor equal_a.gds absent.gds 1/0]
    expect_exit $result 1 {^gds_layers: absent\.gds: no such file$}
}

case layers_xor_box {
    set result [run -dir $gds_folder $python_exe $gds_layers --xor --box equal_a.gds equal_d.gds 1/0]
    expect_exit $result 2 {--xor excludes --table and --box}
}

case layers_xor_bad_layer {
    set result [run -dir $gds_folder $python_exe $gds_layers --xor equal_a.gds equal_d.gds 1:0]
    expect_exit $result 2 {bad layer "1:0", expected LAYER/DATATYPE}
}

case layers_xor_garbled_output {
    set stand_in [xor_stand_in xor_garbled "echo 'equal_a equal_d 1 0 0 none'"]
    set result [layers_with $stand_in -equal Activ equal_a equal_d]
    expect_exit $result 1 {^layers equal: FAIL no XOR of equal_d against equal_a, garbled line from gds_layers\.py: "equal_a equal_d 1 0 0 none"$}
}

case layers_xor_no_output {
    set stand_in [xor_stand_in xor_silent "exit 0"]
    set result [layers_with $stand_in -equal Activ equal_a equal_d]
    expect_exit $result 1 {^layers equal: FAIL no XOR of equal_d against equal_a, no XOR line for Activ\.drawing from gds_layers\.py$}
    expect_exit $result 1 {^  Activ\.drawing +40\.000000 +40\.000000 +\?  unchecked$}
}

case layers_xor_crash {
    set stand_in [xor_stand_in xor_crash "echo 'Segmentation fault' >&2; exit 139"]
    set result [layers_with $stand_in -equal Activ equal_a equal_d]
    expect_exit $result 1 {^layers equal: FAIL no XOR of equal_d against equal_a, gds_layers\.py exit 139: Segmentation fault$}
}

# ----------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------

case layers_no_cell {
    expect_exit [layers] 2 {no cell given}
}

case layers_equal_one_cell {
    expect_exit [layers -equal Activ equal_a] 2 {-equal needs two or more cells}
}

case layers_equal_unknown_layer {
    expect_exit [layers -equal Activx equal_a equal_d] 2 {no layer Activx in the kit's layer table}
}

finish
