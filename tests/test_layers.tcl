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

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------

case layers_cells {
    expect_exit [run $python_exe $generator $gds_folder] 0
    foreach cell {equal_a equal_d step_base step_wide nbulay unlisted} {
        assert {[file size $gds_folder/$cell.gds] > 0} "no $gds_folder/$cell.gds"
    }
}

# ----------------------------------------------------------------------
# Equal areas
# ----------------------------------------------------------------------

case layers_equal {
    set result [layers -equal {Activ pSD} equal_a equal_d]
    expect_exit $result 0 {^layers: pass$}
    expect_exit $result 0 {^  Activ\.drawing +40\.000000 +40\.000000  equal$}
    expect_exit $result 0 {^  pSD\.drawing +40\.000000 +40\.000000  equal$}
}

case layers_step_a_larger {
    set result [layers -equal Activ step_wide step_base]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing differs: step_wide 40\.020000, step_base 40\.000000$}
}

case layers_step_d_larger {
    set result [layers -equal Activ step_base step_wide]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing differs: step_base 40\.000000, step_wide 40\.020000$}
}

case layers_tolerance_limit {
    set result [layers -equal Activ edge_base edge_limit]
    expect_exit $result 0 {^  Activ\.drawing +40\.000000 +40\.000001  equal$}
}

case layers_tolerance_past {
    set result [layers -equal Activ edge_base edge_past]
    expect_exit $result 1 {^layers equal: FAIL Activ\.drawing differs: edge_base 40\.000000, edge_past 40\.000002$}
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
