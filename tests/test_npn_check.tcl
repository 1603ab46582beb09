# ----------------------------------------------------------------------
# test_npn_check.tcl  tests of tools/npn_check.py on built cells
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set check      [file join $test::root tools npn_check.py]
set variant    [file join $test::root tests cases npn_variant.py]
set generator  [file join $test::root klayout npn_cells.py]
set rx_cml_in  [file join $test::root build gds rx_cml_in.gds]
set mirror     [file join $test::root build gds bias_mirror.gds]
set folder     [scratch npn_check]

# Q1 is the left device of rx_cml_in, placed as drawn at x = 7.44 um.
# Q2 is its partner, mirrored at x = 35.28 um.
set q1_pass {^npn rx_cml_in Q1: npn13G2_nx4 at 7\.440 4\.330 r0, 14 layers and 9 texts equal to the kit's PCell$}
set q2_pass {^npn rx_cml_in Q2: npn13G2_nx4 at 35\.280 4\.330 m90, 14 layers and 9 texts equal to the kit's PCell$}

proc npn_check {args} {
    run $::python_exe $::check {*}$args
}

# Writes NAME.gds in the scratch folder from SOURCE with the variant STEPS.
proc variant {name source args} {
    set path [file join $::folder $name.gds]
    expect_exit [run $::python_exe $::variant $source $path {*}$args] 0
    return $path
}

proc refuse {result pattern} {
    if {[regexp -line -- $pattern [dict get $result output]]} {
        error "output matches /$pattern/"
    }
}

# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------

case npn_built_cells {
    set result [npn_check $rx_cml_in $mirror]
    expect_exit $result 0 {^npn: pass$}
    expect_exit $result 0 $q1_pass
    expect_exit $result 0 $q2_pass
    expect_exit $result 0 {^npn bias_mirror Q1: npn13G2_nx4 at 39\.910 4\.330 r0, 14 layers and 9 texts equal}
}

# ----------------------------------------------------------------------
# Moved shapes
# ----------------------------------------------------------------------

# The second emitter window of Q1 moved 0.1 um, 0.05 um past HeatTrans.
case npn_emitter_moved {
    set gds [variant emitter_moved $rx_cml_in move Q1 33/0 2 100 0]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL EmWind\.drawing \(33/0\) differs from the kit's PCell, XOR 0\.126000 um2 in 2 polygons, box 1\.815 -0\.450 1\.985 0\.450 um in the device frame$}
    expect_exit $result 1 $q2_pass
    expect_exit $result 1 {^npn: FAIL, problems: 1$}
}

case npn_emitter_grid_step {
    set gds [variant emitter_step $rx_cml_in move Q1 33/0 2 5 0]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL EmWind\.drawing \(33/0\) differs from the kit's PCell, XOR 0\.009000 um2 in 2 polygons}
    expect_exit $result 1 {^npn: FAIL, problems: 1$}
}

# Metal1 is a wiring layer, where only the device's own shapes count.
case npn_metal1_grid_step {
    set gds [variant metal1_step $rx_cml_in move Q1 8/0 1 0 5]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL Metal1\.drawing \(8/0\) differs from the kit's PCell, XOR 0\.075000 um2 in 2 polygons, box -0\.975 -1\.260 6\.525 -1\.015 um}
}

# ----------------------------------------------------------------------
# Device order
# ----------------------------------------------------------------------

# The nSD block shapes meet on 45 degree edges, and the moved one crosses
# its neighbours off the grid, so the mirrored Q2 must read as Q1 does.
set nsd_moved {differs from the kit's PCell, XOR 0\.019172 um2 in 4 polygons, box 2\.725 -2\.435 4\.675 0\.940 um in the device frame$}

case npn_second_bad {
    set gds [variant second_bad $rx_cml_in move Q2 7/21 3 0 -5]
    set result [npn_check $gds]
    expect_exit $result 1 "^npn rx_cml_in Q2: FAIL nSD\\.block \\(7/21\\) $nsd_moved"
    expect_exit $result 1 $q1_pass
    refuse $result {^npn rx_cml_in Q1: FAIL}
    expect_exit $result 1 {^npn: FAIL, problems: 1$}
}

case npn_first_bad {
    set gds [variant first_bad $rx_cml_in move Q1 7/21 3 0 -5]
    set result [npn_check $gds]
    expect_exit $result 1 "^npn rx_cml_in Q1: FAIL nSD\\.block \\(7/21\\) $nsd_moved"
    expect_exit $result 1 $q2_pass
    refuse $result {^npn rx_cml_in Q2: FAIL}
    expect_exit $result 1 {^npn: FAIL, problems: 1$}
}

case npn_both_bad {
    set gds [variant both_bad $rx_cml_in move Q1 33/0 2 5 0 move Q2 33/0 3 -5 0]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL EmWind\.drawing}
    expect_exit $result 1 {^npn rx_cml_in Q2: FAIL EmWind\.drawing}
    expect_exit $result 1 {^npn: FAIL, problems: 2$}
}

# ----------------------------------------------------------------------
# Other devices and placements
# ----------------------------------------------------------------------

case npn_emitter_count {
    expect_exit [run $python_exe $generator $folder 3] 0
    set gds [variant emitter_count $rx_cml_in replace Q1 [file join $folder npn13G2_nx3.gds]]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL EmWind\.drawing \(33/0\) differs from the kit's PCell, XOR 0\.063000 um2 in 1 polygons}
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL text 'Ae=4\*1\*0\.07\*0\.90' on TEXT\.drawing \(63/0\) at -1\.977 -2\.546 missing}
    expect_exit $result 1 $q2_pass
}

case npn_cell_name {
    set gds [variant cell_name $rx_cml_in rename Q1 npn13G2]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL cell npn13G2 does not name an emitter count from 1 to 10$}
}

