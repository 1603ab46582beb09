# ----------------------------------------------------------------------
# clamp_bench.tcl  HBM, power-up and step bench of the rail clamp
# ----------------------------------------------------------------------
#
# Run by signoff as the bench clamp at each corner, or alone:
#     tclsh study/clamp_bench.tcl -header HEADER -netlist CELLS.spice -corner tt
#         -vdd 1.2 -temp 25 ?-dir FOLDER? ?-clamp clamp_rc|kit? ?-diodes lumped|network?

set here [file dirname [file normalize [info script]]]
source [file join $here clamp.tcl]

set kit_script [file join $here kit_clamp.tcl]

# HBM zap, PAD positive against VSS
set hbm_level 2000.0
set hbm_stop  1.5e-6
set hbm_read  1e-6

# power-up ramp, the highest supply of every corner
set ramp_level 1.32
set ramp_stop  3e-6

# triggered current
set trigger_level 3.0
set trigger_read  100e-9
set trigger_stop  200e-9

# timers, powered
set timer_stop  4e-6
set det_share   0.632

# hand check device: the clamp's NMOS as one lone device
set nmos_model     sg13_lv_nmos
set nmos_width_um  1000
set nmos_length_um 0.13
set nmos_fingers   64

set environment [dict create]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {[info exists env($name)]} {
        dict set environment $name $env($name)
    }
}
if {[catch {clamp::options $argv $environment} settings]} {
    puts stderr "clamp_bench: $settings"
    exit 2
}
dict with settings {}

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

# Runs the deck TEXT as NAME in its own folder on one thread, and
# returns its log.
proc simulate {name text} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    ngspice::init_file $run
    set here [pwd]
    cd $run
    try {
        set output [ngspice::run_deck $run $name $text]
    } finally {
        cd $here
    }
    if {![regexp -line {^num_threads=1\s*$} $output]} {
        error "ngspice did not confirm num_threads=1 on $name.sp, see [file join $run $name.log]"
    }
    return $output
}

# Runs a transient deck made by SCRIPT (with the wave path appended)
# and returns its wave columns NAMES.
proc transient {name names stop script} {
    global folder
    set wave [file join $folder $name $name.txt]
    file delete $wave
    simulate $name [{*}$script $wave]
    return [clamp::wave $wave $names $stop]
}

