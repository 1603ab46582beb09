# ----------------------------------------------------------------------
# kit_liberty.tcl  delay, energy and pin tables from Liberty files
# ----------------------------------------------------------------------

namespace eval kit_liberty {
    variable libraries [dict create]
    variable cells     [dict create]

    # template variables by axis
    variable slew_variables {input_net_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}
}

proc kit_liberty::fail {message} {
    return -code error "kit_liberty: $message"
}

# ----------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------

# Comments and line continuations go first, so a string that runs over
# several lines is one token.  Quotes are kept on string tokens.
proc kit_liberty::tokens {text path} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0} {
        fail "$path: comment without an end"
    }
    regsub -all {\\[ \t\r]*\n} $text " " text
    set pattern {"[^"]*"|[(){};:,]|[^\s(){};:,"]+|"}
    set tokens [regexp -all -inline -- $pattern $text]
    set quote [lsearch -exact $tokens "\""]
    if {$quote >= 0} {
        fail "$path: string without an end quote near '[lrange $tokens [expr {max(0, $quote - 4)}] $quote]'"
    }
    return $tokens
}

proc kit_liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Index of the closing brace for every opening brace of TOKENS
proc kit_liberty::brace_pairs {tokens path} {
    set opens  [lsearch -all -exact $tokens "\{"]
    set closes [lsearch -all -exact $tokens "\}"]
    set marks {}
    foreach index $opens {
        lappend marks [list $index 1]
    }
    foreach index $closes {
        lappend marks [list $index -1]
    }
    set pairs [dict create]
    set stack {}
    foreach mark [lsort -integer -index 0 $marks] {
        lassign $mark index kind
        if {$kind == 1} {
            lappend stack $index
        } elseif {[llength $stack] == 0} {
            fail "$path: closing brace without an opening one"
        } else {
            dict set pairs [lindex $stack end] $index
            set stack [lrange $stack 0 end-1]
        }
    }
    if {[llength $stack] > 0} {
        fail "$path: [llength $stack] group(s) without a closing brace"
    }
    return $pairs
}

# ----------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------

