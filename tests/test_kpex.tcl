# ----------------------------------------------------------------------
# test_kpex.tcl  tests of tools/kpex.sh on esd_dual_a
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set kpex_tool [file join $test::root tools kpex.sh]
set cell      esd_dual_a
set gds       [file join $test::root build gds $cell.gds]
set header    "Device;Net1;Net2;Capacitance \[fF\];Resistance \[\u03a9\]"

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs kpex.sh with its run folders under FOLDER and the output
# FOLDER/out.spice, which is made stale first so a failure must remove it.
proc kpex_tool {folder environment args} {
    write_file $folder/out.spice "stale\n"
    dict set environment CIOPAD_KPEX_DIR $folder/runs
    run -env $environment bash $::kpex_tool {*}$args $folder/out.spice
}

proc assert_no_output {folder} {
    assert {![file exists $folder/out.spice]} "a failed run left $folder/out.spice"
}

# Returns a dictionary "NET1 NET2" -> farads of the capacitor lines.
proc capacitors {path} {
    set result [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> first second value]} {
            dict set result "$first $second" $value
        }
    }
    return $result
}

# Writes a stand-in kpex into FOLDER/bin that answers as version VERSION,
# writes TABLE (none if it is "-") and a netlist with PORTS, then exits
# with STATUS.
proc fake_kpex {folder table {ports "VDD PAD VSS"} {status 0} {version 0.6.12}} {
    file mkdir $folder/bin
    set copy "cp '$folder/table.csv' \"\$folder/\${cell}_k25d_pex_netlist.csv\""
    if {$table eq "-"} {
        set copy ":"
    } else {
        write_file $folder/table.csv $table
    }
    set script [join [list \
        "#!/usr/bin/env bash" \
        "set -eu" \
        "if \[ \"\$1\" = --version \]; then echo 'kpex $version'; exit 0; fi" \
        "while \[ \$# -gt 0 \]; do" \
        "    case \$1 in" \
        "        --gds) gds=\$2; shift ;;" \
        "        --cell) cell=\$2; shift ;;" \
        "        --out-dir) out=\$2; shift ;;" \
        "    esac" \
        "    shift" \
        "done" \
        "folder=\$out/\$(basename \"\$gds\" .gds)__\$cell" \
        "mkdir -p \"\$folder\"" \
        $copy \
        "printf '.SUBCKT %s %s\\n.ENDS %s\\n' \"\$cell\" '$ports' \"\$cell\" > \"\$folder/\${cell}_k25d_pex_netlist.spice\"" \
        "exit $status" \
        ""] \n]
    write_file $folder/bin/kpex $script
    file attributes $folder/bin/kpex -permissions 0755
    return [list KPEX_VENV $folder]
}

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

case kpex_layout {
    expect_exit [run make -C $test::root build/gds/$cell.gds] 0
    assert {[file isfile $gds] && [file size $gds] > 0} "no layout $gds"
}

# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

