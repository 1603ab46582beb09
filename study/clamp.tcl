# ----------------------------------------------------------------------
# clamp.tcl  sources, decks and readings of the rail clamp benches
# ----------------------------------------------------------------------

set clamp_folder [file dirname [file normalize [info script]]]
source [file join $clamp_folder tlp.tcl]
source [file join $clamp_folder eye.tcl]
source [file join [file dirname $clamp_folder] char ngspice.tcl]
unset clamp_folder

namespace eval clamp {
    # HBM network: 100 pF charged to the level, 1.5 kohm, and a series
    # inductance that gives a 10 to 90 % rise of about 3.7 ns into a short
    variable hbm_c 100e-12
    variable hbm_r 1500.0
    variable hbm_l 2.5e-6

    # rise and decay that a run must show to count as HBM
    variable rise_ns  {2 10}
    variable decay_ns {120 180}

    # power-up ramp
    variable ramp_s 1e-6
}

proc clamp::fail {message} {
    return -code error "clamp: $message"
}

# The current-spreading study's test for a finite number
interp alias {} clamp::real {} tlp::real

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

# Deck lines of the HBM network discharging into NODE from LEVEL volts
# (negative for a negative zap).  The capacitor's charge is an initial
# condition, so the transient runs with uic, every other node at 0 V as
# on an unpowered part.  CURRENT is the 0 V source whose current is the
# zap current, positive into NODE.
proc clamp::hbm_lines {level node {tag hbm}} {
    variable hbm_c
    variable hbm_r
    variable hbm_l
    if {![real $level] || $level == 0} {
        fail "HBM level '$level' is not a voltage other than zero"
    }
    return [list \
        [format "C%s %s_c 0 %g ic=%g" $tag $tag $hbm_c $level] \
        [format "R%s %s_c %s_r %g" $tag $tag $tag $hbm_r] \
        [format "L%s %s_r %s_l %g" $tag $tag $tag $hbm_l] \
        [format "V%s %s_l %s 0" $tag $tag $node]]
}

# Peak current of the network into a short, for a level in volts
proc clamp::hbm_peak {level} {
    variable hbm_r
    return [expr {abs($level) / $hbm_r}]
}

# Deck lines of a supply ramp from 0 V to VDD in ramp_s on NODE, held
# until END seconds.  The source's current out of NODE is the current
# that the load draws, read as -i(V<tag>).
proc clamp::ramp_lines {vdd node end {tag ramp}} {
    variable ramp_s
    if {![real $vdd] || $vdd <= 0} {
        fail "ramp supply '$vdd' is not above zero"
    }
    if {![real $end] || $end <= $ramp_s} {
        fail "ramp end '$end' is not after the ramp of $ramp_s s"
    }
    return [list [format "V%s %s 0 pwl(0 0 %g %g %g %g)" $tag $node $ramp_s $vdd $end $vdd]]
}

# ----------------------------------------------------------------------
# Pad-side path
# ----------------------------------------------------------------------

# Deck lines of the dual diode CELL from the extracted NETLIST at the top
# level, on the deck's nodes PAD, VDD and VSS, with every diode segment
# rewritten to the kit's forward-characterised ESD model as the
# current-spreading study does.
proc clamp::diode_lines {netlist {cell esd_dual_d}} {
    set subckt [tlp::read_subckt $netlist $cell]
    set ports [lsort [dict get $subckt ports]]
    if {$ports ne {PAD VDD VSS}} {
        fail "$cell has ports $ports, not PAD, VDD and VSS"
    }
    set lines [dict get $subckt lines]
    return [tlp::flat_lines $lines [tlp::segments $lines] esd]
}

