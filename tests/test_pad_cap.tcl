# ----------------------------------------------------------------------
# test_pad_cap.tcl  tests of study/pad_cap.tcl on small netlists
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set tclsh    [info nameofexecutable]
set tool     [file join $test::root study pad_cap.tcl]
set cases    [file join $test::root tests cases]
set folder   [scratch pad_cap]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models   [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

set vdd 1.20
set vcm [expr {$vdd - 0.05}]

proc pad_cap {args} {
    run $::tclsh $::tool -dir $::folder {*}$args
}

proc pad_cap_with_path {path args} {
    run -env [list PATH $path] $::tclsh $::tool -dir $::folder {*}$args
}

proc netlist {name} {
    file join $::cases pad_cap_$name.spice
}

# Returns the number printed as NAME_c_ff.
proc figure {result name} {
    expect_exit $result 0
    set pattern "^${name}_c_ff = (\\S+)$"
    if {![regexp -line $pattern [dict get $result output] -> value]} {
        error "no ${name}_c_ff in: [dict get $result output]"
    }
    assert {[string is double -strict $value]} "${name}_c_ff is \"$value\""
    return $value
}

proc assert_near {value expected tolerance what} {
    set error [expr {abs($value - $expected) / $expected}]
    assert {$error <= $tolerance} \
        "$what: $value fF, expected $expected fF within [expr {100 * $tolerance}]%"
}

# ----------------------------------------------------------------------
# Kit model cards
# ----------------------------------------------------------------------

# Lines of a SPICE file with continuations joined and "name = value"
# closed up to "name=value".
proc spice_lines {path} {
    set text [read_file $path]
    regsub -all {\n[ \t]*\+} $text " " text
    regsub -all {[ \t]*=[ \t]*} $text = text
    return [split $text \n]
}

proc model_card {lines name} {
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.model\\s+$name\\s+d\\s*\\((.*)\\)" $line -> body]} {
            set card {}
            foreach word [regexp -all -inline {\S+} $body] {
                lassign [split $word =] key value
                dict set card [string tolower $key] $value
            }
            return $card
        }
    }
    error "no .model $name in the kit's diode models"
}

# Returns the first of the parameter's names that the card holds.
proc parameter {card names} {
    foreach name $names {
        if {[dict exists $card $name]} {
            return [dict get $card $name]
        }
    }
    error "model card has none of: $names"
}

proc subckt_lines {lines name} {
    set inside 0
    set body   {}
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            return $body
        } elseif {$inside} {
            lappend body [string trim $line]
        }
    }
    error "no .subckt $name in the kit's models"
}

# Parameters of a .param or .params line as a dictionary of their texts.
proc subckt_params {body} {
    set params {}
    foreach line $body {
        if {[regexp -nocase {^\.params?\s+(.*)$} $line -> rest]} {
            foreach word [regexp -all -inline {\S+} $rest] {
                lassign [split $word =] key value
                dict set params $key $value
            }
        }
    }
    return $params
}

# Depletion capacitance of the ngspice level 1 diode at reverse bias VR,
# valid while VR > -FC * VJ:
#
#     C = CJ0 * AREA / (1 + VR / VJ) ^ M
#
# Only the bottom term is used, so a card with a sidewall term (CJSW)
# stops the hand check. The charge TT times the reverse conductance is
# left out as well. The dantenna cards carry TT = 0.7 us, which adds
# about 1% at 1.15 V and 27 C in ngspice.
proc junction {card area reverse} {
    foreach name {cjsw cjp} {
        if {[dict exists $card $name] && [dict get $card $name] != 0} {
            error "model card has a sidewall term $name, not in the hand formula"
        }
    }
    set cj0     [parameter $card {cj0 cjo cj}]
    set vj      [parameter $card {vj pb}]
    set grading [parameter $card {m mj}]
    return [expr {$cj0 * $area / pow(1 + $reverse / $vj, $grading)}]
}

set diode_lines [spice_lines [file join $models diodes.lib]]
set esd_lines   [spice_lines [file join $models sg13g2_esd.lib]]

