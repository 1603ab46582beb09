# ----------------------------------------------------------------------
# rate_bench.tcl  maximum PRBS7 rate of rx_cml_in and the chain
# ----------------------------------------------------------------------
#
# Run by signoff as the bench rate, or alone:
#     tclsh study/rate_bench.tcl -netlist CELLS.spice -header HEADER
#         ?-dir FOLDER? ?-temp T? ?-vdd V? ?-rates 5,10? ?-bits N?
#
# One deck holds a row of four slices on one bias_mirror and one
# rx_endcap: two PRBS7 chains (100 and 400 mV pp single-ended at the
# pad), one 1010 chain at 100 mV pp for the duty cycle and the delay,
# and one step chain for the hand check.  Every source floats on VCM
# behind 50 ohm, in place of the off-chip coupling capacitor, and drives
# twice the pad amplitude open-circuit.

set here [file dirname [file normalize [info script]]]
source [file join $here eye.tcl]
source [file join $here .. char ngspice.tcl]

set rates   {5 8 10 12.5 16 20 25 32 40}
set amps    {small 0.1 large 0.4}
set load    20f
set r_source 50
set lead    4
set bits    143

# A source edge takes a fifth of a bit, 0 to 100 %.
set edge    0.2

# An open rx_cml_in eye reaches 60 % of the static differential swing
# and an open chain eye 0.6 UI at VDD/2.
set vertical_share 0.6
set horizontal_ui  0.6

set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
set header  [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
set folder  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/rate"}]
set temp    [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 25}]
set vdd     [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
foreach {option value} $argv {
    switch -- $option {
        -netlist { set netlist $value }
        -header  { set header $value }
        -dir     { set folder $value }
        -temp    { set temp $value }
        -vdd     { set vdd $value }
        -rates   { set rates [split $value ,] }
        -bits    { set bits $value }
        default  {
            puts stderr "rate_bench: unknown option $option"
            exit 2
        }
    }
}
foreach value [list $temp $vdd {*}$rates] {
    if {![string is double -strict $value]} {
        puts stderr "rate_bench: '$value' is not a number"
        exit 2
    }
}
if {![string is integer -strict $bits] || $bits < 60} {
    puts stderr "rate_bench: -bits '$bits' must be a whole number of at least 60"
    exit 2
}
foreach {path what} [list $netlist "netlist (SIGNOFF_NETLIST or -netlist)" \
        $header "model header (SIGNOFF_HEADER or -header)"] {
    if {$path eq "" || ![file isfile $path]} {
        puts stderr "rate_bench: no $what '$path'"
        exit 2
    }
}
set rates [lsort -real -increasing $rates]
file mkdir $folder
set folder [file normalize $folder]

# signoff points ngspice at its own start-up file; alone, the bench
# writes one with the kit's OSDI models and one thread.
if {![info exists env(SPICE_USERINIT_DIR)]} {
    ngspice::init_file $folder
    set env(SPICE_USERINIT_DIR) $folder
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc figure {name value} {
    puts [format "%-26s = %.5g" $name $value]
}

proc note {text} {
    puts "* $text"
}

# Value printed as "NAME = NUMBER" by an echo line of the deck
proc printed {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $output -> value]
            || ![string is double -strict $value]} {
        error "rate_bench: no figure $name in the ngspice output"
    }
    return $value
}

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

# Bits sent by every chain: a lead-in of ones, so that the operating
# point before the transient holds each chain's static '1' level, and
# then PRBS7.
proc pattern {kind} {
    global lead bits
    set sent [lrepeat $lead 1]
    switch -- $kind {
        prbs { lappend sent {*}[eye::prbs7 $bits] }
        1010 {
            for {set index 0} {$index < $bits} {incr index} {
                lappend sent [expr {1 - ($index % 2)}]
            }
        }
        step { lappend sent {*}[lrepeat $bits 0] }
    }
    return $sent
}