# Parses the statements of TOKENS from FIRST up to LAST (exclusive) into
# a group: attributes (simple, NAME -> value), complex (NAME -> list of
# argument lists) and groups (list of {kind args first last body}).
# Groups whose kind is in SHALLOW keep their token range and no body.
proc kit_liberty::statements {tokens pairs first last path {shallow {}}} {
    set attributes [dict create]
    set complex    [dict create]
    set groups     {}
    set index $first
    while {$index < $last} {
        set name [lindex $tokens $index]
        if {[string index $name 0] eq "\"" || $name in {( ) \{ \} ; : ,}} {
            fail "$path: unexpected '$name' where a statement starts"
        }
        set next [lindex $tokens [expr {$index + 1}]]
        if {$next eq ":"} {
            set end [lsearch -exact -start $index $tokens ";"]
            if {$end < 0 || $end > $last} {
                fail "$path: attribute $name has no ';'"
            }
            set words [lrange $tokens [expr {$index + 2}] [expr {$end - 1}]]
            if {[llength $words] == 0 || [lsearch -regexp $words {^[(){}:]$}] >= 0} {
                fail "$path: garbled value of attribute $name: '[join $words]'"
            }
            dict set attributes $name [join [lmap word $words {unquote $word}]]
            set index [expr {$end + 1}]
        } elseif {$next eq "("} {
            set close [lsearch -exact -start $index $tokens ")"]
            if {$close < 0 || $close > $last} {
                fail "$path: $name ( has no ')'"
            }
            set arguments {}
            foreach token [lrange $tokens [expr {$index + 2}] [expr {$close - 1}]] {
                if {$token eq ","} {
                    continue
                }
                if {$token in {( \{ \} ; :}} {
                    fail "$path: garbled arguments of $name near '$token'"
                }
                lappend arguments [unquote $token]
            }
            set after [lindex $tokens [expr {$close + 1}]]
            if {$after eq "\{"} {
                set open [expr {$close + 1}]
                set end [dict get $pairs $open]
                if {$end >= $last} {
                    fail "$path: group $name ($arguments) runs past its parent"
                }
                if {$name in $shallow} {
                    lappend groups [list $name $arguments [expr {$open + 1}] $end {}]
                } else {
                    set body [statements $tokens $pairs [expr {$open + 1}] $end $path $shallow]
                    lappend groups [list $name $arguments [expr {$open + 1}] $end $body]
                }
                set index [expr {$end + 1}]
            } elseif {$after eq ";"} {
                dict lappend complex $name $arguments
                set index [expr {$close + 2}]
            } else {
                fail "$path: $name ($arguments) is followed by '$after', not ';' or '\{'"
            }
        } else {
            fail "$path: '$name' is followed by '$next', not ':' or '('"
        }
    }
    return [dict create attributes $attributes complex $complex groups $groups]
}

# Groups of KIND in BODY, optionally only those named NAME
proc kit_liberty::children {body kind {name ""}} {
    set found {}
    foreach group [dict get $body groups] {
        lassign $group group_kind arguments
        if {$group_kind ne $kind} {
            continue
        }
        if {$name eq "" || $name in $arguments} {
            lappend found $group
        }
    }
    return $found
}

proc kit_liberty::attribute {body name {default ""}} {
    if {[dict exists $body attributes $name]} {
        return [dict get $body attributes $name]
    }
    return $default
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

# Reads PATH once and returns its library: the path, name, simple
# attributes, units, nominal voltage and temperature, supplies
# (voltage_map), templates and the token ranges of its cells.
proc kit_liberty::library {path} {
    variable libraries
    set path [file normalize $path]
    if {[dict exists $libraries $path]} {
        return [dict get $libraries $path]
    }
    if {![file isfile $path]} {
        fail "no Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tokens [tokens $text $path]
    set pairs [brace_pairs $tokens $path]
    if {[lrange $tokens 0 1] ne {library (} || ![dict exists $pairs [lsearch -exact $tokens "\{"]]} {
        fail "$path: does not start with a library group"
    }
    set open [lsearch -exact $tokens "\{"]
    set end [dict get $pairs $open]
    if {$end != [llength $tokens] - 1} {
        fail "$path: text after the library group"
    }
    set body [statements $tokens $pairs [expr {$open + 1}] $end $path {cell}]

    set library [dict create path $path name [lindex $tokens 2] tokens $tokens pairs $pairs \
                     attributes [dict get $body attributes]]
    dict set library units [units $body $path]
    set nominal [attribute $body nom_voltage]
    if {![string is double -strict $nominal]} {
        fail "$path: no nom_voltage"
    }
    dict set library voltage [expr {$nominal * [dict get $library units voltage_v]}]
    dict set library temperature [attribute $body nom_temperature]
    set voltages [dict create]
    if {[dict exists $body complex voltage_map]} {
        foreach arguments [dict get $body complex voltage_map] {
            lassign $arguments supply value
            if {[llength $arguments] != 2 || ![string is double -strict $value]} {
                fail "$path: voltage_map ($arguments) is not a supply and a voltage"
            }
            dict set voltages $supply [expr {$value * [dict get $library units voltage_v]}]
        }
    }
    dict set library supplies $voltages

    set templates [dict create]
    foreach group [concat [children $body lu_table_template] [children $body power_lut_template]] {
        lassign $group kind arguments first last template
        set variables {}
        set indices {}
        foreach number {1 2 3} {
            set variable [attribute $template variable_$number]
            if {$variable eq ""} {
                break
            }
            lappend variables $variable
            lappend indices [index_values $template index_$number "template [lindex $arguments 0]" $path]
        }
        dict set templates [lindex $arguments 0] [dict create variables $variables indices $indices]
    }
    dict set library templates $templates

    set cells [dict create]
    foreach group [children $body cell] {
        lassign $group kind arguments first last
        dict set cells [lindex $arguments 0] [list $first $last]
    }
    dict set library cells $cells
    dict set libraries $path $library
    return $library
}

# Scale factors of the library's units: time to ps, capacitance to fF,
# voltage to V, leakage power to nW and energy to fJ.  Liberty's
# internal energy is in capacitive_load_unit times voltage_unit squared.
proc kit_liberty::units {body path} {
    set time [string tolower [attribute $body time_unit]]
    if {![regexp {^([0-9.]+)\s*(fs|ps|ns|us)$} $time -> count unit] || ![string is double -strict $count]} {
        fail "$path: time_unit '[attribute $body time_unit]' is missing or not understood"
    }
    set time_ps [expr {$count * [dict get {fs 1e-3 ps 1.0 ns 1e3 us 1e6} $unit]}]

    if {![dict exists $body complex capacitive_load_unit]} {
        fail "$path: no capacitive_load_unit"
    }
    set arguments [lindex [dict get $body complex capacitive_load_unit] 0]
    lassign $arguments count unit
    set unit [string tolower $unit]
    if {[llength $arguments] != 2 || ![string is double -strict $count] || $unit ni {ff pf}} {
        fail "$path: capacitive_load_unit ($arguments) is not understood"
    }
    set cap_ff [expr {$count * ($unit eq "pf" ? 1000.0 : 1.0)}]

    set voltage [string tolower [attribute $body voltage_unit 1V]]
    if {![regexp {^([0-9.]+)\s*(mv|v)$} $voltage -> count unit] || ![string is double -strict $count]} {
        fail "$path: voltage_unit '$voltage' is not understood"
    }
    set voltage_v [expr {$count * ($unit eq "mv" ? 1e-3 : 1.0)}]

    set leakage [string tolower [attribute $body leakage_power_unit]]
    if {![regexp {^([0-9.]+)\s*(fw|pw|nw|uw|mw|w)$} $leakage -> count unit] || ![string is double -strict $count]} {
        fail "$path: leakage_power_unit '[attribute $body leakage_power_unit]' is missing or not understood"
    }
    set leakage_nw [expr {$count * [dict get {fw 1e-6 pw 1e-3 nw 1.0 uw 1e3 mw 1e6 w 1e9} $unit]}]

    return [dict create time_ps $time_ps cap_ff $cap_ff voltage_v $voltage_v \
                leakage_nw $leakage_nw energy_fj [expr {$cap_ff * $voltage_v * $voltage_v}]]
}

# Numbers of the complex attribute NAME of BODY ("0.1, 0.2" strings)
proc kit_liberty::index_values {body name where path} {
    if {![dict exists $body complex $name]} {
        fail "$path: $where has no $name"
    }
    set values {}
    foreach argument [lindex [dict get $body complex $name] 0] {
        lappend values {*}[numbers $argument "$path: $where" $name]
    }
    return $values
}

# Numbers of one quoted argument ("0.1, 0.2"); a word that is no number
# fails with PLACE and WHAT in the message.
proc kit_liberty::numbers {argument place what} {
    set values {}
    foreach word [split $argument ", \t"] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            fail "$place: '$word' in $what is not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# ----------------------------------------------------------------------
# Cells and pins
# ----------------------------------------------------------------------

proc kit_liberty::cell {library name} {
    variable cells
    set path [dict get $library path]
    if {[dict exists $cells [list $path $name]]} {
        return [dict get $cells [list $path $name]]
    }
    if {![dict exists $library cells $name]} {
        fail "$path has no cell $name"
    }
    lassign [dict get $library cells $name] first last
    set body [statements [dict get $library tokens] [dict get $library pairs] $first $last "$path, cell $name"]
    dict set cells [list $path $name] $body
    return $body
}

proc kit_liberty::pin {library cell_name pin_name} {
    set pins [children [cell $library $cell_name] pin $pin_name]
    if {[llength $pins] != 1} {
        fail "[dict get $library path]: cell $cell_name has [llength $pins] pins named $pin_name"
    }
    return [lindex $pins 0 4]
}

# Capacitance of an input pin in fF
proc kit_liberty::input_cap {library cell_name pin_name} {
    set body [pin $library $cell_name $pin_name]
    set direction [attribute $body direction]
    if {$direction ne "input"} {
        fail "$cell_name/$pin_name is an '$direction' pin, not an input"
    }
    set value [attribute $body capacitance]
    if {![string is double -strict $value]} {
        fail "$cell_name/$pin_name has no capacitance"
    }
    return [expr {$value * [dict get $library units cap_ff]}]
}

# Leakage power of a cell in nW
proc kit_liberty::leakage {library cell_name} {
    set value [attribute [cell $library $cell_name] cell_leakage_power]
    if {![string is double -strict $value]} {
        fail "$cell_name has no cell_leakage_power"
    }
    return [expr {$value * [dict get $library units leakage_nw]}]
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# A two-variable table group as {slew LIST load LIST values ROWS}, with
# the indices in ps and fF, rows by slew, and values as the file has them.
proc kit_liberty::table {library group where} {
    variable slew_variables
    variable load_variables
    set path [dict get $library path]
    lassign $group kind arguments first last body
    set name [lindex $arguments 0]
    set where "$where $kind"
    if {![dict exists $library templates $name]} {
        fail "$path: $where uses template '$name', which the library does not define"
    }
    set template [dict get $library templates $name]
    set variables [dict get $template variables]
    if {[llength $variables] != 2} {
        fail "$path: $where: template $name has [llength $variables] variables, not 2"
    }

    set axes {}
    foreach variable $variables number {1 2} {
        if {$variable in $slew_variables} {
            lappend axes slew
        } elseif {$variable in $load_variables} {
            lappend axes load
        } else {
            fail "$path: $where: template variable $variable is neither a slew nor a load"
        }
        if {[dict exists $body complex index_$number]} {
            set index($number) [index_values $body index_$number $where $path]
        } else {
            set index($number) [lindex [dict get $template indices] [expr {$number - 1}]]
        }
        if {[llength $index($number)] < 2} {
            fail "$path: $where: index_$number has [llength $index($number)] point(s), fewer than 2"
        }
        foreach low [lrange $index($number) 0 end-1] high [lrange $index($number) 1 end] {
            if {$high <= $low} {
                fail "$path: $where: index_$number does not rise ($low, $high)"
            }
        }
    }
    if {[lsort $axes] ne {load slew}} {
        fail "$path: $where: template $name has axes $axes"
    }

    if {![dict exists $body complex values]} {
        fail "$path: $where has no values"
    }
    set rows {}
    set number 0
    foreach argument [lindex [dict get $body complex values] 0] {
        incr number
        set row [numbers $argument "$path: $where" "row $number"]
        if {[llength $row] != [llength $index(2)]} {
            fail "$path: $where: row $number has [llength $row] values, index_2 has [llength $index(2)]"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $index(1)]} {
        fail "$path: $where has [llength $rows] rows, index_1 has [llength $index(1)]"
    }

    set units [dict get $library units]
    set scale [dict create slew [dict get $units time_ps] load [dict get $units cap_ff]]
    lassign $axes first_axis second_axis
    set first_index  [lmap value $index(1) {expr {$value * [dict get $scale $first_axis]}}]
    set second_index [lmap value $index(2) {expr {$value * [dict get $scale $second_axis]}}]
    if {$first_axis eq "slew"} {
        return [dict create slew $first_index load $second_index values $rows where $where]
    }
    set columns {}
    for {set column 0} {$column < [llength $second_index]} {incr column} {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    return [dict create slew $second_index load $first_index values $columns where $where]
}

# Segment of the rising list INDEX that holds VALUE, as {lower fraction};
# a value outside the list is an error, with a tolerance for rounding.
proc kit_liberty::segment {index value axis unit where} {
    set low [lindex $index 0]
    set high [lindex $index end]
    set tolerance [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        fail [format "%s: %s %g %s is outside the table's %g to %g %s" \
            $where $axis $value $unit $low $high $unit]
    }
    set value [expr {min(max($value, $low), $high)}]
    for {set lower 0} {$lower < [llength $index] - 2} {incr lower} {
        if {$value <= [lindex $index [expr {$lower + 1}]]} {
            break
        }
    }
    set a [lindex $index $lower]
    set b [lindex $index [expr {$lower + 1}]]
    return [list $lower [expr {($value - $a) / ($b - $a)}]]
}

# Bilinear value of TABLE at SLEW (ps) and LOAD (fF), in the file's unit
proc kit_liberty::lookup {table slew load} {
    set where [dict get $table where]
    lassign [segment [dict get $table slew] $slew slew ps $where] i s
    lassign [segment [dict get $table load] $load load fF $where] j l
    set values [dict get $table values]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i [expr {$j + 1}]]
    set v10 [lindex $values [expr {$i + 1}] $j]
    set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $s) * (1 - $l) * $v00 + (1 - $s) * $l * $v01
                  + $s * (1 - $l) * $v10 + $s * $l * $v11}]
}

# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------

# Groups of KIND in PIN whose related_pin lists RELATED
proc kit_liberty::related {body kind related} {
    set found {}
    foreach group [children $body $kind] {
        set pins [split [attribute [lindex $group 4] related_pin] " \t,"]
        if {$related in $pins} {
            lappend found $group
        }
    }
    return $found
}

# Delay tables of the arc RELATED -> PIN, one dictionary per timing group
# with its sense and the tables cell_rise and cell_fall.
proc kit_liberty::timing {library cell_name pin_name related} {
    set path [dict get $library path]
    set groups [related [pin $library $cell_name $pin_name] timing $related]
    if {[llength $groups] == 0} {
        fail "$path: $cell_name has no timing arc $related -> $pin_name"
    }
    set arcs {}
    set number 0
    foreach group $groups {
        incr number
        set body [lindex $group 4]
        set arc [dict create sense [attribute $body timing_sense]]
        foreach kind {cell_rise cell_fall} {
            set tables [children $body $kind]
            if {[llength $tables] != 1} {
                fail "$path: $cell_name arc $related -> $pin_name (timing group $number) has [llength $tables] $kind tables"
            }
            dict set arc $kind [table $library [lindex $tables 0] "$cell_name $related -> $pin_name"]
        }
        lappend arcs $arc
    }
    return $arcs
}

# Delay of RELATED -> PIN at SLEW (ps) and LOAD (fF) as rise_ps, fall_ps,
# worst_ps (the slower edge), edge (its name) and mean_ps.  Over several
# timing groups of one arc each edge takes its slowest group.
proc kit_liberty::delay {library cell_name pin_name related slew load} {
    set scale [dict get $library units time_ps]
    set rise -Inf
    set fall -Inf
    foreach arc [timing $library $cell_name $pin_name $related] {
        set rise [expr {max($rise, $scale * [lookup [dict get $arc cell_rise] $slew $load])}]
        set fall [expr {max($fall, $scale * [lookup [dict get $arc cell_fall] $slew $load])}]
    }
    set edge [expr {$rise >= $fall ? "rise" : "fall"}]
    return [dict create rise_ps $rise fall_ps $fall worst_ps [expr {max($rise, $fall)}] \
                edge $edge mean_ps [expr {($rise + $fall) / 2.0}]]
}

# Least and greatest slew and load that every delay table of the arc
# covers, as {slew {LOW HIGH} load {LOW HIGH}}
proc kit_liberty::ranges {library cell_name pin_name related} {
    set result [dict create slew {-Inf Inf} load {-Inf Inf}]
    foreach arc [timing $library $cell_name $pin_name $related] {
        foreach kind {cell_rise cell_fall} {
            set table [dict get $arc $kind]
            foreach axis {slew load} {
                lassign [dict get $result $axis] low high
                set index [dict get $table $axis]
                dict set result $axis [list [expr {max($low, [lindex $index 0])}] \
                                            [expr {min($high, [lindex $index end])}]]
            }
        }
    }
    return $result
}

proc kit_liberty::has_internal_power {library cell_name pin_name related} {
    return [expr {[llength [related [pin $library $cell_name $pin_name] internal_power $related]] > 0}]
}

# Energy per output transition of RELATED -> PIN at SLEW (ps) and LOAD
# (fF) with the output swinging VOLTS.  The internal energy is the mean
# of rise_power and fall_power, summed over the internal_power groups of
# the arc (one per supply pin), and the load adds C V^2 / 2, the share
# of one transition in the C V^2 that a rise and a fall draw.  Returns
# internal_fj, load_fj and energy_fj.
proc kit_liberty::energy {library cell_name pin_name related slew load volts} {
    set path [dict get $library path]
    set groups [related [pin $library $cell_name $pin_name] internal_power $related]
    if {[llength $groups] == 0} {
        fail "$path: $cell_name has no internal_power for $related -> $pin_name"
    }
    set supplies {}
    set rise 0.0
    set fall 0.0
    foreach group $groups {
        set body [lindex $group 4]
        if {[attribute $body when] ne ""} {
            fail "$path: $cell_name $related -> $pin_name has state-dependent internal power (when), which is not read"
        }
        set supply [attribute $body related_pg_pin]
        if {$supply in $supplies} {
            fail "$path: $cell_name $related -> $pin_name has two internal_power groups for supply '$supply'"
        }
        lappend supplies $supply
        foreach kind {rise_power fall_power} {
            set tables [children $body $kind]
            if {[llength $tables] != 1} {
                fail "$path: $cell_name $related -> $pin_name internal_power has [llength $tables] $kind tables"
            }
            set value [lookup [table $library [lindex $tables 0] "$cell_name $related -> $pin_name internal_power"] $slew $load]
            if {$kind eq "rise_power"} {
                set rise [expr {$rise + $value}]
            } else {
                set fall [expr {$fall + $value}]
            }
        }
    }
    set scale [dict get $library units energy_fj]
    set internal [expr {$scale * ($rise + $fall) / 2.0}]
    set load_energy [expr {$load * $volts * $volts / 2.0}]
    return [dict create internal_fj $internal load_fj $load_energy energy_fj [expr {$internal + $load_energy}]]
}
