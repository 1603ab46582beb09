# ----------------------------------------------------------------------
# pad_cap.tcl  PAD capacitance from an ngspice AC run
# ----------------------------------------------------------------------

set usage [join {
    "usage: tclsh study/pad_cap.tcl ?-header FILE? ?-vdd VOLTS? ?-temp CELSIUS? ?-dir RUNDIR? NETLIST CELL"
    "       tclsh study/pad_cap.tcl ?-header FILE? ?-vdd VOLTS? ?-temp CELSIUS? ?-dir RUNDIR? -kit"
} \n]

set root      [file dirname [file dirname [file normalize [info script]]]]
set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_spice [file join $pdk_root ihp-sg13g2 libs.tech ngspice]

set frequency    1e6
set ac_volts     1.0
set pad_offset   0.05
set vdd          1.20
set typical_temp 25

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "pad_cap: $message"
    exit 1
}

proc usage_error {message} {
    puts stderr "pad_cap: $message"
    puts stderr $::usage
    exit 2
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

set header  ""
set temp    ""
set rundir  [file join $root build pad_cap]
set kit     0

while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {$option eq "--"} {
        set argv [lrange $argv 1 end]
        break
    }
    if {$option eq "-kit"} {
        set kit 1
        set argv [lrange $argv 1 end]
        continue
    }
    if {[llength $argv] < 2} {
        usage_error "option $option needs a value"
    }
    set value [lindex $argv 1]
    switch -- $option {
        -header { set header $value }
        -vdd    { set vdd    $value }
        -temp   { set temp   $value }
        -dir    { set rundir $value }
        default { usage_error "unknown option $option" }
    }
    set argv [lrange $argv 2 end]
}

if {$kit && [llength $argv] != 0} {
    usage_error "-kit takes no netlist or cell"
}
if {!$kit && [llength $argv] != 2} {
    usage_error "give a netlist and a cell, or -kit"
}
if {![regexp $number_pattern $vdd]} {
    usage_error "-vdd wants a number of volts, got \"$vdd\""
}
if {$temp ne "" && ![regexp $number_pattern $temp]} {
    usage_error "-temp wants a number of degrees Celsius, got \"$temp\""
}

# PAD sits just under VDD, so the up diode has almost no reverse bias
set vcm [format %.6g [expr {$vdd - $pad_offset}]]
if {$vcm <= 0} {
    usage_error "-vdd must be above $pad_offset V so PAD stays above VSS, got $vdd"
}

# ----------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------

# The header's own .temp stands unless -temp is given. Without a header
# the run is at the typical corner of signoff/pad.toml.
if {$header ne ""} {
    if {![file isfile $header] || ![file readable $header]} {
        fail "cannot read header $header"
    }
    if {[string trim [read_file $header]] eq ""} {
        fail "header $header is empty"
    }
    set model_lines [list ".include \"[file normalize $header]\""]
} else {
    set corner_lib [file join $kit_spice models cornerDIO.lib]
    if {![file isfile $corner_lib]} {
        fail "kit diode models not found at $corner_lib"
    }
    set model_lines [list ".lib $corner_lib dio_tt"]
    if {$temp eq ""} {
        set temp $typical_temp
    }
}
if {$temp ne ""} {
    lappend model_lines ".temp $temp"
}

# ----------------------------------------------------------------------
# Device under test
# ----------------------------------------------------------------------

# The kit's ESD cells take their pins as VDD PAD VSS and hold the diode
# direction inside, so both are placed alike.
if {$kit} {
    set name       kit_pair
    set title      "PAD capacitance of diodevdd_4kv and diodevss_4kv"
    set dut_lines  [list \
        "xup   vdd pad 0 diodevdd_4kv" \
        "xdown vdd pad 0 diodevss_4kv"]
} else {
    lassign $argv netlist cell

    if {![file exists $netlist]} {
        fail "netlist $netlist does not exist"
    }
    if {![file isfile $netlist] || ![file readable $netlist]} {
        fail "cannot read netlist $netlist"
    }
    set text [read_file $netlist]
    if {[string trim $text] eq ""} {
        fail "netlist $netlist is empty"
    }

    regsub -all {\n[ \t]*\+} $text " " text
    set found   {}
    set matched 0
    set pins    {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> subckt rest]} {
            continue
        }
        lappend found $subckt
        if {[string equal -nocase $subckt $cell]} {
            set matched 1
            set pins    {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} {
                    break
                }
                lappend pins $word
            }
        }
    }
    if {!$matched} {
        if {[llength $found] == 0} {
            fail "no .subckt in netlist $netlist"
        }
        fail "no .subckt $cell in netlist $netlist (it holds [join $found {, }])"
    }

    if {[lsearch -nocase -exact $pins PAD] < 0} {
        fail "subckt $cell in $netlist has no PAD pin (pins: [join $pins])"
    }

    set nodes {}
    foreach pin $pins {
        switch -nocase -- $pin {
            PAD     { lappend nodes pad }
            VDD     { lappend nodes vdd }
            VSS     { lappend nodes 0 }
            default { fail "pin $pin of $cell is neither PAD, VDD nor VSS" }
        }
    }

    set name      $cell
    set title     "PAD capacitance of $cell"
    set dut_lines [list \
        ".include \"[file normalize $netlist]\"" \
        "xdut [join $nodes] $cell"]
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

