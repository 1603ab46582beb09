# ----------------------------------------------------------------------
# beol_bench.tcl  BEOL capacitance study of the dual-diode styles
# ----------------------------------------------------------------------
#
# Run by signoff as the bench beol on esd_dual_a to esd_dual_d, or alone:
#     tclsh study/beol_bench.tcl ?-netlist CELLS.spice? ?-dir FOLDER? ?-parts base,feol,...?

source [file join [file dirname [file normalize [info script]]] beol.tcl]
source [file join [file dirname [file normalize [info script]]] tlp.tcl]

set kit       [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set python    [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set config    signoff/pad.toml
set style_a   esd_dual_a
set style_d   esd_dual_d
set cut_cells {esd_dual_b esd_dual_c}
set metals    {Metal2 Metal3 Metal4 Metal5}
set grounds   {VDD VSS}
set feol      {Activ.drawing pSD.drawing nSD.drawing NWell.drawing}
set itf_file  [file join $kit libs.tech parasitics itf sg13g2_typ.itf]
set rules     [file join $kit libs.tech magic ihp-sg13g2-extract.tech]
set all_parts {base feol taper eq1 kpex ac}

set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
set header  [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
set folder  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/beol"}]
set parts   $all_parts
foreach {option value} $argv {
    switch -- $option {
        -netlist { set netlist $value }
        -dir     { set folder  $value }
        -parts   { set parts   [split $value ,] }
        default  {
            puts stderr "beol_bench: unknown option $option"
            exit 2
        }
    }
}
foreach part $parts {
    if {$part ni $all_parts} {
        puts stderr "beol_bench: unknown part $part (one of $all_parts)"
        exit 2
    }
}
file mkdir $folder
set folder [file normalize $folder]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc figure {name value} {
    puts [format "%-28s = %.4g" $name $value]
}

proc line {text} {
    puts $text
}

proc ff {farads} {
    return [expr {$farads * 1e15}]
}

proc shell {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[file tail [lindex $args 0]] [lindex $args 1] failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# Extracts CELL from FOLDER/CELL.gds (or build/gds) with signoff's own
# Magic run and returns the netlist.  pex set empty takes the project's
# klayout-pex netlist away, so signoff extracts with Magic.
proc extract {cell name {gds ""}} {
    global config folder
    set out [file join $folder extract $name]
    file delete -force $out
    set args [list signoff extract $config $cell --to $out --out $out/signoff -D pex=]
    if {$gds ne ""} {
        lappend args -D gds=$gds
    }
    shell {*}$args
    return [file join $out $cell.spice]
}

# Number of resistor lines in the subcircuit CELL of PATH.
proc resistors {path cell} {
    set lines [dict get [tlp::read_subckt $path $cell] lines]
    return [llength [lsearch -all -regexp $lines {^[Rr]}]]
}

proc pad_ff {path cell} {
    global grounds
    return [ff [beol::pad_cap [beol::read_caps $path $cell] PAD $grounds]]
}

# ----------------------------------------------------------------------
# C_A against C_D
# ----------------------------------------------------------------------

proc part_base {} {
    global style_a style_d cut_cells c_a c_d folder magic_netlist
    # cells.spice in the bench folder is signoff's own netlist, so Magic's
    # netlist goes to a file of its own
    set magic_netlist [file join $folder magic_cells.spice]
    set handle [open $magic_netlist w]
    foreach cell [list $style_a $style_d {*}$cut_cells] {
        set part [open [extract $cell $cell] r]
        puts $handle [read $part]
        close $part
    }
    close $handle
    set c_a [pad_ff $magic_netlist $style_a]
    set c_d [pad_ff $magic_netlist $style_d]
    set reduction [beol::reduction $c_a $c_d]

    line "PAD wiring capacitance to VDD and VSS, Magic extraction"
    figure c_a_ff $c_a
    figure c_d_ff $c_d
    figure reduction_pct $reduction
    line "reference: the paper's structure D is 30 % below A (its Table V), not a pass mark"
    foreach cell $cut_cells {
        figure c_[string index $cell end]_ff [pad_ff $magic_netlist $cell]
    }
}

# ----------------------------------------------------------------------
# Equal FEOL
# ----------------------------------------------------------------------

proc layer_areas {cell} {
    global python
    set gds build/gds/$cell.gds
    if {![file isfile $gds]} {
        error "no layout $gds"
    }
    set areas [dict create]
    foreach row [split [string trim [shell $python tools/gds_layers.py $gds]] \n] {
        if {![regexp {^(\S+) \d+ \d+ (\S+) (\d+\.\d+)$} $row -> top name area]} {
            error "garbled line from gds_layers.py: \"$row\""
        }
        if {$top ne $cell} {
            error "top cell of $gds is $top, expected $cell"
        }
        dict set areas $name $area
    }
    if {![dict exists $areas Activ.drawing]} {
        error "$gds has no Activ"
    }
    return $areas
}

proc part_feol {} {
    global style_a style_d feol
    set areas_a [layer_areas $style_a]
    set areas_d [layer_areas $style_d]

    line "drawn FEOL area in um2: layer, A, D"
    foreach layer $feol {
        set a [expr {[dict exists $areas_a $layer] ? [dict get $areas_a $layer] : 0.0}]
        set d [expr {[dict exists $areas_d $layer] ? [dict get $areas_d $layer] : 0.0}]
        line [format "  %-14s %10.3f %10.3f" [lindex [split $layer .] 0] $a $d]
    }
    figure feol_difference_um2 [beol::feol_difference $areas_a $areas_d $feol]
}

# ----------------------------------------------------------------------
# Taper gain per metal
# ----------------------------------------------------------------------

proc part_taper {} {
    global metals style_d folder c_a c_d env
    foreach metal $metals {
        set gds [file join $folder flat $metal]
        file delete -force $gds
        set env(CIOPAD_FLAT_METAL) $metal
        set env(CIOPAD_GDS_DIR) $gds
        try {
            shell bash tools/magic.sh gds magic/$style_d.tcl $style_d
        } finally {
            unset env(CIOPAD_FLAT_METAL) env(CIOPAD_GDS_DIR)
        }
        set flat [pad_ff [extract $style_d flat_$metal $gds] $style_d]
        set name [string tolower $metal]
        figure flat_${name}_ff $flat
        figure gain_${name}_pct [beol::gain $flat $c_d $c_a]
    }
}

# ----------------------------------------------------------------------
# Equation (1) against extraction, metal by metal
# ----------------------------------------------------------------------

# Returns METAL -> {D_S LENGTH} of the PAD-to-VDD facing edges of CELL.
proc facing {cell} {
    global python
    set output [shell $python study/beol_geometry.py --facing --cathode VDD build/gds/$cell.gds]
    set rows [split [string trim $output] \n]
    if {[lindex $rows 0] ne "metal net d_s_um length_um min_um total_um"} {
        error "beol_geometry.py printed no facing table for $cell"
    }
    set result [dict create]
    foreach row [lrange $rows 1 end] {
        if {![regexp {^(Metal\d) VDD (\d+\.\d+) (\d+\.\d+) \d+\.\d+ \d+\.\d+$} $row -> metal space length]} {
            error "garbled line from beol_geometry.py: \"$row\""
        }
        dict set result $metal [list $space $length]
    }
    return $result
}

# One metal of CELL alone, extracted by Magic; returns C(PAD, VDD) in fF.
proc layer_coupling {cell metal} {
    global python folder
    set gds [file join $folder layer $cell $metal $cell.gds]
    set out [file join $folder layer $cell $metal $cell.spice]
    shell $python study/beol_geometry.py --layer-only $metal --out $gds build/gds/$cell.gds
    shell bash tools/extract.sh $gds $cell $out
    set caps [beol::read_caps $out $cell]
    if {![dict exists $caps {PAD VDD}]} {
        error "$out: no capacitor between PAD and VDD"
    }
    return [ff [dict get $caps {PAD VDD}]]
}

proc part_eq1 {} {
    global style_a style_d itf_file rules
    set stack [beol::itf $itf_file]

    line "PAD-to-VDD coupling per um of facing length, in aF/um"
    line [format "  %-7s %-5s %6s %6s %5s %8s %8s %9s %7s" \
        metal style d_s t_m ed "eq. (1)" "Magic" extracted "ext/eq"]
    foreach {style cell} [list A $style_a D $style_d] {
        dict for {metal geometry} [facing $cell] {
            lassign $geometry space length
            if {![dict exists $stack $metal]} {
                error "the interconnect stack has no $metal"
            }
            lassign [dict get $stack $metal] thickness er
            set formula   [beol::eq1 $thickness $er $space]
            set rule      [beol::magic_coupling [beol::magic_sidewall $rules $metal] $space]
            set extracted [expr {1000.0 * [layer_coupling $cell $metal] / $length}]
            line [format "  %-7s %-5s %6.3f %6.3f %5.2f %8.1f %8.1f %9.1f %7.2f" \
                $metal $style $space $thickness $er $formula $rule $extracted \
                [expr {$extracted / $formula}]]
        }
    }
}

# ----------------------------------------------------------------------
# Second extraction with klayout-pex
# ----------------------------------------------------------------------

# The signed-off netlist is klayout-pex's, with resistance, and its
# substrate is VSS.
proc part_kpex {} {
    global netlist style_a style_d cut_cells c_a c_d
    if {$netlist eq ""} {
        error "part kpex needs the signed-off netlist (SIGNOFF_NETLIST or -netlist)"
    }
    set result [dict create]
    foreach cell [list $style_a $style_d] {
        set caps [beol::read_caps $netlist $cell 1]
        if {[resistors $netlist $cell] == 0} {
            error "$cell in $netlist has no resistor, so it is not the klayout-pex netlist"
        }
        dict set result $cell [ff [beol::pad_cap $caps PAD {VDD VSS}]]
    }
    if {![info exists c_a]} {
        error "part kpex needs part base"
    }
    set k_a [dict get $result $style_a]
    set k_d [dict get $result $style_d]

    line "PAD wiring capacitance to VDD and VSS, klayout-pex 2.5D (signed-off netlist)"
    figure kpex_c_a_ff $k_a
    figure kpex_c_d_ff $k_d
    figure kpex_reduction_pct [beol::reduction $k_a $k_d]
    figure kpex_over_magic_a [expr {$k_a / $c_a}]
    figure kpex_over_magic_d [expr {$k_d / $c_d}]
    foreach cell $cut_cells {
        set caps [beol::read_caps $netlist $cell 1]
        figure kpex_c_[string index $cell end]_ff [ff [beol::pad_cap $caps PAD {VDD VSS}]]
    }
    foreach {style magic kpex} [list A $c_a $k_a D $c_d $k_d] {
        set ratio [expr {$kpex / $magic}]
        if {abs($ratio - 1.0) > 0.15} {
            line [format "disagreement: %s is %.1f fF in klayout-pex and %.1f fF in Magic, %+.0f %%, beyond 15 %%" \
                $style $kpex $magic [expr {100.0 * ($ratio - 1.0)}]]
        }
    }
}

# ----------------------------------------------------------------------
# PAD capacitance at 1 MHz against the kit's ESD pair
# ----------------------------------------------------------------------

proc pad_cap {name args} {
    global folder header
    global env
    set options [list -dir [file join $folder ac]]
    if {$header ne ""} {
        lappend options -header $header
    }
    if {[info exists env(SIGNOFF_VDD)]} {
        lappend options -vdd $env(SIGNOFF_VDD)
    }
    set output [shell tclsh study/pad_cap.tcl {*}$options {*}$args]
    if {![regexp -line "^${name}_c_ff = (\\S+)$" $output -> value]
        || ![string is double -strict $value] || $value <= 0} {
        error "pad_cap.tcl printed no $name capacitance: [lindex [split [string trim $output] \n] end]"
    }
    return $value
}

proc part_ac {} {
    global magic_netlist style_a style_d
    if {![info exists magic_netlist]} {
        error "part ac needs part base"
    }
    set a   [pad_cap $style_a $magic_netlist $style_a]
    set d   [pad_cap $style_d $magic_netlist $style_d]
    set kit [pad_cap kit_pair -kit]

    line "PAD capacitance at 1 MHz with PAD at VDD - 0.05 V, wiring and junction"
    figure ac_c_a_ff $a
    figure ac_c_d_ff $d
    figure ac_reduction_pct [beol::reduction $a $d]
    figure ac_kit_pair_c_ff $kit
    figure ac_a_over_kit [expr {$a / $kit}]
    figure ac_d_over_kit [expr {$d / $kit}]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if {[catch {
    foreach part $all_parts {
        if {$part in $parts} {
            part_$part
        }
    }
} message]} {
    puts stderr "beol_bench: $message"
    exit 1
}
