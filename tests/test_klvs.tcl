# ----------------------------------------------------------------------
# test_klvs.tcl  tests of tools/klvs.tcl on a drawn diode
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set tclsh    [info nameofexecutable]
set klvs     [file join $test::root tools klvs.tcl]
set cases    [file join $test::root tests cases]
set cell     klvs_diode
set gds      [file join $test::root build tests klvs layout $cell.gds]

# Runs klvs.tcl from FOLDER, so its default paths and run_dir land there.
proc klvs {folder args} {
    run -dir $folder $::tclsh $::klvs {*}$args
}

# Lays out the default inputs build/gds and build/spice under FOLDER.
proc place_inputs {folder {layout 1} {netlist 1}} {
    file mkdir $folder/build/gds $folder/build/spice
    if {$layout} {
        file copy $::gds $folder/build/gds/$::cell.gds
    }
    if {$netlist} {
        file copy $::cases/$::cell.spice $folder/build/spice/$::cell.spice
    }
}

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

case klvs_layout {
    set folder [scratch klvs/layout]
    set result [run -dir $folder magic -dnull -noconsole -rcfile $magicrc $cases/$cell.tcl]
    expect_exit $result 0
    assert {[file size $gds] > 0} "magic wrote no $gds"
}

# ----------------------------------------------------------------------
# Deck results
# ----------------------------------------------------------------------

case klvs_match {
    set folder [scratch klvs/match]
    place_inputs $folder
    file mkdir $folder/build/klvs/$cell
    close [open $folder/build/klvs/$cell/stale.lvsdb w]
    expect_exit [klvs $folder $cell] 0 "^klvs $cell: pass$"
    assert {[file isfile $folder/build/klvs/$cell/$cell.lvsdb]}
    assert {![file exists $folder/build/klvs/$cell/stale.lvsdb]} "run_dir was not emptied"
}

case klvs_size {
    set folder [scratch klvs/size]
    set result [klvs $folder -layout $gds -netlist $cases/${cell}_size.spice $cell]
    expect_exit $result 1 "^klvs $cell: FAIL .*netlists do not match"
}

case klvs_swap {
    set folder [scratch klvs/swap]
    set result [klvs $folder -layout $gds -netlist $cases/${cell}_swap.spice $cell]
    expect_exit $result 1 "^klvs $cell: FAIL .*netlists do not match"
}

case klvs_garbled {
    set folder [scratch klvs/garbled]
    set result [klvs $folder -layout $gds -netlist $cases/${cell}_garbled.spice $cell]
    expect_exit $result 1 "^klvs $cell: FAIL deck exit"
}

# Stub decks stand in for run_lvs.py to give results the real deck won't.
proc stub_deck {folder body} {
    set lvs [file join $folder deck_stub ihp-sg13g2 libs.tech klayout tech lvs]
    file mkdir $lvs
    set channel [open $lvs/run_lvs.py w]
    puts $channel $body
    close $channel
    return [file join $folder deck_stub]
}

case klvs_no_summary {
    set folder [scratch klvs/no_summary]
    place_inputs $folder
    set stub [stub_deck $folder {print("| Status           | PASS |")}]
    set result [run -dir $folder -env [list PDK_ROOT $stub] $tclsh $klvs $cell]
    expect_exit $result 1 "^klvs $cell: FAIL no Outcome line"
}

case klvs_no_lvsdb {
    set folder [scratch klvs/no_lvsdb]
    place_inputs $folder
    set stub [stub_deck $folder {print("| Outcome          | Comparison mode: PASS (netlists match). |")}]
    set result [run -dir $folder -env [list PDK_ROOT $stub] $tclsh $klvs $cell]
    expect_exit $result 1 "^klvs $cell: FAIL no build/klvs/$cell/$cell.lvsdb$"
}

case klvs_timeout {
    set folder [scratch klvs/timeout]
    place_inputs $folder
    expect_exit [klvs $folder -timeout 1 $cell] 1 "^klvs $cell: FAIL time-out after 1 s$"
}

# ----------------------------------------------------------------------
# Missing inputs and tools
# ----------------------------------------------------------------------

case klvs_no_gds {
    set folder [scratch klvs/no_gds]
    place_inputs $folder 0 1
    expect_exit [klvs $folder $cell] 1 "^klvs $cell: FAIL missing GDS build/gds/$cell.gds$"
    assert {![file exists $folder/build/klvs]} "the deck ran without a GDS"
}

case klvs_no_netlist {
    set folder [scratch klvs/no_netlist]
    place_inputs $folder 1 0
    expect_exit [klvs $folder $cell] 1 "^klvs $cell: FAIL missing netlist build/spice/$cell.spice$"
    assert {![file exists $folder/build/klvs]} "the deck ran without a netlist"
}

case klvs_no_python {
    set folder [scratch klvs/no_python]
    place_inputs $folder
    set result [run -dir $folder -env [list PYTHON_EXE $folder/nopython] $tclsh $klvs $cell]
    expect_exit $result 1 "^klvs $cell: FAIL missing python .*/nopython$"
}

case klvs_nokit {
    set folder [scratch klvs/nokit]
    place_inputs $folder
    set result [run -dir $folder -env [list PDK_ROOT $folder/nokit] $tclsh $klvs $cell]
    expect_exit $result 1 "^klvs $cell: FAIL missing deck .*/nokit/"
}

# ----------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------

case klvs_no_cell {
    set folder [scratch klvs/no_cell]
    expect_exit [klvs $folder] 2 "no cell given"
}

case klvs_override_two_cells {
    set folder [scratch klvs/override_two_cells]
    expect_exit [klvs $folder -netlist $cases/$cell.spice $cell $cell] 2 "exactly one cell"
}

finish
