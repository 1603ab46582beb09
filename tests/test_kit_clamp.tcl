# ----------------------------------------------------------------------
# test_kit_clamp.tcl  kit supply clamp lines, devices and areas
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study kit_clamp.tcl]

set cases   [file join $test::root tests cases kit_clamp]
set folder  [scratch kit_clamp]
set python  $kit_clamp::python
set model_folder [file join $kit_clamp::kit libs.tech ngspice models]

# kit paths, put back before each case
set kit_paths [dict create]
foreach name {io_netlist diodes_lib io_gds io_lef python} {
    dict set kit_paths $name [set kit_clamp::$name]
}

proc kit_paths {} {
    dict for {name value} $::kit_paths {
        set kit_clamp::$name $value
    }
}

proc case_netlist {name} {
    kit_paths
    set kit_clamp::io_netlist [file join $::cases $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

# ----------------------------------------------------------------------
# Clamp lines
# ----------------------------------------------------------------------

case kit_clamp_lines_kit {
    kit_paths
    set result [kit_clamp::clamp [file join $folder kit]]
    set copy [file join $folder kit sg13g2_io_nott.spi]
    assert {[dict get $result gate] eq "v(kit_gate)"} "gate [dict get $result gate]"
    set expected [list \
        ".include \"$copy\"" \
        ".global sub!" \
        "Vkit_sub sub! VSS 0" \
        "Xkit_nclamp VSS VDD VDD kit_gate sg13g2_Clamp_N43N43D4R" \
        "Xkit_rcres VDD kit_res_cap sg13g2_RCClampResistor" \
        "Xkit_rcinv VDD VSS kit_res_cap kit_gate sg13g2_RCClampInverter"]
    set lines [dict get $result lines]
    assert {[string match "\\* *iovdd*tied to VDD" [lindex $lines 0]]} "first line [lindex $lines 0]"
    assert {[lrange $lines 1 end] eq $expected} "lines [join $lines { | }]"
    set text [read_file $copy]
    assert {[regexp {XDGATE iovss gate dantenna_nott } $text]} "the clamp's antenna diode is not rewritten"
    assert {[regexp -line {^\.subckt dantenna_nott } $text]} "no dantenna_nott in the copy"
}

case kit_clamp_copy_kept {
    kit_paths
    set place [file join $folder kept]
    kit_clamp::clamp $place
    set copy [file join $place sg13g2_io_nott.spi]
    file mtime $copy 1000000000
    kit_clamp::clamp $place
    assert {[file mtime $copy] == 1000000000} "an unchanged copy was written again"
}

case kit_clamp_copy_renewed {
    kit_paths
    set place [file join $folder renewed]
    kit_clamp::clamp $place
    set copy [file join $place sg13g2_io_nott.spi]
    write_file $copy "* stale\n"
    kit_clamp::clamp $place
    assert {[string match "* sg13g2_io*" [read_file $copy]]} "a stale copy was kept"
}

case kit_clamp_lines_case {
    case_netlist io.spi
    set lines [dict get [kit_clamp::clamp [file join $folder case]] lines]
    assert {[lrange $lines 4 end] eq [list \
        "Xkit_nclamp VSS VDD VDD kit_gate sg13g2_Clamp_N43N43D4R" \
        "Xkit_rcres VDD kit_res_cap sg13g2_RCClampResistor" \
        "Xkit_rcinv VDD VSS kit_res_cap kit_gate sg13g2_RCClampInverter"]} "lines [join $lines { | }]"
}

# the pad cell's instances in the other order give the same instances
case kit_clamp_lines_reversed {
    case_netlist io_reversed.spi
    set lines [dict get [kit_clamp::clamp [file join $folder reversed]] lines]
    assert {[lrange $lines 4 end] eq [list \
        "Xkit_rcinv VDD VSS kit_res_cap kit_gate sg13g2_RCClampInverter" \
        "Xkit_rcres VDD kit_res_cap sg13g2_RCClampResistor" \
        "Xkit_nclamp VSS VDD VDD kit_gate sg13g2_Clamp_N43N43D4R"]} "lines [join $lines { | }]"
}

expect_fail kit_clamp_no_netlist {
    case_netlist absent.spi
    kit_clamp::clamp [file join $folder absent]
} {^kit_clamp: no kit IO netlist .*absent\.spi$}

expect_fail kit_clamp_no_diode_models {
    case_netlist io.spi
    set kit_clamp::diodes_lib [file join $cases absent.lib]
    kit_clamp::clamp [file join $folder absent]
} {^kit_clamp: no kit diode models .*absent\.lib$}

foreach {name file pattern} {
    no_inverter    io_no_inverter.spi    {has no subcircuit sg13g2_RCClampInverter}
    resistor_ports io_resistor_ports.spi {sg13g2_RCClampResistor has ports pin1 pin2 sub, not pin1 pin2}
    pad_ports      io_pad_ports.spi      {sg13g2_IOPadVdd has ports vdd vss iovdd iovss, not vss vdd iovss iovdd}
    pad_no_clamp   io_pad_no_clamp.spi   {sg13g2_IOPadVdd holds no sg13g2_Clamp_N43N43D4R}
    pad_twice      io_pad_twice.spi      {sg13g2_IOPadVdd holds sg13g2_RCClampResistor twice}
    pad_nodes      io_pad_nodes.spi      {Xrcres in sg13g2_IOPadVdd has 3 nodes, sg13g2_RCClampResistor has 2 ports}
    iovdd_device   io_iovdd_device.spi   {iovdd of sg13g2_Clamp_N43N43D4R reaches XDWELL \(dantenna\), so it can't be tied to VDD}
    guard_filled   io_guard_filled.spi   {sg13g2_IOPadVdd holds Xpad_guard \(sg13g2_GuardRing_A\), which is none of}
    vss_used       io_vss_used.spi       {sg13g2_IOPadVdd now connects its vss port \(Xpad_guard\)}
    no_ends        io_no_ends.spi        {subcircuit sg13g2_IOPadVdd has no \.ends}
    no_dantenna    io_no_dantenna.spi    {the kit's IO netlist has no dantenna instance}
} {
    expect_fail kit_clamp_$name "case_netlist $file\nkit_clamp::clamp [list [file join $folder $name]]" "^kit_clamp: .*$pattern"
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

case kit_clamp_devices_kit {
    kit_paths
    set devices [kit_clamp::devices]
    set models [dict create]
    dict for {cell found} $devices {
        dict set models $cell [lsort [dict keys $found]]
    }
    assert {$models eq {sg13g2_Clamp_N43N43D4R {dantenna sg13_hv_nmos} sg13g2_RCClampResistor rppd sg13g2_RCClampInverter {sg13_hv_nmos sg13_hv_pmos}}} "models $models"
    set nmos [dict get $devices sg13g2_Clamp_N43N43D4R sg13_hv_nmos]
    assert {[dict get $nmos count] == 172} "clamp fingers [dict get $nmos count]"
    near [dict get $nmos width_um] 756.8 1e-6
    assert {[dict get $devices sg13g2_RCClampResistor rppd count] == 26} "resistor pieces"
}

case kit_clamp_devices_nested {
    case_netlist io.spi
    set inverter [dict get [kit_clamp::devices] sg13g2_RCClampInverter]
    assert {[dict get $inverter sg13_hv_nmos count] == 3} "nmos [dict get $inverter sg13_hv_nmos]"
    near [dict get $inverter sg13_hv_nmos width_um] 27.0 1e-9
    assert {[dict get $inverter sg13_hv_pmos count] == 2} "pmos [dict get $inverter sg13_hv_pmos]"
    assert {![dict exists $inverter sg13g2_CapStage]} "a subcircuit counted as a device"
}

# A chain of DEPTH subcircuits below sg13g2_RCClampInverter
proc nested_netlist {path depth} {
    set text [read_file [file join $::cases io.spi]]
    set chain ".subckt sg13g2_Level$depth a\nXm0 a a a a sg13_hv_nmos l=1um w=1um\n.ends sg13g2_Level$depth\n"
    for {set level [expr {$depth - 1}]} {$level >= 1} {incr level -1} {
        append chain ".subckt sg13g2_Level$level a\nXnext a sg13g2_Level[expr {$level + 1}]\n.ends sg13g2_Level$level\n"
    }
    regsub {(Xnmosguardring ground sg13g2_GuardRing_A\n)} $text "\\1Xdeep in sg13g2_Level1\n" text
    write_file $path "$text\n$chain"
}

# the inverter sits at depth 0, so Level20 is the deepest allowed
case kit_clamp_devices_depth_20 {
    kit_paths
    set kit_clamp::io_netlist [file join $folder nested_20.spi]
    nested_netlist $kit_clamp::io_netlist 20
    kit_clamp::devices
}

expect_fail kit_clamp_devices_depth_21 {
    kit_paths
    set kit_clamp::io_netlist [file join $folder nested_21.spi]
    nested_netlist $kit_clamp::io_netlist 21
    kit_clamp::devices
} {^kit_clamp: subcircuits nest deeper than 20 below sg13g2_Level21$}

expect_fail kit_clamp_devices_no_netlist {
    case_netlist absent.spi
    kit_clamp::devices
} {^kit_clamp: no kit IO netlist}

expect_fail kit_clamp_devices_no_inverter {
    case_netlist io_no_inverter.spi
    kit_clamp::devices
} {^kit_clamp: .*has no subcircuit sg13g2_RCClampInverter}

# ----------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------

proc case_gds {name args} {
    set path [file join $::folder $name.gds]
    exec $::python [file join $::test::root tests cases kit_clamp_cells.py] $path {*}$args
    return $path
}

set gds_all     [case_gds cells]
set gds_no_inv  [case_gds no_inverter sg13g2_RCClampInverter]
set gds_no_res  [case_gds no_resistor sg13g2_RCClampResistor]

proc case_areas {lef gds} {
    kit_paths
    set kit_clamp::io_lef [file join $::cases $lef]
    set kit_clamp::io_gds $gds
    kit_clamp::areas
}

case kit_clamp_areas_kit {
    kit_paths
    set areas [kit_clamp::areas]
    assert {[lsort [dict keys $areas]] eq {sg13g2_Clamp_N43N43D4R sg13g2_IOPadVdd sg13g2_RCClampInverter sg13g2_RCClampResistor}} "cells [dict keys $areas]"
    foreach {cell area} {sg13g2_Clamp_N43N43D4R 2084.6184 sg13g2_RCClampResistor 905.033 sg13g2_RCClampInverter 2913.05 sg13g2_IOPadVdd 14400.0} {
        near [dict get $areas $cell area_um2] $area 1e-3
    }
    assert {[dict get $areas sg13g2_Clamp_N43N43D4R source] eq "GDS extent of every layer"} "source"
    assert {[dict get $areas sg13g2_IOPadVdd source] eq "LEF SIZE"} "source"
}

# boundary inside the shapes for the clamp, around them for the inverter,
# none for the resistor where the LEF has it
case kit_clamp_areas_case {
    set areas [case_areas io.lef $gds_no_res]
    near [dict get $areas sg13g2_Clamp_N43N43D4R area_um2] 50.0 1e-9
    near [dict get $areas sg13g2_RCClampInverter area_um2] 32.0 1e-9
    near [dict get $areas sg13g2_RCClampResistor area_um2] [expr {42.65 * 21.22}] 1e-9
    near [dict get $areas sg13g2_IOPadVdd area_um2] 14400.0 1e-9
    foreach {cell source} {sg13g2_Clamp_N43N43D4R "GDS prBoundary" sg13g2_RCClampInverter "GDS prBoundary"
                           sg13g2_RCClampResistor "LEF SIZE" sg13g2_IOPadVdd "LEF SIZE"} {
        assert {[dict get $areas $cell source] eq $source} "$cell from [dict get $areas $cell source]"
    }
}

case kit_clamp_areas_extent {
    set areas [case_areas io_pad_only.lef $gds_all]
    near [dict get $areas sg13g2_RCClampResistor area_um2] 12.0 1e-9
    assert {[dict get $areas sg13g2_RCClampResistor source] eq "GDS extent of every layer"} "source"
}

expect_fail kit_clamp_areas_gds_cell_missing {
    case_areas io.lef $gds_no_inv
} {^kit_clamp: kit_cell_areas: .*: no cell sg13g2_RCClampInverter$}

expect_fail kit_clamp_areas_cell_nowhere {
    case_areas io_pad_only.lef $gds_no_res
} {^kit_clamp: kit_cell_areas: .*: no cell sg13g2_RCClampResistor$}

expect_fail kit_clamp_areas_no_pad {
    case_areas io_no_pad.lef $gds_all
} {^kit_clamp: .*io_no_pad\.lef has no SIZE for sg13g2_IOPadVdd$}

expect_fail kit_clamp_areas_no_gds {
    case_areas io.lef [file join $folder absent.gds]
} {^kit_clamp: kit_cell_areas: .*absent\.gds: no such file$}

expect_fail kit_clamp_areas_no_lef {
    case_areas absent.lef $gds_all
} {^kit_clamp: no kit IO LEF .*absent\.lef$}

expect_fail kit_clamp_areas_size_zero {
    case_areas io_size_zero.lef $gds_all
} {^kit_clamp: .*io_size_zero\.lef:\d+: SIZE of sg13g2_RCClampResistor is not 'W BY H' above zero}

case kit_clamp_areas_size_least {
    set areas [case_areas io_size_least.lef $gds_all]
    near [dict get $areas sg13g2_RCClampResistor area_um2] [expr {0.001 * 21.22}] 1e-12
}

expect_fail kit_clamp_areas_size_garbled {
    case_areas io_size_garbled.lef $gds_all
} {^kit_clamp: .*io_size_garbled\.lef:\d+: SIZE of sg13g2_IOPadVdd is not 'W BY H'}

expect_fail kit_clamp_areas_size_twice {
    case_areas io_size_twice.lef $gds_all
} {^kit_clamp: .*io_size_twice\.lef:\d+: sg13g2_IOPadVdd has a second SIZE$}

# a helper that prints something else than four columns
expect_fail kit_clamp_areas_helper_garbled {
    kit_paths
    set kit_clamp::io_lef [file join $cases io.lef]
    set kit_clamp::python [auto_execok echo]
    kit_clamp::areas
} {^kit_clamp: kit_cell_areas\.py printed '.*', not CELL WIDTH HEIGHT FRAME$}

# ----------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------

# The pad cell's LEF SIZE against its prBoundary in the kit's GDS
case kit_clamp_hand_pad_area {
    kit_paths
    set lef [dict get [kit_clamp::areas] sg13g2_IOPadVdd area_um2]
    set row [exec $python [file join $test::root study kit_cell_areas.py] $kit_clamp::io_gds sg13g2_IOPadVdd]
    lassign $row cell width height frame
    assert {$frame eq "boundary"} "the kit's sg13g2_IOPadVdd has no prBoundary: $row"
    near [expr {$width * $height}] $lef 1e-6
}

# The kit resistor's rppd pieces at the typical sheet resistance, times
# the gate capacitance on res_cap from the hv toxo, against the time
# res_cap takes to recover 63 % of a 1.2 V to 3.0 V step at tt.  The
# PMOS gates sit between res_cap and VDD, so the step first lifts res_cap
# by their share k of the capacitance, and the 63 % point then comes
# after tau (1 + ln(1 - k)).
proc sheet_resistance {} {
    set text [read_file [file join $::model_folder cornerRES.lib]]
    set start [string first ".LIB res_typ\n" $text]
    if {$start < 0 || ![regexp -line {^\s*\.param rsh_rppd\s*=\s*([0-9.]+)\s*$} [string range $text $start end] -> value]} {
        error "no rsh_rppd in res_typ"
    }
    return $value
}

proc oxide {model} {
    set text [read_file [file join $::model_folder sg13g2_moshv_parm.lib]]
    regsub {^sg13_} $model sg13g2_ card
    if {![regexp "toxo\\s*=\\s*'(\[0-9.eE+-\]+)\\*${card}_toxo'" $text -> thickness]} {
        error "no toxo for $model"
    }
    return [expr {3.9 * 8.8541878e-12 / $thickness}]
}

proc hand_recovery {} {
    set text [kit_clamp::read_netlist]
    set squares 0.0
    foreach line [dict get [kit_clamp::subckt $text sg13g2_RCClampResistor] lines] {
        regexp {l=(\S+)} $line -> length
        regexp {w=(\S+)} $line -> width
        set squares [expr {$squares + [iopadin::length $length] / [iopadin::length $width]}]
    }
    set resistance [expr {[sheet_resistance] * $squares}]
    set to_ground 0.0
    set to_supply 0.0
    foreach line [dict get [kit_clamp::subckt $text sg13g2_RCClampInverter] lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 2] ne "in"} {
            continue
        }
        regexp {l=(\S+)} $line -> length
        regexp {w=(\S+)} $line -> width
        set model [lindex $words 5]
        set capacitance [expr {[oxide $model] * [iopadin::length $length] * [iopadin::length $width]}]
        if {$model eq "sg13_hv_pmos"} {
            set to_supply [expr {$to_supply + $capacitance}]
        } else {
            set to_ground [expr {$to_ground + $capacitance}]
        }
    }
    set total [expr {$to_ground + $to_supply}]
    set tau [expr {$resistance * $total}]
    return [dict create resistance $resistance capacitance $total tau $tau \
        recovery [expr {$tau * (1 + log(1 - $to_supply / $total))}]]
}

case kit_clamp_hand_recovery {
    kit_paths
    set hand [hand_recovery]
    near [dict get $hand resistance] 135200.0 200.0
    set place [file join $folder recovery]
    file mkdir $place
    ngspice::init_file $place
    set clamp [kit_clamp::clamp $place]
    set target [expr {1.2 + 1.8 * (1 - exp(-1))}]
    set lines [list "* kit clamp recovery after a step" \
        {*}[ngspice::header {process tt vdd 1.2 temp 25}] \
        {*}[dict get $clamp lines] \
        "Vvdd VDD 0 pwl(0 1.2 100n 1.2 101n 3.0 4u 3.0)" "Vvss VSS 0 0" \
        ".control" "echo num_threads=\$num_threads" "tran 1n 4u 0 5n" \
        "meas tran reached when v(kit_res_cap)=$target rise=1" \
        "let recovery = reached - 101n" "print recovery" ".endc" ".end"]
    set here [pwd]
    cd $place
    try {
        set output [ngspice::run_deck $place recovery [join $lines \n]]
    } finally {
        cd $here
    }
    set simulated [dict get [iopadin::read_log $output recovery recovery.log] recovery]
    set difference [expr {($simulated - [dict get $hand recovery]) / [dict get $hand recovery]}]
    puts [format "  hand %.4g s (R %.4g ohm, C %.4g F), simulated %.4g s, %+.1f %%" \
        [dict get $hand recovery] [dict get $hand resistance] [dict get $hand capacitance] $simulated [expr {100 * $difference}]]
    assert {abs($difference) < 0.1} "simulated recovery $simulated s against the hand figure [dict get $hand recovery] s"
}

finish