proc supply_names {clamp} {
    set names {vdd clamp gate}
    if {[dict exists $clamp detector]} {
        lappend names detector
    }
    return $names
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc hbm_run {head clamp} {
    global netlist diodes hbm_level hbm_stop hbm_read
    if {$diodes eq "network"} {
        set lines [clamp::diode_lines $netlist esd_dual_d]
    } else {
        set lines [clamp::lumped_lines $netlist esd_dual_d]
    }
    set wave [transient hbm {vdd vss pad zap clamp gate} $hbm_stop \
        [list clamp::hbm_deck $head $lines $clamp $hbm_level $hbm_stop]]
    set time [dict get $wave time]
    set supply [lmap high [dict get $wave vdd] low [dict get $wave vss] {expr {$high - $low}}]
    set gate [lmap value [dict get $wave gate] low [dict get $wave vss] {expr {$value - $low}}]

    set zap [dict get $wave zap]
    lassign [clamp::peak $time $zap] zap_time zap_peak
    set rise [clamp::rise $time $zap]
    set decay [clamp::decay $time $zap]
    lassign [clamp::peak $time $supply] hold_time hold
    lassign [clamp::peak $time [dict get $wave pad]] - pad_peak
    set supply_read [eye::value_at $time $supply $hbm_read]
    set gate_read [eye::value_at $time $gate $hbm_read]
    set short [clamp::hbm_short $hbm_level]

    line ""
    line [format "HBM %g V into PAD against VSS, VDD floating, through esd_dual_d's up diode (%s), to %g us" \
        $hbm_level [expr {$diodes eq "network" ? "extracted network" : "lumped"}] [expr {$hbm_stop * 1e6}]]
    line [format "  zap current peaks at %.4f A at %.2f ns; the network into a short peaks at %.4f A at %.2f ns (%+.2f %%)" \
        $zap_peak [expr {$zap_time * 1e9}] [dict get $short peak] [expr {[dict get $short peak_time] * 1e9}] \
        [expr {100.0 * ($zap_peak / [dict get $short peak] - 1)}]]
    line [format "  rise 10 to 90 %% %.3f ns, into a short %.3f ns, L/R times ln 9 without the capacitor %.3f ns" \
        [expr {$rise * 1e9}] [expr {[dict get $short rise] * 1e9}] [expr {1e9 * log(9.0) * $clamp::hbm_l / $clamp::hbm_r}]]
    line [format "  decay from the peak to 1/e of it %.2f ns, into a short %.2f ns" \
        [expr {$decay * 1e9}] [expr {[dict get $short decay] * 1e9}]]
    line [format "  VDD - VSS peaks at %.4f V at %.2f ns, with the gate at %.4f V and %.4f A in the clamp" \
        $hold [expr {$hold_time * 1e9}] [eye::value_at $time $gate $hold_time] \
        [eye::value_at $time [dict get $wave clamp] $hold_time]]
    line [format "  at %g us VDD - VSS is %.4f V with the gate at %.4f V" [expr {$hbm_read * 1e6}] $supply_read $gate_read]
    clamp::hbm_shape $rise $decay

    figure hold_v $hold
    figure gate_1us_pct [clamp::gate_share $gate_read $supply_read]
    figure clamp_1us_ma [expr {1e3 * [eye::value_at $time [dict get $wave clamp] $hbm_read]}]
    figure peak_a $zap_peak
    figure rise_ns [expr {$rise * 1e9}]
    figure decay_ns [expr {$decay * 1e9}]
    figure pad_peak_v $pad_peak
    return [dict create hold $hold vds [eye::value_at $time $supply $hold_time] \
                vgs [eye::value_at $time $gate $hold_time] \
                clamp_at_hold [eye::value_at $time [dict get $wave clamp] $hold_time]]
}

proc ramp_run {head clamp} {
    global ramp_level ramp_stop
    set source [clamp::ramp_lines $ramp_level VDD $ramp_stop]
    set wave [transient ramp [supply_names $clamp] $ramp_stop \
        [list clamp::supply_deck $head $clamp $source ramp $ramp_stop]]
    set time [dict get $wave time]
    set current [dict get $wave clamp]
    lassign [clamp::peak $time $current] peak_time peak
    line ""
    line [format "power-up ramp of VDD from 0 to %g V in %g us, held to %g us" \
        $ramp_level [expr {$clamp::ramp_s * 1e6}] [expr {$ramp_stop * 1e6}]]
    line [format "  clamp current peaks at %.4f mA at %.3f us" [expr {$peak * 1e3}] [expr {$peak_time * 1e6}]]
    figure ramp_peak_ma [expr {$peak * 1e3}]
    figure ramp_end_ua [expr {1e6 * [eye::value_at $time $current $ramp_stop]}]
}

# Wave of the clamp alone on a 1 ns step of VDD from 0 V to LEVEL
proc stepped {name head clamp level stop} {
    set source [clamp::step_lines $level VDD $stop]
    return [transient $name [supply_names $clamp] $stop \
        [list clamp::supply_deck $head $clamp $source step $stop]]
}

proc trigger_run {head clamp} {
    global trigger_level trigger_read trigger_stop
    set wave [stepped trigger $head $clamp $trigger_level $trigger_stop]
    set time [dict get $wave time]
    set current [eye::value_at $time [dict get $wave clamp] $trigger_read]
    line ""
    line [format "VDD stepped from 0 to %g V in 1 ns at time zero, read %g ns later" \
        $trigger_level [expr {$trigger_read * 1e9}]]
    line [format "  gate at %.4f V" [eye::value_at $time [dict get $wave gate] $trigger_read]]
    figure current_3v_a $current
}

proc timer_run {head clamp} {
    global vdd timer_stop det_share
    set wave [stepped timer $head $clamp $vdd $timer_stop]
    set time [dict get $wave time]
    line ""
    line [format "VDD stepped from 0 to the corner's %g V in 1 ns at time zero, to %g us" $vdd [expr {$timer_stop * 1e6}]]
    if {[dict exists $clamp detector]} {
        if {[catch {clamp::crossing $time [dict get $wave detector] [expr {$det_share * $vdd}] rise} det]} {
            error "the detector does not reach [expr {100 * $det_share}] % of VDD in the timer run ($det)"
        }
        line [format "  detector reaches %.1f %% of VDD at %.2f ns" [expr {100 * $det_share}] [expr {$det * 1e9}]]
        figure det_tau_ns [expr {$det * 1e9}]
    } else {
        line "  the clamp names no detector node, so det_tau_ns is not printed"
    }
    if {[catch {clamp::crossing $time [dict get $wave gate] [expr {$vdd / 2.0}] fall} release]} {
        error "the gate does not fall below VDD/2 in the timer run ($release)"
    }
    line [format "  gate falls below VDD/2 at %.3f us" [expr {$release * 1e6}]]
    figure hold_us [expr {$release * 1e6}]
}

proc hand_run {hbm} {
    global header temp nmos_model nmos_width_um nmos_length_um nmos_fingers
    set hand [dict create model $nmos_model width_um $nmos_width_um length_um $nmos_length_um fingers $nmos_fingers]
    set vgs [dict get $hbm vgs]
    set vds [dict get $hbm vds]
    set output [simulate hand [clamp::nmos_deck $header $temp $hand $vgs $vds]]
    set id [dict get [ngspice::measures $output id "the hand check's log"] id]
    set check [clamp::hand_check $vds $id [dict get $hbm clamp_at_hold] [dict get $hbm hold]]
    line ""
    line [format "hand check: one %s of %g um in %d fingers, l %g um, at the HBM peak of VDD - VSS" \
        $nmos_model $nmos_width_um $nmos_fingers $nmos_length_um]
    line [format "  gate %.4f V and drain %.4f V give %.4f A, so R_on is %.4f ohm" $vgs $vds $id [dict get $check r_on]]
    line [format "  R_on times the clamp current of %.4f A at that instant" [dict get $hbm clamp_at_hold]]
    figure hand_v [dict get $check hand_v]
    figure hand_ratio [dict get $check ratio]
}

# Area and devices of the kit's three clamp cells, which the datasheet
# sets beside clamp_rc's
proc kit_cells {} {
    line ""
    line "the kit's clamp cells"
    set total 0.0
    dict for {cell size} [kit_clamp::areas] {
        line [format "  %-34s %8.1f um2 (%s)" $cell [dict get $size area_um2] [dict get $size source]]
        if {$cell ne $kit_clamp::pad} {
            set total [expr {$total + [dict get $size area_um2]}]
        }
    }
    dict for {cell models} [kit_clamp::devices] {
        dict for {model use} $models {
            line "  $cell holds $model: $use"
        }
    }
    figure area_um2 $total
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

proc bench {} {
    global header netlist folder corner vdd temp clamp kit_script
    foreach {what path} [list "model header" $header netlist $netlist] {
        if {![file isfile $path]} {
            error "no $what '$path'"
        }
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set folder [file normalize $folder]

    if {$clamp eq "kit"} {
        set device [clamp::kit $kit_script [file join $folder kit_clamp]]
    } else {
        set device [clamp::check_clamp [clamp::clamp_rc]]
    }
    set head [clamp::head "$clamp at $corner" $header $netlist $temp]
    line "clamp $clamp at corner $corner, VDD $vdd V, $temp C"
    line "  gate [dict get $device gate], clamp current read into its VDD"

    set hbm [hbm_run $head $device]
    ramp_run $head $device
    trigger_run $head $device
    timer_run $head $device
    if {$clamp eq "clamp_rc"} {
        hand_run $hbm
    } else {
        line ""
        line "no hand check: its device is the lv NMOS of clamp_rc"
        kit_cells
    }
}

if {[catch bench message]} {
    puts stderr "clamp_bench: $message"
    exit 1
}