# The same diodes lumped: one kit ESD diode per kind with the summed area
# and perimeter of its segments, and the cell's wiring left out.  The
# extracted network is some 35,000 lines and takes minutes a run, while
# the clamp's own voltage depends on the junction and its model RS.
proc clamp::lumped_lines {netlist {cell esd_dual_d}} {
    set subckt [tlp::read_subckt $netlist $cell]
    set ports [lsort [dict get $subckt ports]]
    if {$ports ne {PAD VDD VSS}} {
        fail "$cell has ports $ports, not PAD, VDD and VSS"
    }
    set sums [dict create up {0.0 0.0} down {0.0 0.0}]
    foreach segment [tlp::segments [dict get $subckt lines]] {
        lassign [dict get $sums [dict get $segment kind]] area perimeter
        dict set sums [dict get $segment kind] [list [expr {$area + [dict get $segment area]}] \
            [expr {$perimeter + [dict get $segment perimeter]}]]
    }
    set result {}
    foreach {kind nodes} {up {PAD VDD} down {VSS PAD}} {
        lassign [dict get $sums $kind] area perimeter
        if {$area <= 0} {
            fail "$cell has no $kind diode segment"
        }
        lappend result [format "D%s_lumped %s %s %s area=%.6g pj=%.6g" $kind {*}$nodes \
            [dict get $tlp::esd_model $kind] $area $perimeter]
    }
    return $result
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

# Settings of the bench from ENVIRONMENT (a dictionary of the SIGNOFF_*
# variables) and then ARGUMENTS.  Returns a dictionary with header, netlist,
# folder, corner, vdd, temp, clamp and diodes.
proc clamp::options {arguments environment} {
    set result [dict create header "" netlist "" folder build/clamp corner "" vdd "" temp "" clamp clamp_rc \
                    diodes lumped]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
                        corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        if {[dict exists $environment $name]} {
            dict set result $key [dict get $environment $name]
        }
    }
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -header  { dict set result header $value }
            -netlist { dict set result netlist $value }
            -dir     { dict set result folder $value }
            -corner  { dict set result corner $value }
            -vdd     { dict set result vdd $value }
            -temp    { dict set result temp $value }
            -clamp   { dict set result clamp $value }
            -diodes  { dict set result diodes $value }
            default  { fail "unknown option $option" }
        }
    }
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR corner SIGNOFF_CORNER} {
        if {[dict get $result $key] eq ""} {
            fail "no $key ($name or -$key)"
        }
    }
    set vdd [dict get $result vdd]
    if {![real $vdd] || $vdd <= 0} {
        fail "vdd '$vdd' is not a supply above zero (SIGNOFF_VDD or -vdd)"
    }
    set temp [dict get $result temp]
    if {![real $temp] || $temp <= -273.15} {
        fail "temperature '$temp' is not a number above -273.15 (SIGNOFF_TEMP or -temp)"
    }
    if {[dict get $result clamp] ni {clamp_rc kit}} {
        fail "clamp '[dict get $result clamp]' is not clamp_rc or kit"
    }
    if {[dict get $result diodes] ni {lumped network}} {
        fail "diodes '[dict get $result diodes]' is not lumped or network"
    }
    return $result
}

# ----------------------------------------------------------------------
# Clamps
# ----------------------------------------------------------------------

# A clamp is a dictionary: lines (deck lines on the nodes VDD and VSS),
# gate (the expression of its NMOS gate voltage) and, where known,
# detector (the RC detector node's voltage).
proc clamp::clamp_rc {} {
    return [dict create lines {"Xclamp VDD VSS clamp_rc"} gate "v(xclamp.gate)" detector "v(xclamp.det)"]
}

# The kit's clamp from SCRIPT, which defines kit_clamp::clamp FOLDER
proc clamp::kit {script folder} {
    if {![file isfile $script]} {
        fail "no kit clamp script $script, so the kit's clamp can't be benched"
    }
    if {[namespace exists ::kit_clamp]} {
        namespace delete ::kit_clamp
    }
    uplevel #0 [list source $script]
    if {[info commands ::kit_clamp::clamp] eq ""} {
        fail "$script defines no kit_clamp::clamp"
    }
    file mkdir $folder
    return [check_clamp [::kit_clamp::clamp $folder]]
}

