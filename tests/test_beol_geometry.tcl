# ----------------------------------------------------------------------
# test_beol_geometry.tcl  tests of study/beol_geometry.py
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root magic lib esd_dual.tcl]

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set pdk_root   [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc    [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set tool       [file join $test::root study beol_geometry.py]
set gds_layers [file join $test::root tools gds_layers.py]
set generator  [file join $test::root tests cases beol_cells.py]
set folder     [scratch beol_geometry]
set cases      [file join $folder cases]
set gds_a      [file join $test::root build gds esd_dual_a.gds]
set gds_d      [file join $test::root build gds esd_dual_d.gds]

set tolerance  0.005
set metals     {Metal1 Metal2 Metal3 Metal4 Metal5}

proc geometry {args} {
    run $::python_exe $::tool {*}$args
}

# Returns {METAL NET} -> {d_s length min total} from a --facing run.
proc facing_table {result} {
    expect_exit $result 0 {^metal net d_s_um length_um min_um total_um$}
    set table [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\S+) (\S+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)$} $line \
                -> metal net spacing length least total]} {
            dict set table [list $metal $net] [list $spacing $length $least $total]
        }
    }
    return $table
}

# Generator parameters of a cell, from its Magic script
proc cell_params {cell} {
    set channel [open [file join $::test::root magic $cell.tcl] r]
    set text [read $channel]
    close $channel
    if {![regexp {\[dict merge \[esd_dual::defaults\] \{(.*?)\}\]} $text -> overrides]} {
        error "no parameter dictionary in magic/$cell.tcl"
    }
    return [esd_dual::check [dict merge [esd_dual::defaults] $overrides]]
}

# Drawn PAD-to-cathode space of each metal: the Metal1 space, and on
# Metal2 up the same plus that level's cathode offset.
proc expected_spacing {params metal} {
    set level [string index $metal end]
    set space [dict get $params metal_space]
    if {$level > 1} {
        set space [expr {$space + [lindex [dict get $params cathode_offset] [expr {$level - 2}]]}]
    }
    return $space
}