if {[catch {file mkdir $rundir} message]} {
    fail "cannot make run folder $rundir: $message"
}
set rundir [file normalize $rundir]
set deck   [file join $rundir $name.sp]
set log    [file join $rundir $name.log]
set errors [file join $rundir $name.err]

set init_lines {"set num_threads=1" "set numdgt=10"}
foreach osdi [lsort [glob -nocomplain -directory [file join $kit_spice osdi] *.osdi]] {
    lappend init_lines "osdi '$osdi'"
}
write_file [file join $rundir .spiceinit] "[join $init_lines \n]\n"

set deck_lines [list \
    "$title at PAD = $vcm V, VDD = $vdd V, [format %g [expr {$frequency / 1e6}]] MHz" \
    {*}$model_lines \
    "" \
    "vdd  vdd 0 dc $vdd ac 0" \
    "vpad pad 0 dc $vcm ac $ac_volts" \
    {*}$dut_lines \
    "" \
    ".control" \
    "ac lin 1 $frequency $frequency" \
    "let ipad_im = imag(-i(vpad))" \
    "print ipad_im" \
    "echo num_threads=\$num_threads" \
    ".endc" \
    ".end"]
write_file $deck "[join $deck_lines \n]\n"

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    fail "ngspice not found on PATH"
}

# SPICE_USERINIT_DIR points ngspice at this folder's .spiceinit, also
# when a caller such as signoff has set it to its own.
set env(SPICE_USERINIT_DIR) $rundir
cd $rundir
set code 0
if {[catch {exec {*}$ngspice -b $deck > $log 2> $errors < /dev/null} message options]} {
    set errorcode [dict get $options -errorcode]
    switch -- [lindex $errorcode 0] {
        CHILDSTATUS { set code [lindex $errorcode 2] }
        CHILDKILLED { set code "signal [lindex $errorcode 2]" }
        default     { fail "cannot run ngspice: $message" }
    }
}

set output        [read_file $log]
set output_errors [read_file $errors]

# error lines of either stream
set error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|interrupted due to error|no such command|Unable to open|Undefined parameter|Too (few|many) parameters|unknown (subckt|model)|could not find}
set found_errors {}
foreach line [split "$output_errors\n$output" \n] {
    if {[regexp -- $error_pattern $line]} {
        lappend found_errors [string trim $line]
    }
}
if {$code ne "0" || [llength $found_errors] > 0} {
    set first [expr {[llength $found_errors] ? [lindex $found_errors 0] : "no error message"}]
    fail "ngspice failed on $deck (exit $code): $first; see $errors and $log"
}

if {![regexp -line {^num_threads=(\S*)\s*$} $output -> threads] || $threads ne "1"} {
    fail "ngspice did not run with num_threads=1 from [file join $rundir .spiceinit]; see $log"
}

# ----------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------

if {![regexp -line {^ipad_im\s*=\s*(\S+)\s*$} $output -> current]} {
    fail "no ipad_im in $log"
}
if {![regexp $number_pattern $current]} {
    fail "ipad_im is \"$current\" in $log, not a number"
}

set capacitance_ff [expr {$current / (2 * acos(-1) * $frequency * $ac_volts) * 1e15}]
if {$capacitance_ff <= 0} {
    fail "PAD capacitance of $name is [format %.5g $capacitance_ff] fF, not positive; see $log"
}

puts [format "%s_c_ff = %.5g" $name $capacitance_ff]
