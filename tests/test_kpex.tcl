# ----------------------------------------------------------------------
# test_kpex.tcl  tests of tools/kpex.sh and tools/pex_names.py
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set python    [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set magicrc   [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set kpex_tool [file join $test::root tools kpex.sh]
set pex_names [file join $test::root tools pex_names.py]
set cases     [file join $test::root tests cases]
set grid      kpex_grid
set diode     [file join $test::root build tests kpex diode klvs_diode.gds]

# Runs kpex.sh with its run folders under FOLDER/runs and the output
# FOLDER/out.spice, which is made stale first so a failure must remove it.
proc kpex_tool {folder environment args} {
    write_file $folder/out.spice "stale\n"
    dict set environment CIOPAD_KPEX_DIR $folder/runs
    run -env $environment bash $::kpex_tool {*}$args $folder/out.spice
}

# Runs pex_names.py on the kpex_grid inputs of tests/cases, with the
# output FOLDER/out.spice.
proc pex_names {folder database netlist {cell kpex_grid}} {
    run $::python $::pex_names $database $netlist $::cases/kpex_grid_schematic.spice \
        $cell $folder/out.spice
}

proc assert_no_output {folder} {
    assert {![file exists $folder/out.spice]} "a failed run left $folder/out.spice"
    assert {![file exists $folder/out.spice.partial]} "a failed run left $folder/out.spice.partial"
}

# Stand-in inputs for the cases that never reach a real kpex run.
proc fake_inputs {folder} {
    write_file $folder/$::grid.gds "not a layout\n"
    file copy -force $::cases/kpex_grid_schematic.spice $folder/schematic.spice
    return [list $folder/$::grid.gds $::grid $folder/schematic.spice]
}

# Writes a stand-in kpex into FOLDER/venv/bin and returns the environment
# that selects it. Options: -version, -version_status, -status, -log
# (printed to the log), -lvsdb and -netlist (copied into the out folder,
# none if empty). The arguments of its last run go to FOLDER/venv/args.
proc fake_kpex {folder args} {
    set options [dict merge {
        -version        0.6.12
        -version_status 0
        -status         0
        -log            "INFO : Congratulations! Netlists match.\n"
        -lvsdb          ""
        -netlist        ""
    } $args]
    set venv $folder/venv
    file mkdir $venv/bin
    write_file $venv/log.txt [dict get $options -log]
    foreach {option name} {-lvsdb lvsdb -netlist netlist.spice} {
        file delete $venv/$name
        if {[dict get $options $option] ne ""} {
            file copy [dict get $options $option] $venv/$name
        }
    }

    set script [string map [list \
        @VENV@           $venv \
        @VERSION@        [dict get $options -version] \
        @VERSION_STATUS@ [dict get $options -version_status] \
        @STATUS@         [dict get $options -status] \
    ] {#!/usr/bin/env bash
set -eu
if [ "$1" = --version ]; then echo 'kpex @VERSION@'; exit @VERSION_STATUS@; fi
printf '%s\n' "$@" > '@VENV@/args'
while [ $# -gt 0 ]; do
    case $1 in
        --gds) gds=$2; shift ;;
        --cell) cell=$2; shift ;;
        --out-dir) out=$2; shift ;;
    esac
    shift
done
folder=$out/$(basename "$gds" .gds)__$cell
mkdir -p "$folder"
cat '@VENV@/log.txt'
if [ -f '@VENV@/lvsdb' ]; then gzip -c '@VENV@/lvsdb' > "$folder/$cell.lvsdb.gz"; fi
if [ -f '@VENV@/netlist.spice' ]; then cp '@VENV@/netlist.spice' "$folder/${cell}_k25d_pex_netlist.spice"; fi
exit @STATUS@
}]
    write_file $venv/bin/kpex $script
    file attributes $venv/bin/kpex -permissions 0755
    return [list KPEX_VENV $venv]
}

# Returns the lines of a written netlist between .subckt and .ends, after
# checking those two.
proc netlist_body {path cell ports} {
    set lines [split [string trim [read_file $path]] \n]
    assert {[string match "\\* $cell, extracted by klayout-pex*" [lindex $lines 0]]} "first line: [lindex $lines 0]"
    assert {[lindex $lines 1] eq ".subckt $cell $ports"} "subckt line: [lindex $lines 1]"
    assert {[lindex $lines end] eq ".ends $cell"} "last line: [lindex $lines end]"
    return [lrange $lines 2 end-1]
}

