# ----------------------------------------------------------------------
# characterise.tcl  Liberty tables of the reduced-swing CML cells
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here toml.tcl]
source [file join $here ngspice.tcl]
source [file join $here config.tcl]

set usage "usage: tclsh char/characterise.tcl -corner NAME ?-config FILE? ?-library FILE?\
?-lef FILE? ?-netlist CELL=FILE ...? ?-dir FOLDER? ?-output FILE? ?-slews NS,...?\
?-loads PF,...? ?-workers N? ?-retries N? ?-seconds S? CELL"

# Logic of the cells: the input pair, related pin first, and each
# output's function
set logic {
    rx_cml_in {pair {INP INN} outputs {OUTP INP OUTN !INP}}
    cml2cmos  {pair {INP INN} outputs {Y INP}}
}

# Grid, in the library's units (ns and pF)
set slews {0.005 0.01 0.02 0.04 0.08 0.16}
set loads {0.001 0.003 0.006 0.012 0.024 0.048}

# signoff gives each vector 2 ns unless the tables ask for more, and
# measures capacitance with 50 ps edges at the lightest load.
set step_ns  2.0
set quick_ns 0.05

proc fail {message} {
    puts stderr "characterise.tcl: $message"
    exit 1
}

proc usage_error {message} {
    puts stderr "characterise.tcl: $message"
    puts stderr $::usage
    exit 2
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

set options [dict create config signoff/slice.toml workers 2 retries 1 seconds 300]
set netlists [dict create]
set cell ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {![string match -* $word]} {
        if {$cell ne ""} {
            usage_error "more than one cell given"
        }
        set cell $word
        continue
    }
    if {$index + 1 >= [llength $argv]} {
        usage_error "option $word needs a value"
    }
    set value [lindex $argv [incr index]]
    switch -- $word {
        -corner - -config - -library - -lef - -dir - -output - -workers - -retries - -seconds {
            dict set options [string range $word 1 end] $value
        }
        -slews { set slews [split $value ,] }
        -loads { set loads [split $value ,] }
        -netlist {
            if {![regexp {^([^=]+)=(.+)$} $value -> name path]} {
                usage_error "-netlist takes CELL=FILE, not '$value'"
            }
            dict set netlists $name $path
        }
        default { usage_error "unknown option $word" }
    }
}
if {$cell eq "" || ![dict exists $options corner]} {
    usage_error "a cell and -corner are needed"
}
if {![dict exists $logic $cell]} {
    fail "no logic is known for $cell (one of [join [dict keys $logic] {, }])"
}
set corner_name [dict get $options corner]
foreach {key default} [list \
        library build/lib/plain_$corner_name.lib \
        lef     build/lef/$cell.lef \
        dir     build/char/$corner_name/$cell \
        output  build/char/$corner_name/$cell.lib] {
    if {![dict exists $options $key]} {
        dict set options $key $default
    }
}
foreach {key least} {workers 1 retries 0} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < $least} {
        fail "-$key must be a whole number of at least $least, not '$value'"
    }
}
set seconds [dict get $options seconds]
if {![string is double -strict $seconds] || $seconds <= 0} {
    fail "-seconds must be a time above zero, not '$seconds'"
}

# Each axis needs three points or more, rising and above zero.
foreach {axis values unit} [list slews $slews ns loads $loads pF] {
    if {[llength $values] < 3} {
        fail "$axis need three points or more, not [llength $values]"
    }
    set last 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= $last} {
            fail "$axis must be numbers above zero that rise ([join $values ,] $unit)"
        }
        set last $value
    }
}

# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

if {[catch {toml::read [dict get $options config]} config]} {
    fail $config
}

if {[catch {config::corner $config [dict get $options config] $corner_name} corner]} {
    fail $corner
}
set vdd [dict get $corner vdd]

