# ----------------------------------------------------------------------
# test_rx_term.tcl  hand value of the termination against its bench
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models    [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
set cases     [file join $test::root tests cases]
set folder    [scratch rx_term]
set relative  build/tests/rx_term
set tolerance 0.02

# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE number with an optional scale suffix, in base units
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $scale}]
}

# Lines with SPICE '+' continuations joined
proc joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Lines from the first that matches START up to the next that matches END
proc block {lines start end} {
    set inside 0
    set found {}
    foreach line $lines {
        if {!$inside && [regexp -nocase -- $start $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase -- $end $line]} {
            return $found
        } elseif {$inside} {
            lappend found $line
        }
    }
    return -code error "no block"
}

proc corner_parameter {path section name} {
    set lines [joined_lines [read_text $path]]
    if {[catch {block $lines "^\\s*\\.lib\\s+$section\\s*$" {^\s*\.endl}} body]} {
        error "$path: no section $section"
    }
    foreach line $body {
        if {[regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {[catch {spice_number $value} number]} {
                error "$path: $name in $section: $number"
            }
            return $number
        }
    }
    error "$path: section $section has no $name"
}

# Text of a subcircuit's body, continuations joined
proc subckt_text {path name} {
    set lines [joined_lines [read_text $path]]
    if {[catch {block $lines "^\\s*\\.subckt\\s+$name\\s" {^\s*\.ends}} body]} {
        error "$path: no subcircuit $name"
    }
    return [join $body \n]
}

proc model_parameter {path subckt name pattern} {
    set text [subckt_text $path $subckt]
    if {![regexp -nocase -- $pattern $text -> value]} {
        error "$path: $subckt has no $name"
    }
    if {[catch {spice_number $value} number]} {
        error "$path: $name of $subckt: $number"
    }
    return $number
}

# Every MODEL resistor of CELL as a dictionary of w, l, b and m
proc netlist_resistors {path cell model} {
    set text [subckt_text $path $cell]
    set devices {}
    foreach line [split $text \n] {
        set words [split [regsub -all {\s+} [regsub -all {\s*=\s*} [string trim $line] =] " "] " "]
        if {![string match -nocase {[rx]*} [lindex $words 0]]} {
            continue
        }
        if {[lsearch -nocase -exact $words "\$\[$model\]"] < 0 && [lsearch -nocase -exact $words $model] < 0} {
            continue
        }
        set device {b 0 m 1}
        foreach word $words {
            if {[regexp -nocase {^(w|l|b|m)=(.*)$} $word -> key value]} {
                if {[catch {spice_number $value} number]} {
                    error "$path: [lindex $words 0] $key: $number"
                }
                dict set device [string tolower $key] $number
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "$path: [lindex $words 0] has no $key"
            }
        }
        lappend devices $device
    }
    if {[llength $devices] == 0} {
        error "$path: no $model in $cell"
    }
    return $devices
}

# signoff sim prints "BENCH CORNER: NAME=VALUE, NAME=VALUE"
proc bench_figure {output name} {
    if {![regexp -line "(?:^|\[\\s,:\])$name=(\[^\\s,\]+)" $output -> value]} {
        error "no $name in the bench output"
    }
    if {[catch {spice_number $value} number]} {
        error "$name: $number"
    }
    return $number
}

# ----------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------

# Body rsh l / (w + dw) and one end resistance rzspec / w at each end,
# as the kit's rppd card sets them outside post-layout mode (postsim 0)
proc hand_resistance {devices rsh end_spec offset} {
    set total 0.0
    foreach device $devices {
        dict with device {}
        if {$b != 0} {
            error "a bent resistor (b = $b) is not in the hand formula"
        }
        set body [expr {$rsh * $l / ($w + $offset)}]
        set ends [expr {2.0 * $end_spec / $w}]
        set total [expr {$total + ($body + $ends) / $m}]
    }
    return $total
}

proc kit_rppd {} {
    set corner [file join $::models cornerRES.lib]
    set cards  [file join $::models resistors_mod.lib]
    return [list \
        [corner_parameter $corner res_typ rsh_rppd] \
        [model_parameter $cards rppd rzspec {(?:^|\s)rzspec\s*=\s*(\S+)}] \
        [model_parameter $cards rppd weff {(?:^|\s)weff\s*=\s*w\s*\+\s*(\S+)}]]
}

# ----------------------------------------------------------------------
# Readers on the cases
# ----------------------------------------------------------------------

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

case rx_term_numbers {
    assert {[near [spice_number 40u] 40e-6]}
    assert {[near [spice_number 7.425e-6] 7.425e-6]}
    assert {[near [spice_number 1MEG] 1e6]}
    assert {[near [spice_number 2m] 2e-3]}
    assert {[near [spice_number 50ohm] 50.0]}
}

expect_fail rx_term_number_garbled {spice_number 1.2.3} {'1\.2\.3' is not a number}

case rx_term_corner {
    assert {[corner_parameter $cases/rx_term_corner.lib res_typ rsh_rppd] == 260.0}
    assert {[corner_parameter $cases/rx_term_corner.lib res_wcs rsh_rppd] == 286.0}
}

expect_fail rx_term_corner_missing_file {
    corner_parameter $cases/rx_term_nothing.lib res_typ rsh_rppd
} {rx_term_nothing\.lib: no such file}

expect_fail rx_term_corner_missing_section {
    corner_parameter $cases/rx_term_corner.lib res_bcs rsh_rppd
} {no section res_bcs}

expect_fail rx_term_corner_missing_parameter {
    corner_parameter $cases/rx_term_corner_other.lib res_typ rsh_rppd
} {section res_typ has no rsh_rppd}

expect_fail rx_term_corner_garbled {
    corner_parameter $cases/rx_term_corner_garbled.lib res_typ rsh_rppd
} {rsh_rppd in res_typ: '2x60' is not a number}

case rx_term_model {
    set path $cases/rx_term_model.lib
    assert {[near [model_parameter $path rppd rzspec {(?:^|\s)rzspec\s*=\s*(\S+)}] 35e-6]}
    assert {[near [model_parameter $path rppd weff {(?:^|\s)weff\s*=\s*w\s*\+\s*(\S+)}] 0.006e-6]}
}

expect_fail rx_term_model_missing_subckt {
    model_parameter $cases/rx_term_model.lib rsil rzspec {rzspec=(\S+)}
} {no subcircuit rsil}

expect_fail rx_term_model_missing_end {
    model_parameter $cases/rx_term_model_no_end.lib rppd rzspec {(?:^|\s)rzspec\s*=\s*(\S+)}
} {rppd has no rzspec}

expect_fail rx_term_model_garbled {
    model_parameter $cases/rx_term_model_garbled.lib rppd weff {(?:^|\s)weff\s*=\s*w\s*\+\s*(\S+)}
} {weff of rppd: 'zero' is not a number}

case rx_term_netlist {
    set devices [netlist_resistors $cases/rx_term_netlist.spice rx_term rppd]
    assert {[llength $devices] == 2} "[llength $devices] resistors, expected 2"
    foreach device $devices {
        assert {[near [dict get $device w] 40e-6]}
        assert {[near [dict get $device l] 7.425e-6]}
    }
}

expect_fail rx_term_netlist_missing_file {
    netlist_resistors $cases/rx_term_none.spice rx_term rppd
} {rx_term_none\.spice: no such file}

expect_fail rx_term_netlist_missing_cell {
    netlist_resistors $cases/rx_term_netlist.spice rx_cml_in rppd
} {no subcircuit rx_cml_in}

expect_fail rx_term_netlist_empty {
    netlist_resistors $cases/rx_term_netlist_empty.spice rx_term rppd
} {no rppd in rx_term}

expect_fail rx_term_netlist_garbled {
    netlist_resistors $cases/rx_term_netlist_garbled.spice rx_term rppd
} {RR1 w: '4o\.0u' is not a number}

expect_fail rx_term_netlist_no_length {
    netlist_resistors $cases/rx_term_netlist_no_length.spice rx_term rppd
} {RR1 has no l}

expect_fail rx_term_netlist_bent {
    hand_resistance [netlist_resistors $cases/rx_term_netlist_bent.spice rx_term rppd] 260 35e-6 6e-9
} {bent resistor \(b = 1\.0\)}

case rx_term_bench_output {
    set output "rx_term tt: r_diff_ohm=99.97, r_inp_ohm=49.985, mismatch_pct=1.5e-06"
    assert {[bench_figure $output r_diff_ohm] == 99.97}
    assert {[bench_figure $output r_inp_ohm] == 49.985}
}

expect_fail rx_term_bench_missing {
    bench_figure "rx_term tt: r_inp_ohm=49.985" r_diff_ohm
} {no r_diff_ohm in the bench output}

expect_fail rx_term_bench_garbled {
    bench_figure "rx_term tt: r_diff_ohm=nan, r_inp_ohm=49.985" r_diff_ohm
} {r_diff_ohm: 'nan' is not a number}

# ----------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------

# Own GDS and netlist, so the bench runs on the current sources
case rx_term_views {
    set result [run -env [list CIOPAD_GDS_DIR $relative/gds] bash tools/magic.sh gds magic/rx_term.tcl rx_term]
    expect_exit $result 0 {wrote}
    expect_exit [run bash tools/netlist.sh xschem/rx_term.sch $relative/rx_term.spice] 0 {wrote}
}

case rx_term_kit_model {
    lassign [kit_rppd] rsh end_spec offset
    assert {$rsh > 100 && $rsh < 1000} "rsh_rppd $rsh ohm is no poly sheet resistance"
    assert {$end_spec > 0 && $offset >= 0}
}

case rx_term_hand_tt {
    lassign [kit_rppd] rsh end_spec offset
    set devices [netlist_resistors $folder/rx_term.spice rx_term rppd]
    assert {[llength $devices] == 2} "[llength $devices] rppd in the netlist, expected 2"
    set hand [hand_resistance $devices $rsh $end_spec $offset]

    set config $folder/rx_term.toml
    set channel [open $config w]
    puts $channel [join [list \
        {name = "test_rx_term"} {kind = "cells"} {kit  = "ihp-sg13g2"} {} \
        {[library]} {cells     = ["rx_term"]} \
        "layout    = \"$relative/gds/{cell}.gds\"" \
        "schematic = \"$relative/{cell}.spice\"" {} \
        {[[cell]]} {name   = "rx_term"} {ports  = "INP INN VCM VBN VDD VSS"} \
        {reason = "test of the termination bench"} {} \
        {[[bench]]} {name = "rx_term"} {deck = "benches/rx_term.sp"} {} \
        {[[corner]]} {name    = "tt"} {process = "tt"} {vdd     = 1.20} {temp    = 25}] \n]
    close $channel

    set result [run signoff sim $config rx_term --corner tt]
    expect_exit $result 0 {r_diff_ohm=}
    set simulated [bench_figure [dict get $result output] r_diff_ohm]
    set apart [expr {abs($hand - $simulated) / $simulated}]
    assert {$apart <= $tolerance} [format "hand %.3f ohm, bench %.3f ohm, %.1f %% apart" \
        $hand $simulated [expr {100 * $apart}]]
}

finish
