# ----------------------------------------------------------------------
# test_template.tcl  slice template table against the layout and doc
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tool       [file join $test::root tools template_table.py]
set mover      [file join $test::root tests cases moved_shape.py]
set site       [file join $test::root lef ciopad_slice.lef]
set gds_folder [file join $test::root build gds]
set document   [file join $test::root doc slice_template.rst]
set folder     [scratch template]

proc table {args} {
    run $::python_exe $::tool {*}$args
}

# ----------------------------------------------------------------------
# Built fillers
# ----------------------------------------------------------------------

case template_build {
    set targets {}
    foreach sites {1 2 4 8} {
        lappend targets build/gds/rx_fill_$sites.gds
    }
    expect_exit [run make {*}$targets] 0
}

# Every filler gives the same table, because they share one template.
case template_fillers_agree {
    set reference [table $site $gds_folder/rx_fill_8.gds]
    expect_exit $reference 0 {^   \* - VCM track$}
    foreach sites {1 2 4} {
        set result [table $site $gds_folder/rx_fill_$sites.gds]
        expect_exit $result 0
        assert {[dict get $result output] eq [dict get $reference output]} \
            "rx_fill_$sites gives another table than rx_fill_8"
    }
}

case template_document {
    set result [table $site $gds_folder/rx_fill_8.gds]
    expect_exit $result 0
    set text [read_file $document]
    assert {[string first [dict get $result output] $text] >= 0} \
        "doc/slice_template.rst does not hold the table that tools/template_table.py prints"
}

case template_figures {
    set result [table $site $gds_folder/rx_fill_8.gds]
    expect_exit $result 0 {^     - Metal1, 1\.00 um wide, y = -0\.50 to 0\.50 um$}
    expect_exit $result 0 {^     - Metal5, 1\.00 um wide, centred at y = 7\.14 um, edge to edge$}
    expect_exit $result 0 {^     - Metal5, 0\.60 um wide, centred at y = 8\.40 um, edge to edge$}
    expect_exit $result 0 {^     - y = 9\.80 to 15\.62 um, 0\.24 um past each side$}
}

# ----------------------------------------------------------------------
# Planted copies
# ----------------------------------------------------------------------

foreach {name layer side x y message} {
    track_short  67/2 left  1.0 7.14 {the VCM track does not run from edge to edge}
    rail_short   8/2  right 1.0 0.0  {the VSS rail does not run from edge to edge}
    tap_short    1/0  left  1.0 0.0  {the ptap strip does not run from edge to edge}
} {
    case template_$name [string map [list LAYER $layer SIDE $side X $x Y $y NAME $name MESSAGE $message] {
        set copy [file join $folder NAME.gds]
        expect_exit [run $python_exe $mover $gds_folder/rx_fill_8.gds $copy LAYER SIDE 5 X Y] 0
        expect_exit [table $site $copy] 1 {^template_table: rx_fill_8: MESSAGE$}
    }]
}

case template_off_site {
    set copy [file join $folder off_site.gds]
    expect_exit [run $python_exe $mover --grow $gds_folder/rx_fill_1.gds $copy 189/4 right 5] 0
    expect_exit [table $site $copy] 1 {is not on site ciopad_slice \(0\.48 x 15\.12 um\)$}
}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

case template_missing_gds {
    expect_exit [table $site $folder/absent.gds] 1 {^template_table: .*absent\.gds: no such file$}
}

case template_garbled_gds {
    write_file $folder/garbled.gds "HEADER 600\n"
    expect_exit [table $site $folder/garbled.gds] 1 {^template_table: .*garbled\.gds: cannot read}
}

case template_missing_site {
    expect_exit [table $folder/absent.lef $gds_folder/rx_fill_8.gds] 1 {absent\.lef: no such file$}
}

case template_two_sites {
    set text [read_file $site]
    write_file $folder/two.lef "$text\n[string map {ciopad_slice other_site} $text]"
    expect_exit [table $folder/two.lef $gds_folder/rx_fill_8.gds] 1 {two\.lef: 2 sites, expected one$}
}

case template_site_without_size {
    write_file $folder/sizeless.lef "SITE ciopad_slice\n  CLASS CORE ;\nEND ciopad_slice\n"
    expect_exit [table $folder/sizeless.lef $gds_folder/rx_fill_8.gds] 1 {site ciopad_slice has no SIZE$}
}

finish