# Settings of the cell's own entries over the library's defaults, where an
# empty value takes a default away
set settings [dict create]
set library_entry [expr {[dict exists $config library] ? [dict get $config library] : {}}]
set cell_entry {}
foreach entry [expr {[dict exists $config cell] ? [dict get $config cell] : {}}] {
    if {[dict get $entry name] eq $cell} {
        set cell_entry [dict merge $cell_entry $entry]
    }
}
foreach key {levels bias fixture legal} {
    foreach source [list $library_entry $cell_entry] {
        if {[dict exists $source $key]} {
            dict set settings $key [dict get $source $key]
        }
    }
}
set known_cells [expr {[dict exists $library_entry cells] ? [dict get $library_entry cells] : {}}]
foreach entry [expr {[dict exists $config cell] ? [dict get $config cell] : {}}] {
    lappend known_cells [dict get $entry name]
}

proc setting {key} {
    return [expr {[dict exists $::settings $key] ? [dict get $::settings $key] : ""}]
}

# Volts of a number or of arithmetic on vdd and the corner's params
proc volts {text} {
    set names [dict create vdd $::vdd]
    if {[dict exists $::corner params]} {
        dict for {name value} [dict get $::corner params] {
            dict set names [string tolower $name] $value
        }
    }
    set words {}
    foreach word [regexp -all -inline {[A-Za-z_]\w*|\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?|\S} [string tolower $text]] {
        if {[dict exists $names $word] && [string is double -strict [dict get $names $word]]} {
            set word "([expr {double([dict get $names $word])}])"
        } elseif {[string is double -strict $word]} {
            set word [expr {double($word)}]
        }
        lappend words $word
    }
    set expression [join $words " "]
    if {![regexp {^[-+*/().\deE\s]+$} $expression] || [catch {expr $expression} value]} {
        fail "'$text' is no voltage; give a number, or arithmetic on vdd and the corner's params"
    }
    return [expr {double($value)}]
}

proc same_name {name} {
    return [string tolower $name]
}

proc node {port} {
    return [config::node $port]
}

# ----------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------

set library_path [dict get $options library]
if {[catch {open $library_path r} channel]} {
    fail "cannot read $library_path"
}
set library_text [read $channel]
close $channel

proc attribute {name {default ""}} {
    if {[regexp -line "^\\s*$name\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;" $::library_text -> value]} {
        return [string trim $value]
    }
    if {$default eq ""} {
        fail "$::library_path states no $name"
    }
    return $default
}

set thresholds [dict create]
foreach edge {rise fall} {
    foreach {key name default} {lower slew_lower 20 middle input 50 upper slew_upper 80 output output 50} {
        set value [attribute ${name}_threshold_pct_$edge $default]
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            fail "$library_path: ${name}_threshold_pct_$edge is '$value'"
        }
        dict set thresholds $edge $key [expr {$value / 100.0}]
    }
    if {[dict get $thresholds $edge upper] <= [dict get $thresholds $edge lower]} {
        fail "$library_path: the upper slew threshold is not above the lower one"
    }
}
set derate [attribute slew_derate_from_library 1]
foreach {name wanted} {time_unit 1ns leakage_power_unit 1pW} {
    if {[attribute $name] ne $wanted} {
        fail "$library_path: $name is [attribute $name], and the tables are written in $wanted"
    }
}
if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $library_text]} {
    fail "$library_path: capacitive_load_unit is not (1,pf)"
}
foreach {name wanted} [list nom_voltage $vdd nom_temperature [dict get $corner temp]] {
    if {abs([attribute $name] - $wanted) > 1e-3} {
        fail "$library_path: $name is [attribute $name], and corner $corner_name has $wanted"
    }
}
if {[string match *normalized_driver_waveform* $library_text]} {
    fail "$library_path: a driver waveform in the library is not supported here"
}

