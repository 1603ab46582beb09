# ----------------------------------------------------------------------
# test_kit_anchor.tcl  kit anchor bench on the kit and slice Liberty
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set tclsh   [info nameofexecutable]
set bench   [file join $test::root study kit_anchor_bench.tcl]
set folder  [scratch kit_anchor]
set netlist [file join $folder cells.spice]
write_file $netlist ".subckt rx_cml_in INP INN OUTP OUTN VCM VBN VDD VSS\n.ends rx_cml_in\n.subckt cml2cmos INP INN Y VCM VBN VDD VSS\n.ends cml2cmos\n.subckt rx_absent INP INN Y VDD VSS\n.ends rx_absent\n"

proc anchor {args} {
    run -env {SIGNOFF_VDD 1.20 SIGNOFF_TEMP 25} $::tclsh $::bench -corner tt -netlist $::netlist {*}$args
}

# Returns NAME -> value of every "name = number" line of a run.
proc figures {result} {
    expect_exit $result 0
    set found [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# sg13g2_buf_2 A -> X falls slower at 20 ps and 20 fF in the typical
# library, and sg13g2_IOPadIn starts its load index at 24 fF.
case kit_anchor_figures {
    set values [figures [anchor -energy none]]
    foreach name {buf_delay_20ps_ps buf_delay_mean_20ps_ps buf_delay_50ps_ps buf_delay_mean_50ps_ps
                  buf_energy_fj buf_input_cap_ff cell_delay_20ps_ps cell_delay_50ps_ps cell_input_cap_ff
                  cell_static_uw iopad_delay_ps iopad_delay_mean_ps iopad_energy_fj iopad_cap_ff} {
        assert {[dict exists $values $name]} "no figure $name"
    }
    assert {![dict exists $values cell_energy_fj]} "cell_energy_fj printed with -energy none"
    assert {abs([dict get $values buf_input_cap_ff] - 2.6193) < 1e-3} "buf_input_cap_ff [dict get $values buf_input_cap_ff]"
    assert {abs([dict get $values iopad_cap_ff] - 220.66) < 1e-2} "iopad_cap_ff [dict get $values iopad_cap_ff]"
}

case kit_anchor_no_equals_in_lines {
    set result [anchor -energy none]
    expect_exit $result 0
    foreach line [split [dict get $result output] \n] {
        if {[string first = $line] >= 0 && ![regexp {^\w+\s+= \S+$} $line]} {
            error "line with '=' that is no figure: $line"
        }
    }
}

case kit_anchor_least_load_said {
    expect_exit [anchor -energy none] 0 {20 fF is below the least load of sg13g2_IOPadIn, so its figures are at 24 fF}
}

case kit_anchor_least_slew_said {
    expect_exit [anchor -energy none -slews 10,50] 0 {10 ps is below the least slew of sg13g2_buf_2, 18\.6 ps}
}

# rx_absent is in the netlist and in no Liberty file.
case kit_anchor_cell_absent {
    expect_exit [anchor -cell rx_absent -pin Y -related INP] 1 {ciopadslice_tt\.lib has no cell rx_absent$}
}

case kit_anchor_cell_not_in_netlist {
    expect_exit [anchor -cell rx_term -energy none] 1 {cells\.spice holds no subcircuit rx_term$}
}

case kit_anchor_energy_missing {
    expect_exit [anchor] 1 {rx_cml_in has no internal_power for INP -> OUTP}
}

case kit_anchor_energy_none_with_power {
    set library [file join $folder own_%s.lib]
    set text [read_file [file join $test::root tests cases kit_liberty small_ns_pf.lib]]
    write_file [format $library tt] [string map {small_ns_pf ciopadslice_tt} $text]
    write_file $netlist ".subckt rise_slow A X\n.ends rise_slow\n"
    try {
        expect_exit [anchor -lib $library -cell rise_slow -pin X -related A -energy none -slews 20,25 -load 5] 1 \
            {rise_slow has internal power in .*own_tt\.lib, so -energy none does not hold}
    } finally {
        write_file $::netlist ".subckt rx_cml_in INP INN OUTP OUTN VCM VBN VDD VSS\n.ends rx_cml_in\n"
    }
}

case kit_anchor_second_slew_outside {
    expect_exit [anchor -energy none -slews 20,200] 1 {slew 200 ps is outside the table's 5 to 160 ps}
}

case kit_anchor_wrong_corner_voltage {
    set result [run -env {SIGNOFF_VDD 1.08 SIGNOFF_TEMP 25} $tclsh $bench -corner tt -netlist $netlist -energy none]
    expect_exit $result 1 {sg13g2_stdcell_typ_1p20V_25C\.lib is for 1\.2 V, the corner for 1\.08 V}
}

case kit_anchor_missing_netlist {
    expect_exit [anchor -netlist [file join $folder absent.spice] -energy none] 1 {no netlist .*absent\.spice}
}

case kit_anchor_missing_kit {
    expect_exit [anchor -kit [file join $folder nokit] -energy none] 1 {no Liberty file .*nokit/libs\.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C\.lib}
}

case kit_anchor_unknown_corner {
    expect_exit [anchor -corner ff] 2 {corner 'ff' is not one of tt ss}
}

finish
