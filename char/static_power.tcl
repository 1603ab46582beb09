# ----------------------------------------------------------------------
# static_power.tcl  standing supply power of the bias cells
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here toml.tcl]
source [file join $here ngspice.tcl]
source [file join $here config.tcl]

set usage "usage: tclsh char/static_power.tcl -corner NAME ?-config FILE? ?-netlist FILE?\
?-dir FOLDER? ?-output FILE? ?-retries N? ?-seconds S? CELL"

# Reference currents that each cell takes in, in amperes
set references {
    bias_mirror {IREF 50e-6}
}

proc fail {message} {
    puts stderr "static_power.tcl: $message"
    exit 1
}

proc usage_error {message} {
    puts stderr "static_power.tcl: $message"
    puts stderr $::usage
    exit 2
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

set options [dict create config signoff/slice.toml retries 1 seconds 120]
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
        -corner - -config - -netlist - -dir - -output - -retries - -seconds {
            dict set options [string range $word 1 end] $value
        }
        default { usage_error "unknown option $word" }
    }
}
if {$cell eq "" || ![dict exists $options corner]} {
    usage_error "a cell and -corner are needed"
}
if {![dict exists $references $cell]} {
    fail "no reference current is known for $cell (one of [join [dict keys $references] {, }])"
}
set corner_name [dict get $options corner]
foreach {key default} [list \
        netlist build/extracted/$cell.spice \
        dir     build/char/$corner_name/$cell \
        output  build/char/$corner_name/$cell.power] {
    if {![dict exists $options $key]} {
        dict set options $key $default
    }
}
set retries [dict get $options retries]
if {![string is integer -strict $retries] || $retries < 0} {
    fail "-retries must be a whole number of at least 0, not '$retries'"
}
set seconds [dict get $options seconds]
if {![string is double -strict $seconds] || $seconds <= 0} {
    fail "-seconds must be a time above zero, not '$seconds'"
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
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "corner $corner_name has no supply above zero ('$vdd')"
}

# The cell's own bias replaces the library's, as signoff reads it.
set bias [expr {[dict exists $config library bias] ? [dict get $config library bias] : {}}]
foreach entry [expr {[dict exists $config cell] ? [dict get $config cell] : {}}] {
    if {[dict get $entry name] eq $cell && [dict exists $entry bias]} {
        set bias [dict get $entry bias]
    }
}
set open_ports {}
dict for {pin value} $bias {
    if {$value eq "open"} {
        lappend open_ports [string tolower $pin]
    }
}

set spice          [config::spice $config]
set spice_options  [dict get $spice options]
set spice_includes [dict get $spice include]
set spice_osdi     [dict get $spice osdi]
set spice_init     [dict get $spice init]

# ----------------------------------------------------------------------
# Netlist and ports
# ----------------------------------------------------------------------

set netlist [file normalize [dict get $options netlist]]
if {[catch {config::subckt_ports $netlist $cell} ports]} {
    fail $ports
}

proc node {port} {
    return [config::node $port]
}

# Supplies get a source each, the reference pins an ideal current from a
# source of their own, and open pins nothing.
set supplies {}
set sources  {}
set currents [dict get $references $cell]
dict for {pin amperes} $currents {
    if {[lsearch -exact -nocase $ports $pin] < 0} {
        fail "$netlist: $cell has no port $pin"
    }
}
foreach port $ports {
    if {[dict exists $currents $port]} {
        continue
    } elseif {[regexp -nocase $config::power_pattern $port]} {
        lappend supplies $port
        lappend sources [format "v%s %s 0 %.9g" [node $port] [node $port] $vdd]
    } elseif {[regexp -nocase $config::ground_pattern $port]} {
        lappend sources [format "v%s %s 0 0" [node $port] [node $port]]
    } elseif {[string tolower $port] ni $open_ports} {
        fail "port $port of $cell is no supply, no reference and not open in bias"
    }
}
if {[llength $supplies] == 0} {
    fail "$cell has no supply port"
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

proc deck {attempt} {
    set lines [list "* $::cell standing supply current at $::corner_name ([dict get $::corner vdd] V, [dict get $::corner temp] C)"]
    lappend lines {*}[ngspice::header $::corner $::spice_options $::spice_includes]
    lappend lines ".include \"$::netlist\""
    lappend lines "xdut [join [lmap port $::ports {node $port}]] $::cell"
    lappend lines {*}$::sources
    dict for {pin amperes} $::currents {
        lappend lines [format "vreference_%s reference_%s 0 %.9g" [node $pin] [node $pin] $::vdd]
        lappend lines [format "ireference_%s reference_%s %s %.9g" [node $pin] [node $pin] [node $pin] $amperes]
    }
    if {$attempt == 1} {
        lappend lines ".option klu abstol=1e-12 vntol=1e-6 itl1=1000"
    } else {
        lappend lines ".option abstol=1e-11 vntol=1e-5 reltol=4e-3 itl1=500"
    }
    set terms [lmap port $::supplies {format "%.9g * i(v%s)" $::vdd [node $port]}]
    lappend lines ".control" "echo num_threads=\$num_threads" "op"
    lappend lines "let supply = -([join [lmap port $::supplies {format i(v%s) [node $port]}] { + }])"
    lappend lines "let power = -([join $terms { + }])"
    lappend lines {echo "supply = $&supply"} {echo "power = $&power"} ".endc" ".end"
    return [join $lines \n]
}

set folder [file normalize [dict get $options dir]]
file mkdir $folder
foreach path [glob -nocomplain -directory $folder *.sp *.log *.err] {
    file delete $path
}
ngspice::init_file $folder $spice_osdi $spice_init
set env(SPICE_USERINIT_DIR) $folder

set decks {}
foreach attempt {1 2} {
    set path [file join $folder standing.$attempt.sp]
    set channel [open $path w]
    puts $channel [deck $attempt]
    close $channel
    lappend decks $path
}

# One run, on one worker
if {[catch {ngspice::run_jobs [dict create standing $decks] 1 $retries $seconds} logs]} {
    fail $logs
}
set where [ngspice::log_path standing]
if {[catch {ngspice::measures [dict get $logs standing] {supply power} $where} values]} {
    fail $values
}
set supply [dict get $values supply]
set power  [dict get $values power]
if {$supply <= 0 || $power <= 0} {
    fail [format "%s draws %.4g A from its supply, and a bias cell draws current; see %s" $cell $supply $where]
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

set lines {}
lappend lines "/* $cell at $corner_name, [dict get $corner vdd] V, [dict get $corner temp] C  generated by char/static_power.tcl from $netlist */"
lappend lines [format "supply_current : %.6g;" [expr {$supply * 1e6}]]
lappend lines [format "cell_leakage_power : %.6g;" [expr {$power * 1e12}]]

set output [dict get $options output]
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts [format "static_power.tcl: %s at %s draws %.4f mA, %.4f mW" $cell $corner_name [expr {$supply * 1e3}] [expr {$power * 1e3}]]
puts "static_power.tcl: wrote $output"
