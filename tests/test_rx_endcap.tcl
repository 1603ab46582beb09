# ----------------------------------------------------------------------
# test_rx_endcap.tcl  VCM capacitance of rx_endcap against a hand value
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_spice [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
set kit_lib   [file join $kit_spice models cornerCAP.lib]
set cases     [file join $test::root tests cases]
set case_lib  [file join $cases rx_endcap_corner.lib]
set gds       [file join $test::root build gds rx_endcap.gds]
set bench     [file join $test::root benches rx_endcap.sp]
set extract   [file join $test::root tools extract.sh]
set folder    [scratch rx_endcap]

# A factor of 2 anywhere in the chain lands far outside this, while the
# extracted wiring adds about 4% to the MIM alone.
set tolerance 0.10

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------

# A number with an optional scale suffix, or a product of such numbers
# as the kit writes its worst and best cases.
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string trim $text] eq ""} {
        error "\"$text\" is not a SPICE number"
    }
    set value 1.0
    foreach factor [split $text *] {
        if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
                [string trim $factor] -> mantissa suffix]} {
            error "\"$text\" is not a SPICE number"
        }
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        set value [expr {$value * $mantissa * $scale}]
    }
    return $value
}

# Lines with continuations joined and "name = value" closed up.
proc spice_lines {text} {
    regsub -all {\n[ \t]*\+} $text " " text
    regsub -all {[ \t]*=[ \t]*} $text = text
    return [split $text \n]
}

# Lines of the .LIB SECTION in PATH.
proc lib_section {path section} {
    set inside 0
    set body   {}
    foreach line [spice_lines [read_file $path]] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "no section $section in $path"
}

# ----------------------------------------------------------------------
# Kit MIM
# ----------------------------------------------------------------------

# Area capacitance (F/um2) and perimeter capacitance (F/um) of cap_cmim
# in the corner SECTION of CORNER_LIB. The section sets cap_carea and
# includes the card, whose CJ must be cap_carea. The subckt divides l
# and w by sf, which must be 1e-6, so the card works in um.
proc kit_mim {corner_lib section} {
    set carea  ""
    set models ""
    foreach line [lib_section $corner_lib $section] {
        if {[regexp -nocase {^\.param\s+cap_carea=(\S+)} $line -> text]} {
            set carea [spice_number $text]
        } elseif {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            set models [file join [file dirname $corner_lib] $name]
        }
    }
    if {$carea eq ""} {
        error "section $section of $corner_lib sets no cap_carea"
    }
    if {$models eq ""} {
        error "section $section of $corner_lib includes no model file"
    }

    set card  {}
    set scale ""
    set used  0
    set inside 0
    foreach line [spice_lines [read_file $models]] {
        set line [string trim $line]
        if {[regexp -nocase {^\.model\s+cmim_core\s+c\s*\((.*)\)} $line -> body]} {
            foreach word [regexp -all -inline {\S+} $body] {
                lassign [split $word =] key value
                dict set card [string tolower $key] $value
            }
        } elseif {[regexp -nocase {^\.subckt\s+cap_cmim\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\.param\s+sf=(\S+)} $line -> text]} {
            set scale [spice_number $text]
        } elseif {$inside && [regexp -nocase {cmim_core\s+l=l/sf\s+w=w/sf} $line]} {
            set used 1
        }
    }
    if {$card eq {}} {
        error "no .model cmim_core in $models"
    }
    if {![dict exists $card cj] || [string tolower [dict get $card cj]] ne "cap_carea"} {
        error "cmim_core in $models does not take CJ from cap_carea"
    }
    if {![dict exists $card cjsw]} {
        error "cmim_core in $models has no CJSW"
    }
    if {!$used || $scale eq "" || abs($scale - 1e-6) > 1e-12} {
        error "cap_cmim in $models does not pass l/sf and w/sf with sf = 1e-6"
    }
    return [dict create carea $carea cjsw [spice_number [dict get $card cjsw]]]
}

# ----------------------------------------------------------------------
# Drawn MIMs and the bench
# ----------------------------------------------------------------------

