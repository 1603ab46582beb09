# ----------------------------------------------------------------------
# test_clamp.tcl  rail clamp bench library and its failures
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study clamp.tcl]

set cases    [file join $test::root tests cases]
set tclsh    [info nameofexecutable]
set bench    [file join $test::root study clamp_bench.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models   [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
set folder   [scratch clamp]

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc figure {output name} {
    set found [regexp -all -inline -line "^$name +=\\s+(\\S+)$" $output]
    if {[llength $found] != 2} {
        error "figure $name printed [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    assert {[string is double -strict $value]} "$name is '$value'"
    return $value
}

# Times 0 to END in STEP and values from the expression SCRIPT of t
proc sampled {end step script} {
    set time {}
    set values {}
    set count [expr {round($end / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend time $t
        lappend values [expr $script]
    }
    return [list $time $values]
}

# Writes time and value pairs of the columns to PATH
proc write_wave {path time args} {
    set rows {}
    foreach t $time index [lsearch -all $time *] {
        set row {}
        foreach column $args {
            lappend row $t [lindex $column $index]
        }
        lappend rows [join $row " "]
    }
    write_file $path "[join $rows \n]\n"
}

set environment {SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice SIGNOFF_DIR run
                 SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

case clamp_options_environment {
    set settings [clamp::options {} $environment]
    foreach {key value} {header h.spice netlist n.spice folder run corner tt vdd 1.2 temp 25 clamp clamp_rc} {
        assert {[dict get $settings $key] eq $value} "$key is [dict get $settings $key]"
    }
}

case clamp_options_override {
    set settings [clamp::options {-vdd 1.08 -temp 125 -corner ss -clamp kit -dir other} $environment]
    foreach {key value} {vdd 1.08 temp 125 corner ss clamp kit folder other} {
        assert {[dict get $settings $key] eq $value} "$key is [dict get $settings $key]"
    }
}

case clamp_options_least_vdd {
    clamp::options {-vdd 1e-3} $environment
}

expect_fail clamp_options_zero_vdd {
    clamp::options {-vdd 0} $environment
} {^clamp: vdd '0' is not a supply above zero}

expect_fail clamp_options_nan_vdd {
    clamp::options {-vdd NaN} $environment
} {vdd 'NaN' is not a supply}

expect_fail clamp_options_garbled_vdd {
    clamp::options {-vdd 1.2V} $environment
} {vdd '1\.2V' is not a supply}

case clamp_options_least_temp {
    clamp::options {-temp -273.14} $environment
}

expect_fail clamp_options_absolute_zero {
    clamp::options {-temp -273.15} $environment
} {temperature '-273\.15' is not a number above -273\.15}

expect_fail clamp_options_no_temp {
    clamp::options {} [dict remove $environment SIGNOFF_TEMP]
} {temperature '' is not a number}

expect_fail clamp_options_no_header {
    clamp::options {} [dict remove $environment SIGNOFF_HEADER]
} {no header \(SIGNOFF_HEADER or -header\)}

expect_fail clamp_options_no_corner {
    clamp::options {-corner {}} $environment
} {no corner \(SIGNOFF_CORNER or -corner\)}

expect_fail clamp_options_unknown {
    clamp::options {-corners tt} $environment
} {unknown option -corners}

expect_fail clamp_options_missing_value {
    clamp::options {-vdd 1.2 -temp} $environment
} {option -temp has no value}

expect_fail clamp_options_unknown_clamp {
    clamp::options {-clamp nokit} $environment
} {clamp 'nokit' is not clamp_rc or kit}

expect_fail clamp_options_unknown_diodes {
    clamp::options {-diodes segments} $environment
} {diodes 'segments' is not lumped or network}

case clamp_options_diodes {
    assert {[dict get [clamp::options {} $environment] diodes] eq "lumped"} "default is not lumped"
    assert {[dict get [clamp::options {-diodes network} $environment] diodes] eq "network"} "network not taken"
}

# ----------------------------------------------------------------------
# Lumped diodes
# ----------------------------------------------------------------------

# The case cell has 10 up and 10 down segments of 8 x 0.9 um.
case clamp_lumped_sums {
    set lines [clamp::lumped_lines [file join $cases clamp_cells.spice]]
    assert {[llength $lines] == 2} "[llength $lines] lines"
    assert {[regexp {^Dup_lumped PAD VDD diodevdd_mod area=72 pj=178$} [lindex $lines 0]]} [lindex $lines 0]
    assert {[regexp {^Ddown_lumped VSS PAD diodevss_mod area=72 pj=178$} [lindex $lines 1]]} [lindex $lines 1]
}

expect_fail clamp_lumped_no_down_diode {
    set path [file join $folder lumped_no_down.spice]
    set text [exec cat [file join $cases clamp_cells.spice]]
    write_file $path [join [lsearch -all -inline -not -regexp [split $text \n] {^Xdown_}] \n]\n
    clamp::lumped_lines $path
} {has no down diode segment}

expect_fail clamp_lumped_missing_netlist {
    clamp::lumped_lines [file join $cases clamp_nokit.spice]
} {no netlist}

expect_fail clamp_lumped_garbled_segment {
    set path [file join $folder lumped_garbled.spice]
    set text [exec cat [file join $cases clamp_cells.spice]]
    write_file $path [string map {"Xup_f1_s1 PAD.1 VDD.1 dpantenna w=8u l=0.9u" "Xup_f1_s1 PAD.1 VDD.1 dpantenna w=8u l=wide"} $text]
    clamp::lumped_lines $path
} {not a number}

# ----------------------------------------------------------------------
# Clamps
# ----------------------------------------------------------------------

case clamp_rc_dictionary {
    set clamp [clamp::check_clamp [clamp::clamp_rc]]
    assert {[llength [dict get $clamp lines]] == 1 && [lindex [dict get $clamp lines] 0] eq "Xclamp VDD VSS clamp_rc"}
    assert {[dict get $clamp gate] eq "v(xclamp.gate)"}
    assert {[dict get $clamp detector] eq "v(xclamp.det)"}
}

expect_fail clamp_check_no_gate {
    clamp::check_clamp {lines {"Xclamp VDD VSS clamp_rc"}}
} {is not a dictionary with lines and gate}

expect_fail clamp_check_garbled {
    clamp::check_clamp {lines}
} {is not a dictionary with lines and gate}

expect_fail clamp_check_no_lines {
    clamp::check_clamp {lines {} gate v(g)}
} {clamp has no deck lines}

expect_fail clamp_check_gate_not_a_voltage {
    clamp::check_clamp {lines {"X1 VDD VSS c"} gate xclamp.gate}
} {clamp gate 'xclamp\.gate' names no node voltage}

expect_fail clamp_check_detector_not_a_voltage {
    clamp::check_clamp {lines {"X1 VDD VSS c"} gate v(g) detector i(vd)}
} {clamp detector 'i\(vd\)' names no node voltage}

expect_fail clamp_kit_missing_script {
    clamp::kit [file join $cases clamp_kit_nokit.tcl] [file join $folder kit_missing]
} {^clamp: no kit clamp script .*clamp_kit_nokit\.tcl, so the kit's clamp can't be benched$}

expect_fail clamp_kit_no_procedure {
    clamp::kit [file join $cases clamp_kit_empty.tcl] [file join $folder kit_empty]
} {clamp_kit_empty\.tcl defines no kit_clamp::clamp}

case clamp_kit_stand_in {
    set clamp [clamp::kit [file join $cases clamp_kit.tcl] [file join $folder kit]]
    assert {[dict get $clamp gate] eq "v(kit_gate)"}
    assert {[file isfile [file join $folder kit kit_clamp.spice]]} "no file written into the folder"
}

# A script that sets no procedure after one that did is still refused.
expect_fail clamp_kit_no_procedure_after_one {
    clamp::kit [file join $cases clamp_kit.tcl] [file join $folder kit_first]
    clamp::kit [file join $cases clamp_kit_empty.tcl] [file join $folder kit_second]
} {defines no kit_clamp::clamp}

expect_fail clamp_kit_no_gate {
    clamp::kit [file join $cases clamp_kit_no_gate.tcl] [file join $folder kit_no_gate]
} {is not a dictionary with lines and gate}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

case clamp_rename_whole_words {
    set lines [clamp::rename {"R1 VDD VDD.\$1.Metal1 1" "D1 a vdd x" "C1 VDDx VDD 1f" "R2 VSS VDD"} VDD VDD_esd]
    assert {$lines eq {{R1 VDD_esd VDD.$1.Metal1 1} {D1 a VDD_esd x} {C1 VDDx VDD_esd 1f} {R2 VSS VDD_esd}}} "renamed $lines"
}

case clamp_hbm_deck {
    set text [clamp::hbm_deck "* head\n" {"Dup_f1_s1 PAD VDD diodevdd_mod" "R1 VDD VDD.1 1"} \
        [clamp::clamp_rc] 2000 1.5e-6 wave.txt]
    foreach line {
        "Dup_f1_s1 PAD VDD_esd diodevdd_mod" "R1 VDD_esd VDD.1 1" "Vclamp_sense VDD_esd VDD 0"
        "Xclamp VDD VSS clamp_rc" "Vvss VSS 0 0" ".tran 0.2n 1.5e-06 uic" "Chbm hbm_c 0 1e-10 ic=2000"
        "let gate = v(xclamp.gate)" "let clamp = i(vclamp_sense)" "wrdata wave.txt vdd vss pad zap clamp gate"
    } {
        assert {[lsearch -exact [split $text \n] $line] >= 0} "no line '$line'"
    }
    assert {[regexp -line {^save .*v\(xclamp\.gate\)} $text]} "the gate is not saved"
    assert {![regexp -line {^Vvdd } $text]} "VDD is held"
}

case clamp_supply_deck_detector {
    set text [clamp::supply_deck "* head\n" [clamp::clamp_rc] [clamp::step_lines 1.2 VDD 1e-5] step 1e-5 wave.txt]
    assert {[lsearch -exact [split $text \n] "Vstep VDD 0 pwl(0 0 1n 1.2 1e-05 1.2)"] >= 0} "no step"
    assert {[lsearch -exact [split $text \n] "let clamp = -i(vstep)"] >= 0} "no clamp current"
    assert {[lsearch -exact [split $text \n] "wrdata wave.txt vdd clamp gate detector"] >= 0} "no wrdata"
    assert {![regexp -line { uic$} $text]} "a powered step runs with uic"
}

case clamp_supply_deck_no_detector {
    set text [clamp::supply_deck "* head\n" {lines {"Xkit VDD VSS g kit"} gate v(g)} \
        [clamp::ramp_lines 1.32 VDD 5e-6] ramp 5e-6 wave.txt]
    assert {[lsearch -exact [split $text \n] "wrdata wave.txt vdd clamp gate"] >= 0} "no wrdata"
}

case clamp_step_edge_least_end {
    clamp::step_lines 3.0 VDD 1.001e-9
}

expect_fail clamp_step_end_at_edge {
    clamp::step_lines 3.0 VDD 1e-9
} {step end '1e-9' is not after the 1 ns edge}

expect_fail clamp_step_zero_level {
    clamp::step_lines 0 VDD 1e-6
} {step level '0' is not above zero}

case clamp_nmos_deck {
    set text [clamp::nmos_deck h.spice 25 {model sg13_lv_nmos width_um 1000 length_um 0.13 fingers 100} 1.9 2.0]
    foreach line {"Xnmos d g 0 0 sg13_lv_nmos w=1000u l=0.13u ng=100" "Vd d 0 2" "Vg g 0 1.9" ".temp 25"} {
        assert {[lsearch -exact [split $text \n] $line] >= 0} "no line '$line'"
    }
}

# ----------------------------------------------------------------------
# Wave files
# ----------------------------------------------------------------------

case clamp_wave_read {
    lassign [sampled 1e-6 1e-8 {$t * 1e6}] time values
    set path [file join $folder wave_read.txt]
    write_wave $path $time $values [lmap v $values {expr {2 * $v}}]
    set wave [clamp::wave $path {vdd gate} 1e-6]
    near [lindex [dict get $wave gate] end] 2.0 1e-9
    assert {[llength [dict get $wave time]] == 101}
}

case clamp_wave_end_just_inside {
    lassign [sampled 1e-6 1e-8 {$t}] time values
    set path [file join $folder wave_inside.txt]
    write_wave $path $time $values
    clamp::wave $path vdd [expr {1e-6 * (1 + 0.9e-6)}]
}

expect_fail clamp_wave_end_just_short {
    lassign [sampled 1e-6 1e-8 {$t}] time values
    set path [file join $folder wave_short.txt]
    write_wave $path $time $values
    clamp::wave $path vdd [expr {1e-6 * (1 + 1.1e-6)}]
} {wave_short\.txt stopped at 1e-0?6 s, before}

expect_fail clamp_wave_stopped_early {
    clamp::wave [file join $cases clamp_wave_short.txt] {vdd gate} 1.5e-6
} {clamp_wave_short\.txt stopped at 2(\.0)?e-0?9 s, before 1\.5e-0?6 s}

expect_fail clamp_wave_missing {
    clamp::wave [file join $cases clamp_wave_nokit.txt] {vdd gate} 1e-9
} {no waveform .*clamp_wave_nokit\.txt}

expect_fail clamp_wave_empty {
    clamp::wave [file join $cases clamp_wave_empty.txt] {vdd gate} 1e-9
} {clamp_wave_empty\.txt is empty}

expect_fail clamp_wave_nan {
    clamp::wave [file join $cases clamp_wave_nan.txt] {vdd gate} 1e-9
} {field 'nan' is not a number}

expect_fail clamp_wave_unparsed_line {
    clamp::wave [file join $cases clamp_wave_garbled.txt] {vdd gate} 1e-9
} {clamp_wave_garbled\.txt:3: field 'Timestep' is not a number}

expect_fail clamp_wave_vector_count {
    clamp::wave [file join $cases clamp_wave_short.txt] {vdd gate detector} 1e-9
} {holds 2 vectors, not the 3 of vdd, gate, detector}

# ----------------------------------------------------------------------
# Peak
# ----------------------------------------------------------------------

case clamp_peak_middle {
    assert {[clamp::peak {0 1 2 3} {1 3 2 0}] eq {1 3}}
}

case clamp_peak_first_and_last {
    assert {[clamp::peak {0 1 2} {5 1 4}] eq {0 5}}
    assert {[clamp::peak {0 1 2} {4 1 5}] eq {2 5}}
}

case clamp_peak_equal_takes_first {
    assert {[clamp::peak {0 1 2} {2 2 1}] eq {0 2}}
}

case clamp_peak_negative_values {
    assert {[clamp::peak {0 1 2} {-3 -1 -2}] eq {1 -1}}
}

# The window ends just before the sample at 2, so 4 is the peak.
case clamp_peak_window_excludes {
    assert {[clamp::peak {0 1 2 3} {1 4 9 2} 0 1.999] eq {1 4}}
    assert {[clamp::peak {0 1 2 3} {1 4 9 2} 0 2] eq {2 9}}
}

expect_fail clamp_peak_window_after_end {
    clamp::peak {0 1 2 3} {1 4 9 2} 0 3.001
} {window ends at 3\.001 s, after the wave's end at 3 s}

expect_fail clamp_peak_window_no_sample {
    clamp::peak {0 1 2 3} {1 4 9 2} 1.2 1.8
} {no sample from 1\.2 to 1\.8 s}

expect_fail clamp_peak_window_backwards {
    clamp::peak {0 1 2 3} {1 4 9 2} 2 1
} {window '2' to '1' is not a span of time}

expect_fail clamp_peak_empty {
    clamp::peak {} {}
} {waveform has 0 points}

expect_fail clamp_peak_nan {
    clamp::peak {0 1 2} {1 NaN 2}
} {value 'NaN' at 1 s is not a number}

expect_fail clamp_peak_unequal_lengths {
    clamp::peak {0 1 2} {1 2}
} {waveform has 3 times and 2 values}

# ----------------------------------------------------------------------
# Value at a time and crossings
# ----------------------------------------------------------------------

case clamp_value_at_interpolates {
    near [eye::value_at {0 1e-6 2e-6} {0 1 3} 1.5e-6] 2.0 1e-12
    near [eye::value_at {0 1e-6 2e-6} {0 1 3} 2e-6] 3.0 1e-12
}

expect_fail clamp_value_at_after_end {
    eye::value_at {0 1e-6 2e-6} {0 1 3} 2.001e-6
} {lies outside the waveform}

# 63.2 % of 1.2 V on an RC rise of 100 ns is reached after one time constant.
case clamp_crossing_detector {
    lassign [sampled 1e-6 1e-10 {1.2 * (1 - exp(-$t / 1e-7))}] time values
    near [clamp::crossing $time $values [expr {0.632 * 1.2}] rise] 1e-7 2e-10
}

case clamp_crossing_just_below_top {
    near [clamp::crossing {0 1 2} {0 1 0.5} 0.999 rise] 0.999 1e-12
}

expect_fail clamp_crossing_just_above_top {
    clamp::crossing {0 1 2} {0 1 0.5} 1.001 rise
} {no rise crossing of 1\.001}

# The gate must first stand above VDD/2 before it can fall below it.
case clamp_crossing_gate_falls {
    near [clamp::crossing {0 1e-9 2e-6 2.1e-6 3e-6} {0 1.2 1.2 0 0} 0.6 fall] 2.05e-6 1e-12
}

expect_fail clamp_crossing_gate_never_high {
    clamp::crossing {0 1e-9 2e-6 3e-6} {0 0.599 0.599 0} 0.6 fall
} {no fall crossing of 0\.6}

expect_fail clamp_crossing_gate_never_falls {
    clamp::crossing {0 1e-9 3e-6} {0 1.2 0.601} 0.6 fall
} {no fall crossing of 0\.6}

expect_fail clamp_crossing_sense {
    clamp::crossing {0 1 2} {0 1 0} 0.5 up
} {sense 'up' is neither rise nor fall}

# ----------------------------------------------------------------------
# Rise and decay
# ----------------------------------------------------------------------

# A linear rise of 10 ns to 1 A, then an exponential decay of 150 ns
set pulse [sampled 2e-6 1e-10 {$t < 1e-8 ? $t * 1e8 : exp(-($t - 1e-8) / 1.5e-7)}]

case clamp_rise_linear {
    near [clamp::rise {*}$pulse] 8e-9 1e-12
}

case clamp_decay_exponential {
    near [clamp::decay {*}$pulse] 1.5e-7 1e-10
}

expect_fail clamp_rise_starts_high {
    clamp::rise {0 1e-9 2e-9 3e-9} {0.1 0.5 1 0.5}
} {starts at 0\.1, above 10 % of its peak 1}

case clamp_rise_starts_just_low {
    clamp::rise {0 1e-9 2e-9 3e-9} {0.099 0.5 1 0.5}
}

expect_fail clamp_rise_no_pulse {
    clamp::rise {0 1e-9 2e-9} {0 -0.5 -1}
} {pulse peak 0 is not above zero}

expect_fail clamp_decay_stopped_early {
    lassign $pulse time values
    clamp::decay [lrange $time 0 1500] [lrange $values 0 1500]
} {does not fall below 1/e of its peak}

case clamp_decay_just_reaches {
    clamp::decay {0 1e-9 2e-9} {0 1 0.3678}
}

expect_fail clamp_decay_just_misses {
    clamp::decay {0 1e-9 2e-9} {0 1 0.3680}
} {does not fall below 1/e}

case clamp_shape_limits_inside {
    clamp::hbm_shape 2e-9 120e-9
    clamp::hbm_shape 10e-9 180e-9
}

expect_fail clamp_shape_rise_short {
    clamp::hbm_shape 1.99e-9 150e-9
} {rise 1\.99 ns is outside 2 to 10 ns, so the source is not HBM}

expect_fail clamp_shape_rise_long {
    clamp::hbm_shape 10.01e-9 150e-9
} {rise 10\.01 ns is outside}

expect_fail clamp_shape_decay_short {
    clamp::hbm_shape 4e-9 119.99e-9
} {decay 119\.99 ns is outside 120 to 180 ns}

expect_fail clamp_shape_decay_long {
    clamp::hbm_shape 4e-9 180.01e-9
} {decay 180\.01 ns is outside}

expect_fail clamp_shape_nan {
    clamp::hbm_shape 4e-9 NaN
} {decay 'NaN' is not a number}

# ----------------------------------------------------------------------
# The network into a short
# ----------------------------------------------------------------------

# 1.5 kohm, 2.5 uH and 100 pF: alpha = R / 2L = 3e8 /s and 1 / LC = 4e15,
# so the roots are 3e8 -+ sqrt(9e16 - 4e15) = 6.7418e6 and 5.9326e8 /s.
# i(t) = 2000 / (2.5e-6 x 5.8652e8) (exp(-6.7418e6 t) - exp(-5.9326e8 t)),
# peaking at ln(5.9326e8 / 6.7418e6) / 5.8652e8 = 7.634 ns, at
# 1.3640 A x (0.94983 - 0.01082) = 1.2808 A, 4 % under 2000 V / 1.5 kohm
# because the capacitor has discharged while the inductor held the current.
case clamp_short_hand_values {
    set short [clamp::hbm_short 2000]
    near [dict get $short peak] 1.2808 5e-4
    near [dict get $short peak_time] 7.634e-9 5e-12
    assert {[dict get $short peak] < 2000 / 1500.0}
    near [expr {[dict get $short peak] / (2000 / 1500.0)}] 0.96 0.005
}

# The same network simulated into a 0 V source: peak, rise and decay
# within 1 % of the two-exponential solution, and the rise within 15 %
# of L/R ln 9, which leaves the capacitor out.
case clamp_short_simulated {
    set run [file join $folder short]
    file mkdir $run
    set wave [file join $run short.txt]
    set text "* HBM network into a short\n[join [clamp::hbm_lines 2000 out] \n]\nVshort out 0 0\n"
    append text ".tran 0.05n 1u uic\n.control\nrun\nwrdata $wave i(vhbm)\n.endc\n.end\n"
    ngspice::run_deck $run short $text
    set columns [clamp::wave $wave zap 1e-6]
    set time [dict get $columns time]
    set zap [dict get $columns zap]
    set short [clamp::hbm_short 2000]
    set peak [lindex [clamp::peak $time $zap] 1]
    set rise [clamp::rise $time $zap]
    set decay [clamp::decay $time $zap]
    near [expr {$peak / [dict get $short peak]}] 1.0 0.01
    near [expr {$rise / [dict get $short rise]}] 1.0 0.01
    near [expr {$decay / [dict get $short decay]}] 1.0 0.01
    near [expr {$rise / (log(9.0) * $clamp::hbm_l / $clamp::hbm_r)}] 1.0 0.15
    clamp::hbm_shape $rise $decay
}

expect_fail clamp_short_zero_level {
    clamp::hbm_short 0
} {HBM level '0' is not a voltage other than zero}

# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------

# 2 V over 1 A is 2 ohm, times 1.5 A is 3 V, over 2.5 V is 1.2.
case clamp_hand_check_values {
    set check [clamp::hand_check 2.0 1.0 1.5 2.5]
    near [dict get $check r_on] 2.0 1e-12
    near [dict get $check hand_v] 3.0 1e-12
    near [dict get $check ratio] 1.2 1e-12
}

case clamp_hand_check_least_current {
    clamp::hand_check 2.0 1e-12 1.5 2.5
}

expect_fail clamp_hand_check_zero_current {
    clamp::hand_check 2.0 0 1.5 2.5
} {hand check drain current '0' is not above zero}

expect_fail clamp_hand_check_negative_voltage {
    clamp::hand_check -2.0 1.0 1.5 2.5
} {hand check drain voltage '-2\.0' is not above zero}

expect_fail clamp_hand_check_nan_hold {
    clamp::hand_check 2.0 1.0 1.5 NaN
} {hand check hold voltage 'NaN' is not above zero}

expect_fail clamp_hand_check_garbled_peak {
    clamp::hand_check 2.0 1.0 1.5A 2.5
} {hand check clamp current '1\.5A'}

case clamp_gate_share {
    near [clamp::gate_share 0.5 1.0] 50.0 1e-12
    near [clamp::gate_share 0.4999 1.0] 49.99 1e-9
    clamp::gate_share 1e-3 1e-12
}

expect_fail clamp_gate_share_zero_supply {
    clamp::gate_share 0.0 0.0
} {has no meaning}

expect_fail clamp_hand_log_garbled {
    ngspice::measures "id = 1.2x\n" id "the hand check's log"
} {measurement id is "1\.2x" in the hand check's log, not a number}

# ----------------------------------------------------------------------
# Bench with the kit's models
# ----------------------------------------------------------------------

set header [file join $folder header.spice]
write_file $header [join [list \
    ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" \
    ".lib $models/cornerCAP.lib cap_typ" ".lib $models/cornerDIO.lib dio_tt" ".temp 25"] \n]\n

proc bench_run {name args} {
    set path_folder ""
    if {[lindex $args 0] eq "-path"} {
        set path_folder [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set environment [list SIGNOFF_HEADER $::header SIGNOFF_NETLIST [file join $::cases clamp_cells.spice] \
        SIGNOFF_DIR [file join $::folder $name] SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25]
    if {$path_folder ne ""} {
        lappend environment PATH "$path_folder:$::env(PATH)"
    }
    run -env $environment $::tclsh $::bench {*}$args
}

set figures {hold_v gate_1us_pct clamp_1us_ma peak_a rise_ns decay_ns pad_peak_v ramp_peak_ma ramp_end_ua
             current_3v_a det_tau_ns hold_us hand_v hand_ratio}

case clamp_bench_cells {
    set result [bench_run cells]
    expect_exit $result 0
    set output [dict get $result output]
    foreach name $::figures {
        figure $output $name
    }
    set ratio [figure $output hand_ratio]
    assert {$ratio > 0.95 && $ratio < 1.05} "hand_ratio $ratio"
    set short [clamp::hbm_short 2000]
    near [expr {[figure $output peak_a] / [dict get $short peak]}] 1.0 0.01
    assert {[figure $output gate_1us_pct] >= 50} "the clamp is off at 1 us"
    foreach deck {hbm ramp trigger timer hand} {
        assert {[file isfile [file join $folder cells $deck .spiceinit]]} "$deck has no folder of its own"
    }
}

# One of the two NMOS halves: the hand check counts twice the width, so
# the ratio falls to a half.
case clamp_bench_half_clamp {
    set result [bench_run half -netlist [file join $cases clamp_cells_half.spice]]
    expect_exit $result 0
    near [figure [dict get $result output] hand_ratio] 0.5 0.05
}

# The lumped diodes against the segments with the case cell's wiring,
# a second simulation of the same zap.
case clamp_bench_lumped_against_network {
    set lumped [bench_run lumped]
    set network [bench_run network -diodes network]
    expect_exit $lumped 0
    expect_exit $network 0
    foreach name {hold_v gate_1us_pct peak_a} {
        set ratio [expr {[figure [dict get $lumped output] $name] / [figure [dict get $network output] $name]}]
        near $ratio 1.0 0.02
    }
}

case clamp_bench_missing_netlist {
    expect_exit [bench_run missing -netlist [file join $cases clamp_nokit.spice]] 1 \
        {^clamp_bench: no netlist '.*clamp_nokit\.spice'$}
}

case clamp_bench_missing_header {
    expect_exit [bench_run no_header -header [file join $folder absent.spice]] 1 {^clamp_bench: no model header}
}

case clamp_bench_no_diode_cell {
    expect_exit [bench_run no_cell -netlist [file join $cases clamp_kit.tcl]] 1 {no subcircuit esd_dual_d}
}

case clamp_bench_bad_option {
    expect_exit [bench_run option -vdd -1] 2 {^clamp_bench: clamp: vdd '-1' is not a supply above zero}
}

# ----------------------------------------------------------------------
# Bench with the stand-in ngspice
# ----------------------------------------------------------------------

set fake [file join $folder bin]
file mkdir $fake
write_file [file join $fake ngspice] "#!/bin/sh\nexec $tclsh [file join $cases clamp_ngspice.tcl] \"\$@\"\n"
file attributes [file join $fake ngspice] -permissions 0755

proc fake_run {name settings} {
    set saved {}
    dict for {key value} $settings {
        set ::env(CLAMP_FAKE_$key) $value
    }
    try {
        return [bench_run $name -path $::fake]
    } finally {
        dict for {key value} $settings {
            unset ::env(CLAMP_FAKE_$key)
        }
    }
}

case clamp_fake_clean {
    set result [fake_run fake_clean {}]
    expect_exit $result 0
    set output [dict get $result output]
    near [figure $output decay_ns] 150 2
    near [figure $output hold_us] 1.5 0.01
    near [figure $output det_tau_ns] 100 1
}

case clamp_fake_decay_short {
    expect_exit [fake_run fake_decay {DECAY_NS 100}] 1 {^clamp_bench: clamp: decay 10\d\.\d+ ns is outside 120 to 180 ns, so the source is not HBM$}
}

case clamp_fake_rise_long {
    expect_exit [fake_run fake_rise {RISE_NS 10}] 1 {rise 1\d\.\d+ ns is outside 2 to 10 ns}
}

case clamp_fake_stopped_early {
    expect_exit [fake_run fake_early {STOP_SHARE 0.9}] 1 {hbm\.txt stopped at 1\.35e-0?6 s, before 1\.5e-0?6 s}
}

case clamp_fake_nan {
    expect_exit [fake_run fake_nan {NAN ramp}] 1 {ramp\.txt:\d+: field 'nan' is not a number}
}

case clamp_fake_threads {
    expect_exit [fake_run fake_threads {THREADS 4}] 1 {ngspice did not confirm num_threads=1 on hbm\.sp}
}

case clamp_fake_error_line {
    expect_exit [fake_run fake_error {ERROR trigger}] 1 {ngspice failed on trigger\.sp: Error: unknown subckt}
}

case clamp_fake_exit {
    expect_exit [fake_run fake_exit {EXIT 1}] 1 {ngspice failed on hbm\.sp}
}

case clamp_fake_gate_never_falls {
    expect_exit [fake_run fake_release {RELEASE_US 4.1}] 1 \
        {^clamp_bench: the gate does not fall below VDD/2 in the timer run \(clamp: no fall crossing of 0\.6 from}
}

# A detector of 4.1 us reaches 63.2 % of VDD at 4.1 us, after the run's
# 4 us, and one of 3.9 us at 3.9 us.
case clamp_fake_gate_falls_in_time {
    expect_exit [fake_run fake_release_in_time {RELEASE_US 3.9}] 0
}

case clamp_fake_detector_too_slow {
    expect_exit [fake_run fake_detector {DETECTOR_NS 4100}] 1 \
        {^clamp_bench: the detector does not reach 63\.2 % of VDD in the timer run}
}

case clamp_fake_detector_just_in_time {
    expect_exit [fake_run fake_detector_in_time {DETECTOR_NS 3900}] 0
}

case clamp_fake_garbled_id {
    expect_exit [fake_run fake_id {ID 1.2x}] 1 {measurement id is "1\.2x" in the hand check's log, not a number}
}

case clamp_fake_zero_id {
    expect_exit [fake_run fake_zero_id {ID 0}] 1 {hand check drain current '0\.0' is not above zero}
}

finish
