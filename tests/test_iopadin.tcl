# ----------------------------------------------------------------------
# test_iopadin.tcl  IOPadIn bench library and its failures
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study iopadin.tcl]

set cases    [file join $test::root tests cases iopadin]
set tclsh    [info nameofexecutable]
set bench    [file join $test::root study iopadin_bench.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit      [file join $pdk_root ihp-sg13g2]
set folder   [scratch iopadin]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc case_text {name} {
    read_file [file join $::cases $name]
}

# Writes a 1010 waveform at 1 Gb/s in wrdata form: p2c from LOW to HIGH
# with 50 ps edges, 0.05 ns steps to 13 ns, held at or below LEVEL from
# START to END for each {START END LEVEL} of DIPS, or at STUCK.
proc square_wave {path {high 1.2} {low 0.0} {dips {}} {stuck ""}} {
    set lines [list " time              v(p2c)            "]
    for {set index 0} {$index <= 260} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set phase [expr {fmod($time, 2e-9)}]
        if {$phase < 0.05e-9} {
            set value [expr {$low + ($high - $low) * $phase / 0.05e-9}]
        } elseif {$phase < 1e-9} {
            set value $high
        } elseif {$phase < 1.05e-9} {
            set value [expr {$high - ($high - $low) * ($phase - 1e-9) / 0.05e-9}]
        } else {
            set value $low
        }
        foreach dip $dips {
            lassign $dip from to level
            if {$time >= $from && $time < $to} {
                set value [expr {min($value, $level)}]
            }
        }
        if {$stuck ne ""} {
            set value $stuck
        }
        lappend lines [format " %.10e  %.10e " $time $value]
    }
    write_file $path "[join $lines \n]\n"
}

set waves [scratch iopadin/waves]
square_wave [file join $waves wave_clean.txt]
square_wave [file join $waves wave_high_short.txt] 1.2 0.0 {{4.9e-9 7.1e-9 1.0799}}
square_wave [file join $waves wave_high_inside.txt] 1.2 0.0 {{4.9e-9 7.1e-9 1.0801}}
square_wave [file join $waves wave_low_short.txt] 1.2 0.1201
square_wave [file join $waves wave_stuck.txt] 1.2 0.0 {} 0.6
square_wave [file join $waves wave_two_dips_deep_first.txt] 1.2 0.0 {{2.9e-9 5.1e-9 1.0} {8.9e-9 11.1e-9 1.1}}
square_wave [file join $waves wave_two_dips_deep_last.txt] 1.2 0.0 {{2.9e-9 5.1e-9 1.1} {8.9e-9 11.1e-9 1.0}}

# The clean waveform with line 51 replaced, or cut after line 81
set clean [split [string trimright [read_file [file join $waves wave_clean.txt]] \n] \n]
foreach {name replacement} {
    garbled   " 2.4500000000e-09  1.2.0000000e+00 "
    columns   " 2.4500000000e-09 "
    backwards " 1.0000000000e-09  1.2000000000e+00 "
} {
    write_file [file join $waves wave_$name.txt] "[join [lreplace $clean 50 50 $replacement] \n]\n"
}
write_file [file join $waves wave_short.txt] "[join [lrange $clean 0 80] \n]\n"

proc wave {name} {
    iopadin::waveform [file join $::waves wave_$name.txt] 1
}

# Windows of 2 ns from 1 ns on the written 1010 waveforms at 1 Gb/s,
# whose rails are 0 V and 1.2 V, so the limits are 1.08 V and 0.12 V.
proc judge {name} {
    iopadin::swing [wave $name] 1 1e-9 2e-9 1.2
}

# ----------------------------------------------------------------------
# Measurement reader
# ----------------------------------------------------------------------

case iopadin_log_read {
    set values [iopadin::read_log [case_text step_output.txt] {delay_rise delay_fall} step_output.txt]
    near [dict get $values delay_rise] 6.449787e-11 1e-20
    near [dict get $values delay_fall] 4.375963e-10 1e-20
}

expect_fail iopadin_log_garbled_value {
    iopadin::read_log [case_text step_garbled_output.txt] {delay_rise delay_fall} step_garbled_output.txt
} {measurement delay_fall is "4\.37596\.30e-10" in step_garbled_output\.txt, not a number}

