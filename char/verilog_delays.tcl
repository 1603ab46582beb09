# ----------------------------------------------------------------------
# verilog_delays.tcl  Verilog model of a timed cell, delays from Liberty
# ----------------------------------------------------------------------

set usage "usage: tclsh char/verilog_delays.tcl CELL OUTPUT.v LIBRARY.lib"

proc fail {message} {
    puts stderr "verilog_delays.tcl: $message"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv cell output library_path

# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

# A group is a dictionary: kind, name, attributes (list of key value) and
# groups (list of groups).
proc parse_liberty {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set ::scan_text $text
    set ::scan_at 0
    set ::scan_path $path
    set top [parse_group "" ""]
    if {[llength [dict get $top groups]] != 1} {
        fail "$path holds no single library group"
    }
    return [lindex [dict get $top groups] 0]
}

proc parse_group {kind name} {
    set group [dict create kind $kind name $name attributes {} groups {}]
    while 1 {
        regexp -start $::scan_at {\A\s*} $::scan_text blank
        incr ::scan_at [string length $blank]
        if {$::scan_at >= [string length $::scan_text]} {
            if {$kind ne ""} {
                fail "$::scan_path: group $kind ($name) is not closed"
            }
            return $group
        }
        if {[string index $::scan_text $::scan_at] eq "\}"} {
            incr ::scan_at
            if {$kind eq ""} {
                fail "$::scan_path: a brace closes no group"
            }
            return $group
        }
        if {![regexp -start $::scan_at {\A(\w+)\s*} $::scan_text match key]} {
            fail "$::scan_path: unreadable text near '[string range $::scan_text $::scan_at [expr {$::scan_at + 30}]]'"
        }
        incr ::scan_at [string length $match]
        set char [string index $::scan_text $::scan_at]
        if {$char eq ":"} {
            if {![regexp -start $::scan_at {\A:\s*("[^"]*"|[^;\n]*?)\s*;} $::scan_text match value]} {
                fail "$::scan_path: attribute $key has no ';'"
            }
            incr ::scan_at [string length $match]
            dict lappend group attributes $key [string trim $value \"]
        } elseif {$char eq "("} {
            if {![regexp -start $::scan_at {\A\(([^)]*)\)\s*} $::scan_text match arguments]} {
                fail "$::scan_path: $key has no ')'"
            }
            incr ::scan_at [string length $match]
            set next [string index $::scan_text $::scan_at]
            if {$next eq "\{"} {
                incr ::scan_at
                dict lappend group groups [parse_group $key [string trim $arguments " \""]]
            } else {
                if {$next eq ";"} {
                    incr ::scan_at
                }
                dict lappend group attributes $key $arguments
            }
        } else {
            fail "$::scan_path: $key is followed by '$char'"
        }
    }
}

proc attribute {group key} {
    set found ""
    foreach {name value} [dict get $group attributes] {
        if {$name eq $key} {
            set found $value
        }
    }
    return $found
}

proc children {group kind} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind} continue
        set child
    }]
}

proc numbers {text what} {
    set values [regexp -all -inline {[^\s,"]+} $text]
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$what: '$value' is not a number"
        }
    }
    if {[llength $values] == 0} {
        fail "$what holds no numbers"
    }
    return $values
}

# ----------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------

# "RELATED OUTPUT" -> {rise fall} at the middle entry of each table,
# in ns, and the axis values of that entry.
proc read_delays {path cell} {
    set library [parse_liberty $path]
    if {[attribute $library time_unit] ne "1ns"} {
        fail "$path: time_unit is not 1ns"
    }
    set templates [dict create]
    foreach template [children $library lu_table_template] {
        dict set templates [dict get $template name] $template
    }
    set groups [lmap group [children $library cell] {
        if {[dict get $group name] ne $cell} continue
        set group
    }]
    if {[llength $groups] != 1} {
        fail "$path holds [llength $groups] groups of cell $cell"
    }
    set pins [dict create]
    set delays [dict create]
    set point ""
    foreach pin [children [lindex $groups 0] pin] {
        set name [dict get $pin name]
        dict set pins $name [list [attribute $pin direction] [attribute $pin function]]
        foreach timing [children $pin timing] {
            set related [attribute $timing related_pin]
            if {[llength $related] != 1} {
                fail "$path: $cell $name has a timing group related to '$related'"
            }
            set entry {}
            foreach edge {rise fall} {
                set tables [children $timing cell_$edge]
                if {[llength $tables] != 1} {
                    fail "$path: $cell $related to $name has no cell_$edge"
                }
                set table [lindex $tables 0]
                set template [dict get $table name]
                if {![dict exists $templates $template]} {
                    fail "$path: there is no template $template"
                }
                set axes {}
                foreach at {1 2} {
                    set index [attribute $table index_$at]
                    if {$index eq ""} {
                        set index [attribute [dict get $templates $template] index_$at]
                    }
                    lappend axes [numbers $index "$path: $template index_$at"]
                }
                lassign $axes slews loads
                set values [numbers [attribute $table values] "$path: cell_$edge of $related to $name"]
                if {[llength $values] != [llength $slews] * [llength $loads]} {
                    fail "$path: cell_$edge of $related to $name has [llength $values] values for [llength $slews] by [llength $loads]"
                }
                set row    [expr {([llength $slews] - 1) / 2}]
                set column [expr {([llength $loads] - 1) / 2}]
                lappend entry [lindex $values [expr {$row * [llength $loads] + $column}]]
                set here [list [lindex $slews $row] [lindex $loads $column]]
                if {$point ne "" && $point ne $here} {
                    fail "$path: the tables of $cell do not share one middle entry"
                }
                set point $here
            }
            dict set delays "$related $name" $entry
        }
    }
    if {[dict size $delays] == 0} {
        fail "$path: cell $cell has no delay table"
    }
    return [list $pins $delays $point]
}

lassign [read_delays $library_path $cell] pins delays point

# ----------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------

set inputs {}
set outputs {}
set gates {}
dict for {name entry} $pins {
    lassign $entry direction function
    switch -- $direction {
        input  { lappend inputs $name }
        output {
            lappend outputs $name
            if {[regexp {^\s*(\w+)\s*$} $function -> source]} {
                lappend gates "  buf ($name, $source);"
            } elseif {[regexp {^\s*[!](\w+)\s*$} $function -> source]} {
                lappend gates "  not ($name, $source);"
            } else {
                fail "the function '$function' of $name has no Verilog form here"
            }
        }
        default { fail "$cell $name is [expr {$direction eq "" ? "without a direction" : $direction}]" }
    }
}

set paths {}
dict for {key entry} $delays {
    lassign $key related name
    lassign $entry rise fall
    lappend paths [format "    (%s => %s) = (%.4f, %.4f);" $related $name $rise $fall]
}

lassign $point slew load
set lines [list "// [file tail $output]  generated by char/verilog_delays.tcl from $library_path"]
lappend lines "" "`timescale 1ns/1ps" "" "`celldefine"
lappend lines "module $cell ([join [concat $inputs $outputs] {, }]);"
foreach name $inputs {
    lappend lines "  input  $name;"
}
foreach name $outputs {
    lappend lines "  output $name;"
}
lappend lines "" {*}$gates ""
lappend lines "  // cell_rise and cell_fall at $slew ns and $load pF"
lappend lines "  specify" {*}$paths "  endspecify"
lappend lines "endmodule" "`endcelldefine"

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "verilog_delays.tcl: wrote $output ([dict size $delays] paths)"