# Hand value in fF of one antenna diode subckt (dantenna or dpantenna)
# with the l and w of NETLIST, at reverse bias REVERSE. Every model of
# the subckt must share one tnom, which is returned in TNOM_NAME.
proc antenna_hand {subckt netlist reverse tnom_name} {
    upvar 1 $tnom_name tnom
    set body   [subckt_lines $::diode_lines $subckt]
    set params [subckt_params $body]

    # the kit's own area and perimeter rules, in um2 and um
    foreach {key rule} {DEV_A (l*w)/1p DEV_P (l+w)/0.5u DEV_C 4} {
        assert {[dict exists $params $key] && [dict get $params $key] eq $rule} \
            "$subckt: $key is not $rule in diodes.lib"
    }
    set text [read_file $netlist]
    assert {[regexp "$subckt l=(\\S+)u w=(\\S+)u" $text -> length width]} \
        "no $subckt l= w= in $netlist"
    set multiplier [dict create \
        DEV_A [expr {$length * $width}] \
        DEV_P [expr {2 * ($length + $width)}] \
        DEV_C 4]

    set total 0.0
    set tnom  {}
    set count 0
    foreach line $body {
        if {![regexp -nocase {^d\S*\s+1\s+2\s+(\S+)\s+area=(\S+)$} $line -> model area]} {
            continue
        }
        set card [model_card $::diode_lines $model]
        lappend tnom [dict get $card tnom]
        set total [expr {$total + [junction $card [dict get $multiplier $area] $reverse]}]
        incr count
    }
    assert {$count == 3} "$subckt: $count diode lines read, expected 3"
    assert {[llength [lsort -unique $tnom]] == 1} "$subckt: models differ in tnom ($tnom)"
    set tnom [lindex $tnom 0]
    return [expr {$total * 1e15}]
}