expect_fail iopadin_log_nan {
    iopadin::read_log [case_text step_nan_output.txt] {delay_rise delay_fall} step_nan_output.txt
} {measurement delay_fall is "nan"}

expect_fail iopadin_log_failed_measure {
    iopadin::read_log [case_text step_failed_measure_output.txt] {delay_rise delay_fall} step_failed_measure_output.txt
} {step_failed_measure_output\.txt: Error: measure  edge_fall}

expect_fail iopadin_log_error_line {
    iopadin::read_log [case_text step_error_output.txt] {delay_rise delay_fall} step_error_output.txt
} {step_error_output\.txt: doAnalyses: TRAN:  Timestep too small}

expect_fail iopadin_log_missing_name {
    iopadin::read_log [case_text step_output.txt] {delay_rise delay_other} step_output.txt
} {no measurement delay_other in step_output\.txt}

# ----------------------------------------------------------------------
# Waveforms and swing
# ----------------------------------------------------------------------

case iopadin_wave_read {
    set rows [wave clean]
    assert {[llength $rows] == 261} "[llength $rows] rows"
    near [lindex $rows end 0] 13e-9 1e-18
}

expect_fail iopadin_wave_garbled {
    wave garbled
} {wave_garbled\.txt:51: '1\.2\.0000000e\+00' is not a number}

expect_fail iopadin_wave_columns {
    wave columns
} {wave_columns\.txt:51 has 1 columns, not 2}

expect_fail iopadin_wave_backwards {
    wave backwards
} {wave_backwards\.txt:51: time goes back}

expect_fail iopadin_wave_missing {
    iopadin::waveform [file join $waves wave_absent.txt] 1
} {no waveform .*wave_absent\.txt}

expect_fail iopadin_wave_short {
    judge short
} {holds 1 window\(s\) of 2e-09 s after 1e-09 s, fewer than 4}

case iopadin_swing_clean {
    set result [judge clean]
    assert {[dict get $result holds]} "clean swing judged $result"
    assert {[dict get $result windows] == 6} "[dict get $result windows] windows"
    near [dict get $result lowest_high] 1.2
    near [dict get $result highest_low] 0.0
}

case iopadin_swing_high_just_short {
    set result [judge high_short]
    assert {![dict get $result holds]} "a window peaking at 1.0799 V judged $result"
    near [dict get $result lowest_high] 1.0799
}

case iopadin_swing_high_just_inside {
    set result [judge high_inside]
    assert {[dict get $result holds]} "a window peaking at 1.0801 V judged $result"
}

case iopadin_swing_low_just_short {
    set result [judge low_short]
    assert {![dict get $result holds]} "a low level of 0.1201 V judged $result"
    near [dict get $result highest_low] 0.1201
}

case iopadin_swing_stuck {
    set result [judge stuck]
    assert {![dict get $result holds]} "a stuck output judged $result"
}

# The deeper dip sets the least high, whichever window holds it
case iopadin_swing_two_dips {
    foreach name {two_dips_deep_first two_dips_deep_last} {
        set result [judge $name]
        near [dict get $result lowest_high] 1.0
        assert {![dict get $result holds]} "$name judged $result"
    }
}

case iopadin_highest_rate {
    assert {[iopadin::highest_rate {0.5 1 1 1 2 0 5 1}] == 1}
    assert {[iopadin::highest_rate {5 1 2 0 1 1 0.5 1}] == 1}
    assert {[iopadin::highest_rate {0.5 1 1 1 2 1 5 0}] == 2}
    assert {[iopadin::highest_rate {5 0 2 1 1 1 0.5 1}] == 2}
    assert {[iopadin::highest_rate {0.5 0 1 1 2 1 5 1}] == 0}
    assert {[iopadin::highest_rate {0.5 1 1 1 2 1 5 1}] == 5}
}

# ----------------------------------------------------------------------
# Netlist copy and model cards
# ----------------------------------------------------------------------