# Input edge: models.waveform of the configuration, else a straight ramp
set waveform {{0 0} {1 1}}
if {[dict exists $config models waveform]} {
    set waveform [dict get $config models waveform]
}
set last_time -1
set last_share 0
foreach point $waveform {
    lassign $point time share
    if {[llength $point] != 2 || ![string is double -strict $time] || ![string is double -strict $share]
            || $time <= $last_time || $share < $last_share} {
        fail "models.waveform must be rising \[time, share\] points"
    }
    set last_time $time
    set last_share $share
}
if {[lindex $waveform 0 1] != 0 || [lindex $waveform end 1] != 1} {
    fail "models.waveform must run from share 0 to share 1"
}

# ----------------------------------------------------------------------
# Netlist and pins
# ----------------------------------------------------------------------

proc netlist_path {name} {
    if {[dict exists $::netlists $name]} {
        return [file normalize [dict get $::netlists $name]]
    }
    return [file normalize build/extracted/$name.spice]
}

set dut_path [netlist_path $cell]
if {[catch {config::subckt_ports $dut_path $cell} ports]} {
    fail $ports
}

lassign [dict get $logic $cell pair] related complement
set outputs  [dict keys [dict get $logic $cell outputs]]
set inputs   [list $related $complement]
set signals  [concat $inputs $outputs]

set bias [dict create]
dict for {pin value} [setting bias] {
    dict set bias [same_name $pin] $value
}
set fixed [dict create]
foreach port $ports {
    set key [same_name $port]
    if {[dict exists $bias $key]} {
        if {[lsearch -exact -nocase $signals $port] >= 0} {
            fail "bias names $port, which is a signal of $cell"
        }
        if {[dict get $bias $key] ne "open"} {
            dict set fixed $port [volts [dict get $bias $key]]
        }
    } elseif {[regexp -nocase $config::power_pattern $port]} {
        dict set fixed $port $vdd
    } elseif {[regexp -nocase $config::ground_pattern $port]} {
        dict set fixed $port 0.0
    } elseif {[lsearch -exact -nocase $signals $port] < 0} {
        fail "port $port of $cell is no supply, no pin and not in bias"
    }
}
foreach pin $signals {
    if {[lsearch -exact -nocase $ports $pin] < 0} {
        fail "$dut_path: $cell has no port $pin"
    }
}
set legal [setting legal]
foreach pin $inputs {
    if {![regexp "\\m$pin\\M" $legal]} {
        fail "legal ('$legal') does not name $pin, so signoff would not switch $related and $complement together"
    }
}

# Levels: an input's drive, an output's highest 0 and lowest 1
set levels [dict create]
dict for {pin pair} [setting levels] {
    if {[llength $pair] != 2} {
        fail "levels.$pin is \[low, high\]"
    }
    lassign $pair low high
    set low [volts $low]
    set high [volts $high]
    if {$low >= $high} {
        fail "levels.$pin is \[low, high\], with high above low"
    }
    dict set levels [same_name $pin] [list $low $high]
}

proc rails {pin} {
    if {[dict exists $::levels [same_name $pin]]} {
        return [dict get $::levels [same_name $pin]]
    }
    return [list 0.0 $::vdd]
}

proc stated {pin} {
    return [dict exists $::levels [same_name $pin]]
}

# Fixture cells and their netlists
set fixture [setting fixture]
set included [list $dut_path]
foreach word [regexp -all -inline {\S+} $fixture] {
    if {$word in $known_cells && $word ne $cell} {
        set path [netlist_path $word]
        if {![file readable $path]} {
            fail "the fixture needs $word, and $path cannot be read"
        }
        if {$path ni $included} {
            lappend included $path
        }
    }
}