proc check_spacings {cell gds} {
    set params [cell_params $cell]
    set table [facing_table [geometry --facing $gds]]
    foreach metal $::metals {
        foreach net {VDD VSS} {
            if {![dict exists $table [list $metal $net]]} {
                error "no $metal $net line"
            }
            set spacing [lindex [dict get $table [list $metal $net]] 0]
            set expected [expected_spacing $params $metal]
            if {abs($spacing - $expected) > $::tolerance} {
                error "$metal $net d_s $spacing um, expected $expected um"
            }
        }
    }
    return $table
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

case beol_geometry_build {
    set result [run make build/gds/esd_dual_a.gds build/gds/esd_dual_d.gds]
    expect_exit $result 0
    assert {[file isfile $gds_a] && [file isfile $gds_d]} "make wrote no esd_dual GDS"
}

case beol_geometry_cells {
    expect_exit [run $python_exe $generator $cases] 0
    foreach cell {near_long left_near far_long tie limit shield both apart no_pad no_vss short
                  corner via_stack two_tops} {
        assert {[file size $cases/$cell.gds] > 0} "no $cases/$cell.gds"
    }
}

# ----------------------------------------------------------------------
# Dual diodes
# ----------------------------------------------------------------------

case beol_geometry_facing_a {
    check_spacings esd_dual_a $gds_a
}

case beol_geometry_facing_d {
    set table [check_spacings esd_dual_d $gds_d]
    assert {[lindex [dict get $table {Metal2 VDD}] 0] > [lindex [dict get $table {Metal1 VDD}] 0]} \
        "Metal2 is not pulled back"
}

# Each anode stripe faces a rail on both sides and the bus and top bar
# at both ends, per diode and so per cathode net.
case beol_geometry_length_metal1 {
    set params [cell_params esd_dual_a]
    dict with params {}
    set ext    [expr {($gap - $metal_space) / 2.0}]
    set span   [expr {$finger_width + ($segments - 1) * $segment_space}]
    set side   [expr {$span + 2 * $ext}]
    set end    [expr {$anode_width + 2 * $ext}]
    set length [expr {$fingers * (2 * $side + 2 * $end)}]

    set table [facing_table [geometry --facing --metal Metal1 $gds_a]]
    foreach net {VDD VSS} {
        set measured [lindex [dict get $table [list Metal1 $net]] 1]
        assert {abs($measured - $length) < 0.01} \
            "Metal1 $net facing length $measured um, hand calculation $length um"
    }
}

# The ring and the other diode's rails lie behind the rail next to the
# anode, so every Metal1 run is at the drawn space.
case beol_geometry_shielded_a {
    set table [facing_table [geometry --facing --metal Metal1 $gds_a]]
    foreach net {VDD VSS} {
        lassign [dict get $table [list Metal1 $net]] spacing length least total
        assert {$least == $spacing && $total == $length} "Metal1 $net: $spacing $length $least $total"
    }
}

# ----------------------------------------------------------------------
# Longest facing run
# ----------------------------------------------------------------------

case beol_geometry_near_long {
    set result [geometry --facing --metal Metal1 --cathode VDD $cases/near_long.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.300 10\.000 0\.300 15\.000$}
}

case beol_geometry_far_long {
    set result [geometry --facing --metal Metal1 --cathode VDD $cases/far_long.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.500 10\.000 0\.300 15\.000$}
}

case beol_geometry_tie {
    set result [geometry --facing --metal Metal1 --cathode VDD $cases/tie.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.300 10\.000 0\.300 20\.000$}
}

case beol_geometry_two_cathodes {
    set result [geometry --facing --metal Metal1 $cases/both.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.300 10\.000 0\.300 10\.000$}
    expect_exit $result 0 {^Metal1 VSS 0\.400 10\.000 0\.400 10\.000$}
}

case beol_geometry_via_stack {
    set result [geometry --facing --metal Metal1 --cathode VDD $cases/via_stack.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.300 10\.000 0\.300 10\.000$}
}

# ----------------------------------------------------------------------
# Search distance
# ----------------------------------------------------------------------

case beol_geometry_search_limit {
    set result [geometry --facing --metal Metal1 --cathode VDD --search 1.0 $cases/limit.gds]
    expect_exit $result 1 {^beol_geometry: limit: no Metal1 edges of PAD face VDD within 1 um$}
}

case beol_geometry_search_past {
    set result [geometry --facing --metal Metal1 --cathode VDD --search 1.005 $cases/limit.gds]
    expect_exit $result 0 {^Metal1 VDD 1\.000 10\.000 1\.000 10\.000$}
}

case beol_geometry_shield {
    set result [geometry --facing --metal Metal1 $cases/shield.gds]
    expect_exit $result 1 {^beol_geometry: shield: no Metal1 edges of PAD face VSS within 3 um$}
}

case beol_geometry_apart {
    set result [geometry --facing --metal Metal1 $cases/apart.gds]
    expect_exit $result 1 {^beol_geometry: apart: no Metal1 edges of PAD face VDD within 3 um$}
}

case beol_geometry_zero_search {
    expect_exit [geometry --facing --search 0 $cases/both.gds] 2 {search distance 0 um is not above zero}
}

# ----------------------------------------------------------------------
# Nets and labels
# ----------------------------------------------------------------------

case beol_geometry_no_pad {
    set result [geometry --facing --metal Metal1 $cases/no_pad.gds]
    expect_exit $result 1 {^beol_geometry: no_pad: no net labelled PAD$}
}

case beol_geometry_no_cathode {
    set result [geometry --facing --metal Metal1 $cases/no_vss.gds]
    expect_exit $result 1 {^beol_geometry: no_vss: no net labelled VSS$}
}

case beol_geometry_short {
    set result [geometry --facing --metal Metal1 $cases/short.gds]
    expect_exit $result 1 {^beol_geometry: short: labels PAD and VSS are on one net$}
}

case beol_geometry_pad_off_metal {
    set result [geometry --facing --metal Metal2 $cases/both.gds]
    expect_exit $result 1 {^beol_geometry: both: PAD has no Metal2 shapes$}
}

case beol_geometry_cathode_off_metal {
    set result [geometry --facing --metal Metal2 --cathode VDD $cases/via_stack.gds]
    expect_exit $result 1 {^beol_geometry: via_stack: VDD has no Metal2 shapes$}
}

case beol_geometry_pad_as_cathode {
    expect_exit [geometry --facing --cathode PAD $cases/both.gds] 2 {PAD is both the pad and a cathode net}
}

# ----------------------------------------------------------------------
# Least space
# ----------------------------------------------------------------------

# Fails unless every cathode metal of CELL keeps at least its drawn space
# from every PAD shape, corners included.
proc check_least {cell gds} {
    set params [cell_params $cell]
    set result [geometry --space $gds]
    expect_exit $result 0 {^metal net least_um$}
    foreach metal $::metals {
        foreach net {VDD VSS} {
            if {![regexp -line "^$metal $net (\\S+)\$" [dict get $result output] -> least]} {
                error "no $metal $net line"
            }
            set expected [expected_spacing $params $metal]
            if {$least ne "none" && $least < $expected - 1e-6} {
                error "$metal $net least space $least um, under $expected um"
            }
        }
    }
}

case beol_geometry_space_a {
    check_least esd_dual_a $gds_a
}

case beol_geometry_space_d {
    check_least esd_dual_d $gds_d
    set result [geometry --space --metal Metal5 $gds_d]
    expect_exit $result 0 {^Metal5 VDD 1\.740$}
    expect_exit $result 0 {^Metal5 VSS 1\.740$}
}

# The VDD Metal5 of D moved 5 nm towards the PAD bus
expect_fail beol_geometry_space_d_moved {
    set moved [file join $folder moved_d.gds]
    set mover [file join $test::root tests cases moved_shape.py]
    expect_exit [run $python_exe $mover $gds_d $moved 67/0 top 5 24.73 3.0] 0
    check_least esd_dual_d $moved
} {^Metal5 VDD least space 1\.735 um, under 1\.74 um$}

# The corner is 0.5 um away, and no edge faces it.
case beol_geometry_space_corner {
    set result [geometry --space --metal Metal1 --cathode VDD $cases/corner.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.500$}
    set result [geometry --facing --metal Metal1 --cathode VDD $cases/corner.gds]
    expect_exit $result 1 {no Metal1 edges of PAD face VDD}
}

case beol_geometry_space_right_near {
    set result [geometry --space --metal Metal1 --cathode VDD $cases/near_long.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.300$}
}

case beol_geometry_space_left_near {
    set result [geometry --space --metal Metal1 --cathode VDD $cases/left_near.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.300$}
}

case beol_geometry_space_none {
    set result [geometry --space --metal Metal1 $cases/apart.gds]
    expect_exit $result 0 {^Metal1 VDD none$}
    expect_exit $result 0 {^Metal1 VSS 0\.400$}
}

case beol_geometry_space_search_limit {
    set result [geometry --space --metal Metal1 --cathode VDD --search 1.0 $cases/limit.gds]
    expect_exit $result 0 {^Metal1 VDD none$}
    set result [geometry --space --metal Metal1 --cathode VDD --search 1.005 $cases/limit.gds]
    expect_exit $result 0 {^Metal1 VDD 1\.000$}
}

case beol_geometry_space_off_metal {
    set result [geometry --space --metal Metal2 $cases/both.gds]
    expect_exit $result 1 {^beol_geometry: both: PAD has no Metal2 shapes$}
}

case beol_geometry_space_short {
    set result [geometry --space --metal Metal1 $cases/short.gds]
    expect_exit $result 1 {^beol_geometry: short: labels PAD and VSS are on one net$}
}

# ----------------------------------------------------------------------
# Single-metal copy
# ----------------------------------------------------------------------

case beol_geometry_layer_only {
    set out [file join $folder layer_only esd_dual_a.gds]
    file mkdir [file dirname $out]
    set result [geometry --layer-only Metal2 --out $out $gds_a]
    expect_exit $result 0 {^PAD 4$}
    expect_exit $result 0 {^VDD 1$}
    expect_exit $result 0 {^VSS 1$}

    set layers [run $python_exe $gds_layers $out]
    expect_exit $layers 0 {^esd_dual_a 10 0 Metal2\.drawing }
    expect_exit $layers 0 {^esd_dual_a 10 25 Metal2\.text }
    assert {[llength [split [string trim [dict get $layers output]] \n]] == 2} \
        "the copy holds other layers: [dict get $layers output]"
}

# The copy keeps its nets, so it measures as the full cell does.
case beol_geometry_layer_only_facing {
    set table [facing_table [geometry --facing --metal Metal2 $gds_a]]
    set copy [facing_table [geometry --facing --metal Metal2 $folder/layer_only/esd_dual_a.gds]]
    assert {$table eq $copy} "copy $copy, cell $table"
}

# Magic joins the unconnected PAD pieces by their label and warns.
case beol_geometry_layer_only_magic {
    set work [file join $folder layer_only magic]
    file mkdir $work
    write_file $work/extract.tcl [join [list \
        "crashbackups stop" \
        "drc off" \
        "gds read [file join $folder layer_only esd_dual_a.gds]" \
        "load esd_dual_a" \
        "select top cell" \
        "extract do local" \
        "ext2spice lvs" \
        "ext2spice cthresh 0" \
        "extract no resistance" \
        "extract all" \
        "ext2spice -o esd_dual_a.spice" \
        "quit -noprompt" \
        ""] \n]
    expect_exit [run -dir $work magic -dnull -noconsole -rcfile $magicrc extract.tcl] 0
    set channel [open $work/esd_dual_a.spice r]
    set spice [read $channel]
    close $channel

    set nodes {}
    foreach {-> first second} [regexp -all -inline -line {^C\d+ (\S+) (\S+) } $spice] {
        lappend nodes $first $second
    }
    set nodes [lsort -unique $nodes]
    assert {$nodes eq {PAD VDD VSS sub}} "extracted nodes $nodes"
    assert {[regexp -line {^C\d+ (PAD VDD|VDD PAD) } $spice]} "no PAD-VDD capacitance"
}

case beol_geometry_layer_only_small {
    set out [file join $folder layer_only near_long.gds]
    set result [geometry --layer-only Metal1 --cathode VDD --out $out $cases/near_long.gds]
    expect_exit $result 0 {^PAD 1$}
    expect_exit $result 0 {^VDD 2$}
}

case beol_geometry_layer_only_missing_metal {
    set out [file join $folder layer_only both.gds]
    set result [geometry --layer-only Metal2 --out $out $cases/both.gds]
    expect_exit $result 1 {^beol_geometry: both: PAD has no Metal2 shapes$}
    assert {![file exists $out]} "a copy was written"
}

case beol_geometry_layer_only_no_out {
    expect_exit [geometry --layer-only Metal2 $gds_a] 2 {--layer-only needs --out GDS}
}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

case beol_geometry_missing_gds {
    set result [geometry --facing $folder/absent.gds]
    expect_exit $result 1 {^beol_geometry: .*absent\.gds: no such file$}
}

case beol_geometry_empty_gds {
    write_file $folder/empty.gds ""
    set result [geometry --facing $folder/empty.gds]
    expect_exit $result 1 {^beol_geometry: .*empty\.gds: }
}

case beol_geometry_garbled_gds {
    write_file $folder/garbled.gds "HEADER 600\nBGNLIB\n"
    set result [geometry --facing $folder/garbled.gds]
    expect_exit $result 1 {^beol_geometry: .*garbled\.gds: cannot read}
}

case beol_geometry_wrong_cell {
    set result [geometry --facing --cell esd_dual_x $gds_a]
    expect_exit $result 1 {^beol_geometry: .*esd_dual_a\.gds: no cell esd_dual_x \(top cells: esd_dual_a\)$}
}

case beol_geometry_two_tops {
    set result [geometry --facing --metal Metal1 --cathode VDD $cases/two_tops.gds]
    expect_exit $result 1 {^beol_geometry: .*two_tops\.gds: 2 top cells \(first second\), name one with --cell$}
}

case beol_geometry_named_top {
    set result [geometry --facing --metal Metal1 --cathode VDD --cell second $cases/two_tops.gds]
    expect_exit $result 0 {^Metal1 VDD 0\.500 10\.000 0\.300 15\.000$}
}

case beol_geometry_unknown_metal {
    set out [file join $folder layer_only unknown.gds]
    expect_exit [geometry --layer-only Metal6 --out $out $gds_a] 2 {unknown metal Metal6}
    expect_exit [geometry --facing --metal metal1 $gds_a] 2 {unknown metal metal1}
}

case beol_geometry_missing_table {
    set result [geometry --facing --lyp $folder/absent.lyp $gds_a]
    expect_exit $result 1 {^beol_geometry: .*absent\.lyp: no such layer table$}
}

finish
