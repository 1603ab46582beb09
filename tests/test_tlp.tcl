# ----------------------------------------------------------------------
# test_tlp.tcl  current-spreading library and TLP bench
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study tlp.tcl]

set cases    [file join $test::root tests cases]
set cell     [file join $cases tlp_cell.spice]
set tclsh    [info nameofexecutable]
set bench    [file join $test::root study tlp_bench.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models   [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc cell_lines {} {
    dict get [tlp::read_subckt $::cell esd_dual_a] lines
}

proc segment {segments name} {
    foreach entry $segments {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no segment $name"
}

# Same currents, pairs in reverse order
proc reversed {currents} {
    set result [dict create]
    foreach name [lreverse [dict keys $currents]] {
        dict set result $name [dict get $currents $name]
    }
    return $result
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

case tlp_number_suffixes {
    near [tlp::number 2u l] 2e-6 1e-18
    near [tlp::number 0.9U w] 0.9e-6 1e-18
    near [tlp::number 100f c] 1e-13 1e-25
    near [tlp::number 1meg r] 1e6 1e-6
    near [tlp::number 10M r] 10e-3 1e-15
    near [tlp::number -3.5e-3 v] -3.5e-3 1e-15
    near [tlp::number .5k r] 500.0 1e-9
}

expect_fail tlp_number_garbled {
    tlp::number 1.2.3 "l of Xup_f1_s1"
} {^tlp: l of Xup_f1_s1 is '1\.2\.3', not a number$}

expect_fail tlp_number_unit_letters {
    tlp::number 2um l
} {'2um', not a number}

# ----------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------

case tlp_read_subckt_cell {
    set subckt [tlp::read_subckt $cell esd_dual_a]
    assert {[dict get $subckt ports] eq {PAD VDD VSS}} "ports [dict get $subckt ports]"
    set lines [dict get $subckt lines]
    assert {[llength $lines] == 17} "[llength $lines] lines"
    assert {[lindex $lines 0] eq "Rup11 PAD nu11 1"} "first line [lindex $lines 0]"
}

# Xup_f2_s1 carries its size on a + line.
case tlp_read_subckt_continuation {
    set lines [cell_lines]
    set joined [lsearch -all -inline -glob $lines Xup_f2_s1*]
    assert {[llength $joined] == 1} "Xup_f2_s1 lines: $joined"
    set words [regexp -all -inline {\S+} [lindex $joined 0]]
    assert {$words eq {Xup_f2_s1 nu21 VDD dpantenna l=2u w=10u}} "joined as $words"
    assert {[lsearch -glob $lines +*] < 0} "a + line is left"
}

expect_fail tlp_read_subckt_missing_file {
    tlp::read_subckt [file join $cases tlp_nokit.spice] esd_dual_a
} {^tlp: no netlist .*tlp_nokit\.spice$}

expect_fail tlp_read_subckt_missing_cell {
    tlp::read_subckt $cell esd_dual_q
} {tlp_cell\.spice: no subcircuit esd_dual_q$}

expect_fail tlp_read_subckt_no_ends {
    tlp::read_subckt [file join $cases tlp_no_ends.spice] esd_dual_a
} {subcircuit esd_dual_a has no \.ends}

expect_fail tlp_read_subckt_leading_continuation {
    set path [file join [scratch tlp/leading] leading.spice]
    write_file $path "+ l=2u w=10u\n.subckt esd_dual_a PAD VDD VSS\n.ends\n"
    tlp::read_subckt $path esd_dual_a
} {continuation line before any statement}

expect_fail tlp_read_subckt_nested {
    set path [file join [scratch tlp/nested] nested.spice]
    write_file $path ".subckt esd_dual_a PAD VDD VSS\n.subckt inner a b\n.ends inner\n.ends esd_dual_a\n"
    tlp::read_subckt $path esd_dual_a
} {\.subckt inside esd_dual_a}

# ----------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------

case tlp_segments_cell {
    set segments [tlp::segments [cell_lines]]
    assert {[llength $segments] == 8} "[llength $segments] segments"
    set names [lsort [lmap entry $segments {dict get $entry name}]]
    assert {$names eq [lsort {Xup_f1_s1 Xup_f1_s2 Xup_f2_s1 Xup_f2_s2
        Xdown_f1_s1 Xdown_f1_s2 Xdown_f2_s1 Xdown_f2_s2}]} "names $names"

    set up [segment $segments Xup_f2_s1]
    foreach {key value} {kind up finger 2 segment 1 anode nu21 cathode VDD pad nu21} {
        assert {[dict get $up $key] eq $value} "Xup_f2_s1 $key [dict get $up $key]"
    }
    set down [segment $segments Xdown_f1_s2]
    foreach {key value} {kind down finger 1 segment 2 anode VSS cathode nd12 pad nd12} {
        assert {[dict get $down $key] eq $value} "Xdown_f1_s2 $key [dict get $down $key]"
    }

    # 2 um x 10 um, 2 x (2 + 10) um
    near [dict get $up l_um] 2.0 1e-9
    near [dict get $up w_um] 10.0 1e-9
    near [dict get $up area] 20.0 1e-9
    near [dict get $up perimeter] 24.0 1e-9
}

# 8 um x 0.9 um gives 7.2 um2 and 2 x 8.9 = 17.8 um
case tlp_segments_area_perimeter {
    set segments [tlp::segments {{Xdown_f3_s12 VSS n1 dantenna l=8u w=0.9u}}]
    set entry [lindex $segments 0]
    assert {[dict get $entry finger] == 3 && [dict get $entry segment] == 12}
    near [dict get $entry area] 7.2 1e-9
    near [dict get $entry perimeter] 17.8 1e-9
}

expect_fail tlp_segments_garbled_l {
    tlp::segments {{Xup_f1_s1 nu11 VDD dpantenna l=2x w=10u}}
} {l of Xup_f1_s1 is '2x', not a number}

expect_fail tlp_segments_zero_w {
    tlp::segments {{Xup_f1_s1 nu11 VDD dpantenna l=2u w=0}}
} {w of Xup_f1_s1 is 0, not above zero}

expect_fail tlp_segments_missing_w {
    tlp::segments {{Xup_f1_s1 nu11 VDD dpantenna l=2u}}
} {Xup_f1_s1 has no w}

expect_fail tlp_segments_bad_name {
    tlp::segments {{Xup_1_1 nu11 VDD dpantenna l=2u w=10u}}
} {instance Xup_1_1 is not named Xup_fF_sS}

expect_fail tlp_segments_wrong_model {
    tlp::segments {{Xup_f1_s1 VSS nu11 dantenna l=2u w=10u}}
} {Xup_f1_s1 is not a dpantenna}

expect_fail tlp_segments_twice {
    tlp::segments {{Xdown_f1_s1 VSS n1 dantenna l=2u w=10u} {Xdown_f1_s1 VSS n2 dantenna l=2u w=10u}}
} {instance Xdown_f1_s1 appears twice}

expect_fail tlp_segments_garbled_parameter {
    tlp::segments {{Xdown_f1_s1 VSS n1 dantenna l = 2u w=10u}}
} {garbled parameter 'l' of Xdown_f1_s1}

expect_fail tlp_segments_other_element {
    tlp::segments {{M1 PAD g VSS VSS sg13_lv_nmos w=1u l=0.13u}}
} {unexpected element}

expect_fail tlp_segments_none {
    tlp::segments {{R1 PAD n1 1} {C1 PAD VSS 100f}}
} {^tlp: no diode segments$}

# ----------------------------------------------------------------------
# Flat deck lines
# ----------------------------------------------------------------------

# The kit's ESD diodes read (anode cathode): diodevdd_mod from PAD to
# VDD, diodevss_mod from VSS to PAD.
case tlp_flat_esd {
    set lines [cell_lines]
    set flat [tlp::flat_lines $lines [tlp::segments $lines] esd]
    assert {[llength $flat] == 25} "[llength $flat] lines"
    foreach expected {
        {Rup11 PAD nu11 1}
        {C1 PAD VSS 100f}
        {Vs_up_f1_s1 nu11 sense_up_f1_s1 0}
        {Dup_f1_s1 sense_up_f1_s1 VDD diodevdd_mod area=20 pj=24}
        {Vs_down_f2_s2 nd22 sense_down_f2_s2 0}
        {Ddown_f2_s2 VSS sense_down_f2_s2 diodevss_mod area=20 pj=24}
    } {
        assert {$expected in $flat} "no line \"$expected\""
    }
    assert {[lsearch -regexp $flat {antenna}] < 0} "an antenna diode is left"
    assert {[llength [lsearch -all -regexp $flat {^Dup_.* diodevdd_mod }]] == 4}
    assert {[llength [lsearch -all -regexp $flat {^Ddown_.* diodevss_mod }]] == 4}
}

case tlp_flat_esd_size {
    set lines {{Xup_f1_s1 p1 VDD dpantenna l=8u w=0.9u} {Xdown_f1_s1 VSS p2 dantenna l=8u w=0.9u}}
    set flat [tlp::flat_lines $lines [tlp::segments $lines] esd]
    assert {"Dup_f1_s1 sense_up_f1_s1 VDD diodevdd_mod area=7.2 pj=17.8" in $flat} $flat
    assert {"Ddown_f1_s1 VSS sense_down_f1_s1 diodevss_mod area=7.2 pj=17.8" in $flat} $flat
}

case tlp_flat_kit {
    set lines [cell_lines]
    set flat [tlp::flat_lines $lines [tlp::segments $lines] kit]
    assert {[llength $flat] == 25} "[llength $flat] lines"
    foreach expected {
        {Xup_f1_s1 sense_up_f1_s1 VDD dpantenna l=2u w=10u}
        {Xdown_f2_s2 VSS sense_down_f2_s2 dantenna l=2u w=10u}
        {Vs_up_f2_s1 nu21 sense_up_f2_s1 0}
    } {
        assert {$expected in $flat} "no line \"$expected\""
    }
    assert {[lsearch -regexp $flat {_mod}] < 0} "an ESD model in kit mode"
}

expect_fail tlp_flat_bad_mode {
    set lines [cell_lines]
    tlp::flat_lines $lines [tlp::segments $lines] spice
} {mode is 'spice', not esd or kit}

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

set measured {
No. of Data Rows : 198
ipad                =  -9.999991e-01 from=  7.000000e-08 to=  9.000000e-08
vpad                =  5.513144e+00 from=  7.000000e-08 to=  9.000000e-08
v_up_1a = 5.513148e+00
}

case tlp_measures_read {
    set values [tlp::measures $measured {IPAD vpad v_up_1a}]
    near [dict get $values IPAD] -0.9999991 1e-12
    near [dict get $values vpad] 5.513144 1e-12
    near [dict get $values v_up_1a] 5.513148 1e-12
}

expect_fail tlp_measures_missing {
    tlp::measures $measured {ipad s_up_f1_s1}
} {no measurement s_up_f1_s1 in the simulator output}

# ngspice 45 writes no value line for a measure that fails.
expect_fail tlp_measures_failed_ngspice {
    tlp::measures "Error: measure  ipad  (AVG) : out of interval\n meas tran ipad avg i(vsrc) from=70n to=90n failed!\n" ipad
} {no measurement ipad}

expect_fail tlp_measures_failed_value {
    tlp::measures "ipad = failed\n" ipad
} {measurement ipad is 'failed', not a number}

expect_fail tlp_measures_garbled {
    tlp::measures "vpad = 5.5.1e+00\n" vpad
} {measurement vpad is '5\.5\.1e\+00', not a number}

# ----------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------

# Fingers 1 and 2 carry 0.55 A and 0.35 A.
set spread {up_f1_s1 0.30 up_f1_s2 0.25 up_f2_s1 0.20 up_f2_s2 0.15}

case tlp_ratios_max_first {
    set ratios [tlp::ratios $spread]
    near [dict get $ratios segment_ratio] 2.0 1e-12
    near [dict get $ratios finger_ratio] [expr {0.55 / 0.35}] 1e-12
    assert {[dict get $ratios segment_max] eq "up_f1_s1"} [dict get $ratios segment_max]
    assert {[dict get $ratios segment_min] eq "up_f2_s2"} [dict get $ratios segment_min]
    assert {[dict get $ratios finger_max] == 1 && [dict get $ratios finger_min] == 2} $ratios
}

case tlp_ratios_min_first {
    set currents [reversed $spread]
    assert {[lindex [dict keys $currents] 0] eq "up_f2_s2"}
    set ratios [tlp::ratios $currents]
    near [dict get $ratios segment_ratio] 2.0 1e-12
    near [dict get $ratios finger_ratio] [expr {0.55 / 0.35}] 1e-12
    assert {[dict get $ratios segment_max] eq "up_f1_s1"} [dict get $ratios segment_max]
    assert {[dict get $ratios segment_min] eq "up_f2_s2"} [dict get $ratios segment_min]
    assert {[dict get $ratios finger_max] == 1 && [dict get $ratios finger_min] == 2} $ratios
}

# The widest segment pair sits in finger 1, the lighter finger.
case tlp_ratios_finger_by_total {
    set currents {Xdown_f1_s1 0.40 Xdown_f1_s2 0.05 Xdown_f2_s1 0.25 Xdown_f2_s2 0.25}
    foreach order [list $currents [reversed $currents]] {
        set ratios [tlp::ratios $order]
        near [dict get $ratios segment_ratio] 8.0 1e-12
        near [dict get $ratios finger_ratio] [expr {0.50 / 0.45}] 1e-12
        assert {[dict get $ratios segment_max] eq "Xdown_f1_s1"} [dict get $ratios segment_max]
        assert {[dict get $ratios segment_min] eq "Xdown_f1_s2"} [dict get $ratios segment_min]
        assert {[dict get $ratios finger_max] == 2 && [dict get $ratios finger_min] == 1} $ratios
    }
}

expect_fail tlp_ratios_single_segment {
    tlp::ratios {up_f1_s1 0.25}
} {one segment \(up_f1_s1\) gives no ratio}

expect_fail tlp_ratios_zero_current {
    tlp::ratios {up_f1_s1 0.25 up_f1_s2 0 up_f2_s1 0.2 up_f2_s2 0.2}
} {current of up_f1_s2 is 0 A, not a forward current above zero}

expect_fail tlp_ratios_negative_current {
    tlp::ratios {down_f1_s1 0.25 down_f1_s2 0.2 down_f2_s1 -0.2 down_f2_s2 0.2}
} {current of down_f2_s1 is -0\.2 A, not a forward current above zero}

expect_fail tlp_ratios_one_finger {
    tlp::ratios {up_f1_s1 0.30 up_f1_s2 0.25 up_f1_s3 0.20}
} {one finger gives no finger ratio}

expect_fail tlp_ratios_unequal_fingers {
    tlp::ratios {up_f1_s1 0.30 up_f1_s2 0.25 up_f2_s1 0.20}
} {fingers have unequal segment counts \(1, 2\)}

expect_fail tlp_ratios_mixed_kinds {
    tlp::ratios {up_f1_s1 0.30 up_f2_s1 0.25 down_f1_s1 0.20 down_f2_s1 0.15}
} {currents of both diodes \(up and down\) in one ratio}

expect_fail tlp_ratios_garbled {
    tlp::ratios {up_f1_s1 0.30 up_f1_s2 lots up_f2_s1 0.20 up_f2_s2 0.15}
} {current of up_f1_s2 is 'lots', not a number}

expect_fail tlp_ratios_not_a_number {
    tlp::ratios {up_f1_s1 0.30 up_f1_s2 NaN up_f2_s1 0.20 up_f2_s2 0.15}
} {current of up_f1_s2 is 'NaN', not a number}

expect_fail tlp_ratios_infinite {
    tlp::ratios {up_f1_s1 Inf up_f1_s2 0.25 up_f2_s1 0.20 up_f2_s2 0.15}
} {current of up_f1_s1 is 'Inf', not a number}

expect_fail tlp_ratios_bad_name {
    tlp::ratios {up_f1_s1 0.30 up_f1 0.25}
} {segment name 'up_f1' is not up_fF_sS}

expect_fail tlp_ratios_empty {
    tlp::ratios {}
} {^tlp: no segment currents$}

# ----------------------------------------------------------------------
# Rank and share
# ----------------------------------------------------------------------

case tlp_rank_a_d_more_uniform {
    set rank [tlp::rank 1.2 1.5 1.4 1.1]
    near $rank [expr {1.4 / 1.2}] 1e-12
    assert {$rank > 1.0}
}

case tlp_rank_swapped {
    set rank [tlp::rank 1.5 1.2 1.1 1.4]
    near $rank [expr {1.1 / 1.5}] 1e-12
    assert {$rank < 1.0}
}

# The spec's floor is 1.01; A 1.5, D 1.4, C 1.6 and B 1.5 x (1.01 -+ 0.0001).
case tlp_rank_under_floor {
    set rank [tlp::rank 1.5 1.514850 1.6 1.4]
    near $rank 1.0099 1e-9
    assert {$rank < 1.01}
}

case tlp_rank_over_floor {
    set rank [tlp::rank 1.5 1.515150 1.6 1.4]
    near $rank 1.0101 1e-9
    assert {$rank > 1.01}
}

expect_fail tlp_rank_garbled {
    tlp::rank 1.2 lots 1.4 1.1
} {ratio 'lots' is not a number of at least 1}

expect_fail tlp_rank_under_one {
    tlp::rank 1.2 1.5 0.9 1.1
} {ratio '0\.9' is not a number of at least 1}

# The spec's floor is 99 % of a 1 A PAD current.
case tlp_share_under_floor {
    set share [tlp::share {0.25 0.25 0.25 0.2399} 1.0]
    near $share 98.99 1e-9
    assert {$share < 99.0}
}

case tlp_share_over_floor {
    set share [tlp::share {0.25 0.25 0.25 0.2401} 1.0]
    near $share 99.01 1e-9
    assert {$share > 99.0}
}

# More current in the intended diode than at PAD is passed on as it is.
case tlp_share_under_sum_limit {
    near [tlp::share {0.5 0.504} 1.0] 100.4 1e-9
}

expect_fail tlp_share_over_sum_limit {
    tlp::share {0.5 0.506} 1.0
} {100\.60 % of the PAD current, above 100\.5 %}

expect_fail tlp_share_zero_pad {
    tlp::share {0.5 0.5} 0
} {PAD current is '0', not above zero}

expect_fail tlp_share_negative_pad {
    tlp::share {0.5 0.5} -1.0
} {PAD current is '-1\.0', not above zero}

expect_fail tlp_share_garbled_pad {
    tlp::share {0.5 0.5} 1.0A
} {PAD current is '1\.0A', not above zero}

expect_fail tlp_share_garbled_intended {
    tlp::share {0.5 lots} 1.0
} {intended current 'lots' is not a number}

# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

# diodevdd_mod: is 4.911e-19 A/um2, n 1.04, rs 289.6 ohm um2, ikf 10 mA/um2.
# Four 20 um2 segments behind 50 ohm at 25 C, 10 mA each:
#   vt       = 1.380649e-23 x 298.15 / 1.602177e-19       = 25.693 mV
#   knee     = 10 mA x 20                                  = 0.2 A
#   ideal    = 12.5 mA, since 12.5 / (1 + sqrt(12.5 / 200)) = 10 mA
#   junction = 1.04 x 25.693 mV x ln(1 + 12.5e-3 / 9.822e-18)
#            = 26.720 mV x 34.780                          = 0.92933 V
#   rs       = 10 mA x 289.6 / 20 ohm                      = 0.14480 V
#   source   = 4 x 10 mA x 50 ohm                          = 2.00000 V
#   v_source                                               = 3.0741 V
set hand_model {4.911e-19 1.04 289.6 10e-3}

case tlp_hand_segment_by_hand {
    set current [tlp::hand_segment 3.0741 50 4 20 {*}$hand_model 25]
    assert {abs($current - 0.010) / 0.010 < 0.01} "hand segment $current A, expected 10 mA"
}

case tlp_hand_segment_double_rs {
    lassign $hand_model is n rs ikf
    set current [tlp::hand_segment 3.0741 50 4 20 $is $n [expr {2 * $rs}] $ikf 25]
    assert {abs($current - 0.010) / 0.010 > 0.01} "twice RS still gives $current A"
}

# The junction counted against the source: 2.0 + 0.1448 - 0.9293 V.
case tlp_hand_segment_swapped_junction {
    set current [tlp::hand_segment 1.2155 50 4 20 {*}$hand_model 25]
    assert {abs($current - 0.010) / 0.010 > 0.01} "swapped junction still gives $current A"
}

expect_fail tlp_hand_segment_negative_source {
    tlp::hand_segment -3.0741 50 4 20 {*}$hand_model 25
} {hand calculation input '-3\.0741' is not above zero}

expect_fail tlp_hand_segment_garbled {
    tlp::hand_segment 3.0741 50 4 20 4.911e-19 1.04 lots 10e-3 25
} {hand calculation RS 'lots'}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

set folder [scratch tlp/bench]
set header [file join $folder header.spice]
write_file $header ".lib [file join $models cornerDIO.lib] dio_tt\n.temp 25\n"

proc tlp_bench {name args} {
    run -env {OMP_NUM_THREADS 1 SIGNOFF_TEMP 25 SIGNOFF_HEADER ""} \
        $::tclsh $::bench -dir [file join $::folder $name] {*}$args
}

proc figure {output name} {
    if {![regexp -line "^$name +=\\s+(\\S+)$" $output -> value]} {
        error "no figure $name"
    }
    assert {[string is double -strict $value]} "$name is '$value'"
    return $value
}

# Feeds of 1, 2, 4 and 8 ohm: up f1_s1 and down f2_s2 sit behind 1 ohm.
case tlp_bench_cell {
    assert {[file isfile [file join $models cornerDIO.lib]]} "no kit models under $models"
    set result [tlp_bench cell -netlist $cell -header $header -styles A -amps 1]
    expect_exit $result 0
    set output [dict get $result output]

    assert {[regexp -line {^  A up: highest up_f1_s1, lowest up_f2_s2$} $output]} "up ends differ"
    assert {[regexp -line {^  A down: highest down_f2_s2, lowest down_f1_s1$} $output]} "down ends differ"
    assert {[figure $output a_up_segment_ratio] > 1.0}
    assert {[figure $output a_up_finger_ratio] > 1.0}
    assert {[figure $output a_down_segment_ratio] > 1.0}
    assert {[figure $output intended_share_pct] >= 99.0}

    # the hand model leaves out the cell's 1 to 8 ohm feeds
    set ratio [figure $output hand_over_simulated]
    assert {$ratio > 0.95 && $ratio < 1.05} "hand_over_simulated $ratio"
}

case tlp_bench_hand_area_up {
    set result [tlp_bench down_first -netlist [file join $cases tlp_down_first.spice] \
        -header $header -styles A -amps 1]
    expect_exit $result 0 {^hand check, style A, up diode at 1 A: 4 segments of 20\.00 um2 }
}

case tlp_bench_missing_netlist {
    set result [tlp_bench missing -netlist [file join $cases tlp_nokit.spice] -header $header -styles A -amps 1]
    expect_exit $result 1 {^tlp_bench: tlp: no netlist .*tlp_nokit\.spice$}
}

case tlp_bench_no_segments {
    set result [tlp_bench no_segments -netlist [file join $cases tlp_no_segments.spice] \
        -header $header -styles A -amps 1]
    expect_exit $result 1 {^tlp_bench: tlp: no diode segments$}
}

case tlp_bench_missing_model_file {
    set broken [file join $folder header_nokit.spice]
    write_file $broken ".include [file join $models nokit_esd.lib]\n.temp 25\n"
    set result [tlp_bench model_file -netlist $cell -header $broken -styles A -amps 1]
    expect_exit $result 1 {^tlp_bench: ngspice failed on amplitude_A\.sp: .*nokit_esd\.lib}
}

case tlp_bench_no_header {
    set result [tlp_bench no_header -netlist $cell -styles A -amps 1]
    expect_exit $result 1 {^tlp_bench: no model header ''}
}

case tlp_bench_amps_without_one {
    set result [tlp_bench amps -netlist $cell -header $header -styles A -amps 0.5,1.33]
    expect_exit $result 2 {^tlp_bench: amplitudes 0\.5 1\.33 leave out 1 A}
}

case tlp_bench_amps_written_as_one {
    set result [tlp_bench amps_one -netlist $cell -header $header -styles A -amps 1.0]
    expect_exit $result 0
    figure [dict get $result output] hand_over_simulated
}

# The rewritten netlist runs at the corner's temperature and the unchanged
# one at 25 C, where ngspice finishes it.
case tlp_bench_temperatures {
    set result [tlp_bench hot -netlist $cell -header $header -styles A -amps 1 -temp 125]
    expect_exit $result 0
    foreach {deck wanted} {a_up_1a_esd 125 a_down_1a_esd 125 a_up_1a_kit 25 a_down_1a_kit 25} {
        set handle [open [file join $folder hot $deck.sp] r]
        set text [read $handle]
        close $handle
        assert {[regexp -line {^\.temp (\S+)$} $text -> found] && $found eq $wanted} \
            "$deck runs at [expr {[info exists found] ? $found : "no temperature"}], not $wanted"
        unset -nocomplain found
    }
    assert {[regexp -line {unchanged netlist at 25 C} [dict get $result output]]} "no temperature in the table"
}

case tlp_bench_unknown_style {
    set result [tlp_bench style -netlist $cell -header $header -styles E]
    expect_exit $result 2 {^tlp_bench: unknown style E}
}

# ----------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------

# The segment current of a cut style should enter at its Metal1 piece, as
# in A, so that the pieces and their vias carry it.  klayout-pex joins the
# terminal to the Metal5 stripe instead (a known miss).
case tlp_cut_segments_enter_at_metal1 {
    foreach cell {esd_dual_a esd_dual_b esd_dual_c} {
        set path [file join $test::root build pex $cell.spice]
        set lines [dict get [tlp::read_subckt $path $cell] lines]
        foreach entry [tlp::segments $lines] {
            set node [dict get $entry pad]
            if {![string match *.Metal1 $node]} {
                error "$cell [dict get $entry name] enters at $node, not at Metal1"
            }
        }
    }
}

finish