# Area from the abstract
set lef_path [dict get $options lef]
if {[catch {open $lef_path r} channel]} {
    fail "cannot read $lef_path"
}
set lef_text [read $channel]
close $channel
if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $lef_text -> width height]
        || $width <= 0 || $height <= 0} {
    fail "$lef_path has no SIZE"
}
set area [expr {$width * $height}]

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Times and volts of an input edge whose middle threshold falls at AT
proc edge_points {pin edge at slew} {
    set marks [dict get $::thresholds [expr {$edge ? "rise" : "fall"}]]
    set times {}
    set shares {}
    foreach point $::waveform {
        lappend times  [lindex $point 0]
        lappend shares [lindex $point 1]
    }
    set found {}
    foreach key {lower middle upper} {
        set share [dict get $marks $key]
        if {!$edge} {
            set share [expr {1 - $share}]
        }
        lappend found [interpolate $shares $times $share]
    }
    lassign $found lower middle upper
    set scale [expr {$slew * 1e-9 * $::derate / abs($upper - $lower)}]
    lassign [rails $pin] low high
    set points {}
    foreach time $times share $shares {
        set level [expr {$edge ? $share : 1 - $share}]
        lappend points [expr {$at + ($time - $middle) * $scale}] [expr {$low + $level * ($high - $low)}]
    }
    return $points
}

proc edge_length {slew} {
    set points [edge_points $::related 1 0 $slew]
    return [expr {[lindex $points end-1] - [lindex $points 0]}]
}

