# ----------------------------------------------------------------------
# kit_anchor_bench.tcl  kit cells' Liberty figures beside a slice cell
# ----------------------------------------------------------------------
#
# Run by signoff as the bench kit_anchor, or alone:
#     tclsh study/kit_anchor_bench.tcl -corner tt -netlist CELLS.spice
#         ?-cell rx_cml_in -pin OUTP -related INP? ?-energy none? ?-load 20? ?-slews 20,50?

source [file join [file dirname [file normalize [info script]]] kit_liberty.tcl]

set kit      [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set stdcells [file join $kit libs.ref sg13g2_stdcell lib]
set io_cells [file join $kit libs.ref sg13g2_io lib]

# corner -> kit standard-cell and IO Liberty
set kit_libraries {
    tt {sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_io_typ_1p2V_3p3V_25C.lib}
    ss {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_io_slow_1p08V_3p0V_125C.lib}
}

set buffer  {sg13g2_buf_2 X A}
set pad_in  {sg13g2_IOPadIn p2c pad}

set corner  [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
set vdd     [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]
set temp    [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : ""}]
set cell    rx_cml_in
set pin     OUTP
set related INP
set energy  liberty
set load    20
set slews   {20 50}
set library_pattern "lib/ciopadslice_%s.lib"
foreach {option value} $argv {
    switch -- $option {
        -corner  { set corner $value }
        -netlist { set netlist $value }
        -cell    { set cell $value }
        -pin     { set pin $value }
        -related { set related $value }
        -energy  { set energy $value }
        -load    { set load $value }
        -slews   { set slews [split $value ,] }
        -lib     { set library_pattern $value }
        -kit     { set kit $value; set stdcells [file join $kit libs.ref sg13g2_stdcell lib]; set io_cells [file join $kit libs.ref sg13g2_io lib] }
        default  {
            puts stderr "kit_anchor_bench: unknown option $option"
            exit 2
        }
    }
}
if {![dict exists $kit_libraries $corner]} {
    puts stderr "kit_anchor_bench: corner '$corner' is not one of [dict keys $kit_libraries] (SIGNOFF_CORNER or -corner)"
    exit 2
}
if {$energy ni {liberty none}} {
    puts stderr "kit_anchor_bench: -energy is liberty or none, not '$energy'"
    exit 2
}
if {[llength $slews] != 2} {
    puts stderr "kit_anchor_bench: -slews takes two slews in ps, not '$slews'"
    exit 2
}
foreach number [list $load {*}$slews] {
    if {![string is double -strict $number] || $number <= 0} {
        puts stderr "kit_anchor_bench: '$number' is not a slew or load above zero"
        exit 2
    }
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Lines that are not figures hold no '=', which signoff would read as one.
proc figure {name value} {
    puts [format "%-28s = %.5g" $name $value]
}

proc line {text} {
    if {[string first = $text] >= 0} {
        error "printout line holds '=': $text"
    }
    puts $text
}

proc tag {value} {
    return [string map {. p} [format %g $value]]ps
}

# The netlist signoff hands over must hold the cell whose Liberty is read.
proc check_netlist {path cell} {
    if {$path eq "" || ![file isfile $path]} {
        error "no netlist '$path' (SIGNOFF_NETLIST or -netlist)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell](\\s|$)" $text]} {
        error "$path holds no subcircuit $cell"
    }
}

# The Liberty must be the corner's: its nominal voltage and temperature
# against signoff's.
proc check_corner {library} {
    global vdd temp
    set path [dict get $library path]
    if {$vdd ne "" && abs([dict get $library voltage] - $vdd) > 1e-3} {
        error "[file tail $path] is for [dict get $library voltage] V, the corner for $vdd V"
    }
    set nominal [dict get $library temperature]
    if {$temp ne "" && [string is double -strict $nominal] && abs($nominal - $temp) > 0.5} {
        error "[file tail $path] is for $nominal C, the corner for $temp C"
    }
}

# The first slew falls back to the table's least where it is below it;
# any other point outside the table is an error of the reader.
proc slew_points {library cell_name pin_name related_pin} {
    global slews
    set least [lindex [dict get [kit_liberty::ranges $library $cell_name $pin_name $related_pin] slew] 0]
    lassign $slews first second
    set points [list $first $first $second $second]
    if {$first < $least - 1e-9 * $least} {
        line [format "  %g ps is below the least slew of %s, %.4g ps, which its %s figures use" \
            $first $cell_name $least [tag $first]]
        lset points 1 $least
    }
    return $points
}

# Delay and energy figures of one arc under the name PREFIX
proc arc_figures {prefix library cell_name pin_name related_pin {with_energy 1}} {
    global load
    set volts [dict get $library voltage]
    set first_used ""
    foreach {asked used} [slew_points $library $cell_name $pin_name $related_pin] {
        set delay [kit_liberty::delay $library $cell_name $pin_name $related_pin $used $load]
        line [format "  %s -> %s at %.4g ps and %g fF: rise %.2f ps, fall %.2f ps, slower edge %s" \
            $related_pin $pin_name $used $load [dict get $delay rise_ps] [dict get $delay fall_ps] [dict get $delay edge]]
        figure ${prefix}_delay_[tag $asked]_ps [dict get $delay worst_ps]
        figure ${prefix}_delay_mean_[tag $asked]_ps [dict get $delay mean_ps]
        if {$first_used eq ""} {
            set first_used $used
        }
    }
    if {$with_energy} {
        set parts [kit_liberty::energy $library $cell_name $pin_name $related_pin $first_used $load $volts]
        line [format "  energy per transition at %.4g ps and %g fF: internal %.3f fJ, load C V^2 / 2 at %.3g V %.3f fJ" \
            $first_used $load [dict get $parts internal_fj] $volts [dict get $parts load_fj]]
        figure ${prefix}_energy_fj [dict get $parts energy_fj]
    }
    figure ${prefix}_input_cap_ff [kit_liberty::input_cap $library $cell_name $related_pin]
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

proc anchors {} {
    global kit_libraries corner stdcells io_cells buffer pad_in cell pin related energy load netlist library_pattern

    check_netlist $netlist $cell
    lassign [dict get $kit_libraries $corner] stdcell_name io_name
    set stdcell_library [kit_liberty::library [file join $stdcells $stdcell_name]]
    set io_library      [kit_liberty::library [file join $io_cells $io_name]]
    set own_library     [kit_liberty::library [format $library_pattern $corner]]
    foreach library [list $stdcell_library $io_library $own_library] {
        check_corner $library
    }

    line "Kit anchors at corner $corner, from Liberty tables (stretch figures, never a pass mark)"
    line "  slews are input transitions as each library measures them, loads are output loads"

    lassign $buffer buffer_cell buffer_pin buffer_related
    line ""
    line "$buffer_cell from $stdcell_name"
    arc_figures buf $stdcell_library $buffer_cell $buffer_pin $buffer_related

    line ""
    line "$cell from [file tail [dict get $own_library path]]"
    if {$energy eq "liberty"} {
        arc_figures cell $own_library $cell $pin $related
    } else {
        if {[kit_liberty::has_internal_power $own_library $cell $pin $related]} {
            error "$cell has internal power in [dict get $own_library path], so -energy none does not hold"
        }
        arc_figures cell $own_library $cell $pin $related 0
        line "  the library holds no internal power for $cell, so its static power stands in for energy"
        figure cell_static_uw [expr {[kit_liberty::leakage $own_library $cell] / 1000.0}]
    }

    lassign $pad_in pad_cell pad_pin pad_related
    set ranges [kit_liberty::ranges $io_library $pad_cell $pad_pin $pad_related]
    set pad_slew [lindex [dict get $ranges slew] 0]
    set pad_load [expr {max($load, [lindex [dict get $ranges load] 0])}]
    set delay [kit_liberty::delay $io_library $pad_cell $pad_pin $pad_related $pad_slew $pad_load]
    set parts [kit_liberty::energy $io_library $pad_cell $pad_pin $pad_related $pad_slew $pad_load [dict get $io_library voltage]]
    line ""
    line "$pad_cell from $io_name"
    if {$pad_load > $load} {
        line [format "  %g fF is below the least load of %s, so its figures are at %.4g fF" $load $pad_cell $pad_load]
    }
    line [format "  %s -> %s at its least slew %.4g ps and %.4g fF: rise %.2f ps, fall %.2f ps, slower edge %s" \
        $pad_related $pad_pin $pad_slew $pad_load [dict get $delay rise_ps] [dict get $delay fall_ps] [dict get $delay edge]]
    line [format "  energy per transition: internal %.3f fJ over both supplies, load %.3f fJ" \
        [dict get $parts internal_fj] [dict get $parts load_fj]]
    figure iopad_delay_ps [dict get $delay worst_ps]
    figure iopad_delay_mean_ps [dict get $delay mean_ps]
    figure iopad_energy_fj [dict get $parts energy_fj]
    figure iopad_cap_ff [kit_liberty::input_cap $io_library $pad_cell $pad_related]
}

if {[catch anchors message]} {
    puts stderr "kit_anchor_bench: $message"
    exit 1
}
