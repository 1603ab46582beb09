# ----------------------------------------------------------------------
# clamp.tcl  HBM and power-up sources of the rail clamp benches
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tlp.tcl]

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

# Finite numbers only, since NaN and Inf pass string is double
proc clamp::real {value} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size]} {
        return 0
    }
    return [expr {$size < Inf}]
}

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