# Hand value in fF of the PAD diode in a kit ESD subckt. Its diode to
# the substrate lies between VSS and VDD, both AC ground, so it adds
# nothing at PAD.
proc esd_hand {subckt tnom_name} {
    upvar 1 $tnom_name tnom
    set body    [subckt_lines $::esd_lines $subckt]
    set params  [subckt_params $body]
    set voltage [dict create PAD $::vcm VDD $::vdd VSS 0.0]

    set total 0.0
    set count 0
    foreach line $body {
        if {![regexp -nocase {^d\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> anode cathode model rest]} {
            continue
        }
        if {"PAD" ni [list $anode $cathode]} {
            continue
        }
        assert {[regexp {area=(\S+)} $rest -> area_name]} "$subckt: no area in \"$line\""
        set area    [dict get $params $area_name]
        set reverse [expr {[dict get $voltage $cathode] - [dict get $voltage $anode]}]
        set card    [model_card $::esd_lines $model]
        set tnom    [dict get $card tnom]
        set total   [expr {$total + [junction $card $area $reverse]}]
        incr count
    }
    assert {$count == 1} "$subckt: $count diodes at PAD, expected 1"
    return [expr {$total * 1e15}]
}

# ----------------------------------------------------------------------
# Plain capacitors
# ----------------------------------------------------------------------

case pad_cap_plain {
    set value [figure [pad_cap [netlist plain] pad_cap_plain] pad_cap_plain]
    assert_near $value 150.0 0.01 "100 fF + 50 fF"
}

case pad_cap_continued_lowercase {
    set value [figure [pad_cap [netlist continued] pad_cap_continued] pad_cap_continued]
    assert_near $value 150.0 0.01 "100 fF + 50 fF, pins in another order"
}

case pad_cap_deck {
    set deck [read_file [file join $folder pad_cap_plain.sp]]
    set init [read_file [file join $folder .spiceinit]]
    assert {[string match "PAD capacitance of pad_cap_plain *" [lindex [split $deck \n] 0]]} \
        "deck does not start with its title line"
    assert {[regexp -line {^vpad pad 0 dc 1\.15 ac 1\.0$} $deck]} "PAD is not biased at 1.15 V"
    assert {[regexp -line {^vdd  vdd 0 dc 1\.20 ac 0$} $deck]} "VDD is not 1.20 V"
    assert {[regexp -line {^set num_threads=1$} $init]} "no num_threads=1 in .spiceinit"
}

# ----------------------------------------------------------------------
# Junction hand checks
# ----------------------------------------------------------------------

case pad_cap_dantenna_hand {
    set expected [antenna_hand dantenna [netlist dantenna] $vcm tnom]
    set value [figure [pad_cap -temp $tnom [netlist dantenna] pad_cap_dantenna] pad_cap_dantenna]
    assert_near $value $expected 0.10 "dantenna at $vcm V reverse"
}

case pad_cap_dpantenna_hand {
    set expected [antenna_hand dpantenna [netlist dpantenna] [expr {$vdd - $vcm}] tnom]
    set value [figure [pad_cap -temp $tnom [netlist dpantenna] pad_cap_dpantenna] pad_cap_dpantenna]
    assert_near $value $expected 0.10 "dpantenna at [expr {$vdd - $vcm}] V reverse"
}

case pad_cap_kit_pair_hand {
    set expected [expr {[esd_hand diodevdd_4kv tnom_up] + [esd_hand diodevss_4kv tnom_down]}]
    assert {$tnom_up == $tnom_down} "ESD models differ in tnom ($tnom_up, $tnom_down)"
    set value [figure [pad_cap -temp $tnom_up -kit] kit_pair]
    assert_near $value $expected 0.10 "diodevdd_4kv and diodevss_4kv"
}

# ----------------------------------------------------------------------
# Kit pair
# ----------------------------------------------------------------------

case pad_cap_kit_pair {
    set value [figure [pad_cap -kit] kit_pair]
    assert {$value > 0} "kit pair reads $value fF"
}

case pad_cap_kit_pair_vdd_limit {
    set value [figure [pad_cap -vdd 0.06 -kit] kit_pair]
    assert {$value > 0} "kit pair at VDD = 0.06 V reads $value fF"
}

case pad_cap_kit_pair_vdd_past_limit {
    expect_exit [pad_cap -vdd 0.05 -kit] 2 {^pad_cap: -vdd must be above 0\.05 V}
}

# ----------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------

case pad_cap_header_every_library {
    set header [file join $folder header_every_library.spice]
    set lines {}
    foreach {file section} {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt} {
        lappend lines ".lib [file join $models corner$file.lib] $section"
    }
    lappend lines ".temp 25" ".param vdd=1.2"
    write_file $header "[join $lines \n]\n"

    set own    [figure [pad_cap [netlist dantenna] pad_cap_dantenna] pad_cap_dantenna]
    set headed [figure [pad_cap -header $header [netlist dantenna] pad_cap_dantenna] pad_cap_dantenna]
    assert_near $headed $own 0.0001 "with a header of every library"
}

case pad_cap_header_missing {
    expect_exit [pad_cap -header [file join $folder nothere.spice] -kit] 1 {^pad_cap: cannot read header }
}

case pad_cap_header_empty {
    expect_exit [pad_cap -header [netlist empty] -kit] 1 {^pad_cap: header .*pad_cap_empty\.spice is empty$}
}

case pad_cap_header_without_models {
    set header [file join $folder header_temp_only.spice]
    write_file $header ".temp 25\n"
    expect_exit [pad_cap -header $header [netlist dantenna] pad_cap_dantenna] 1 \
        {^pad_cap: ngspice failed on .*unknown subckt}
}

# ----------------------------------------------------------------------
# Failing netlists
# ----------------------------------------------------------------------

case pad_cap_missing_netlist {
    expect_exit [pad_cap [netlist nothere] pad_cap_nothere] 1 {^pad_cap: netlist .*pad_cap_nothere\.spice does not exist$}
}

case pad_cap_empty_netlist {
    expect_exit [pad_cap [netlist empty] pad_cap_empty] 1 {^pad_cap: netlist .*pad_cap_empty\.spice is empty$}
}

case pad_cap_garbled_netlist {
    expect_exit [pad_cap [netlist garbled] esd_dual_a] 1 {^pad_cap: no \.subckt in netlist .*pad_cap_garbled\.spice$}
}

case pad_cap_wrong_cell {
    expect_exit [pad_cap [netlist plain] esd_dual_a] 1 \
        {^pad_cap: no \.subckt esd_dual_a in netlist .*pad_cap_plain\.spice \(it holds pad_cap_plain\)$}
}

case pad_cap_no_pad {
    expect_exit [pad_cap [netlist no_pad] pad_cap_no_pad] 1 \
        {^pad_cap: subckt pad_cap_no_pad in .* has no PAD pin \(pins: IO VDD VSS\)$}
}

case pad_cap_other_pin {
    expect_exit [pad_cap [netlist other_pin] pad_cap_other_pin] 1 \
        {^pad_cap: pin OUT of pad_cap_other_pin is neither PAD, VDD nor VSS$}
}

case pad_cap_unknown_device {
    expect_exit [pad_cap [netlist unknown_device] pad_cap_unknown_device] 1 \
        {^pad_cap: ngspice failed on .*unknown subckt}
}

case pad_cap_negative {
    set result [pad_cap [netlist negative] pad_cap_negative]
    expect_exit $result 1 {^pad_cap: PAD capacitance of pad_cap_negative is -100 fF, not positive}
    assert {![regexp {_c_ff =} [dict get $result output]]} "a figure was printed"
}

case pad_cap_zero {
    set result [pad_cap [netlist resistor] pad_cap_resistor]
    expect_exit $result 1 {^pad_cap: PAD capacitance of pad_cap_resistor is -?0 fF, not positive}
    assert {![regexp {_c_ff =} [dict get $result output]]} "a figure was printed"
}

# ----------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------

case pad_cap_no_arguments {
    expect_exit [pad_cap] 2 {^pad_cap: give a netlist and a cell, or -kit$}
}

case pad_cap_kit_and_netlist {
    expect_exit [pad_cap -kit [netlist plain] pad_cap_plain] 2 {^pad_cap: -kit takes no netlist or cell$}
}

case pad_cap_bad_vdd {
    expect_exit [pad_cap -vdd 1.2V -kit] 2 {^pad_cap: -vdd wants a number of volts, got "1\.2V"$}
}

case pad_cap_bad_temp {
    expect_exit [pad_cap -temp hot -kit] 2 {^pad_cap: -temp wants a number of degrees Celsius, got "hot"$}
}

# ----------------------------------------------------------------------
# Simulator stand-ins
# ----------------------------------------------------------------------

set stand_ins [file join $folder bin]
file mkdir $stand_ins

# Puts a stand-in ngspice that runs BODY into its own folder and returns
# that folder, to be used as PATH.
proc stand_in {name body} {
    set directory [file join $::stand_ins $name]
    file mkdir $directory
    set path [file join $directory ngspice]
    write_file $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $directory
}

case pad_cap_no_ngspice {
    set empty [file join $stand_ins empty]
    file mkdir $empty
    expect_exit [pad_cap_with_path $empty -kit] 1 {^pad_cap: ngspice not found on PATH$}
}

case pad_cap_ngspice_nan {
    set path [stand_in nan "echo 'ipad_im = nan'\necho num_threads=1"]
    expect_exit [pad_cap_with_path $path -kit] 1 {^pad_cap: ipad_im is "nan" in .*kit_pair\.log, not a number$}
}

case pad_cap_ngspice_no_figure {
    set path [stand_in silent "echo num_threads=1"]
    expect_exit [pad_cap_with_path $path -kit] 1 {^pad_cap: no ipad_im in .*kit_pair\.log$}
}

case pad_cap_ngspice_threads {
    set path [stand_in threads "echo 'ipad_im = 1e-9'\necho num_threads=4"]
    expect_exit [pad_cap_with_path $path -kit] 1 {^pad_cap: ngspice did not run with num_threads=1 }
}

case pad_cap_ngspice_exit {
    set path [stand_in exit "echo 'ipad_im = 1e-9'\necho num_threads=1\nexit 3"]
    expect_exit [pad_cap_with_path $path -kit] 1 {^pad_cap: ngspice failed on .*kit_pair\.sp \(exit 3\): no error message}
}

case pad_cap_ngspice_error_line {
    set path [stand_in error "echo 'Error: no such vector vpad#branch' >&2\necho 'ipad_im = 1e-9'\necho num_threads=1"]
    expect_exit [pad_cap_with_path $path -kit] 1 {^pad_cap: ngspice failed on .*\(exit 0\): Error: no such vector}
}

finish