# Widths and lengths in um of the cap_cmim devices from TOP to BOTTOM
# in an extracted netlist.
proc mim_sizes {netlist top bottom} {
    set sizes {}
    foreach line [spice_lines [read_file $netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 3]] ne "cap_cmim"} {
            continue
        }
        if {[lrange $words 1 2] ne [list $top $bottom]} {
            continue
        }
        if {![regexp -nocase {\sw=(\S+)} $line -> width] || ![regexp -nocase {\sl=(\S+)} $line -> length]} {
            error "cap_cmim without w and l in $netlist: $line"
        }
        lappend sizes [list [expr {[spice_number $width] * 1e6}] [expr {[spice_number $length] * 1e6}]]
    }
    if {$sizes eq {}} {
        error "no cap_cmim from $top to $bottom in $netlist"
    }
    return $sizes
}

# Hand value in pF: area and perimeter terms of the kit's C card.
proc mim_hand {kit sizes} {
    set total 0.0
    foreach size $sizes {
        lassign $size width length
        set total [expr {$total + [dict get $kit carea] * $width * $length
                         + [dict get $kit cjsw] * 2 * ($width + $length)}]
    }
    return [expr {$total * 1e12}]
}

proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no $name in the ngspice output"
    }
    if {![string is double -strict $value]} {
        error "$name is \"$value\" in the ngspice output"
    }
    return $value
}