# Returns a dictionary of the diode instances, name -> {node node model}.
proc diodes {lines} {
    set result [dict create]
    foreach line $lines {
        if {[string match X* $line]} {
            set words [split $line]
            assert {![dict exists $result [lindex $words 0]]} "[lindex $words 0] appears twice"
            dict set result [lindex $words 0] [lrange $words 1 3]
        }
    }
    return $result
}

proc schematic_ports {path cell} {
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^\\.subckt $cell (.*)$" $line -> ports]} {
            return [lsearch -all -inline -not [split [string trim $ports]] *=*]
        }
    }
    error "no subcircuit $cell in $path"
}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

case kpex_usage_count {
    set folder [scratch kpex/usage_count]
    set result [run bash $kpex_tool $folder/$grid.gds $grid $folder/out.spice]
    expect_exit $result 2 {^kpex.sh: expected 4 arguments, got 3$}
    expect_exit $result 2 {^usage: kpex.sh GDS CELL SCHEMATIC OUTPUT.spice$}
}

case kpex_usage_cell {
    set folder [scratch kpex/usage_cell]
    set inputs [fake_inputs $folder]
    lset inputs 1 esd-dual
    set result [kpex_tool $folder [fake_kpex $folder] {*}$inputs]
    expect_exit $result 2 {^kpex.sh: bad cell name "esd-dual"$}
    assert_no_output $folder
}