case iopadin_rewrite {
    lassign [iopadin::without_transit_time [case_text io.spi] [case_text diodes.lib]] text count models
    assert {$count == 3} "$count instances renamed"
    assert {$models eq {darea dperim}} "models $models"
    assert {[regexp -all -line {^X\S+ \S+ \S+ dantenna_nott\M} $text] == 3} "renamed lines in $text"
    assert {[regexp -line {^\.MODEL darea_nott D \(.* tt=0\)$} $text]} "no darea_nott card"
    assert {[regexp -line {^\.MODEL dperim_nott D \(.* tt=0\)$} $text]} "no dperim_nott card"
    assert {[regexp -line {^D3 1 2 dcorner area=DEV_C$} $text]} "dcorner was renamed"
    assert {![regexp -line {^\.model dcorner_nott} $text]} "a copy of dcorner"
    assert {[regexp -line {^Xup cathode guard dpantenna } $text]} "dpantenna was renamed"
}

expect_fail iopadin_rewrite_no_transit_time {
    iopadin::without_transit_time [case_text io.spi] [case_text diodes_no_tt.lib]
} {no model of the kit's dantenna has a transit time}

expect_fail iopadin_rewrite_no_instance {
    iopadin::without_transit_time [case_text io_no_dantenna.spi] [case_text diodes.lib]
} {the kit's IO netlist has no dantenna instance}

expect_fail iopadin_rewrite_no_subckt {
    iopadin::without_transit_time [case_text io.spi] [case_text io.spi]
} {the kit's diode models has no subcircuit dantenna}

case iopadin_card_value {
    set card [iopadin::model_card [case_text diodes.lib] dcorner diodes.lib]
    assert {[iopadin::card_value $card m] == 0.5} "m of $card"
    assert {[iopadin::card_value $card cj] == 0} "cj of $card"
    assert {[iopadin::card_value $card tt] eq ""} "tt of $card"
    set card [iopadin::model_card [case_text diodes.lib] darea diodes.lib]
    assert {[iopadin::card_value $card nbv] == 48.9} "nbv of $card"
    assert {[iopadin::card_value $card cj0] == 1e-15} "cj0 of $card"
}

expect_fail iopadin_card_missing {
    iopadin::model_card [case_text diodes.lib] dparea diodes.lib
} {diodes\.lib has no model dparea}

# DEV_A = 1.26 x 27.78 = 35.0028 um2 and DEV_P = (1.26 + 27.78) / 0.5
# = 58.08 um; at 1.5 V reverse darea gives 1 fF/um2 x (1 + 1.5 / 0.5)^-0.5
# and dperim 0.02 fF/um x (1 + 1.5 / 1.0)^-0.25.
case iopadin_junction_cap {
    set text [case_text diodes.lib]
    set cards [lmap model {darea dperim dcorner} {iopadin::model_card $text $model diodes.lib}]
    set expected [expr {1e-15 * 35.0028 * pow(4.0, -0.5) + 2e-17 * 58.08 * pow(2.5, -0.25)}]
    near [iopadin::junction_cap $cards 1.26e-6 27.78e-6 1.5] $expected 1e-21
    near [iopadin::junction_cap $cards 1.26e-6 27.78e-6 0.0] [expr {1e-15 * 35.0028 + 2e-17 * 58.08}] 1e-21
}

case iopadin_length {
    near [iopadin::length 1.26um] 1.26e-6 1e-18
    near [iopadin::length 450n] 450e-9 1e-18
}

expect_fail iopadin_length_garbled {
    iopadin::length 1.2.6um
} {'1\.2\.6um' is not a length}

# ----------------------------------------------------------------------
# Kit note
# ----------------------------------------------------------------------

case iopadin_note_written {
    set note [iopadin::note_figures [file join $cases note InputPerformance.html]]
    assert {[dict get $note reached] == 200} "reached [dict get $note reached]"
    assert {[dict get $note supplies] eq {SLOW_ROOM 1.08 2.97 25.0}} "supplies [dict get $note supplies]"
    near [dict get $note load] 10e-15 1e-20
}

case iopadin_note_kit {
    set note [iopadin::note_figures [file join $kit libs.ref sg13g2_io doc InputPerformance.html]]
    assert {[dict get $note corner] eq "SLOW_ROOM"} "corner [dict get $note corner]"
}

expect_fail iopadin_note_changed {
    set path [file join [scratch iopadin/note] InputPerformance.html]
    set text [read_file [file join $cases note InputPerformance.html]]
    write_file $path [string map {"One can see that 200MHz" "One can see that the"} $text]
    iopadin::note_figures $path
} {no longer states its reached}

# ----------------------------------------------------------------------
# Bench failures
# ----------------------------------------------------------------------

# A kit folder of links to the real kit, without the parts named in SKIP
proc partial_kit {name skip} {
    set root [scratch iopadin/kit_$name]
    foreach part {libs.tech libs.ref/sg13g2_stdcell} {
        file mkdir [file dirname [file join $root $part]]
        file link -symbolic [file join $root $part] [file join $::kit $part]
    }
    foreach part {lib spice doc} {
        if {$part in $skip} {
            continue
        }
        file mkdir [file join $root libs.ref sg13g2_io]
        file link -symbolic [file join $root libs.ref sg13g2_io $part] [file join $::kit libs.ref sg13g2_io $part]
    }
    return $root
}

set header [file join $folder header.spice]
write_file $header "* tt\n.lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.lib $kit/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.lib $kit/libs.tech/ngspice/models/cornerRES.lib res_typ\n.lib $kit/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n.lib $kit/libs.tech/ngspice/models/cornerDIO.lib dio_tt\n.temp 25\n"
set netlist [file join $folder cells.spice]
write_file $netlist ".subckt rx_cml_in INP INN OUTP OUTN VCM VBN VDD VSS\n.ends rx_cml_in\n"

proc bench_run {args} {
    set path_folder ""
    if {[lindex $args 0] eq "-path"} {
        set path_folder [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set options [list -corner tt -process tt -vdd 1.2 -temp 25 -header $::header -netlist $::netlist \
                     -dir [file join $::folder run] {*}$args]
    if {$path_folder ne ""} {
        return [run -env [list PATH "$path_folder:$::env(PATH)"] $::tclsh $::bench {*}$options]
    }
    run $::tclsh $::bench {*}$options
}

case iopadin_bench_missing_note {
    expect_exit [bench_run -kit [partial_kit note doc]] 1 {^iopadin_bench: iopadin: no kit note .*InputPerformance\.html$}
}

case iopadin_bench_missing_netlist {
    expect_exit [bench_run -kit [partial_kit spice spice]] 1 {^iopadin_bench: iopadin: no kit IO netlist .*sg13g2_io\.spi$}
}

case iopadin_bench_missing_liberty {
    expect_exit [bench_run -kit [partial_kit lib lib]] 1 {^iopadin_bench: kit_liberty: no Liberty file .*sg13g2_io_typ_1p2V_3p3V_25C\.lib$}
}

case iopadin_bench_missing_header {
    expect_exit [bench_run -header [file join $folder absent.spice]] 1 {^iopadin_bench: no model header}
}

case iopadin_bench_cell_not_in_netlist {
    expect_exit [bench_run -cell cml2cmos] 1 {cells\.spice has no subcircuit cml2cmos$}
}

case iopadin_bench_unknown_corner {
    expect_exit [bench_run -corner ff] 2 {corner 'ff' is not one of tt ss}
}

case iopadin_bench_garbled_output {
    set bin [file join $folder bin_garbled]
    file mkdir $bin
    write_file [file join $bin ngspice] "#!/bin/sh\necho num_threads=1\necho 'vdd_low = 2.5e-10x'\n"
    file attributes [file join $bin ngspice] -permissions 0755
    expect_exit [bench_run -path $bin] 1 {measurement vdd_low is "2\.5e-10x" in .*static_rewritten\.log, not a number}
}

case iopadin_bench_ngspice_exit {
    set bin [file join $folder bin_exit]
    file mkdir $bin
    write_file [file join $bin ngspice] "#!/bin/sh\necho num_threads=1\necho 'Error: unknown subckt: x1 sg13g2_iopadin'\nexit 1\n"
    file attributes [file join $bin ngspice] -permissions 0755
    expect_exit [bench_run -path $bin] 1 {ngspice failed on static_rewritten\.sp: Error: unknown subckt}
}

case iopadin_bench_threads {
    set bin [file join $folder bin_threads]
    file mkdir $bin
    write_file [file join $bin ngspice] "#!/bin/sh\necho num_threads=4\n"
    file attributes [file join $bin ngspice] -permissions 0755
    expect_exit [bench_run -path $bin] 1 {ngspice did not confirm num_threads=1 on static_rewritten\.sp}
}

finish