proc interpolate {xs ys x} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        if {$x <= $x1 || $index == [llength $xs] - 1} {
            if {$x1 == $x0} {
                return [lindex $ys $index]
            }
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Level of PIN (0 or 1) when the related input is at LEVEL
proc output_level {pin level} {
    set function [dict get $::logic $::cell outputs $pin]
    return [expr {[string index $function 0] eq "!" ? 1 - $level : $level}]
}

proc circuit_lines {} {
    set lines {}
    foreach path $::included {
        lappend lines ".include \"$path\""
    }
    lappend lines "xdut [join [lmap port $::ports {node $port}]] $::cell"
    dict for {port value} $::fixed {
        lappend lines [format "v%s %s 0 %.9g" [node $port] [node $port] $value]
    }
    if {[string trim $::fixture] ne ""} {
        lappend lines {*}[split [string trim $::fixture] \n]
    }
    return $lines
}

proc title {text} {
    return "* $::cell $text at $::corner_name ([dict get $::corner vdd] V, [dict get $::corner temp] C)"
}

# One transient, in which the related input makes EDGE at SLEW and its
# complement the opposite edge, with every output loaded by LOAD (pF).
# Attempts after the first take looser options.
#
# The edge starts 0.02 steps after the operating point and the run ends
# one step after it, with signoff's tolerances, as in signoff's arcs
# runs.  The settled levels that set the output thresholds are then the
# ones that signoff reads.
proc timing_deck {edge slew load attempt} {
    set length [edge_length $slew]
    set at     [expr {0.02 * $::step_ns * 1e-9 + $length}]
    set end    [expr {$at + $length + $::step_ns * 1e-9}]
    set most   [expr {min(1e-12, $length / 10)}]
    set amperes [expr {2e-15 * $::vdd / ($::step_ns * 1e-9)}]

    set lines [list [title "[expr {$edge ? "rise" : "fall"}] of $::related, slew $slew ns, load $load pF"]]
    lappend lines {*}[ngspice::header $::corner $::spice_options $::spice_includes]
    lappend lines {*}[circuit_lines]
    foreach pin $::inputs pin_edge [list $edge [expr {1 - $edge}]] {
        set points [edge_points $pin $pin_edge $at $slew]
        set start [lindex $points 1]
        set final [lindex $points end]
        set pairs [list "0 [format %.9g $start]"]
        foreach {time value} $points {
            lappend pairs [format "%.12g %.9g" $time $value]
        }
        lappend pairs [format "%.12g %.9g" [expr {$end * 2}] $final]
        lappend lines "v[node $pin] [node $pin] 0 pwl([join $pairs {  }])"
    }
    foreach pin $::outputs {
        lappend lines [format "cload_%s %s 0 %.9g" [node $pin] [node $pin] [expr {$load * 1e-12}]]
    }
    if {$attempt == 1} {
        lappend lines [format ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=%.3g" \
                           [expr {$amperes / 1000}]]
    } else {
        lappend lines [format ".option noinit method=gear itl4=100 vntol=1e-5 chgtol=1e-16 abstol=%.3g" \
                           [expr {$amperes / 100}]]
        set most [expr {$most / 4}]
    }

    lappend lines ".control" "echo num_threads=\$num_threads"
    lappend lines [format "tran %.6g %.12g 0 %.6g" [expr {$most / 10}] $end $most]
    lappend lines "let last = length(time) - 1"
    set names {}
    set printed {}
    foreach pin $::outputs {
        set out [node $pin]
        set rising [output_level $pin $edge]
        set word [expr {$rising ? "rise" : "fall"}]
        lappend lines "let ${out}_v0 = v($out)\[0\]" "let ${out}_v1 = v($out)\[last\]"
        foreach key {lower middle upper} {
            set share [dict get $::thresholds $word [expr {$key eq "middle" ? "output" : $key}]]
            if {[stated $pin]} {
                set fraction [expr {$rising ? $share : 1 - $share}]
                lappend lines "let ${out}_$key = ${out}_v0 + $fraction * (${out}_v1 - ${out}_v0)"
            } else {
                lassign [rails $pin] low high
                lappend lines [format "let %s_%s = %.9g" $out $key [expr {$low + $share * ($high - $low)}]]
            }
            foreach which {1 last} {
                lappend lines "meas tran ${out}_${key}_$which when v($out)=\$&${out}_$key $word=$which"
                lappend names ${out}_${key}_$which
            }
        }
        lappend printed ${out}_v0 ${out}_v1
    }
    foreach pin $::inputs {
        set in [node $pin]
        lappend lines "let ${in}_integral = integ(i(v$in))"
        lappend lines "let ${in}_charge = i(v$in)\[last\] * time\[last\] - ${in}_integral\[last\]"
        lappend printed ${in}_charge
    }
    foreach name $printed {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] [concat $names $printed] $at]
}

# Operating point with the related input at LEVEL, which prints the power
# that the supplies, biases and inputs deliver
proc leakage_deck {level attempt} {
    set lines [list [title "standing power, $::related = $level"]]
    lappend lines {*}[ngspice::header $::corner $::spice_options $::spice_includes]
    lappend lines {*}[circuit_lines]
    set terms {}
    dict for {port value} $::fixed {
        lappend terms [format "%.9g * i(v%s)" $value [node $port]]
    }
    foreach pin $::inputs pin_level [list $level [expr {1 - $level}]] {
        set value [lindex [rails $pin] $pin_level]
        lappend lines [format "v%s %s 0 %.9g" [node $pin] [node $pin] $value]
        lappend terms [format "%.9g * i(v%s)" $value [node $pin]]
    }
    if {$attempt == 1} {
        lappend lines ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"
    } else {
        lappend lines ".option abstol=1e-8 vntol=1e-3 reltol=4e-3 itl1=500"
    }
    lappend lines ".control" "echo num_threads=\$num_threads" "op"
    lappend lines "let power = -([join $terms { + }])"
    lappend lines "echo \"power = \$&power\"" ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

set spice          [config::spice $config]
set spice_options  [dict get $spice options]
set spice_includes [dict get $spice include]
set spice_osdi     [dict get $spice osdi]
set spice_init     [dict get $spice init]

# Only the run's own kinds of file are cleared, in case -dir names a
# folder that holds more.
set folder [file normalize [dict get $options dir]]
file mkdir $folder
foreach path [glob -nocomplain -directory $folder *.sp *.log *.err] {
    file delete $path
}
ngspice::init_file $folder $spice_osdi $spice_init
set env(SPICE_USERINIT_DIR) $folder

proc write_deck {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Timing runs: NAME -> {edge slew load measures at}
set points [dict create]
set jobs   [dict create]
set retries_allowed [dict get $options retries]
proc add_timing {name edge slew load} {
    set decks {}
    foreach attempt {1 2} {
        lassign [timing_deck $edge $slew $load $attempt] text names at
        lappend decks [write_deck [file join $::folder $name.$attempt.sp] $text]
    }
    dict set ::points $name [list $edge $slew $load $names $at]
    dict set ::jobs $name $decks
}

foreach edge {1 0} {
    set word [expr {$edge ? "rise" : "fall"}]
    foreach slew $slews slew_index [lsearch -all $slews *] {
        foreach load $loads load_index [lsearch -all $loads *] {
            add_timing ${word}_${slew_index}_$load_index $edge $slew $load
        }
    }
    add_timing capacitance_$word $edge $quick_ns [lindex $loads 0]
}
foreach level {1 0} {
    set decks {}
    foreach attempt {1 2} {
        lappend decks [write_deck [file join $folder leakage_$level.$attempt.sp] [leakage_deck $level $attempt]]
    }
    dict set jobs leakage_$level $decks
}

set started [clock milliseconds]
if {[catch {ngspice::run_jobs $jobs [dict get $options workers] $retries_allowed $seconds} logs]} {
    fail $logs
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

# Switching and edge times of one timing run, in seconds:
# PIN -> {delay slew}, and INPUT -> charge
proc read_timing {name} {
    lassign [dict get $::points $name] edge slew load names at
    set where [ngspice::log_path $name]
    if {[catch {ngspice::measures [dict get $::logs $name] $names $where} values]} {
        fail $values
    }
    set result [dict create]
    foreach pin $::outputs {
        set out [node $pin]
        set rising [output_level $pin $edge]
        set before [dict get $values ${out}_v0]
        set after  [dict get $values ${out}_v1]
        if {[stated $pin]} {
            lassign [rails $pin] most_zero least_one
        } else {
            lassign [rails $pin] low high
            set most_zero [expr {$low + 0.1 * ($high - $low)}]
            set least_one [expr {$high - 0.1 * ($high - $low)}]
        }
        set start [expr {$rising ? $before <= $most_zero : $before >= $least_one}]
        set end   [expr {$rising ? $after >= $least_one : $after <= $most_zero}]
        if {!$start || !$end} {
            fail [format "%s: %s does not switch from %d to %d at %s %s (slew %s ns, load %s pF): %.4f V to %.4f V, and a 0 is at most %.4f V, a 1 at least %.4f V" \
                      $name $pin [expr {1 - $rising}] $rising $::related [expr {$edge ? "rise" : "fall"}] \
                      $slew $load $before $after $most_zero $least_one]
        }
        set delays {}
        foreach which {1 last} {
            lappend delays [expr {[dict get $values ${out}_middle_$which] - $at}]
        }
        set slews {}
        foreach which {1 last} {
            lappend slews [expr {abs([dict get $values ${out}_upper_$which] - [dict get $values ${out}_lower_$which]) / $::derate}]
        }
        # Where an output crosses a threshold more than once, the later
        # crossing and the longer edge go into the tables.
        dict set result $pin [list [worst $delays] [worst $slews]]
    }
    foreach pin $::inputs {
        dict set result $pin [dict get $values [node $pin]_charge]
    }
    return $result
}

proc worst {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Tables: PIN,rise and PIN,fall -> rows of {delay slew} in ns
set tables [dict create]
foreach edge {1 0} {
    set word [expr {$edge ? "rise" : "fall"}]
    foreach slew_index [lsearch -all $slews *] {
        set rows [dict create]
        foreach load_index [lsearch -all $loads *] {
            set found [read_timing ${word}_${slew_index}_$load_index]
            foreach pin $outputs {
                lassign [dict get $found $pin] delay slew_seconds
                if {$slew_seconds <= 0} {
                    fail "${word}_${slew_index}_$load_index: the edge of $pin lasts no time"
                }
                dict lappend rows $pin [list [expr {$delay * 1e9}] [expr {$slew_seconds * 1e9}]]
            }
        }
        foreach pin $outputs {
            set out_edge [expr {[output_level $pin $edge] ? "rise" : "fall"}]
            dict lappend tables $pin,$out_edge [dict get $rows $pin]
        }
    }
}

# Input capacitance: charge over the pin's own swing, the larger edge
set capacitance [dict create]
foreach pin $inputs {
    lassign [rails $pin] low high
    set values {}
    foreach word {rise fall} {
        set found [read_timing capacitance_$word]
        lappend values [expr {abs([dict get $found $pin]) / ($high - $low)}]
    }
    dict set capacitance $pin [expr {[worst $values] * 1e12}]
}

# Standing power in each legal state, in pW
set leakage [dict create]
foreach level {1 0} {
    set where [ngspice::log_path leakage_$level]
    if {[catch {ngspice::measures [dict get $logs leakage_$level] power $where} values]} {
        fail $values
    }
    set watts [dict get $values power]
    if {$watts < 0} {
        fail "leakage_$level: the sources take in [format %.4g $watts] W; see $where"
    }
    dict set leakage $level [expr {$watts * 1e12}]
}

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

proc row_text {values format} {
    return "\"[join [lmap value $values {format $format $value}] {, }]\""
}

proc table_lines {kind template rows column} {
    set lines [list "        $kind ($template) \{"]
    set texts {}
    foreach row $rows {
        lappend texts [row_text [lmap entry $row {lindex $entry $column}] %.5f]
    }
    set indent "                "
    lappend lines "          values ([join $texts ", \\\n$indent"]);"
    lappend lines "        \}"
    return $lines
}

set template ${cell}_delay
set when_states [list 1 "$related&!$complement" 0 "!$related&$complement"]
set mean_leakage [expr {([dict get $leakage 1] + [dict get $leakage 0]) / 2}]

set lines {}
lappend lines "/* $cell at $corner_name, [dict get $corner vdd] V, [dict get $corner temp] C  generated by char/characterise.tcl from $dut_path */"
lappend lines "  lu_table_template ($template) \{"
lappend lines "    variable_1 : input_net_transition;"
lappend lines "    variable_2 : total_output_net_capacitance;"
lappend lines "    index_1 ([row_text $slews %g]);"
lappend lines "    index_2 ([row_text $loads %g]);"
lappend lines "  \}"
lappend lines "  cell ($cell) \{"
lappend lines [format "    area : %.4f;" $area]
lappend lines [format "    cell_leakage_power : %.6g;" $mean_leakage]
lappend lines "    dont_use : true;"
foreach {level when} $when_states {
    lappend lines "    leakage_power () \{"
    lappend lines "      when : \"$when\";"
    lappend lines [format "      value : %.6g;" [dict get $leakage $level]]
    lappend lines "    \}"
}
foreach pin $inputs {
    lappend lines "    pin ($pin) \{"
    lappend lines "      direction : input;"
    lappend lines [format "      capacitance : %.6f;" [dict get $capacitance $pin]]
    lappend lines "    \}"
}
foreach pin $outputs {
    set function [dict get $logic $cell outputs $pin]
    set sense [expr {[string index $function 0] eq "!" ? "negative_unate" : "positive_unate"}]
    lappend lines "    pin ($pin) \{"
    lappend lines "      direction : output;"
    lappend lines "      function : \"$function\";"
    lappend lines "      max_capacitance : [lindex $loads end];"
    lappend lines "      timing () \{"
    lappend lines "        related_pin : \"$related\";"
    lappend lines "        timing_sense : $sense;"
    lappend lines "        timing_type : combinational;"
    foreach word {rise fall} {
        set rows [dict get $tables $pin,$word]
        lappend lines {*}[table_lines cell_$word $template $rows 0]
        lappend lines {*}[table_lines ${word}_transition $template $rows 1]
    }
    lappend lines "      \}"
    lappend lines "    \}"
}
lappend lines "  \}"

set output [dict get $options output]
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel

puts [format "characterise.tcl: %s at %s: %d runs on %d workers (%d tried again) in %.1f s" \
          $cell $corner_name [dict size $jobs] [dict get $options workers] $ngspice::retried $elapsed]
puts "characterise.tcl: wrote $output"
