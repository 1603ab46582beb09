# ----------------------------------------------------------------------
# power_check.tcl  Liberty standing power against bench supply currents
# ----------------------------------------------------------------------

package require json

set usage "usage: tclsh char/power_check.tcl REPORT.json LIBRARY.lib ..."

# Each cell names the [[spec]] row of its own supply current and a hand
# current, given as a row or in mA.  The tail of rx_cml_in is its only
# path from VDD.  bias_mirror draws 4 x IREF in the VCM resistor (M2),
# 8 x IREF into VBN (M5) and IREF in the PMOS diode (M4), so 13 x 50 uA.
# cml2cmos's tails mirror VBN near their threshold, where no square law
# gives a hand current.  Its bench at the Liberty's input levels is the
# supply, and the same bench with rx_cml_in driving it stands in for the
# hand figure.
set cells {
    rx_cml_in   {supply cml_supply_equal    hand {row cml_tail_equal}}
    bias_mirror {supply bias_supply_current hand {mA 0.650}}
    cml2cmos    {supply c2c_supply_liberty  hand {row c2c_supply_high}}
}

# Mirror ratios and base currents move the cells a few percent off the
# hand figures, so those are held more loosely than the benches.
set bench_share 0.05
set hand_share  0.10

proc fail {message} {
    puts stderr "power_check.tcl: $message"
    exit 1
}

if {[llength $argv] < 2} {
    puts stderr $usage
    exit 2
}
set libraries [lassign $argv report_path]

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# ----------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------

# The report shows that the spec check ran and printed each row.  The
# values file beside it holds every row at each corner and temperature.
if {![file exists $report_path]} {
    fail "$report_path is missing: run signoff on the slice first"
}
if {[catch {json::json2dict [read_text $report_path]} report]} {
    fail "$report_path is no JSON report: [lindex [split $report \n] 0]"
}
if {![dict exists $report checks spec] || ![dict exists $report figures]} {
    fail "$report_path holds no spec check"
}
set rows {}
dict for {cell entry} $cells {
    lappend rows [dict get $entry supply]
    if {[lindex [dict get $entry hand] 0] eq "row"} {
        lappend rows [lindex [dict get $entry hand] 1]
    }
}
foreach row $rows {
    if {![dict exists $report figures spec.$row]} {
        fail "$report_path has no figure spec.$row"
    }
}

set values_path [file join [file dirname $report_path] spec values.csv]
set values [dict create]
set lines [split [string trim [read_text $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not start with the header row,where,value,unit,netlist"
}
foreach line [lrange $lines 1 end] {
    set fields [split [string trim $line] ,]
    if {[llength $fields] != 5} {
        fail "$values_path: '$line' is no row of five fields"
    }
    lassign $fields row where value unit netlist
    if {$row ni $rows} {
        continue
    }
    if {![regexp {^(\w+) temp=(-?[0-9.]+)$} $where -> corner temperature] || ![number $value]} {
        fail "$values_path: '$line' is not a corner, temperature and number"
    }
    if {$unit ne "mA" || $netlist ne "layout"} {
        fail "$values_path: $row is in '$unit' on the $netlist netlist, not in mA on the layout"
    }
    set key [list $row $corner [expr {double($temperature)}]]
    if {[dict exists $values $key]} {
        fail "$values_path: $row at $where is given twice"
    }
    dict set values $key $value
}

proc bench_value {row corner temperature} {
    set key [list $row $corner [expr {double($temperature)}]]
    if {![dict exists $::values $key]} {
        fail "$::values_path has no $row at $corner, $temperature C"
    }
    return [dict get $::values $key]
}

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

# Text between the braces of the group that opens at index START of TEXT
proc group_body {text start path} {
    set open [string first "\{" $text $start]
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                if {[incr depth -1] == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$index - 1}]]
                }
            }
        }
    }
    fail "$path: a group is not closed"
}