case kpex_usage_folder {
    set folder [scratch kpex/usage_folder]
    file mkdir $folder/pex
    set result [run -env [fake_kpex $folder] bash $kpex_tool {*}[fake_inputs $folder] $folder/pex]
    expect_exit $result 2 {^kpex.sh: bad output file ".*/pex"$}
    assert {[file isdirectory $folder/pex]} "the output folder was removed"
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

case kpex_missing_gds {
    set folder [scratch kpex/missing_gds]
    set inputs [fake_inputs $folder]
    file delete [lindex $inputs 0]
    set result [kpex_tool $folder [fake_kpex $folder] {*}$inputs]
    expect_exit $result 1 "^kpex.sh: missing GDS: .*/$grid\\.gds$"
    assert_no_output $folder
}

case kpex_empty_gds {
    set folder [scratch kpex/empty_gds]
    set inputs [fake_inputs $folder]
    write_file [lindex $inputs 0] ""
    set result [kpex_tool $folder [fake_kpex $folder] {*}$inputs]
    expect_exit $result 1 "^kpex.sh: empty GDS: .*/$grid\\.gds$"
    assert_no_output $folder
}

case kpex_missing_schematic {
    set folder [scratch kpex/missing_schematic]
    set inputs [fake_inputs $folder]
    file delete [lindex $inputs 2]
    set result [kpex_tool $folder [fake_kpex $folder] {*}$inputs]
    expect_exit $result 1 {^kpex.sh: missing schematic: .*/schematic\.spice$}
    assert_no_output $folder
}

case kpex_empty_schematic {
    set folder [scratch kpex/empty_schematic]
    set inputs [fake_inputs $folder]
    write_file [lindex $inputs 2] ""
    set result [kpex_tool $folder [fake_kpex $folder] {*}$inputs]
    expect_exit $result 1 {^kpex.sh: empty schematic: .*/schematic\.spice$}
    assert_no_output $folder
}

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

case kpex_missing_tool {
    set folder [scratch kpex/missing_tool]
    file mkdir $folder/venv
    set result [kpex_tool $folder [list KPEX_VENV $folder/venv] {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: missing tool: kpex \(expected .*/venv/bin/kpex, run tools/install.sh\)$}
    assert_no_output $folder
}

case kpex_tool_version {
    set folder [scratch kpex/tool_version]
    set result [kpex_tool $folder [fake_kpex $folder -version 0.7.0] {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex 0\.6\.12 wanted, .*/venv/bin/kpex says "kpex 0\.7\.0"$}
    assert_no_output $folder
    assert {![file exists $folder/venv/args]} "kpex ran in the wrong version"
}

case kpex_tool_no_version {
    set folder [scratch kpex/tool_no_version]
    set result [kpex_tool $folder [fake_kpex $folder -version_status 2] {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex does not answer --version: kpex 0\.6\.12$}
    assert_no_output $folder
}

# The python check comes ahead of the kpex run, so the stand-in must not run.
case kpex_no_python {
    set folder [scratch kpex/no_python]
    set environment [fake_kpex $folder -lvsdb $cases/$grid.lvsdb -netlist $cases/$grid.spice]
    dict set environment PYTHON_EXE $folder/nopython
    set result [kpex_tool $folder $environment {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: missing tool: python with the klayout module \(.*/nopython\)$}
    assert_no_output $folder
    assert {![file exists $folder/venv/args]} "kpex ran without python"
}

# ----------------------------------------------------------------------
# kpex results, from a stand-in
# ----------------------------------------------------------------------

case kpex_tool_fails {
    set folder [scratch kpex/tool_fails]
    set log "INFO : starting\n\[00:00:01\] ERROR    Could not find cell kpex_grid in GDS /x/kpex_grid.gds      kpex_cli.py:694\nTraceback (most recent call last):\n  File \"kpex_cli.py\", line 694\nSystemExit: 1\n"
    set result [kpex_tool $folder [fake_kpex $folder -status 3 -log $log] {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex failed on kpex_grid \(exit 3\): Could not find cell kpex_grid in GDS /x/kpex_grid\.gds, see .*/runs/kpex_grid/kpex\.log$}
    assert_no_output $folder
}

case kpex_tool_fails_traceback {
    set folder [scratch kpex/tool_fails_traceback]
    set log "Traceback (most recent call last):\n  File \"kpex_cli.py\", line 12\nRuntimeError: Stream has unknown format   \n\n"
    set result [kpex_tool $folder [fake_kpex $folder -status 1 -log $log] {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex failed on kpex_grid \(exit 1\): RuntimeError: Stream has unknown format, see }
    assert_no_output $folder
}

case kpex_no_match {
    set folder [scratch kpex/no_match]
    set log "ERROR : Netlists don't match\n"
    set environment [fake_kpex $folder -log $log -lvsdb $cases/$grid.lvsdb -netlist $cases/$grid.spice]
    set result [kpex_tool $folder $environment {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex's LVS does not match kpex_grid to .*/schematic\.spice, see }
    assert_no_output $folder
}

case kpex_no_lvsdb {
    set folder [scratch kpex/no_lvsdb]
    set environment [fake_kpex $folder -netlist $cases/$grid.spice]
    set result [kpex_tool $folder $environment {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex wrote no LVS database for kpex_grid, see }
    assert_no_output $folder
}

case kpex_no_netlist {
    set folder [scratch kpex/no_netlist]
    set environment [fake_kpex $folder -lvsdb $cases/$grid.lvsdb]
    set result [kpex_tool $folder $environment {*}[fake_inputs $folder]]
    expect_exit $result 1 {^kpex.sh: kpex wrote no netlist for kpex_grid, see }
    assert_no_output $folder
}

case kpex_bad_netlist {
    set folder [scratch kpex/bad_netlist]
    set environment [fake_kpex $folder -lvsdb $cases/$grid.lvsdb -netlist $cases/kpex_grid_fewer.spice]
    set result [kpex_tool $folder $environment {*}[fake_inputs $folder]]
    expect_exit $result 1 {^pex_names.py: .*: no instance for device\(s\) \$7$}
    expect_exit $result 1 {^kpex.sh: cannot name the devices of kpex_grid$}
    assert_no_output $folder
}

# Only the cell's own run folder is emptied.
case kpex_fake_grid {
    set folder [scratch kpex/fake_grid]
    file mkdir $folder/runs/other $folder/runs/$grid
    write_file $folder/runs/other/keep ""
    write_file $folder/runs/$grid/stale ""
    set environment [fake_kpex $folder -lvsdb $cases/$grid.lvsdb -netlist $cases/$grid.spice]
    set result [kpex_tool $folder $environment {*}[fake_inputs $folder]]
    expect_exit $result 0 {^kpex.sh: wrote .*/out\.spice \(kpex [0-9]+ s\)$}

    set arguments " [join [split [string trim [read_file $folder/venv/args]] \n]] "
    foreach expected [list extract --2.5D "--mode RC" "--cell $grid" "--schematic $folder/schematic.spice" \
                          "--gds $folder/$grid.gds" "--pdk ihp-sg13g2"] {
        assert {[string first " $expected " $arguments] >= 0} "kpex not given $expected:$arguments"
    }
    assert {[file exists $folder/runs/other/keep]} "another cell's run folder was emptied"
    assert {![file exists $folder/runs/$grid/stale]} "the cell's run folder was not emptied"

    set body [netlist_body $folder/out.spice $grid "PAD VDD VSS"]
    assert {[dict size [diodes $body]] == 12} "[dict size [diodes $body]] diode segments"
}

# ----------------------------------------------------------------------
# Names by position
# ----------------------------------------------------------------------

case kpex_names_usage {
    set result [run $python $pex_names $cases/$grid.lvsdb $cases/$grid.spice]
    expect_exit $result 2 {^Usage: pex_names.py LVSDB NETLIST SCHEMATIC CELL OUTPUT$}
}

# The stand-in netlist ties device $N to the node PAD.P<N>.Metal1, so the
# node tells the name each device must get from its place.
case kpex_names_grid {
    set folder [scratch kpex/names_grid]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/$grid.spice]
    expect_exit $result 0 {^pex_names.py: wrote .*out.spice \(12 diode segments, 17 R and C\)$}
    set body [netlist_body $folder/out.spice $grid "PAD VDD VSS"]

    set expected {
        1 Xdown_f3_s2   2 Xup_f1_s3     3 Xdown_f1_s1   4 Xup_f2_s1
        5 Xdown_f2_s2   6 Xup_f1_s1     7 Xdown_f3_s1   8 Xup_f2_s2
        9 Xdown_f1_s2  10 Xup_f1_s2    11 Xdown_f2_s1  12 Xup_f2_s3
    }
    set found [diodes $body]
    assert {[dict size $found] == 12} "[dict size $found] diode segments"
    foreach {number name} $expected {
        assert {[dict exists $found $name]} "no $name"
        set nodes [dict get $found $name]
        if {[string match Xup* $name]} {
            assert {$nodes eq "PAD.P$number.Metal1 VDD dpantenna"} "$name is $nodes, expected device \$$number"
        } else {
            assert {$nodes eq "VSS PAD.P$number.Metal1 dantenna"} "$name is $nodes, expected device \$$number"
        }
    }

    set elements [lsearch -all -inline -regexp $body {^[RC]}]
    assert {[llength $elements] == 17} "[llength $elements] R and C"
    assert {"Cext_4 PAD.P2.Metal1 VDD 0.5f" in $elements} "continuation line not joined"
    assert {[llength $body] == 29} "[llength $body] lines in the subcircuit"
}

case kpex_names_model {
    set folder [scratch kpex/names_model]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_model.spice]
    expect_exit $result 1 {^pex_names.py: .*: X\$5 is a sg13_lv_nmos, the LVS database has a dantenna$}
    assert_no_output $folder
}

case kpex_names_r_value {
    set folder [scratch kpex/names_r_value]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_r_value.spice]
    expect_exit $result 1 {^pex_names.py: .*: Rext_3 has value '0\.7\.5', not a number$}
    assert_no_output $folder
}

case kpex_names_c_value {
    set folder [scratch kpex/names_c_value]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_c_value.spice]
    expect_exit $result 1 {^pex_names.py: .*: Cext_1 has value 'lots', not a number$}
    assert_no_output $folder
}

case kpex_names_negative {
    set folder [scratch kpex/names_negative]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_negative.spice]
    expect_exit $result 1 {^pex_names.py: .*: Cext_3 has value -0\.2f$}
    assert_no_output $folder
}

case kpex_names_no_ends {
    set folder [scratch kpex/names_no_ends]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_no_ends.spice]
    expect_exit $result 1 {^pex_names.py: .*: subcircuit kpex_grid has no \.ends$}
    assert_no_output $folder
}

case kpex_names_ports {
    set folder [scratch kpex/names_ports]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_ports.spice]
    expect_exit $result 1 {^pex_names.py: .*: ports VDD PAD VSS VSUBS differ from the schematic's PAD VDD VSS$}
    assert_no_output $folder
}

case kpex_names_fewer {
    set folder [scratch kpex/names_fewer]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_fewer.spice]
    expect_exit $result 1 {^pex_names.py: .*: no instance for device\(s\) \$7$}
    assert_no_output $folder
}

case kpex_names_extra {
    set folder [scratch kpex/names_extra]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_extra.spice]
    expect_exit $result 1 {^pex_names.py: .*: instance X\$13 is not a device of the LVS database$}
    assert_no_output $folder
}

case kpex_names_twice {
    set folder [scratch kpex/names_twice]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_twice.spice]
    expect_exit $result 1 {^pex_names.py: .*: instance X\$9 appears twice$}
    assert_no_output $folder
}

case kpex_names_outside {
    set folder [scratch kpex/names_outside]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_outside.spice]
    expect_exit $result 1 {^pex_names.py: .*: statement outside subcircuit kpex_grid "Cext_6 PAD VSS 0\.1f"$}
    assert_no_output $folder
}