# Node voltages v(...) of an expression, which the decks save
proc clamp::probes {expression} {
    return [regexp -all -inline {[vV]\([^()]+\)} $expression]
}

proc clamp::check_clamp {clamp} {
    if {[catch {dict size $clamp}] || ![dict exists $clamp lines] || ![dict exists $clamp gate]} {
        fail "clamp '$clamp' is not a dictionary with lines and gate"
    }
    if {[llength [dict get $clamp lines]] == 0} {
        fail "clamp has no deck lines"
    }
    foreach key {gate detector} {
        if {[dict exists $clamp $key] && [llength [probes [dict get $clamp $key]]] == 0} {
            fail "clamp $key '[dict get $clamp $key]' names no node voltage v(...)"
        }
    }
    return $clamp
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Renames the node FROM to TO wherever it stands as a whole word
proc clamp::rename {lines from to} {
    set pattern "(^|\\s)[string map {. \\. $ \\$} $from](?=\\s|\$)"
    return [lmap line $lines {regsub -all -nocase -- $pattern $line "\\1$to"}]
}

# Head of a deck: the corner's models, the cells and KLU, which the
# extracted diode cell needs to finish in minutes.
proc clamp::head {title header netlist temp} {
    return [join [list "* clamp $title" ".include \"$header\"" ".include \"$netlist\"" \
                      ".temp $temp" ".options klu"] \n]\n
}

# Control lines that save the vectors NAMES (each "name expression"),
# run, and write them to WAVE as time and value pairs
proc clamp::control {saves names wave} {
    set lines [list .control "echo num_threads=\$num_threads" "save [join [lsort -unique $saves]]" run]
    set vectors {}
    foreach {name expression} $names {
        lappend lines "let $name = $expression"
        lappend vectors $name
    }
    lappend lines "wrdata $wave [join $vectors]" .endc .end
    return [join $lines \n]\n
}

# The HBM deck: the network from LEVEL volts into PAD, the diode cell's
# LINES with their VDD behind the 0 V source Vclamp_sense, whose current
# is the clamp's, the clamp, VSS at 0 V and VDD floating.  The wave holds
# vdd, vss, pad, zap, clamp and gate.
proc clamp::hbm_deck {head diodes clamp level stop wave} {
    set gate [dict get $clamp gate]
    set text $head
    append text [join [hbm_lines $level PAD] \n] \n
    append text [join [rename $diodes VDD VDD_esd] \n] \n
    append text "Vclamp_sense VDD_esd VDD 0\n"
    append text [join [dict get $clamp lines] \n] \n
    append text "Vvss VSS 0 0\n"
    append text [format ".tran 0.2n %g uic\n" $stop]
    append text [control [list v(VDD) v(VSS) v(PAD) i(vhbm) i(vclamp_sense) {*}[probes $gate]] \
        [list vdd v(VDD) vss v(VSS) pad v(PAD) zap i(vhbm) clamp i(vclamp_sense) gate $gate] $wave]
    return $text
}

# A deck of the clamp alone on the supply SOURCE (deck lines of one
# source named V<tag> from VDD to 0).  The wave holds vdd, clamp (the
# current that the source delivers), gate and, if the clamp has one,
# detector.
proc clamp::supply_deck {head clamp source tag stop wave} {
    set saves [list v(VDD) i(v$tag) {*}[probes [dict get $clamp gate]]]
    set names [list vdd v(VDD) clamp -i(v$tag) gate [dict get $clamp gate]]
    if {[dict exists $clamp detector]} {
        lappend saves {*}[probes [dict get $clamp detector]]
        lappend names detector [dict get $clamp detector]
    }
    set text $head
    append text [join $source \n] \n
    append text [join [dict get $clamp lines] \n] \n
    append text "Vvss VSS 0 0\n"
    append text [format ".tran 0.2n %g\n" $stop]
    append text [control $saves $names $wave]
    return $text
}

# A step of NODE from 0 V to LEVEL in 1 ns at time zero, held to END
proc clamp::step_lines {level node end {tag step}} {
    if {![real $level] || $level <= 0} {
        fail "step level '$level' is not above zero"
    }
    if {![real $end] || $end <= 1e-9} {
        fail "step end '$end' is not after the 1 ns edge"
    }
    return [list [format "V%s %s 0 pwl(0 0 1n %g %g %g)" $tag $node $level $end $level]]
}

# Operating point of one NMOS (HAND: model, width_um, length_um,
# fingers) at VGS and VDS; prints id, the drain current.
proc clamp::nmos_deck {header temp hand vgs vds} {
    foreach key {model width_um length_um fingers} {
        set $key [dict get $hand $key]
    }
    set text "* clamp hand check, one $model\n.include \"$header\"\n.temp $temp\n"
    append text [format "Xnmos d g 0 0 %s w=%gu l=%gu ng=%d\n" $model $width_um $length_um $fingers]
    append text [format "Vd d 0 %.6g\nVg g 0 %.6g\n" $vds $vgs]
    append text ".control\necho num_threads=\$num_threads\nop\nlet id = -i(vd)\nprint id\n.endc\n.end\n"
    return $text
}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

# Columns of the wave file PATH by NAMES, with time; a run that ended
# before STOP seconds is an error.
proc clamp::wave {path names stop} {
    set wave [eye::read_wave $path]
    set columns [dict get $wave columns]
    if {[llength $columns] != [llength $names]} {
        fail "$path holds [llength $columns] vectors, not the [llength $names] of [join $names {, }]"
    }
    set time [dict get $wave time]
    reached $time $stop $path
    set result [dict create time $time]
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

proc clamp::reached {time stop {where "the run"}} {
    set end [lindex $time end]
    if {![real $end] || $end < $stop * (1 - 1e-6)} {
        fail "$where stopped at $end s, before $stop s"
    }
}

# Highest value from FROM to TO (the whole wave if empty) and the time of
# its first sample.  Returns {time value}.
proc clamp::peak {time values {from ""} {to ""}} {
    eye::require_wave $time $values
    if {$from eq ""} {
        set from [lindex $time 0]
    }
    if {$to eq ""} {
        set to [lindex $time end]
    }
    if {![real $from] || ![real $to] || $to < $from} {
        fail "window '$from' to '$to' is not a span of time"
    }
    if {$to > [lindex $time end]} {
        fail "window ends at $to s, after the wave's end at [lindex $time end] s"
    }
    set best ""
    foreach t $time value $values {
        if {$t < $from || $t > $to} {
            continue
        }
        if {![real $value]} {
            fail "value '$value' at $t s is not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $t $value]
        }
    }
    if {$best eq ""} {
        fail "no sample from $from to $to s"
    }
    return $best
}

# First time at which the wave crosses LEVEL in SENSE (rise or fall)
proc clamp::crossing {time values level sense} {
    eye::require_wave $time $values
    if {[catch {eye::crossing $time $values $level $sense [expr {[lindex $time 0] - 1.0}]} found]} {
        if {[string match "eye: no * crossing *" $found]} {
            fail "no $sense crossing of $level from [lindex $time 0] to [lindex $time end] s"
        }
        return -code error $found
    }
    return $found
}

# 10 to 90 % rise of a positive pulse, from its start
proc clamp::rise {time values} {
    lassign [peak $time $values] - top
    if {$top <= 0} {
        fail "pulse peak $top is not above zero"
    }
    if {[lindex $values 0] >= 0.1 * $top} {
        fail "pulse starts at [lindex $values 0], above 10 % of its peak $top"
    }
    set low  [crossing $time $values [expr {0.1 * $top}] rise]
    set high [crossing $time $values [expr {0.9 * $top}] rise]
    return [expr {$high - $low}]
}

# Time from the peak of a positive pulse to its fall below 1/e of the peak
proc clamp::decay {time values} {
    lassign [peak $time $values] start top
    if {$top <= 0} {
        fail "pulse peak $top is not above zero"
    }
    set level [expr {$top / exp(1.0)}]
    if {[catch {eye::crossing $time $values $level fall $start} end]} {
        fail "pulse does not fall below 1/e of its peak ($level) by [lindex $time end] s"
    }
    return [expr {$end - $start}]
}

# Fails unless RISE and DECAY (s) lie in rise_ns and decay_ns
proc clamp::hbm_shape {rise decay} {
    variable rise_ns
    variable decay_ns
    foreach {name value limits} [list rise $rise $rise_ns decay $decay $decay_ns] {
        lassign $limits low high
        if {![real $value]} {
            fail "$name '$value' is not a number"
        }
        # nanoseconds from seconds may land a rounding step short of a limit
        set ns [expr {$value * 1e9}]
        if {$ns < $low * (1 - 1e-12) || $ns > $high * (1 + 1e-12)} {
            fail [format "%s %.5g ns is outside %g to %g ns, so the source is not HBM" $name $ns $low $high]
        }
    }
}

# The network into a short, solved as a series RLC circuit: peak current
# (A) and its time, 10 to 90 % rise and peak to 1/e decay (s)
proc clamp::hbm_short {level} {
    variable hbm_c
    variable hbm_r
    variable hbm_l
    if {![real $level] || $level == 0} {
        fail "HBM level '$level' is not a voltage other than zero"
    }
    set alpha [expr {$hbm_r / (2.0 * $hbm_l)}]
    set square [expr {$alpha * $alpha - 1.0 / ($hbm_l * $hbm_c)}]
    if {$square <= 0} {
        fail "the network rings, not a double exponential"
    }
    set slow [expr {$alpha - sqrt($square)}]
    set fast [expr {$alpha + sqrt($square)}]
    set scale [expr {abs($level) / ($hbm_l * ($fast - $slow))}]
    set current [list apply {{scale slow fast t} {expr {$scale * (exp(-$slow * $t) - exp(-$fast * $t))}}} \
        $scale $slow $fast]
    set at [expr {log($fast / $slow) / ($fast - $slow)}]
    set top [{*}$current $at]
    set times {}
    foreach {level_share low high} [list 0.1 0.0 $at 0.9 0.0 $at [expr {1 / exp(1.0)}] $at [expr {$at + 50.0 / $slow}]] {
        set target [expr {$level_share * $top}]
        set rising [expr {$high <= $at}]
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {([{*}$current $middle] < $target) == $rising} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times [expr {($low + $high) / 2.0}]
    }
    lassign $times t10 t90 tail
    return [dict create peak $top peak_time $at rise [expr {$t90 - $t10}] decay [expr {$tail - $at}]]
}

# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------

# R_on of the lone NMOS (VDS over ID), times the clamp CURRENT at the
# same instant, over the bench's HOLD voltage.  Returns r_on, hand_v and ratio.
proc clamp::hand_check {vds id current hold} {
    foreach {name value} [list "drain voltage" $vds "drain current" $id "clamp current" $current \
                              "hold voltage" $hold] {
        if {![real $value] || $value <= 0} {
            fail "hand check $name '$value' is not above zero"
        }
    }
    set r_on [expr {double($vds) / $id}]
    set hand [expr {$r_on * $current}]
    return [dict create r_on $r_on hand_v $hand ratio [expr {$hand / $hold}]]
}

# Gate over supply in %, defined for a supply above zero
proc clamp::gate_share {gate supply} {
    if {![real $gate] || ![real $supply] || $supply <= 0} {
        fail "gate '$gate' V over supply '$supply' V has no meaning"
    }
    return [expr {100.0 * $gate / $supply}]
}
