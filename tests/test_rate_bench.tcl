# ----------------------------------------------------------------------
# test_rate_bench.tcl  search, sources and hand rate of the rate bench
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set folder [scratch rate_bench]
set netlist [file join $folder cells.spice]
set header [file join $folder header.spice]
foreach path [list $netlist $header] {
    set handle [open $path w]
    puts $handle "* placeholder"
    close $handle
}

# The bench's procedures without its report
set rate_bench_library 1
set argv [list -netlist $netlist -header $header -dir [file join $folder run]]
source [file join $test::root study rate_bench.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

# A stand-in run: rx_cml_in passes up to rate CML and the chain up to
# rate CHAIN (0 where none passes); it counts the runs.
proc stand_in {cml chain} {
    set ::runs_made {}
    proc run_rate {rate} [string map [list @CML $cml @CHAIN $chain] {
        lappend ::runs_made $rate
        return [dict create rate $rate cml [expr {$rate <= @CML}] chain [expr {$rate <= @CHAIN}]]
    }]
}

proc found {cml chain} {
    global rates
    stand_in $cml $chain
    lassign [search] cml_index chain_index runs
    set cml_rate [expr {$cml_index < 0 ? 0 : [lindex $rates $cml_index]}]
    set chain_rate [expr {$chain_index < 0 ? 0 : [lindex $rates $chain_index]}]
    return [list $cml_rate $chain_rate [llength $::runs_made]]
}

# Every pair of highest passing rates, the unlisted 0 included, in both
# orders of which figure is higher
case rate_search_every_pair {
    set listed [linsert $rates 0 0]
    foreach cml $listed {
        foreach chain $listed {
            lassign [found $cml $chain] got_cml got_chain count
            if {$got_cml != $cml || $got_chain != $chain} {
                error "rx_cml_in up to $cml and chain up to $chain gave $got_cml and $got_chain"
            }
            if {$count > 8} {
                error "rx_cml_in up to $cml and chain up to $chain took $count runs"
            }
        }
    }
}

# One run answers both figures where their intervals share a rate.
case rate_search_shared_runs {
    lassign [found 16 16] - - count
    if {$count > 4} {
        error "equal rates took $count runs, not 4 or fewer"
    }
}

# A rate is run at most once.
case rate_search_no_repeat {
    found 20 5
    if {[llength [lsort -unique $::runs_made]] != [llength $::runs_made]} {
        error "runs repeat a rate: $::runs_made"
    }
}

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

case rate_pattern_lead_in {
    set sent [pattern prbs]
    if {[lrange $sent 0 [expr {$lead - 1}]] ne [lrepeat $lead 1]} {
        error "the lead-in is [lrange $sent 0 [expr {$lead - 1}]]"
    }
    if {[llength $sent] != $lead + $bits} {
        error "[llength $sent] bits, not [expr {$lead + $bits}]"
    }
    if {[lrange $sent $lead end] ne [eye::prbs7 $bits]} {
        error "the bits after the lead-in are not PRBS7"
    }
}

case rate_pattern_1010 {
    set sent [pattern 1010]
    if {[lrange $sent $lead [expr {$lead + 5}]] ne {1 0 1 0 1 0}} {
        error "1010 starts [lrange $sent $lead [expr {$lead + 5}]]"
    }
}

# 1 1 0 1 at 100 ps a bit, 20 ps ramps from each bit's start
case rate_pwl_points {
    set text [pwl {1 1 0 1} 100e-12 0.1 20e-12]
    set numbers [regexp -all -inline {[-+0-9.e]+} [string map {+ { }} $text]]
    set expected {0 0.1 2.0e-10 0.1 2.2e-10 -0.1 3.0e-10 -0.1 3.2e-10 0.1}
    foreach got $numbers want $expected {
        near $got $want 1e-15
    }
}

# The deck names every chain's cells and saves the eight vectors read back.
case rate_deck_vectors {
    set text [deck 10]
    foreach chain {1 2 3 4} {
        foreach pattern [list "^xc$chain OUTP$chain OUTN$chain Y$chain VCM VBN VDD$chain 0 cml2cmos$" \
                "^cy$chain Y$chain 0 20f$"] {
            if {![regexp -line -- $pattern $text]} {
                error "no line /$pattern/"
            }
        }
    }
    if {![regexp -line {^wrdata \S+ d1 v\(Y1\) d2 v\(Y2\) d3 v\(Y3\) pad3 d4$} $text]} {
        error "the wrdata line does not save $columns"
    }
}

# ----------------------------------------------------------------------
# Hand rate
# ----------------------------------------------------------------------

# 40 ps from 10 to 90 %: tau = 40 / 2.1972 = 18.205 ps, and the eye opens
# to 60 % at UI = 1.6094 tau = 29.30 ps, 34.13 Gb/s.
case rate_hand_40ps {
    near [hand_rate 40e-12] 34.13 0.01
}

# A front end twice as slow halves the rate.
case rate_hand_scales {
    near [expr {[hand_rate 40e-12] / [hand_rate 80e-12]}] 2.0 1e-9
}

expect_fail rate_hand_zero {
    hand_rate 0
} {not above zero}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

case rate_missing_netlist {
    set result [run tclsh [file join $test::root study rate_bench.tcl] \
        -netlist [file join $folder none.spice] -header $header -dir [file join $folder missing]]
    expect_exit $result 2 {no netlist}
}

case rate_bad_rate {
    set result [run tclsh [file join $test::root study rate_bench.tcl] \
        -netlist $netlist -header $header -rates 5,fast -dir [file join $folder bad]]
    expect_exit $result 2 {'fast' is not a number}
}

# An ngspice run on a netlist without the cells fails the bench.
case rate_ngspice_failure {
    set result [run tclsh [file join $test::root study rate_bench.tcl] \
        -netlist $netlist -header $header -rates 5 -dir [file join $folder fails]]
    expect_exit $result 1 {rate_bench: }
}

finish