# PWL points of a source that sends SENT at UI seconds a bit, +AMP for
# a one; each change ramps over RAMP seconds from the bit's start.
proc pwl {sent ui amp ramp} {
    set points [list 0 [expr {[lindex $sent 0] ? $amp : -$amp}]]
    set previous [lindex $sent 0]
    set index 0
    foreach bit $sent {
        if {$bit != $previous} {
            set start [expr {$index * $ui}]
            lappend points [format %.6e $start] [expr {$previous ? $amp : -$amp}]
            lappend points [format %.6e [expr {$start + $ramp}]] [expr {$bit ? $amp : -$amp}]
            set previous $bit
        }
        incr index
    }
    set lines {}
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# Chains: name, pattern, amplitude, whether its edge is the source edge
proc chains {} {
    global amps
    return [list \
        1 prbs [dict get $amps small] \
        2 prbs [dict get $amps large] \
        3 1010 [dict get $amps small] \
        4 step [dict get $amps small]]
}

proc deck {rate} {
    global header netlist temp load r_source edge lead bits
    set ui [expr {1e-9 / $rate}]
    set stop [expr {($lead + $bits) * $ui}]
    set lines [list "* rate bench at $rate Gb/s" ".include $header" ".temp $temp" \
        ".include $netlist" "" \
        "vdd VDD 0 {vdd}" "iref VDD IREF 50u" \
        "xbias IREF VCM VBN VDD 0 bias_mirror" "xcap VDD 0 VCM VBN rx_endcap"]
    foreach {chain kind amp} [chains] {
        set sent [pattern $kind]
        set ramp [expr {$kind eq "step" ? 1e-12 : $edge * $ui}]
        lappend lines "" "* chain $chain: $kind at [expr {$amp}] V open-circuit per side" \
            "vp$chain SP$chain VCM pwl(\n[pwl $sent $ui $amp $ramp]\n+ )" \
            "vn$chain SN$chain VCM pwl(\n[pwl $sent $ui [expr {-$amp}] $ramp]\n+ )" \
            "rp$chain SP$chain INP$chain $r_source" "rn$chain SN$chain INN$chain $r_source" \
            "xt$chain INP$chain INN$chain VCM VBN VDD 0 rx_term" \
            "xr$chain INP$chain INN$chain OUTP$chain OUTN$chain VCM VBN VDD$chain 0 rx_cml_in" \
            "xc$chain OUTP$chain OUTN$chain Y$chain VCM VBN VDD$chain 0 cml2cmos" \
            "cy$chain Y$chain 0 $load" "vdd$chain VDD$chain 0 {vdd}"
    }
    set step [format %.4e [expr {$ui / 50.0}]]
    set from [format %.6e [expr {($lead + 8) * $ui}]]
    set stop [format %.6e $stop]
    lappend lines "" ".control" "op"
    foreach {chain kind amp} [chains] {
        lappend lines "let static$chain = v(OUTP$chain) - v(OUTN$chain)" \
            "echo \"static$chain = \$&static$chain\""
    }
    lappend lines "tran $step $stop"
    foreach chain {1 2 3 4} {
        lappend lines "let d$chain = v(OUTP$chain) - v(OUTN$chain)"
    }
    lappend lines "let pad3 = v(INP3) - v(INN3)" \
        "wrdata [file join $::folder wave_$rate.txt] d1 v(Y1) d2 v(Y2) d3 v(Y3) pad3 d4" \
        "meas tran supply1 avg i(vdd1) from=$from to=$stop" \
        "echo \"supply = \$&supply1\"" \
        ".endc" ".end"
    return [join $lines \n]
}

# Columns of the wave file, in wrdata order
set columns {d1 y1 d2 y2 d3 y3 pad3 d4}

# ----------------------------------------------------------------------
# One rate
# ----------------------------------------------------------------------

# Runs the deck at RATE and returns a dictionary of its eyes and levels.
proc run_rate {rate} {
    global folder columns vdd vertical_share horizontal_ui lead
    set tag [string map {. p} $rate]
    set output [ngspice::run_deck $folder rate_$tag [deck $rate]]
    set wave [eye::read_wave [file join $folder wave_$rate.txt]]
    set time [dict get $wave time]
    if {[llength [dict get $wave columns]] != [llength $columns]} {
        error "rate_bench: wave_$rate.txt has [llength [dict get $wave columns]] columns, not [llength $columns]"
    }
    foreach name $columns values [dict get $wave columns] {
        set column($name) $values
    }
    set ui [expr {1e-9 / $rate}]
    set sent [pattern prbs]
    set result [dict create rate $rate ui $ui supply [expr {-[printed $output supply]}]]
    set half [expr {$vdd / 2.0}]
    foreach chain {1 2} amp {small large} {
        set static [expr {abs([printed $output static$chain])}]
        set swing [expr {2.0 * $static}]
        set cml [eye::latency $time $column(d$chain) $sent $ui 0 0]
        set vertical [eye::vertical $time $column(d$chain) $sent $ui 0 $cml]
        set late [eye::latency $time $column(y$chain) $sent $ui 0 $half]
        set horizontal [eye::horizontal $time $column(y$chain) $sent $ui 0 $late $half]
        dict set result $amp [dict create static $static swing $swing \
            cml_latency $cml vertical $vertical \
            vertical_pct [expr {100.0 * $vertical / $swing}] \
            cml_pass [eye::vertical_pass $vertical $swing] \
            latency $late horizontal $horizontal \
            chain_pass [eye::horizontal_pass $horizontal]]
        note [format "%6.4g Gb/s %-5s static %.4f V, vertical %.4f V (%.1f %%), latency %.1f ps; Y latency %.1f ps, horizontal %.3f UI" \
            $rate $amp $static $vertical [expr {100.0 * $vertical / $swing}] \
            [expr {$cml * 1e12}] [expr {$late * 1e12}] $horizontal]
    }
    set from [expr {($lead + 8) * $ui}]
    set to [lindex $time end]
    # A Y that no longer toggles has no duty cycle or delay; the report
    # prints the reason where it needs them.
    # the last input edges whose output edge still lies in the run
    set hint [dict get $result small latency]
    set last [expr {$to - $hint - $ui}]
    foreach {key script} {
        duty  {eye::duty $time $column(y3) $half $from $to}
        delay {lindex [eye::delay $time $column(pad3) 0 $column(y3) $half $from $last $hint] 2}
    } {
        if {[catch $script value]} {
            dict set result ${key}_error $value
        } else {
            dict set result $key $value
        }
    }
    dict set result step [step_time $time $column(d4) [expr {$lead * $ui}]]
    foreach kind {cml chain} {
        dict set result $kind [expr {[dict get $result small ${kind}_pass] && [dict get $result large ${kind}_pass]}]
    }
    return $result
}

# 10 to 90 % time of the step chain's falling OUTP - OUTN after EDGE
proc step_time {time values edge} {
    set high [eye::value_at $time $values [expr {$edge * 0.999}]]
    set low [lindex $values end]
    if {$high - $low <= 0} {
        error "rate_bench: the step chain does not fall (from $high V to $low V)"
    }
    set upper [expr {$low + 0.9 * ($high - $low)}]
    set lower [expr {$low + 0.1 * ($high - $low)}]
    set first [eye::crossing $time $values $upper fall $edge]
    set second [eye::crossing $time $values $lower fall $first]
    return [expr {$second - $first}]
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

# Bisection over the listed rates for both figures at once.  Each
# figure keeps the index of its highest pass and of its lowest fail; a
# run at one rate answers both.  The eye is taken to close once and stay
# closed above that rate.
proc search {} {
    global rates
    set count [llength $rates]
    set bound(cml) [list -1 $count]
    set bound(chain) [list -1 $count]
    set runs [dict create]
    while 1 {
        set open {}
        foreach kind {chain cml} {
            lassign $bound($kind) low high
            if {$high - $low > 1} {
                lappend open $kind
            }
        }
        if {![llength $open]} {
            break
        }
        lassign $bound([lindex $open 0]) low high
        set middle [expr {($low + $high) / 2}]
        # a middle that also lies inside the other figure's interval
        foreach kind $open {
            lassign $bound($kind) other_low other_high
            set candidate [expr {($other_low + $other_high) / 2}]
            if {$candidate > $low && $candidate < $high} {
                set middle $candidate
                break
            }
        }
        set rate [lindex $rates $middle]
        set result [run_rate $rate]
        dict set runs $middle $result
        foreach kind {chain cml} {
            lassign $bound($kind) low high
            if {[dict get $result $kind]} {
                if {$middle < $high} {
                    set low [expr {max($low, $middle)}]
                } else {
                    note "$kind passes at $rate Gb/s above a listed rate at which it failed"
                }
            } elseif {$middle > $low} {
                set high [expr {min($high, $middle)}]
            }
            set bound($kind) [list $low $high]
        }
    }
    return [list [lindex $bound(cml) 0] [lindex $bound(chain) 0] $runs]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# Rate in Gb/s at which a first-order front end with a 10 to 90 % time
# of FALL seconds opens its eye to 60 %: tau = FALL / ln 9, and
# 1 - 2 exp(-UI / tau) = 0.6 at UI = tau ln 5.
proc hand_rate {fall} {
    if {![string is double -strict $fall] || $fall <= 0} {
        error "rate_bench: the step time '$fall' is not above zero"
    }
    set tau [expr {$fall / log(9.0)}]
    return [expr {1e-9 / ($tau * log(5.0))}]
}

proc report {} {
    global rates vdd
    lassign [search] cml chain runs
    set cml_rate [expr {$cml < 0 ? 0 : [lindex $rates $cml]}]
    set chain_rate [expr {$chain < 0 ? 0 : [lindex $rates $chain]}]
    figure rx_cml_in_gbps $cml_rate
    figure chain_gbps $chain_rate

    # Each figure at the rate found, or at the lowest listed rate when none passed
    set at_cml [dict get $runs [expr {max($cml, 0)}]]
    set at_chain [dict get $runs [expr {max($chain, 0)}]]
    lassign [eye::worst [dict create small [dict get $at_cml small vertical_pct] \
        large [dict get $at_cml large vertical_pct]]] - vertical_pct
    lassign [eye::worst [dict create small [dict get $at_chain small horizontal] \
        large [dict get $at_chain large horizontal]]] - horizontal
    figure rx_cml_in_vopen_pct $vertical_pct
    figure chain_hopen_ui $horizontal
    set rate [dict get $at_chain rate]
    foreach {key name scale} {duty chain_duty_pct 1 delay chain_delay_ps 1e12} {
        if {[dict exists $at_chain $key]} {
            figure $name [expr {[dict get $at_chain $key] * $scale}]
        } else {
            note "no $name at $rate Gb/s: [dict get $at_chain ${key}_error]"
        }
    }
    set power [expr {[dict get $at_chain supply] * $vdd}]
    figure chain_power_mw [expr {$power * 1e3}]
    figure chain_energy_fj [expr {$power / ($rate * 1e9) * 1e15}]
    foreach amp {small large} {
        figure static_swing_${amp}_v [dict get $at_cml $amp static]
    }

    # Hand check: a first-order front end of time constant tau opens its
    # eye to 1 - 2 exp(-UI / tau) of the swing, which reaches 60 % at
    # UI = tau ln 5; tau is the step chain's 10 to 90 % time over ln 9.
    set fall [dict get $at_cml step]
    set hand [hand_rate $fall]
    figure step_fall_ps [expr {$fall * 1e12}]
    figure hand_rx_cml_in_gbps $hand
    if {$cml_rate > 0} {
        figure hand_ratio [expr {$hand / $cml_rate}]
    } else {
        note "no listed rate passed for rx_cml_in, so there is no hand ratio"
    }
}

# The tests source this file with rate_bench_library set and call its
# procedures one by one.
if {![info exists rate_bench_library]} {
    if {[catch report message]} {
        puts stderr "rate_bench: $message"
        exit 1
    }
}