case kpex_names_other_subcircuit {
    set folder [scratch kpex/names_other_subcircuit]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/kpex_grid_other.spice]
    expect_exit $result 1 {^pex_names.py: .*: unexpected subcircuit "\.SUBCKT kpex_via A B"$}
    assert_no_output $folder
}

case kpex_names_no_netlist {
    set folder [scratch kpex/names_no_netlist]
    set result [pex_names $folder $cases/$grid.lvsdb $folder/absent.spice]
    expect_exit $result 1 {^pex_names.py: no netlist .*/absent\.spice$}
    assert_no_output $folder
}

case kpex_names_no_lvsdb {
    set folder [scratch kpex/names_no_lvsdb]
    set result [pex_names $folder $folder/absent.lvsdb.gz $cases/$grid.spice]
    expect_exit $result 1 {^pex_names.py: no LVS database .*/absent\.lvsdb\.gz$}
    assert_no_output $folder
}

case kpex_names_garbled_lvsdb {
    set folder [scratch kpex/names_garbled_lvsdb]
    set result [pex_names $folder $cases/kpex_grid_garbled.lvsdb $cases/$grid.spice]
    expect_exit $result 1 {^pex_names.py: cannot read .*/kpex_grid_garbled\.lvsdb: Unexpected end of file}
    assert_no_output $folder
}

