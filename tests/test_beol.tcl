# ----------------------------------------------------------------------
# test_beol.tcl  capacitance reader and BEOL study arithmetic
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study beol.tcl]

set cases  [file join $test::root tests cases]
set kit    [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set itf    [file join $kit libs.tech parasitics itf sg13g2_typ.itf]
set rules  [file join $kit libs.tech magic ihp-sg13g2-extract.tech]
set tclsh  [info nameofexecutable]
set bench  [file join $test::root study beol_bench.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc caps {name} {
    return [beol::read_caps [file join $::cases beol_caps_$name.spice] beol_cell]
}

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

case beol_read_sums_pairs {
    set caps [caps a]
    near [dict get $caps {PAD VDD}] 2.0e-13 1e-20
    near [dict get $caps {PAD VSS}] 2.0e-13 1e-20
    near [dict get $caps {VDD VSS}] 2.5e-14 1e-20
    assert {[dict size $caps] == 3} "pairs: [dict keys $caps]"
}

case beol_read_other_subckt_ignored {
    near [beol::pad_cap [caps a] PAD {VDD VSS}] 4.0e-13 1e-20
}

case beol_spice_suffixes {
    near [beol::spice_number 204.5f] 2.045e-13 1e-22
    near [beol::spice_number 1meg] 1e6 1e-9
    near [beol::spice_number 3.3pF] 3.3e-12 1e-21
    near [beol::spice_number 2e-13] 2e-13 1e-22
}

expect_fail beol_read_missing {
    beol::read_caps [file join $cases beol_caps_none.spice] beol_cell
} {no netlist}

expect_fail beol_read_empty {
    set path [file join [scratch beol/empty] empty.spice]
    close [open $path w]
    beol::read_caps $path beol_cell
} {is empty}

expect_fail beol_read_garbled {
    caps garbled
} {garbled line}

expect_fail beol_read_bad_value {
    caps bad_value
} {not a number}

expect_fail beol_read_no_ends {
    caps no_ends
} {no .ends}

expect_fail beol_read_no_subckt {
    beol::read_caps [file join $cases beol_caps_a.spice] esd_dual_q
} {no subcircuit esd_dual_q}

expect_fail beol_read_no_capacitor {
    beol::read_caps [file join $cases klvs_diode.spice] klvs_diode
} {holds no capacitor}

# ----------------------------------------------------------------------
# PAD capacitance
# ----------------------------------------------------------------------

expect_fail beol_pad_stray_substrate {
    beol::pad_cap [caps substrate] PAD {VDD VSS}
} {couples to VSUBS}

case beol_pad_substrate_as_ground {
    near [beol::pad_cap [caps substrate] PAD {VDD VSS VSUBS}] 4.4e-13 1e-20
}

expect_fail beol_pad_missing_ground {
    beol::pad_cap [caps a] PAD {VDD VSS VSUBS}
} {ground net VSUBS has no capacitor}

expect_fail beol_pad_missing_pad {
    beol::pad_cap [caps a] PADX {VDD VSS}
} {net PADX has no capacitor}

# ----------------------------------------------------------------------
# Reduction and gain
# ----------------------------------------------------------------------

# A holds 400 fF and B 200 fF at PAD, so each order gives its own sign.
case beol_reduction_both_orders {
    set big   [beol::pad_cap [caps a] PAD {VDD VSS}]
    set small [beol::pad_cap [caps b] PAD {VDD VSS}]
    near [beol::reduction $big $small] 50.0 1e-9
    near [beol::reduction $small $big] -100.0 1e-9
}

# The spec's floor is 2 % of C_A; C_A 400 fF, C_D 150 fF.
case beol_gain_under_floor {
    set gain [beol::gain 157.96e-15 150e-15 400e-15]
    near $gain 1.99 1e-9
    assert {$gain < 2.0}
}

case beol_gain_over_floor {
    set gain [beol::gain 158.04e-15 150e-15 400e-15]
    near $gain 2.01 1e-9
    assert {$gain > 2.0}
}

case beol_gain_zero_when_flat {
    near [beol::gain 150e-15 150e-15 400e-15] 0.0 1e-12
}

expect_fail beol_reduction_zero_a {
    beol::reduction 0 1e-13
} {C_A is '0'}

expect_fail beol_gain_garbled {
    beol::gain {} 1e-13 2e-13
} {not a capacitance}

case beol_feol_difference_both_orders {
    set first  {Activ.drawing 100.0 pSD.drawing 50.0}
    set second {Activ.drawing 100.5 pSD.drawing 49.0 NWell.drawing 2.0}
    set layers {Activ.drawing pSD.drawing nSD.drawing NWell.drawing}
    near [beol::feol_difference $first $second $layers] 3.5 1e-9
    near [beol::feol_difference $second $first $layers] 3.5 1e-9
    near [beol::feol_difference $first $first $layers] 0.0 1e-12
}

# ----------------------------------------------------------------------
# Interconnect stack, Magic rules and equation (1)
# ----------------------------------------------------------------------

case beol_itf_kit {
    set stack [beol::itf $itf]
    assert {[dict get $stack Metal1] eq {0.420 4.1}} "Metal1 [dict get $stack Metal1]"
    assert {[dict get $stack Metal3] eq {0.490 4.1}} "Metal3 [dict get $stack Metal3]"
}

expect_fail beol_itf_missing {
    beol::itf [file join $cases nokit.itf]
} {no interconnect stack file}

expect_fail beol_itf_garbled {
    set path [file join [scratch beol/itf] garbled.itf]
    set handle [open $path w]
    puts $handle "DIELECTRIC ox1 {THICKNESS=0.9 ER=4.1}"
    puts $handle "CONDUCTOR Metal1 {WMIN=0.16}"
    close $handle
    beol::itf $path
} {Metal1 has no THICKNESS}

case beol_magic_rule_kit {
    assert {[beol::magic_sidewall $rules Metal2] eq {40.981 -0.033}}
    near [beol::magic_coupling {40.981 -0.033} 0.21] [expr {40.981 / 0.177}] 1e-9
}

expect_fail beol_magic_rule_unknown_metal {
    beol::magic_sidewall $rules Metal9
} {no Magic sidewall rule}

expect_fail beol_magic_rule_missing_file {
    beol::magic_sidewall [file join $cases nokit.tech] Metal2
} {no Magic extraction rules}

# 8.854 aF/um x 4.1 x 0.49 um / 0.21 um, by hand 84.71 aF/um
case beol_eq1_by_hand {
    near [beol::eq1 0.49 4.1 0.21] 84.71 0.01
    near [beol::eq1 0.49 4.1 0.71] 25.05 0.01
}

expect_fail beol_eq1_zero_space {
    beol::eq1 0.49 4.1 0
} {not a capacitance above zero|the space}

# K(0) = pi / 2 and K(1 / sqrt 2) = 1.854075 from tables
case beol_elliptic_k_table {
    near [beol::elliptic_k 0] [expr {acos(-1) / 2}] 1e-12
    near [beol::elliptic_k [expr {sqrt(0.5)}]] 1.854075 1e-6
}

# With k = 1 / sqrt 2, K(k') = K(k), so the fringe is e0 er.
case beol_fringe_symmetric_modulus {
    set space 1.0
    set width [expr {(sqrt(2.0) - 1.0) / 2.0}]
    near [beol::coplanar_fringe 1.0 $width $space] 8.8541878 1e-6
}

expect_fail beol_fringe_zero_width {
    beol::coplanar_fringe 4.1 0 0.21
} {the width}

# ----------------------------------------------------------------------
# Metal1 coupling of esd_dual_a by hand
# ----------------------------------------------------------------------

# Extracted PAD-to-VDD coupling of A's Metal1 alone against equation (1)
# plus the coplanar-strip fringe of both faces. The anode metal is
# 0.90 + 2 x 0.13 = 1.16 um wide and the cathode is taken as wide.
case beol_metal1_by_hand {
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set gds [file join $test::root build gds esd_dual_a.gds]
    assert {[file isfile $gds]} "no $gds, run make gds"
    set folder [scratch beol/metal1]

    set result [run $python study/beol_geometry.py --facing --metal Metal1 --cathode VDD $gds]
    expect_exit $result 0
    if {![regexp -line {^Metal1 VDD (\S+) (\S+) } [dict get $result output] -> space length]} {
        error "no Metal1 row: [dict get $result output]"
    }
    expect_exit [run $python study/beol_geometry.py --layer-only Metal1 --out $folder/esd_dual_a.gds $gds] 0
    expect_exit [run bash tools/extract.sh $folder/esd_dual_a.gds esd_dual_a $folder/metal1.spice] 0
    set extracted [expr {1e15 * [dict get [beol::read_caps $folder/metal1.spice esd_dual_a] {PAD VDD}]}]

    lassign [dict get [beol::itf $itf] Metal1] thickness er
    set per_um [expr {[beol::eq1 $thickness $er $space] + [beol::coplanar_fringe $er 1.16 $space]}]
    set hand [expr {$per_um * $length / 1000.0}]
    set ratio [expr {$extracted / $hand}]
    assert {$ratio > 0.75 && $ratio < 1.33} \
        [format "extracted %.2f fF against %.2f fF by hand, ratio %.2f" $extracted $hand $ratio]
}

case beol_extract_missing_gds {
    set result [run bash tools/extract.sh [file join $cases nokit.gds] esd_dual_a [scratch beol/nogds]/x.spice]
    expect_exit $result 1 {no GDS}
}

case beol_extract_missing_cell {
    set gds [file join $test::root build gds esd_dual_a.gds]
    set result [run bash tools/extract.sh $gds esd_dual_q [scratch beol/nocell]/x.spice]
    expect_exit $result 1 {no cell esd_dual_q}
}

# ----------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------

case beol_bench_missing_netlist {
    set folder [scratch beol/bench_missing]
    set result [run $tclsh $bench -netlist $folder/none.spice -dir $folder -parts kpex]
    expect_exit $result 1 {no netlist}
}

case beol_bench_garbled_netlist {
    set folder [scratch beol/bench_garbled]
    set result [run $tclsh $bench -netlist $cases/beol_caps_garbled.spice -dir $folder -parts kpex]
    expect_exit $result 1 {garbled line|no subcircuit}
}

# Magic's netlist has capacitors only, so it must not pass for klayout-pex's.
case beol_bench_capacitance_only_netlist {
    set folder [scratch beol/bench_magic]
    set result [run $tclsh $bench -netlist $cases/beol_magic_cells.spice -dir $folder -parts kpex]
    expect_exit $result 1 {has no resistor, so it is not the klayout-pex netlist}
}

case beol_bench_unknown_part {
    set folder [scratch beol/bench_part]
    set result [run $tclsh $bench -dir $folder -parts base,spread]
    expect_exit $result 2 {unknown part spread}
}

finish