case npn_magnified {
    set gds [variant magnified $rx_cml_in magnify Q1 1.001]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL placed with magnification 1\.001}
}

# A contact of the parent cell inside Q1, at -3.0 3.0 um in its frame
case npn_parent_contact {
    set gds [variant parent_contact $rx_cml_in add 6/0 4.44 7.33 4.60 7.49]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn rx_cml_in Q1: FAIL Cont\.drawing \(6/0\) differs from the kit's PCell, XOR 0\.025600 um2 in 1 polygons, box -3\.000 3\.000 -2\.840 3\.160 um}
    refuse $result {^npn rx_cml_in Q2: FAIL}
}

case npn_flat_partner {
    set gds [variant flat_partner $rx_cml_in flatten Q1]
    set result [npn_check $gds]
    expect_exit $result 1 $q2_pass
    expect_exit $result 1 {^npn rx_cml_in: FAIL EmWind\.drawing \(33/0\) outside every npn13G2 device, 0\.252000 um2 in 4 polygons}
    expect_exit $result 1 {^npn rx_cml_in: FAIL TRANS\.drawing \(26/0\) outside every npn13G2 device}
    expect_exit $result 1 {^npn rx_cml_in: FAIL HeatTrans\.drawing \(51/0\) outside every npn13G2 device}
}

case npn_no_device {
    set gds [variant no_device $mirror flatten Q1]
    set result [npn_check $gds]
    expect_exit $result 1 {^npn bias_mirror: FAIL no npn13G2 device in }
    expect_exit $result 1 {^npn bias_mirror: FAIL EmWind\.drawing \(33/0\) outside every npn13G2 device, 0\.252000 um2 in 4 polygons}
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

case npn_missing_file {
    set result [npn_check [file join $folder absent.gds] $mirror]
    expect_exit $result 1 {^npn \S+absent\.gds: FAIL \S+absent\.gds: no such file$}
    expect_exit $result 1 {^npn bias_mirror Q1: npn13G2_nx4 at }
    expect_exit $result 1 {^npn: FAIL, problems: 1$}
}

case npn_garbled_file {
    set gds [file join $folder garbled.gds]
    write_file $gds "HEADER 600\nBGNLIB rx_cml_in\n"
    set result [npn_check $gds]
    expect_exit $result 1 {^npn \S+garbled\.gds: FAIL \S+garbled\.gds: cannot read}
}

case npn_truncated_file {
    set gds [file join $folder truncated.gds]
    set whole [open $rx_cml_in rb]
    set data [read $whole]
    close $whole
    set channel [open $gds wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    set result [npn_check $gds]
    expect_exit $result 1 {^npn \S+truncated\.gds: FAIL \S+truncated\.gds: cannot read}
}

case npn_no_kit {
    set result [run -env {PDK_ROOT /nonexistent} $python_exe $check $rx_cml_in]
    expect_exit $result 1 {^npn table: FAIL }
    expect_exit $result 1 {^npn: FAIL, problems: 1$}
}

case npn_no_argument {
    expect_exit [npn_check] 2 {^usage: npn_check\.py GDS}
}

finish