case kpex_names_other_cell {
    set folder [scratch kpex/names_other_cell]
    set result [pex_names $folder $cases/$grid.lvsdb $cases/$grid.spice kpex_other]
    expect_exit $result 1 {^pex_names.py: .*/kpex_grid\.lvsdb has no circuit kpex_other$}
    assert_no_output $folder
}

case kpex_names_mos {
    set folder [scratch kpex/names_mos]
    set result [pex_names $folder $cases/kpex_grid_mos.lvsdb $cases/$grid.spice]
    expect_exit $result 1 {^pex_names.py: device \$13 of kpex_grid is a sg13_lv_nmos, not a diode segment$}
    assert_no_output $folder
}

case kpex_names_same_name {
    set folder [scratch kpex/names_same_name]
    set result [pex_names $folder $cases/kpex_grid_named.lvsdb $cases/$grid.spice]
    expect_exit $result 1 {^pex_names.py: .*/kpex_grid_named\.lvsdb: two devices of kpex_grid are named D1$}
    assert_no_output $folder
}

case kpex_names_hole {
    set folder [scratch kpex/names_hole]
    set result [pex_names $folder $cases/kpex_grid_hole.lvsdb $cases/$grid.spice]
    expect_exit $result 1 {^pex_names.py: down diode has 5 segments, not 3 fingers x 2 segments$}
    assert_no_output $folder
}

case kpex_names_double {
    set folder [scratch kpex/names_double]
    set result [pex_names $folder $cases/kpex_grid_double.lvsdb $cases/$grid.spice]
    expect_exit $result 1 {^pex_names.py: down devices \$3 and \$11 share the place x 2\.0 um, y -4\.0 um$}
    assert_no_output $folder
}

