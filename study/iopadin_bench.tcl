# ----------------------------------------------------------------------
# iopadin_bench.tcl  ngspice run of the kit's sg13g2_IOPadIn netlist
# ----------------------------------------------------------------------
#
# Run by signoff as the bench iopadin, or alone:
#     tclsh study/iopadin_bench.tcl -corner tt -process tt -vdd 1.2 -temp 25
#         -header HEADER -netlist CELLS.spice ?-cell rx_cml_in? ?-dir FOLDER? ?-rates 0.5,1,2,5?

source [file join [file dirname [file normalize [info script]]] iopadin.tcl]
source [file join [file dirname [file normalize [info script]]] kit_liberty.tcl]

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]

# corner -> the kit's IO Liberty
set io_libraries {
    tt sg13g2_io_typ_1p2V_3p3V_25C.lib
    ss sg13g2_io_slow_1p08V_3p0V_125C.lib
}

set load_ff   20
set edges_ps  {20 100}
set rates     {0.5 1 2 5}
set rate_edge_ps 20
set rate_bits 24
set settle_bits 8

set corner  [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
set process [expr {[info exists env(SIGNOFF_PROCESS)] ? $env(SIGNOFF_PROCESS) : ""}]
set vdd     [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]
set temp    [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : ""}]
set header  [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
set folder  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/iopadin"}]
set cell    rx_cml_in
foreach {option value} $argv {
    switch -- $option {
        -corner  { set corner $value }
        -process { set process $value }
        -vdd     { set vdd $value }
        -temp    { set temp $value }
        -header  { set header $value }
        -netlist { set netlist $value }
        -cell    { set cell $value }
        -dir     { set folder $value }
        -kit     { set kit $value }
        -rates   { set rates [split $value ,] }
        default  {
            puts stderr "iopadin_bench: unknown option $option"
            exit 2
        }
    }
}
if {![dict exists $io_libraries $corner]} {
    puts stderr "iopadin_bench: corner '$corner' is not one of [dict keys $io_libraries] (SIGNOFF_CORNER or -corner)"
    exit 2
}
foreach {name value} [list vdd $vdd temp $temp] {
    if {![string is double -strict $value]} {
        puts stderr "iopadin_bench: $name '$value' is not a number (SIGNOFF_[string toupper $name] or -$name)"
        exit 2
    }
}
foreach rate $rates {
    if {![string is double -strict $rate] || $rate <= 0} {
        puts stderr "iopadin_bench: rate '$rate' is not a rate in Gb/s above zero"
        exit 2
    }
}

set io_netlist  [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi]
set diodes_lib  [file join $kit libs.tech ngspice models diodes.lib]
set mos_hv_lib  [file join $kit libs.tech ngspice models cornerMOShv.lib]
set mos_hv_parameters [file join $kit libs.tech ngspice models sg13g2_moshv_parm.lib]
set io_liberty  [file join $kit libs.ref sg13g2_io lib [dict get $io_libraries $corner]]
set kit_note    [file join $kit libs.ref sg13g2_io doc InputPerformance.html]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Lines that are not figures hold no '=', which signoff would read as one.
proc figure {name value} {
    puts [format "%-30s = %.5g" $name $value]
}

proc line {text} {
    if {[string first = $text] >= 0} {
        error "printout line holds '=': $text"
    }
    puts $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Writes NAME.sp, runs ngspice on one thread in the run folder and
# returns the values of NAMES from its log.
proc simulate {name text names} {
    global folder
    set here [pwd]
    cd $folder
    try {
        set output [ngspice::run_deck $folder $name $text]
    } finally {
        cd $here
    }
    set log [file join $folder $name.log]
    if {![regexp -line {^num_threads=1\s*$} $output]} {
        error "ngspice did not confirm num_threads=1 on $name.sp, see $log"
    }
    return [iopadin::read_log $output $names $log]
}

# Deck head: the corner's models (with the hv MOS library, which the IO
# cells need, where the header lacks it), the netlist and the supplies.
# The kit netlist leaves the rppd body node sub! open, and a floating
# node makes the transient matrix singular, so the deck ties it to 0 V.
proc deck {title copy load_ff pad_source} {
    global header process mos_hv_lib vdd iovdd
    set text "* iopadin $title\n.include \"$header\"\n"
    if {![regexp -line -nocase {cornerMOShv\.lib} [iopadin::read_file $header "model header"]]} {
        append text ".lib \"$mos_hv_lib\" mos_$process\n"
    }
    append text ".global sub!\n.include \"$copy\"\n"
    append text [format "Vvdd vdd 0 %g\nVvss vss 0 0\nViovdd iovdd 0 %g\nViovss iovss 0 0\nVsub sub! 0 0\n" $vdd $iovdd]
    append text [format "Cload p2c 0 %gf\n%s\n" $load_ff $pad_source]
    append text "X1 vss vdd iovss iovdd p2c pad sg13g2_IOPadIn\n"
    append text ".control\necho num_threads=\$num_threads\n"
    return $text
}

proc ps {seconds} {
    return [expr {$seconds * 1e12}]
}

# ----------------------------------------------------------------------
# Static currents and capacitance
# ----------------------------------------------------------------------

# Supply currents (delivered, in A) with PAD low and high, and the PAD
# capacitance (F) at 1 MHz and 10 GHz with PAD at 0 V and at IOVDD / 2.
proc static_run {tag copy} {
    global iovdd load_ff
    set text [deck "static, $tag" $copy $load_ff "Vpad pad 0 dc 0 ac 1"]
    set names {}
    foreach {level volts} [list low 0 high $iovdd] {
        append text [format "alter vpad dc = %g\nop\n" $volts]
        foreach {supply source} {vdd vvdd iovdd viovdd} {
            append text "let ${supply}_$level = -i($source)\nprint ${supply}_$level\n"
            lappend names ${supply}_$level
        }
        append text "let p2c_$level = v(p2c)\nprint p2c_$level\n"
        lappend names p2c_$level
    }
    foreach {bias volts} [list zero 0 mid [expr {$iovdd / 2.0}]] {
        append text [format "alter vpad dc = %g\n" $volts]
        foreach {band frequency} {1mhz 1e6 10ghz 1e10} {
            append text "ac lin 1 $frequency $frequency\n"
            append text "let c_${bias}_$band = -imag(i(vpad)) / (2 * pi * $frequency)\nprint c_${bias}_$band\n"
            lappend names c_${bias}_$band
        }
    }
    append text ".endc\n.end\n"
    return [simulate static_$tag $text $names]
}

# ----------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------

# Rise and fall delay (s) from PAD at IOVDD / 2 to p2c at VDD / 2 for a
# linear PAD ramp of EDGE s into LOAD fF.
proc step_run {tag copy edge load} {
    global vdd iovdd
    set start 1e-9
    set hold 5e-9
    set source [format "Vpad pad 0 pulse(0 %g %g %g %g %g 20n)" $iovdd $start $edge $edge $hold]
    set text [deck "step, $tag" $copy $load $source]
    set stop [expr {$start + 2 * $edge + $hold + 3e-9}]
    append text [format "tran 1p %g 0 5p\n" $stop]
    set names {}
    foreach direction {rise fall} {
        append text [format "meas tran edge_%s trig v(pad) val=%g %s=1 targ v(p2c) val=%g %s=1\n" \
            $direction [expr {$iovdd / 2}] $direction [expr {$vdd / 2}] $direction]
        append text "let delay_$direction = edge_$direction\nprint delay_$direction\n"
        lappend names delay_$direction
    }
    append text ".endc\n.end\n"
    return [simulate step_$tag $text $names]
}

# ----------------------------------------------------------------------
# Rate
# ----------------------------------------------------------------------

# 1010 pattern at RATE Gb/s with edges of EDGE s; p2c is written out and
# judged from the end of the settling bits on.
proc rate_run {copy rate} {
    global iovdd vdd load_ff rate_bits settle_bits rate_edge_ps folder
    set unit [expr {1e-9 / $rate}]
    set edge [expr {$rate_edge_ps * 1e-12}]
    set start 1e-9
    set tag [string map {. p} [format %g $rate]]g
    set source [format "Vpad pad 0 pulse(0 %g %g %g %g %g %g)" \
        $iovdd $start $edge $edge [expr {$unit - $edge}] [expr {2 * $unit}]]
    set text [deck "1010 at $rate Gb/s" $copy $load_ff $source]
    set stop [expr {$start + $rate_bits * $unit}]
    set step [expr {min($unit / 50.0, 5e-12)}]
    set wave [file join $folder rate_$tag.txt]
    append text [format "tran %g %g 0 %g\n" $step $stop $step]
    append text "set wr_singlescale\nset wr_vecnames\nwrdata $wave v(p2c)\nlet stop_time = $stop\nprint stop_time\n"
    append text ".endc\n.end\n"
    simulate rate_$tag $text stop_time
    set rows [iopadin::waveform $wave 1]
    if {[lindex $rows end 0] < $stop * (1 - 1e-6)} {
        error "rate_$tag.sp stopped at [lindex $rows end 0] s, before $stop s"
    }
    return [iopadin::swing $rows 1 [expr {$start + $settle_bits * $unit}] [expr {2 * $unit}] $vdd]
}

# ----------------------------------------------------------------------
# Stated figures
# ----------------------------------------------------------------------

# Leakage of the IO Liberty by supply pin and state, in pW as written
proc liberty_leakage {library cell_name} {
    set result {}
    foreach group [kit_liberty::children [kit_liberty::cell $library $cell_name] leakage_power] {
        set body [lindex $group 4]
        lappend result [list [kit_liberty::attribute $body related_pg_pin] \
                             [kit_liberty::attribute $body when] [kit_liberty::attribute $body value]]
    }
    return $result
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

proc bench {} {
    global io_netlist diodes_lib io_liberty kit_note folder header netlist cell corner vdd temp iovdd
    global edges_ps load_ff rates rate_edge_ps

    # inputs
    if {$header eq "" || ![file isfile $header]} {
        error "no model header '$header' (SIGNOFF_HEADER or -header)"
    }
    set header [file normalize $header]
    iopadin::subckt [iopadin::read_file $netlist "netlist (SIGNOFF_NETLIST or -netlist)"] $cell $netlist
    set io_text [iopadin::read_file $io_netlist "kit IO netlist"]
    set ports [dict get [iopadin::subckt $io_text sg13g2_IOPadIn $io_netlist] ports]
    if {$ports ne {vss vdd iovss iovdd p2c pad}} {
        error "sg13g2_IOPadIn has ports $ports, not vss vdd iovss iovdd p2c pad"
    }
    set diodes_text [iopadin::read_file $diodes_lib "kit diode models"]
    set library [kit_liberty::library $io_liberty]
    if {![dict exists $library supplies iovdd]} {
        error "[file tail $io_liberty] has no voltage_map for iovdd"
    }
    set iovdd [dict get $library supplies iovdd]
    if {abs([dict get $library voltage] - $vdd) > 1e-3} {
        error "[file tail $io_liberty] is for [dict get $library voltage] V, the corner for $vdd V"
    }
    set note [iopadin::note_figures $kit_note]

    file mkdir $folder
    set folder [file normalize $folder]
    ngspice::init_file $folder
    lassign [iopadin::without_transit_time $io_text $diodes_text] copy_text instances models
    set copy [file join $folder sg13g2_io_nott.spi]
    write_text $copy $copy_text

    line "sg13g2_IOPadIn from the kit's IO netlist at corner $corner: VDD $vdd V, IOVDD $iovdd V, $temp C"
    line "  stretch figures, never a pass mark"
    line "  the deck runs a copy of the IO netlist whose $instances dantenna instances (in all its cells) use [join $models { and }]"
    line "  with tt set to 0, because tt with bv in ngspice 45 draws a steady transient current in reverse bias"

    # static currents and capacitance, both netlists; the unchanged
    # netlist runs no transient, because at ss and 125 C a probe of its
    # 100 ps rising edge stopped with "Timestep too small" at 1.25 ns
    # after ten minutes
    set static [static_run rewritten $copy]
    set unchanged [static_run unchanged $io_netlist]
    foreach level {low high} expected [list 0 $vdd] {
        if {abs([dict get $static p2c_$level] - $expected) > 0.1 * $vdd} {
            error [format "p2c sits at %.3f V with PAD %s, not at %g V" [dict get $static p2c_$level] $level $expected]
        }
    }
    line ""
    line "supply currents with p2c into $load_ff fF, in nA delivered (unchanged netlist beside)"
    foreach level {low high} {
        foreach supply {vdd iovdd} {
            set value [expr {1e9 * [dict get $static ${supply}_$level]}]
            line [format "  %-6s PAD %-4s %10.4f nA   unchanged %10.4f nA" $supply $level $value \
                [expr {1e9 * [dict get $unchanged ${supply}_$level]}]]
            figure ${supply}_pad_${level}_na $value
        }
    }
    line "  Liberty [file tail $io_liberty] leakage, in pW"
    foreach entry [liberty_leakage $library sg13g2_IOPadIn] {
        lassign $entry supply when value
        line [format "    %-6s %-10s %s pW" $supply [expr {$when eq "" ? "any state" : $when}] $value]
    }
    line [format "  this run in pW: vdd %.1f with PAD low and %.1f with PAD high" \
        [expr {1e12 * $vdd * [dict get $static vdd_low]}] [expr {1e12 * $vdd * [dict get $static vdd_high]}]]

    line ""
    line "PAD capacitance, small signal, PAD biased at 0 V and at IOVDD / 2 ([expr {$iovdd / 2.0}] V)"
    foreach bias {zero mid} {
        foreach band {1mhz 10ghz} {
            set value [expr {1e15 * [dict get $static c_${bias}_$band]}]
            line [format "  %-4s %-5s %8.2f fF   unchanged %8.2f fF" $bias $band $value \
                [expr {1e15 * [dict get $unchanged c_${bias}_$band]}]]
            figure pad_c_${bias}_${band}_ff $value
        }
    }
    line "  the antenna diodes' series resistance hides their junctions at 10 GHz"

    # hand check against the Liberty and the model cards
    set liberty_cap [kit_liberty::input_cap $library sg13g2_IOPadIn pad]
    line ""
    line [format "hand check: the Liberty's pad capacitance is %.2f fF" $liberty_cap]
    foreach bias {zero mid} {
        set value [expr {1e15 * [dict get $static c_${bias}_1mhz]}]
        set difference [expr {100.0 * ($value - $liberty_cap) / $liberty_cap}]
        line [format "  1 MHz at PAD %s: %.2f fF, %+.1f %% against the Liberty" $bias $value $difference]
        figure pad_c_${bias}_vs_liberty_pct $difference
    }
    hand_junctions $io_text $diodes_text $static

    # delays
    line ""
    line "PAD to p2c delay, 50 % to 50 %, linear PAD ramps of 0 to IOVDD"
    foreach edge $edges_ps {
        set run [step_run ${edge}ps $copy [expr {$edge * 1e-12}] $load_ff]
        set rise [ps [dict get $run delay_rise]]
        set fall [ps [dict get $run delay_fall]]
        line [format "  %3d ps edge into %g fF: rise %.2f ps, fall %.2f ps" $edge $load_ff $rise $fall]
        figure delay_rise_${edge}ps_ps $rise
        figure delay_fall_${edge}ps_ps $fall
    }
    set ranges [kit_liberty::ranges $library sg13g2_IOPadIn p2c pad]
    set slew [lindex [dict get $ranges slew] 0]
    set least_load [lindex [dict get $ranges load] 0]
    set attributes [dict get $library attributes]
    set share [expr {([dict get $attributes slew_upper_threshold_pct_rise] - [dict get $attributes slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp [expr {$slew / $share}]
    set stated [kit_liberty::delay $library sg13g2_IOPadIn p2c pad $slew $least_load]
    set run [step_run liberty $copy [expr {$ramp * 1e-12}] $least_load]
    line [format "  at the Liberty's least point, %.4g ps slew (a %.4g ps ramp) into %.4g fF:" $slew $ramp $least_load]
    set rise [ps [dict get $run delay_rise]]
    set fall [ps [dict get $run delay_fall]]
    line [format "    this run rise %.2f ps, fall %.2f ps; Liberty rise %.2f ps, fall %.2f ps (%+.1f %% and %+.1f %% from it)" \
        $rise $fall [dict get $stated rise_ps] [dict get $stated fall_ps] \
        [expr {100.0 * ($rise / [dict get $stated rise_ps] - 1)}] [expr {100.0 * ($fall / [dict get $stated fall_ps] - 1)}]]
    figure delay_liberty_point_ps [expr {max($rise, $fall)}]

    # rate
    line ""
    line "1010 pattern at the pad, $rate_edge_ps ps edges, p2c into $load_ff fF; every two-bit window"
    line "  after the settling bits must reach 90 % of VDD and fall to 10 % of it"
    set results [dict create]
    foreach rate $rates {
        set swing [rate_run $copy $rate]
        dict set results $rate [dict get $swing holds]
        line [format "  %4g Gb/s: least high %.3f V, greatest low %.3f V over %d windows, %s" $rate \
            [dict get $swing lowest_high] [dict get $swing highest_low] [dict get $swing windows] \
            [expr {[dict get $swing holds] ? "rail to rail" : "not rail to rail"}]]
    }
    figure max_rate_gbps [iopadin::highest_rate $results]

    # the kit's own statements
    lassign [dict get $note supplies] name note_vdd note_iovdd note_temp
    line ""
    line "stated by the kit's IO input performance note (its own ngspice run, not repeated here):"
    line "  target [dict get $note target] MHz; [dict get $note reached] MHz is not a problem in its $name corner"
    line "  ($note_vdd V, IOVDD $note_iovdd V, $note_temp C), [expr {[dict get $note load] * 1e15}] fF on p2c,"
    line "  edges of [expr {100 * [lindex [dict get $note edges] 0]}] % and [expr {100 * [lindex [dict get $note edges] 1]}] % of the period at [join [dict get $note freqs]] Hz"
    line "  a [dict get $note reached] MHz square wave is a 1010 pattern at [expr {2 * [dict get $note reached] / 1000.0}] Gb/s"
    line "stated by [file tail $io_liberty]: pad capacitance [format %.2f $liberty_cap] fF,"
    line [format "  pad -> p2c at %.4g ps and %.4g fF rise %.2f ps and fall %.2f ps, max_transition of pad %s ns" \
        $slew $least_load [dict get $stated rise_ps] [dict get $stated fall_ps] \
        [kit_liberty::attribute [kit_liberty::pin $library sg13g2_IOPadIn pad] max_transition]]
}

# Junction capacitance of the pad's diodes from the kit's model cards at
# their nominal temperature, against the 1 MHz figures.
proc hand_junctions {io_text diodes_text static} {
    global iovdd temp
    set cards [dict create]
    foreach {kind models} {dantenna {darea dperim dcorner} dpantenna {dparea dpperim dpcorner}} {
        dict set cards $kind [lmap model $models {iopadin::model_card $diodes_text $model "the kit's diode models"}]
    }
    set diodes {}
    foreach name {sg13g2_DCNDiode sg13g2_DCPDiode sg13g2_SecondaryProtection} {
        foreach statement [dict get [iopadin::subckt $io_text $name "the kit's IO netlist"] lines] {
            set words [regexp -all -inline {\S+} $statement]
            set kind [lindex $words 3]
            if {$kind ni {dantenna dpantenna}} {
                continue
            }
            set sizes [dict create]
            foreach word [lrange $words 4 end] {
                if {[regexp {^(l|w)=(\S+)$} $word -> key value]} {
                    dict set sizes $key [iopadin::length $value]
                }
            }
            if {[dict size $sizes] != 2} {
                error "$name: $statement has no l and w"
            }
            lappend diodes [list $kind [dict get $sizes l] [dict get $sizes w]]
        }
    }
    set oxide [gate_oxide $io_text]
    if {[llength $diodes] != 6} {
        error "the pad's diodes are [llength $diodes] instances, not the 6 that the hand check adds"
    }
    foreach {bias volts} [list zero 0.0 mid [expr {$iovdd / 2.0}]] {
        set total 0.0
        foreach diode $diodes {
            lassign $diode kind l w
            # dantenna from iovss to the pad, dpantenna from the pad to iovdd
            set reverse [expr {$kind eq "dantenna" ? $volts : $iovdd - $volts}]
            set total [expr {$total + [iopadin::junction_cap [dict get $cards $kind] $l $w $reverse]}]
        }
        set simulated [dict get $static c_${bias}_1mhz]
        line [format "  junctions from the model cards at PAD %s: %.2f fF, with the full hv gate oxide %.2f fF; the 1 MHz run %.2f fF" \
            $bias [expr {1e15 * $total}] [expr {1e15 * ($total + $oxide)}] [expr {1e15 * $simulated}]]
    }
    line [format "  (model cards at their 27 C, no temperature scaling; the two hv gates hold their %.2f fF of oxide" [expr {1e15 * $oxide}]]
    line "  only in inversion or accumulation)"
}

# Oxide capacitance (F) of the hv MOS gates on the pad's resistor node,
# from the nominal toxo of the kit's hv model parameters
proc gate_oxide {io_text} {
    global mos_hv_parameters
    set parameters [iopadin::read_file $mos_hv_parameters "kit hv MOS parameters"]
    set oxide 0.0
    set count 0
    foreach statement [dict get [iopadin::subckt $io_text sg13g2_LevelDown "the kit's IO netlist"] lines] {
        set words [regexp -all -inline {\S+} $statement]
        lassign $words name drain gate source bulk model
        if {$gate ne "padres" || $model ni {sg13_hv_nmos sg13_hv_pmos}} {
            continue
        }
        # the netlist's sg13_hv_nmos is the parameter file's sg13g2_hv_nmos
        regsub {^sg13_} $model sg13g2_ card
        if {![regexp "toxo\\s*=\\s*'(\[0-9.eE+-\]+)\\*${card}_toxo'" $parameters -> thickness]} {
            error "the kit's hv MOS parameters give no toxo for $model"
        }
        set sizes [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(l|w)=(\S+)$} $word -> key value]} {
                dict set sizes $key [iopadin::length $value]
            }
        }
        if {[dict size $sizes] != 2} {
            error "sg13g2_LevelDown: $statement has no l and w"
        }
        set oxide [expr {$oxide + 3.9 * 8.8541878e-12 / $thickness * [dict get $sizes l] * [dict get $sizes w]}]
        incr count
    }
    if {$count != 2} {
        error "sg13g2_LevelDown has $count hv gates on padres, not the 2 that the hand check adds"
    }
    return $oxide
}

if {[catch bench message]} {
    puts stderr "iopadin_bench: $message"
    exit 1
}