# Runs the bench at the typical corner on NETLIST, with the header that
# signoff writes for tt, and returns the ngspice output.
proc bench_tt {netlist} {
    set models [file join $::kit_spice models]
    set init {"set num_threads=1" "set ng_nomodcheck"}
    foreach osdi [lsort [glob -nocomplain -directory [file join $::kit_spice osdi] *.osdi]] {
        lappend init "osdi '$osdi'"
    }
    write_file [file join $::folder .spiceinit] "[join $init \n]\n"

    set deck [lrange [split [read_file $::bench] \n] 1 end]
    set lines [list \
        "rx_endcap bench at tt" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp 25" \
        ".param vdd=1.2" \
        ".include [file normalize $netlist]" \
        {*}$deck]
    set run_deck [file join $::folder run_tt.sp]
    write_file $run_deck "[join $lines \n]\n"

    set result [run -dir $::folder -env [list SPICE_USERINIT_DIR $::folder] ngspice -b $run_deck]
    expect_exit $result 0
    return [dict get $result output]
}

# ----------------------------------------------------------------------
# Hand value against the bench
# ----------------------------------------------------------------------

case rx_endcap_kit_mim {
    set kit [kit_mim $kit_lib cap_typ]
    assert {[dict get $kit carea] > 1e-16 && [dict get $kit carea] < 1e-14} \
        "cap_carea [dict get $kit carea] F/um2 is outside 0.1 to 10 fF/um2"
    assert {[dict get $kit cjsw] > 0 && [dict get $kit cjsw] < 1e-15} \
        "CJSW [dict get $kit cjsw] F/um is outside 0 to 1 fF/um"
}

case rx_endcap_extracted {
    assert {[file isfile $gds]} "no $gds: build the cell first"
    expect_exit [run bash $extract $gds rx_endcap [file join $folder rx_endcap.spice]] 0
    set sizes [mim_sizes [file join $folder rx_endcap.spice] VSS VCM]
    assert {[llength $sizes] == 2} "[llength $sizes] MIMs from VSS to VCM, expected 2"
}

case rx_endcap_vcm_hand {
    set kit    [kit_mim $kit_lib cap_typ]
    set sizes  [mim_sizes [file join $folder rx_endcap.spice] VSS VCM]
    set hand   [mim_hand $kit $sizes]
    set output [bench_tt [file join $folder rx_endcap.spice]]
    set value  [figure $output c_vcm_pf]
    set error  [expr {abs($value - $hand) / $hand}]
    puts [format "rx_endcap: hand %.4f pF, bench %.4f pF at tt (%+.1f%%)" \
        $hand $value [expr {100 * ($value - $hand) / $hand}]]
    assert {$error <= $tolerance} \
        [format "bench %.4f pF is %.1f%% from the hand value %.4f pF" $value [expr {100 * $error}] $hand]
    assert {[figure $output c_vbn_pf] > 0} "c_vbn_pf is not positive"
}

# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

case rx_endcap_spice_numbers {
    assert {abs([spice_number 35.44u] - 35.44e-6) < 1e-15}
    assert {abs([spice_number 1meg] - 1e6) < 1e-6}
    assert {abs([spice_number 1.5E-15] - 1.5e-15) < 1e-25}
    assert {abs([spice_number 1.1*1.5E-15] - 1.65e-15) < 1e-25}
}

expect_fail rx_endcap_spice_number_garbled {spice_number 35.44q} {"35\.44q" is not a SPICE number}
expect_fail rx_endcap_spice_number_empty    {spice_number ""}     {"" is not a SPICE number}

case rx_endcap_case_lib {
    set kit [kit_mim $case_lib cap_good]
    assert {abs([dict get $kit carea] - 2.0e-15) < 1e-25} "carea [dict get $kit carea]"
    assert {abs([dict get $kit cjsw] - 50e-18) < 1e-28} "cjsw [dict get $kit cjsw]"
    set kit [kit_mim $case_lib cap_scaled]
    assert {abs([dict get $kit carea] - 1.65e-15) < 1e-25} "scaled carea [dict get $kit carea]"
}

case rx_endcap_case_hand {
    set sizes [mim_sizes [file join $cases rx_endcap_two_mims.spice] VSS VCM]
    assert {[llength $sizes] == 2} "sizes $sizes"
    foreach size $sizes expected {{20 10} {4 2}} {
        foreach value $size want $expected {
            assert {abs($value - $want) < 1e-9} "sizes $sizes, expected {20 10} {4 2}"
        }
    }
    set hand [mim_hand {carea 1.5e-15 cjsw 40e-18} $sizes]
    assert {abs($hand - 0.31488) < 1e-9} "hand $hand pF, expected 0.31488 pF"
}

expect_fail rx_endcap_lib_missing {
    kit_mim [file join $cases rx_endcap_nothere.lib] cap_typ
} {^cannot read .*rx_endcap_nothere\.lib$}

expect_fail rx_endcap_lib_no_section {
    kit_mim $case_lib cap_typ
} {^no section cap_typ in }

expect_fail rx_endcap_lib_garbled_area {
    kit_mim $case_lib cap_garbled
} {"1\.5E-15x" is not a SPICE number}

expect_fail rx_endcap_lib_no_area {
    kit_mim $case_lib cap_no_area
} {sets no cap_carea$}

expect_fail rx_endcap_lib_no_models {
    kit_mim $case_lib cap_no_models
} {includes no model file$}

expect_fail rx_endcap_lib_missing_models {
    kit_mim $case_lib cap_missing_models
} {^cannot read .*rx_endcap_nothere\.lib$}

expect_fail rx_endcap_card_no_sidewall {
    kit_mim $case_lib cap_no_sidewall
} {has no CJSW$}

expect_fail rx_endcap_card_fixed_area {
    kit_mim $case_lib cap_fixed_area
} {does not take CJ from cap_carea$}

expect_fail rx_endcap_netlist_no_mim {
    mim_sizes [file join $cases rx_endcap_no_mim.spice] VSS VCM
} {^no cap_cmim from VSS to VCM in }

expect_fail rx_endcap_netlist_garbled_mim {
    mim_sizes [file join $cases rx_endcap_garbled_mim.spice] VSS VCM
} {"35\.44q" is not a SPICE number}

expect_fail rx_endcap_figure_missing {
    figure "c_vbn_pf = 0.878\n" c_vcm_pf
} {^no c_vcm_pf in the ngspice output$}

expect_fail rx_endcap_figure_failed {
    figure "c_vcm_pf            =   failed\n" c_vcm_pf
} {^c_vcm_pf is "failed" in the ngspice output$}

finish
