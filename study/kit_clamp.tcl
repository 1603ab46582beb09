# ----------------------------------------------------------------------
# kit_clamp.tcl  the kit's supply clamp as deck lines
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] iopadin.tcl]

namespace eval kit_clamp {
    variable here [file dirname [file normalize [info script]]]
    variable kit  [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]

    variable io_netlist [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi]
    variable diodes_lib [file join $kit libs.tech ngspice models diodes.lib]
    variable io_gds     [file join $kit libs.ref sg13g2_io gds sg13g2_io.gds]
    variable io_lef     [file join $kit libs.ref sg13g2_io lef sg13g2_io.lef]
    variable python     [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

    # the pad cell and the cells it holds, with their ports
    variable pad       sg13g2_IOPadVdd
    variable pad_ports {vss vdd iovss iovdd}
    variable cells {
        sg13g2_Clamp_N43N43D4R {iovss iovdd pad gate}
        sg13g2_RCClampResistor {pin1 pin2}
        sg13g2_RCClampInverter {supply ground in out}
    }
    variable clamp_cell sg13g2_Clamp_N43N43D4R

    # pad port -> deck node; iovdd reaches only an empty guard ring
    variable rails {vdd VDD iovss VSS iovdd VDD}
    variable gate_node kit_gate
    variable copy_name sg13g2_io_nott.spi
}

proc kit_clamp::fail {message} {
    return -code error "kit_clamp: $message"
}

# Runs SCRIPT in the caller and gives its error this library's prefix
proc kit_clamp::checked {script} {
    if {[catch {uplevel 1 $script} result]} {
        regsub {^(iopadin|kit_clamp): } $result "" result
        fail $result
    }
    return $result
}

proc kit_clamp::read_netlist {} {
    variable io_netlist
    checked {iopadin::read_file $io_netlist "kit IO netlist"}
}

proc kit_clamp::subckt {text name} {
    variable io_netlist
    checked {iopadin::subckt $text $name $io_netlist}
}

# Instance NAME, nodes and model of a subcircuit call; parameters dropped
proc kit_clamp::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] < 0} {
            lappend words $word
        }
    }
    if {[llength $words] < 3} {
        fail "'$line' is not an instance with nodes and a model"
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# A subcircuit of TEXT that holds no statement
proc kit_clamp::empty {text name} {
    expr {[llength [dict get [subckt $text $name] lines]] == 0}
}

# Fails unless PORT of CELL reaches nothing but empty subcircuits
proc kit_clamp::only_empty {text cell port} {
    set body [subckt $text $cell]
    foreach line [dict get $body lines] {
        lassign [instance $line] name nodes model
        if {$port ni $nodes} {
            continue
        }
        if {![string match -nocase x* $name] || [catch {empty $text $model} hollow] || !$hollow} {
            fail "$port of $cell reaches $name ($model), so it can't be tied to VDD"
        }
    }
}

# ----------------------------------------------------------------------
# Clamp lines
# ----------------------------------------------------------------------

# The instances of the pad cell that the clamp needs, as {name nodes
# model}, after the pad cell and its cells are checked against the
# ports this library expects.
proc kit_clamp::pad_instances {text} {
    variable pad
    variable pad_ports
    variable cells

    set body [subckt $text $pad]
    if {[dict get $body ports] ne $pad_ports} {
        fail "$pad has ports [dict get $body ports], not $pad_ports"
    }
    dict for {cell ports} $cells {
        set found [dict get [subckt $text $cell] ports]
        if {$found ne $ports} {
            fail "$cell has ports $found, not $ports"
        }
    }

    set kept {}
    foreach line [dict get $body lines] {
        lassign [instance $line] name nodes model
        if {"vss" in $nodes} {
            fail "$pad now connects its vss port ($name), which the clamp lines leave out"
        }
        if {[dict exists $cells $model]} {
            if {[dict exists $kept $model]} {
                fail "$pad holds $model twice"
            }
            if {[llength $nodes] != [llength [dict get $cells $model]]} {
                fail "$name in $pad has [llength $nodes] nodes, $model has [llength [dict get $cells $model]] ports"
            }
            dict set kept $model [list $name $nodes $model]
        } elseif {![string match -nocase x* $name] || [catch {empty $text $model} hollow] || !$hollow} {
            fail "$pad holds $name ($model), which is none of [dict keys $cells] nor an empty subcircuit"
        }
    }
    foreach cell [dict keys $cells] {
        if {![dict exists $kept $cell]} {
            fail "$pad holds no $cell"
        }
    }

    # iovdd is tied to VDD, which holds only while it reaches empty cells
    dict for {cell entry} $kept {
        foreach node [lindex $entry 1] port [dict get $cells $cell] {
            if {$node eq "iovdd"} {
                only_empty $text $cell $port
            }
        }
    }
    return [dict values $kept]
}

# Writes the IO netlist copy into FOLDER where it is missing or differs,
# and returns {lines LIST gate EXPR}: the deck lines that put the kit's
# clamp between the deck's nodes VDD and VSS, and its NMOS gate voltage.
proc kit_clamp::clamp {folder} {
    variable diodes_lib
    variable rails
    variable clamp_cell
    variable gate_node
    variable copy_name
    variable cells
    variable pad

    set text [read_netlist]
    set instances [pad_instances $text]
    set diodes [checked {iopadin::read_file $diodes_lib "kit diode models"}]
    lassign [checked {iopadin::without_transit_time $text $diodes}] copy_text

    file mkdir $folder
    set copy [file join [file normalize $folder] $copy_name]
    if {![file isfile $copy] || [iopadin::read_file $copy "netlist copy"] ne $copy_text} {
        set channel [open $copy w]
        puts -nonewline $channel $copy_text
        close $channel
    }

    set gate ""
    foreach entry $instances {
        lassign $entry name nodes model
        if {$model eq $clamp_cell} {
            set gate [lindex $nodes [lsearch -exact [dict get $cells $model] gate]]
        }
    }

    # The kit's rppd body node sub! is open in the netlist, and a floating
    # node makes the transient matrix singular, so it is tied to VSS.
    set lines [list \
        "* the kit's supply clamp as $pad connects it; its iovdd reaches only an empty guard ring and is tied to VDD" \
        ".include \"$copy\"" \
        ".global sub!" \
        "Vkit_sub sub! VSS 0"]
    foreach entry $instances {
        lassign $entry name nodes model
        set mapped {}
        foreach node $nodes {
            if {[dict exists $rails $node]} {
                lappend mapped [dict get $rails $node]
            } elseif {$node eq $gate} {
                lappend mapped $gate_node
            } else {
                lappend mapped kit_$node
            }
        }
        lappend lines "Xkit_[string range $name 1 end] [join $mapped] $model"
    }
    return [dict create lines $lines gate "v($gate_node)"]
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# CELL -> MODEL -> {count N width_um W} of the devices inside each of the
# three cells, subcircuits of the IO netlist followed down
proc kit_clamp::devices {} {
    variable cells
    set text [read_netlist]
    set defined [subckt_names $text]
    set result [dict create]
    foreach cell [dict keys $cells] {
        set found [dict create]
        collect $text $defined $cell found
        if {[dict size $found] == 0} {
            fail "$cell holds no device"
        }
        dict set result $cell $found
    }
    return $result
}

proc kit_clamp::subckt_names {text} {
    set names {}
    foreach line [iopadin::statements $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc kit_clamp::collect {text defined cell variable {depth 0}} {
    upvar 1 $variable found
    if {$depth > 20} {
        fail "subcircuits nest deeper than 20 below $cell"
    }
    foreach line [dict get [subckt $text $cell] lines] {
        lassign [instance $line] name nodes model
        if {[string match -nocase x* $name] && $model in $defined} {
            collect $text $defined $model found [expr {$depth + 1}]
            continue
        }
        set width 0.0
        if {[regexp {(?:^|\s)w=(\S+)} $line -> value]} {
            set width [expr {[checked {iopadin::length $value}] * 1e6}]
        }
        if {![dict exists $found $model]} {
            dict set found $model [dict create count 0 width_um 0.0]
        }
        dict with found $model {
            incr count
            set width_um [expr {$width_um + $width}]
        }
    }
}

# ----------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------

# MACRO -> {width_um W height_um H} of every macro with a SIZE in a LEF
proc kit_clamp::lef_sizes {path} {
    set text [checked {iopadin::read_file $path "kit IO LEF"}]
    set sizes [dict create]
    set macro ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
            }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                lassign $words - width by height
                if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]
                        || $width <= 0 || $height <= 0} {
                    fail "$path:$number: SIZE of $macro is not 'W BY H' above zero: [string trim $line]"
                }
                if {[dict exists $sizes $macro]} {
                    fail "$path:$number: $macro has a second SIZE"
                }
                dict set sizes $macro [dict create width_um $width height_um $height]
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
        }
    }
    return $sizes
}