# ----------------------------------------------------------------------
# Real kpex runs on the klvs test diode
# ----------------------------------------------------------------------

case kpex_diode_layout {
    set folder [scratch kpex/diode]
    set result [run -dir $folder magic -dnull -noconsole -rcfile $magicrc $cases/klvs_diode.tcl]
    expect_exit $result 0
    assert {[file isfile $diode] && [file size $diode] > 0} "magic wrote no $diode"
}

case kpex_wrong_cell {
    set folder [scratch kpex/wrong_cell]
    set result [kpex_tool $folder {} $diode klvs_other $cases/klvs_diode.spice]
    expect_exit $result 1 {^kpex.sh: kpex failed on klvs_other \(exit [0-9]+\): Could not find cell klvs_other in GDS .*/klvs_diode\.gds, see }
    assert_no_output $folder
}

case kpex_garbled_gds {
    set folder [scratch kpex/garbled_gds]
    write_file $folder/garbled.gds "not a layout\n"
    set result [kpex_tool $folder {} $folder/garbled.gds klvs_diode $cases/klvs_diode.spice]
    expect_exit $result 1 {^kpex.sh: kpex failed on klvs_diode \(exit [0-9]+\): .*unknown format}
    assert_no_output $folder
}

# klvs_diode_size.spice draws the diode at another size.
case kpex_lvs_mismatch {
    set folder [scratch kpex/lvs_mismatch]
    set result [kpex_tool $folder {} $diode klvs_diode $cases/klvs_diode_size.spice]
    expect_exit $result 1 {^kpex.sh: kpex's LVS does not match klvs_diode to .*/klvs_diode_size\.spice, see }
    assert_no_output $folder
}

# ----------------------------------------------------------------------
# Netlists of make pex
# ----------------------------------------------------------------------

# The netlists of make pex, which ran kpex.sh on each cell, are read as
# they are, so the slow extraction is not run a second time.  The
# schematic text gives the grid as 2 fingers by 5 segments per diode.
foreach cell {esd_dual_a esd_dual_b esd_dual_c esd_dual_d} {
case kpex_$cell {
    set schematic [file join $test::root build spice $cell.spice]
    set netlist   [file join $test::root build pex $cell.spice]
    assert {[file isfile $schematic]} "no schematic netlist $schematic, run make spice"
    assert {[file isfile $netlist]} "no extracted netlist $netlist, run make pex"

    set ports [schematic_ports $schematic $cell]
    assert {$ports eq "PAD VDD VSS"} "schematic ports $ports"
    set body [netlist_body $netlist $cell $ports]

    set found [diodes $body]
    assert {[dict size $found] == 20} "[dict size $found] diode segments"
    foreach kind {up down} model {dpantenna dantenna} {
        foreach finger {1 2} {
            foreach segment {1 2 3 4 5} {
                set name X${kind}_f${finger}_s$segment
                assert {[dict exists $found $name]} "no $name among [lsort [dict keys $found]]"
                lassign [dict get $found $name] anode cathode found_model
                assert {$found_model eq $model} "$name is a $found_model"
                if {$kind eq "up"} {
                    assert {[string match PAD.* $anode] && $cathode eq "VDD"} "$name between $anode and $cathode"
                } else {
                    assert {$anode eq "VSS" && [string match PAD.* $cathode]} "$name between $anode and $cathode"
                }
            }
        }
    }

    set resistors  0
    set capacitors 0
    foreach line $body {
        set words [split $line]
        switch -glob -- [lindex $words 0] {
            X*      { continue }
            R*      { incr resistors }
            C*      { incr capacitors }
            default { error "unexpected line: $line" }
        }
        assert {[llength $words] == 4} "not a two-node element: $line"
        assert {[regexp {^[0-9.eE+-]+[fpn]?$} [lindex $words 3]]} "value of $line"
    }
    assert {$resistors > 0 && $capacitors > 0} "$resistors resistors, $capacitors capacitors"
    puts "  kpex_$cell: $resistors resistors, $capacitors capacitors"
}
}

finish