# Returns {CORNER VOLTS CELSIUS {CELL WATTS ...}} of one library.
proc read_library {path} {
    set text [read_text $path]
    set pattern {^\s*library\s*\(\s*ciopadslice_(\w+)\s*\)\s*\{\s*$}
    if {![regexp -line -indices $pattern $text whole] || ![regexp -line $pattern $text -> corner]} {
        fail "$path is no ciopadslice library"
    }
    group_body $text [lindex $whole 0] $path
    set conditions {}
    foreach key {nom_voltage nom_temperature leakage_power_unit} {
        set found [regexp -all -inline -line "^\\s*$key\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;\\s*\$" $text]
        if {[llength $found] != 2} {
            fail "$path states $key [expr {[llength $found] / 2}] times, not once"
        }
        lappend conditions [lindex $found 1]
    }
    lassign $conditions volts celsius unit
    if {![number $volts] || $volts <= 0 || ![number $celsius]} {
        fail "$path: nom_voltage '$volts' or nom_temperature '$celsius' is garbled"
    }
    set scales {1pW 1e-12 1nW 1e-9 1uW 1e-6 1mW 1e-3 1W 1.0}
    if {![dict exists $scales $unit]} {
        fail "$path: leakage_power_unit '$unit' is none of [dict keys $scales]"
    }
    set powers [dict create]
    foreach cell [dict keys $::cells] {
        set starts [regexp -all -indices -inline -line "^\\s*cell\\s*\\(\\s*$cell\\s*\\)\\s*\\x7b" $text]
        if {[llength $starts] != 1} {
            fail "$path holds cell $cell [llength $starts] times, not once"
        }
        set body [group_body $text [lindex $starts 0 0] $path]
        set found [regexp -all -inline -line {^\s*cell_leakage_power\s*:\s*(\S+?)\s*;\s*$} $body]
        if {[llength $found] != 2 || ![number [lindex $found 1]]} {
            fail "$path: cell $cell has no single cell_leakage_power that is a number"
        }
        dict set powers $cell [expr {[lindex $found 1] * [dict get $scales $unit]}]
    }
    return [list $corner $volts $celsius $powers]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

proc off {value reference} {
    return [expr {$value / $reference - 1}]
}

set misses {}
foreach path $libraries {
    lassign [read_library $path] corner volts celsius powers
    dict for {cell entry} $cells {
        set watts [dict get $powers $cell]
        set supply [bench_value [dict get $entry supply] $corner $celsius]
        lassign [dict get $entry hand] kind hand
        if {$kind eq "row"} {
            set hand [bench_value $hand $corner $celsius]
        }
        set bench_watts [expr {$supply * 1e-3 * $volts}]
        set hand_watts  [expr {$hand * 1e-3 * $volts}]
        set bench_off   [off $watts $bench_watts]
        set hand_off    [off $watts $hand_watts]
        set line [format "%s at %s, %s C: Liberty %.4f mW, bench %.5g mA x %s V = %.4f mW (%+.1f %%), hand %.5g mA x %s V = %.4f mW (%+.1f %%)" \
                      $cell $corner $celsius [expr {$watts * 1e3}] $supply $volts [expr {$bench_watts * 1e3}] \
                      [expr {100 * $bench_off}] $hand $volts [expr {$hand_watts * 1e3}] [expr {100 * $hand_off}]]
        puts "power_check.tcl: $line"
        if {abs($bench_off) > $bench_share} {
            lappend misses "$cell at $corner is [format %+.1f [expr {100 * $bench_off}]] % off the bench, beyond [format %g [expr {100 * $bench_share}]] %"
        }
        if {abs($hand_off) > $hand_share} {
            lappend misses "$cell at $corner is [format %+.1f [expr {100 * $hand_off}]] % off the hand figure, beyond [format %g [expr {100 * $hand_share}]] %"
        }
    }
}
if {[llength $misses] > 0} {
    fail [join $misses "; "]
}
puts "power_check.tcl: [llength $libraries] libraries, [dict size $cells] cells each, within [format %g [expr {100 * $bench_share}]] % of the benches"