case kpex_esd_dual_a {
    set folder [scratch kpex/extract]
    set result [kpex_tool $folder {} $gds $cell]
    expect_exit $result 0 "^kpex.sh: wrote .*out.spice \\(\[0-9\]+ capacitors"

    set lines [split [string trim [read_file $folder/out.spice]] \n]
    assert {[lindex $lines 0] eq "* $cell, extracted by klayout-pex 2.5D"} "first line: [lindex $lines 0]"
    assert {[string match ".subckt $cell PAD VDD VSS VSUBS" [lindex $lines 1]]} "subckt line: [lindex $lines 1]"
    assert {[lindex $lines end] eq ".ends $cell"} "last line: [lindex $lines end]"
    foreach line [lrange $lines 2 end-1] {
        assert {[regexp {^C[0-9]+ \S+ \S+ \S+$} $line]} "not a capacitor line: $line"
    }

    set values [capacitors $folder/out.spice]
    foreach pair {{PAD VDD} {PAD VSS} {PAD VSUBS}} {
        assert {[dict exists $values $pair]} "no capacitor $pair"
        set value [dict get $values $pair]
        assert {[string is double -strict $value] && $value > 0} "capacitor $pair is $value"
    }
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

case kpex_missing_gds {
    set folder [scratch kpex/missing_gds]
    set result [kpex_tool $folder {} $folder/absent.gds $cell]
    expect_exit $result 1 {^kpex.sh: missing GDS: .*absent\.gds$}
    assert_no_output $folder
}

case kpex_empty_gds {
    set folder [scratch kpex/empty_gds]
    write_file $folder/empty.gds ""
    set result [kpex_tool $folder {} $folder/empty.gds $cell]
    expect_exit $result 1 {^kpex.sh: empty GDS: }
    assert_no_output $folder
}

case kpex_wrong_cell {
    set folder [scratch kpex/wrong_cell]
    set result [kpex_tool $folder {} $gds esd_dual_x]
    expect_exit $result 1 {^kpex.sh: kpex failed on esd_dual_x \(exit [0-9]+\): Could not find cell esd_dual_x in GDS}
    assert_no_output $folder
}

case kpex_garbled_gds {
    set folder [scratch kpex/garbled_gds]
    write_file $folder/garbled.gds "not a layout\n"
    set result [kpex_tool $folder {} $folder/garbled.gds $cell]
    expect_exit $result 1 {^kpex.sh: kpex failed on esd_dual_a \(exit [0-9]+\): .*unknown format}
    assert_no_output $folder
}

case kpex_missing_tool {
    set folder [scratch kpex/missing_tool]
    file mkdir $folder/venv
    set result [kpex_tool $folder [list KPEX_VENV $folder/venv] $gds $cell]
    expect_exit $result 1 {^kpex.sh: missing tool: kpex }
    assert_no_output $folder
}

case kpex_usage {
    set result [run bash $kpex_tool $gds $cell]
    expect_exit $result 2 {^usage: kpex.sh GDS CELL OUTPUT.spice$}
}

# ----------------------------------------------------------------------
# kpex results, from a stand-in
# ----------------------------------------------------------------------

# Rows for one pair in both orders are summed, and the pins come first.
case kpex_table_sum {
    set folder [scratch kpex/table_sum]
    set table "$header\nC1;VSS;PAD;2.5;\nC2;PAD;VDD;1.25;\nC3;PAD;VSS;0.75;\nC4;VSUBS;PAD;0.5;\nC5;VDD;VSS;0.0;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table] $gds $cell]
    expect_exit $result 0 {^kpex.sh: wrote .* \(3 capacitors, }
    set text [read_file $folder/out.spice]
    assert {[regexp -line "^\\.subckt $cell PAD VDD VSS VSUBS$" $text]} "subckt line in:\n$text"
    set values [capacitors $folder/out.spice]
    assert {[dict keys $values] eq {{PAD VDD} {PAD VSS} {PAD VSUBS}}} "pairs [dict keys $values]"
    assert {abs([dict get $values {PAD VSS}] - 3.25e-15) < 1e-21} "PAD VSS [dict get $values {PAD VSS}]"
    assert {abs([dict get $values {PAD VDD}] - 1.25e-15) < 1e-21} "PAD VDD [dict get $values {PAD VDD}]"
}

case kpex_table_order {
    set folder [scratch kpex/table_order]
    set table "$header\nC1;PAD;VSS;0.75;\nC2;VSS;PAD;2.5;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table] $gds $cell]
    expect_exit $result 0
    set values [capacitors $folder/out.spice]
    assert {abs([dict get $values {PAD VSS}] - 3.25e-15) < 1e-21} "PAD VSS [dict get $values {PAD VSS}]"
    assert {![regexp -line {VSUBS} [read_file $folder/out.spice]]} "VSUBS without a capacitor"
}

case kpex_table_garbled {
    set folder [scratch kpex/table_garbled]
    set table "$header\nC1;PAD;VDD;108.78;\nC2;PAD;VSS;lots;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table] $gds $cell]
    expect_exit $result 1 {:3: bad capacitance "lots"$}
    assert_no_output $folder
}

case kpex_table_resistor {
    set folder [scratch kpex/table_resistor]
    set table "$header\nC1;PAD;VDD;108.78;\nR1;PAD;PAD.1;;12.5\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table] $gds $cell]
    expect_exit $result 1 {:3: not a capacitor row "R1;PAD;PAD.1;;12.5"$}
    assert_no_output $folder
}

case kpex_table_header {
    set folder [scratch kpex/table_header]
    set table "Device;Net1;Net2;Capacitance \[aF\]\nC1;PAD;VDD;108.78;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table] $gds $cell]
    expect_exit $result 1 {:1: unknown header }
    assert_no_output $folder
}

case kpex_table_empty {
    set folder [scratch kpex/table_empty]
    set result [kpex_tool $folder [fake_kpex $folder/venv ""] $gds $cell]
    expect_exit $result 1 {: empty table$}
    assert_no_output $folder
}

case kpex_table_no_rows {
    set folder [scratch kpex/table_no_rows]
    set result [kpex_tool $folder [fake_kpex $folder/venv "$header\n"] $gds $cell]
    expect_exit $result 1 {: no capacitor rows$}
    assert_no_output $folder
}

case kpex_table_zero {
    set folder [scratch kpex/table_zero]
    set table "$header\nC1;PAD;VDD;0.0;\nC2;PAD;VSS;0;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table] $gds $cell]
    expect_exit $result 1 {: every capacitance is zero$}
    assert_no_output $folder
}

case kpex_table_missing {
    set folder [scratch kpex/table_missing]
    set result [kpex_tool $folder [fake_kpex $folder/venv -] $gds $cell]
    expect_exit $result 1 {^kpex.sh: kpex wrote no capacitance table for esd_dual_a, see }
    assert_no_output $folder
}

case kpex_no_labels {
    set folder [scratch kpex/no_labels]
    set table "$header\nC1;\$1;\$2;108.78;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table ""] $gds $cell]
    expect_exit $result 1 {^kpex.sh: kpex found no pin labels in esd_dual_a}
    assert_no_output $folder
}

case kpex_tool_fails {
    set folder [scratch kpex/tool_fails]
    set table "$header\nC1;PAD;VDD;108.78;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table "VDD PAD VSS" 3] $gds $cell]
    expect_exit $result 1 {^kpex.sh: kpex failed on esd_dual_a \(exit 3\)}
    assert_no_output $folder
}

case kpex_tool_version {
    set folder [scratch kpex/tool_version]
    set table "$header\nC1;PAD;VDD;108.78;\n"
    set result [kpex_tool $folder [fake_kpex $folder/venv $table "VDD PAD VSS" 0 0.7.0] $gds $cell]
    expect_exit $result 1 {^kpex.sh: kpex 0\.6\.12 wanted, .* says "kpex 0\.7\.0"$}
    assert_no_output $folder
}

finish
