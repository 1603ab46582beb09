# ----------------------------------------------------------------------
# test_kit_liberty.tcl  Liberty table reader of the kit anchors
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study kit_liberty.tcl]

set cases    [file join $test::root tests cases kit_liberty]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_lib  [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set io_lib   [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc library {name} {
    kit_liberty::library [file join $::cases $name.lib]
}

# The 2 x 2 tables span 10 to 30 ps and 2 to 6 fF.  At 15 ps and 5 fF
# the slew fraction is (15 - 10) / (30 - 10) = 0.25 and the load
# fraction (5 - 2) / (6 - 2) = 0.75.
set slew 15.0
set load 5.0
set s 0.25
set l 0.75
proc bilinear {v00 v01 v10 v11} {
    global s l
    expr {(1 - $s) * (1 - $l) * $v00 + (1 - $s) * $l * $v01 + $s * (1 - $l) * $v10 + $s * $l * $v11}
}
# cell_rise 10 30 / 20 60 ps and cell_fall 12 24 / 16 40 ps
set rise_ps [expr {0.75 * 0.25 * 10 + 0.75 * 0.75 * 30 + 0.25 * 0.25 * 20 + 0.25 * 0.75 * 60}]
set fall_ps [expr {0.75 * 0.25 * 12 + 0.75 * 0.75 * 24 + 0.25 * 0.25 * 16 + 0.25 * 0.75 * 40}]

# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

case kit_liberty_hand_arithmetic {
    near $rise_ps 31.25
    near $fall_ps 24.25
    near [bilinear 10 30 20 60] 31.25
}

case kit_liberty_middle_point {
    set delay [kit_liberty::delay [library small_ns_pf] rise_slow X A 20 4]
    near [dict get $delay rise_ps] [expr {(10 + 30 + 20 + 60) / 4.0}]
    near [dict get $delay fall_ps] [expr {(12 + 24 + 16 + 40) / 4.0}]
}

case kit_liberty_off_centre_point {
    set delay [kit_liberty::delay [library small_ns_pf] rise_slow X A $slew $load]
    near [dict get $delay rise_ps] $rise_ps
    near [dict get $delay fall_ps] $fall_ps
    near [dict get $delay mean_ps] [expr {($rise_ps + $fall_ps) / 2}]
}

case kit_liberty_grid_corners {
    set library [library small_ns_pf]
    foreach {slew_point load_point expected} {10 2 10 10 6 30 30 2 20 30 6 60} {
        near [dict get [kit_liberty::delay $library rise_slow X A $slew_point $load_point] rise_ps] $expected
    }
}

case kit_liberty_load_first {
    set delay [kit_liberty::delay [library load_first] rise_slow X A $slew $load]
    near [dict get $delay rise_ps] $rise_ps
    near [dict get $delay fall_ps] $fall_ps
    set energy [kit_liberty::energy [library load_first] rise_slow X A $slew $load 1.2]
    set first [kit_liberty::energy [library small_ns_pf] rise_slow X A $slew $load 1.2]
    near [dict get $energy energy_fj] [dict get $first energy_fj]
}

case kit_liberty_load_first_ranges {
    set ranges [kit_liberty::ranges [library load_first] rise_slow X A]
    near [lindex [dict get $ranges slew] 0] 10
    near [lindex [dict get $ranges slew] 1] 30
    near [lindex [dict get $ranges load] 0] 2
    near [lindex [dict get $ranges load] 1] 6
}

# ----------------------------------------------------------------------
# Table edges
# ----------------------------------------------------------------------

case kit_liberty_edges_inside {
    set library [library small_ns_pf]
    near [dict get [kit_liberty::delay $library rise_slow X A 10 2] rise_ps] 10
    near [dict get [kit_liberty::delay $library rise_slow X A 30 6] rise_ps] 60
}

expect_fail kit_liberty_slew_below {
    kit_liberty::delay [library small_ns_pf] rise_slow X A 9.9 4
} {slew 9\.9 ps is outside the table's 10 to 30 ps}

expect_fail kit_liberty_slew_above {
    kit_liberty::delay [library small_ns_pf] rise_slow X A 30.3 4
} {slew 30\.3 ps is outside}

expect_fail kit_liberty_load_below {
    kit_liberty::delay [library small_ns_pf] rise_slow X A 20 1.98
} {load 1\.98 fF is outside the table's 2 to 6 fF}

expect_fail kit_liberty_load_above {
    kit_liberty::delay [library small_ns_pf] rise_slow X A 20 6.06
} {load 6\.06 fF is outside}

expect_fail kit_liberty_load_above_load_first {
    kit_liberty::delay [library load_first] rise_slow X A 20 6.06
} {load 6\.06 fF is outside}

expect_fail kit_liberty_energy_outside {
    kit_liberty::energy [library small_ns_pf] rise_slow X A 20 6.06 1.2
} {internal_power rise_power: load 6\.06 fF is outside}

# ----------------------------------------------------------------------
# Slower edge and slower group
# ----------------------------------------------------------------------

case kit_liberty_rise_slower {
    set delay [kit_liberty::delay [library small_ns_pf] rise_slow X A $slew $load]
    assert {[dict get $delay edge] eq "rise"} "edge [dict get $delay edge]"
    near [dict get $delay worst_ps] $rise_ps
}

case kit_liberty_fall_slower {
    set delay [kit_liberty::delay [library small_ns_pf] fall_slow X A $slew $load]
    assert {[dict get $delay edge] eq "fall"} "edge [dict get $delay edge]"
    near [dict get $delay worst_ps] $rise_ps
    near [dict get $delay rise_ps] $fall_ps
}

case kit_liberty_fall_slower_load_first {
    set delay [kit_liberty::delay [library load_first] fall_slow X A $slew $load]
    assert {[dict get $delay edge] eq "fall"} "edge [dict get $delay edge]"
    near [dict get $delay worst_ps] $rise_ps
}

# Group B is slower rising, group !B slower falling, in both orders
case kit_liberty_two_groups {
    set other_fall [bilinear 20 40 30 50]
    foreach cell {two_arcs two_arcs_swapped} {
        set delay [kit_liberty::delay [library small_ns_pf] $cell X A $slew $load]
        near [dict get $delay rise_ps] $rise_ps
        near [dict get $delay fall_ps] $other_fall
        assert {[dict get $delay edge] eq "fall"} "$cell: edge [dict get $delay edge]"
    }
}

# ----------------------------------------------------------------------
# Energy, capacitance and leakage
# ----------------------------------------------------------------------

# rise_power 4 6 / 8 10 fJ and fall_power 2 2 / 4 6 fJ; the load adds
# 5 fF x 1.2 V x 1.2 V / 2 = 3.6 fJ.
case kit_liberty_energy {
    set rise [expr {0.75 * 0.25 * 4 + 0.75 * 0.75 * 6 + 0.25 * 0.25 * 8 + 0.25 * 0.75 * 10}]
    set fall [expr {0.75 * 0.25 * 2 + 0.75 * 0.75 * 2 + 0.25 * 0.25 * 4 + 0.25 * 0.75 * 6}]
    near $rise 6.5
    near $fall 2.875
    set energy [kit_liberty::energy [library small_ns_pf] rise_slow X A $slew $load 1.2]
    near [dict get $energy internal_fj] [expr {($rise + $fall) / 2}]
    near [dict get $energy load_fj] 3.6
    near [dict get $energy energy_fj] [expr {($rise + $fall) / 2 + 3.6}]
}

expect_fail kit_liberty_energy_missing {
    kit_liberty::energy [library small_ns_pf] fall_slow X A $slew $load 1.2
} {fall_slow has no internal_power for A -> X}

case kit_liberty_has_internal_power {
    assert {[kit_liberty::has_internal_power [library small_ns_pf] rise_slow X A]}
    assert {![kit_liberty::has_internal_power [library small_ns_pf] fall_slow X A]}
}

case kit_liberty_input_cap {
    near [kit_liberty::input_cap [library small_ns_pf] rise_slow A] 2.5
}

expect_fail kit_liberty_input_cap_of_output {
    kit_liberty::input_cap [library small_ns_pf] rise_slow X
} {rise_slow/X is an 'output' pin, not an input}

expect_fail kit_liberty_missing_pin {
    kit_liberty::input_cap [library small_ns_pf] rise_slow Q
} {cell rise_slow has 0 pins named Q}

expect_fail kit_liberty_missing_arc {
    kit_liberty::delay [library small_ns_pf] two_arcs X B $slew $load
} {two_arcs has no timing arc B -> X}

# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------

case kit_liberty_units_agree {
    set nanosecond [library small_ns_pf]
    set picosecond [library small_ps_ff]
    assert {[dict get $nanosecond units time_ps] == 1000.0} "ns library: [dict get $nanosecond units]"
    assert {[dict get $picosecond units time_ps] == 1.0} "ps library: [dict get $picosecond units]"
    foreach cell {rise_slow fall_slow two_arcs} {
        set a [kit_liberty::delay $nanosecond $cell X A $slew $load]
        set b [kit_liberty::delay $picosecond $cell X A $slew $load]
        foreach key {rise_ps fall_ps worst_ps mean_ps} {
            near [dict get $a $key] [dict get $b $key]
        }
    }
    near [dict get [kit_liberty::energy $nanosecond rise_slow X A $slew $load 1.2] energy_fj] \
         [dict get [kit_liberty::energy $picosecond rise_slow X A $slew $load 1.2] energy_fj]
    near [kit_liberty::input_cap $nanosecond rise_slow A] [kit_liberty::input_cap $picosecond rise_slow A]
    near [kit_liberty::leakage $nanosecond rise_slow] 0.1
    near [kit_liberty::leakage $picosecond rise_slow] 0.1
}

# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

expect_fail kit_liberty_missing_file {
    library absent
} {^kit_liberty: no Liberty file .*absent\.lib$}

expect_fail kit_liberty_missing_cell {
    kit_liberty::delay [library small_ns_pf] sg13g2_buf_2 X A $slew $load
} {small_ns_pf\.lib has no cell sg13g2_buf_2$}

expect_fail kit_liberty_short_row {
    kit_liberty::delay [library short_row] rise_slow X A $slew $load
} {cell_rise: row 2 has 1 values, index_2 has 2}

expect_fail kit_liberty_open_quote {
    library open_quote
} {string without an end quote}

expect_fail kit_liberty_no_time_unit {
    library no_units
} {time_unit '' is missing or not understood}

expect_fail kit_liberty_falling_index {
    kit_liberty::delay [library falling_index] rise_slow X A $slew $load
} {index_2 does not rise}

expect_fail kit_liberty_unclosed_group {
    library unclosed
} {group\(s\) without a closing brace}

# Cells are parsed when they are first read
expect_fail kit_liberty_garbled_word {
    set path [file join [scratch kit_liberty/garbled] garbled.lib]
    set text [read_file [file join $cases small_ns_pf.lib]]
    write_file $path [string map {"capacitance : 0.0025;" "capacitance 0.0025;"} $text]
    kit_liberty::input_cap [kit_liberty::library $path] rise_slow A
} {'capacitance' is followed by '0\.0025', not ':' or '\('}

expect_fail kit_liberty_garbled_value {
    set path [file join [scratch kit_liberty/value] value.lib]
    set text [read_file [file join $cases small_ns_pf.lib]]
    write_file $path [string map {{"0.004, 0.006"} {"0.004, 0.0x6"}} $text]
    kit_liberty::energy [kit_liberty::library $path] rise_slow X A $slew $load 1.2
} {'0\.0x6' in row 1 is not a number}

# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

# The first grid point of sg13g2_buf_2 A -> X is 0.0560683 ns rising and
# 0.0610477 ns falling at 0.0186 ns and 0.001 pF in the typical library.
case kit_liberty_kit_grid_point {
    set delay [kit_liberty::delay [kit_liberty::library $kit_lib] sg13g2_buf_2 X A 18.6 1]
    near [dict get $delay rise_ps] 56.0683 1e-6
    near [dict get $delay fall_ps] 61.0477 1e-6
    assert {[dict get $delay edge] eq "fall"} "edge [dict get $delay edge]"
}

expect_fail kit_liberty_kit_below_least_slew {
    kit_liberty::delay [kit_liberty::library $kit_lib] sg13g2_buf_2 X A 18 20
} {slew 18 ps is outside the table's 18\.6 to 2507\.4 ps}

case kit_liberty_kit_pad_cap {
    near [kit_liberty::input_cap [kit_liberty::library $io_lib] sg13g2_IOPadIn pad] 220.657 1e-6
}

finish