# CELL -> {width_um W height_um H frame boundary|extent} from the IO GDS,
# read by the KLayout helper
proc kit_clamp::gds_sizes {names} {
    variable io_gds
    variable python
    variable here
    set helper [file join $here kit_cell_areas.py]
    if {[catch {exec $python $helper $io_gds {*}$names 2>@1} output]} {
        fail [lindex [split [string trim $output] \n] 0]
    }
    set sizes [dict create]
    foreach row [split [string trim $output] \n] {
        if {[llength $row] != 4 || ![string is double -strict [lindex $row 1]]
                || ![string is double -strict [lindex $row 2]] || [lindex $row 3] ni {boundary extent}} {
            fail "kit_cell_areas.py printed '$row', not CELL WIDTH HEIGHT FRAME"
        }
        lassign $row cell width height frame
        dict set sizes $cell [dict create width_um $width height_um $height frame $frame]
    }
    foreach name $names {
        if {![dict exists $sizes $name]} {
            fail "kit_cell_areas.py printed no size for $name"
        }
    }
    return $sizes
}

# CELL -> {area_um2 A width_um W height_um H source TEXT} for the three
# cells (the LEF's SIZE where the LEF has the cell, else the IO GDS) and
# for the pad cell (its LEF SIZE)
proc kit_clamp::areas {} {
    variable cells
    variable pad
    variable io_lef
    set lef [lef_sizes $io_lef]
    if {![dict exists $lef $pad]} {
        fail "$io_lef has no SIZE for $pad"
    }

    set result [dict create]
    set from_gds {}
    foreach cell [dict keys $cells] {
        if {[dict exists $lef $cell]} {
            dict set result $cell [dict merge [dict get $lef $cell] {source "LEF SIZE"}]
        } else {
            lappend from_gds $cell
        }
    }
    if {[llength $from_gds] > 0} {
        dict for {cell size} [gds_sizes $from_gds] {
            set source [expr {[dict get $size frame] eq "boundary" ? "GDS prBoundary" : "GDS extent of every layer"}]
            dict set result $cell [dict create width_um [dict get $size width_um] \
                height_um [dict get $size height_um] source $source]
        }
    }
    dict set result $pad [dict merge [dict get $lef $pad] {source "LEF SIZE"}]

    dict for {cell size} $result {
        dict set result $cell area_um2 [expr {[dict get $size width_um] * [dict get $size height_um]}]
    }
    return $result
}
