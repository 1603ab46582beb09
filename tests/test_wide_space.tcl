# ----------------------------------------------------------------------
# test_wide_space.tcl  tests of tools/wide_space.drc
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set deck       [file join $test::root tools wide_space.drc]
set generator  [file join $test::root tests cases wide_space_cells.py]
set folder     [scratch wide_space]

proc wide_space {gds args} {
    set options {}
    foreach {name value} $args {
        lappend options -rd $name=$value
    }
    run klayout -b -r $::deck -rd input=$gds {*}$options
}

proc cell {name} {
    return [file join $::folder $name.gds]
}

case wide_space_cells {
    expect_exit [run $python_exe $generator $folder] 0
}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

# Cell, exit code and a line the output must hold
set limits {
    m1_at_limit          0 {^wide_space m1_at_limit: pass$}
    m1_past_limit        1 {^wide_space m1_past_limit M1\.e: FAIL 1 at \(0\.607, 5\.000\) }
    m1_width_at_limit    0 {^wide_space m1_width_at_limit: pass$}
    m1_width_past_limit  1 {^wide_space m1_width_past_limit M1\.e: FAIL 1 }
    m1_run_at_limit      0 {^wide_space m1_run_at_limit: pass$}
    m1_run_past_limit    1 {^wide_space m1_run_past_limit M1\.e: FAIL 1 }
    m2_at_limit          0 {^wide_space m2_at_limit: pass$}
    m2_past_limit        1 {^wide_space m2_past_limit M2\.e: FAIL 1 }
    m2_width_at_limit    0 {^wide_space m2_width_at_limit: pass$}
    m5_past_limit        1 {^wide_space m5_past_limit M5\.e: FAIL 1 }
    m1_huge_at_limit     0 {^wide_space m1_huge_at_limit: pass$}
    m1_huge_past_limit   1 {^wide_space m1_huge_past_limit M1\.f: FAIL 1 }
}
foreach {name code pattern} $limits {
    case wide_space_$name {
        expect_exit [wide_space [cell $name]] $code $pattern
    }
}

# A violation of one rule leaves the others passing
case wide_space_m2_alone {
    expect_exit [wide_space [cell m2_past_limit]] 1 {^wide_space m2_past_limit M1\.e: pass }
}
case wide_space_m1_f_alone {
    expect_exit [wide_space [cell m1_huge_past_limit]] 1 {^wide_space m1_huge_past_limit M1\.e: pass }
}

# ----------------------------------------------------------------------
# Sides, counts and notches
# ----------------------------------------------------------------------

case wide_space_wide_right {
    expect_exit [wide_space [cell m1_wide_right]] 1 {^wide_space m1_wide_right M1\.e: FAIL 1 at \(0\.307, 5\.000\) }
}

# Two narrow lines left of the wide one and one right of it, counted by
# hand.  The corner reach of 0.092 um stretches the two left markers.
case wide_space_three {
    expect_exit [wide_space [cell m1_three]] 1 \
        {^wide_space m1_three M1\.e: FAIL 3 at \(0\.300, 5\.046\), \(0\.300, 15\.954\), \(1\.500, 10\.000\) }
}
case wide_space_notch {
    expect_exit [wide_space [cell m1_notch]] 1 {^wide_space m1_notch M1\.e: FAIL 1 }
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

case wide_space_no_input {
    expect_exit [run klayout -b -r $deck] 2 {no input given}
}
case wide_space_missing_file {
    expect_exit [wide_space [file join $folder nokit.gds]] 2 {nokit\.gds: no such file}
}
case wide_space_garbled_file {
    expect_exit [wide_space [cell garbled]] 2 {garbled\.gds: cannot read}
}
case wide_space_two_tops {
    expect_exit [wide_space [cell two_tops]] 2 {2 top cells}
}
case wide_space_missing_cell {
    expect_exit [wide_space [cell m1_at_limit] topcell other] 2 {no cell other}
}
case wide_space_missing_rules {
    expect_exit [wide_space [cell m1_at_limit] rules [file join $folder none.json]] 2 {none\.json: no such rule file}
}
case wide_space_garbled_rules {
    set rules [file join $folder garbled.json]
    write_file $rules "\{\"drc_rules\": \{\"M1_e\": \n"
    expect_exit [wide_space [cell m1_at_limit] rules $rules] 2 {garbled\.json: cannot read}
}
case wide_space_rule_missing {
    set rules [file join $folder partial.json]
    write_file $rules "\{\"drc_rules\": \{\"M1_e\": 0.22, \"M1_e_w\": 0.3\}\}\n"
    expect_exit [wide_space [cell m1_at_limit] rules $rules] 2 {rule M1_e_cr is missing}
}
case wide_space_rule_not_number {
    set rules [file join $folder text.json]
    write_file $rules "\{\"drc_rules\": \{\"M1_e\": \"wide\"\}\}\n"
    expect_exit [wide_space [cell m1_at_limit] rules $rules] 2 {rule M1_e is 'wide', not a number}
}

finish
