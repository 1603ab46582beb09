# ----------------------------------------------------------------------
# ngspice.tcl  model header, worker pool and measurement reader
# ----------------------------------------------------------------------

namespace eval ngspice {
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]

    # Pool state
    variable queue   {}
    variable running 0
    variable results
    variable failures
    variable settings
    variable finished
    variable state
    variable retried 0
    variable paths
}

# ----------------------------------------------------------------------
# Header and start-up file
# ----------------------------------------------------------------------

# Lines that load the kit's models for CORNER, a dictionary with process,
# vdd, temp, res, cap, hbt and params, in the order signoff writes them.
proc ngspice::header {corner {options ""} {includes {}}} {
    variable kit
    set folder [file join $kit libs.tech ngspice models]
    set process [dict get $corner process]
    foreach part {res cap hbt} {
        set $part [expr {[dict exists $corner $part] ? [dict get $corner $part] : "typ"}]
    }
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list \
            MOSlv mos_$process MOShv mos_$process RES res_$res \
            CAP cap_$cap HBT hbt_$hbt DIO dio_$diode] {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib"
    lappend lines [string trimright ".option seed=1 $options"]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
    }
    foreach path $includes {
        lappend lines ".include \"[file normalize $path]\""
    }
    return $lines
}

# Writes FOLDER/.spiceinit with one thread per run and the kit's OSDI
# models, as signoff sets up its own runs.
proc ngspice::init_file {folder {osdi {}} {extra {}}} {
    variable kit
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [lsort [glob -nocomplain -directory [file join $kit libs.tech ngspice osdi] *.osdi]] {
        lappend lines "osdi $path"
    }
    foreach path $osdi {
        lappend lines "osdi '[file normalize $path]'"
    }
    lappend lines {*}$extra
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------

# Lines of a log that void its results, measures apart
proc ngspice::errors {text} {
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|could not find a valid modelname|unknown (subckt|model)}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line] && ![measure_line $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Lines about a measure that failed or a variable that it never set
proc ngspice::measure_failures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[measure_line $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ngspice::measure_line {line} {
    return [regexp -nocase {^\s*(Error: measure\M|\.?meas(ure)?\s+\w+\s+\S+.*failed!|Error: &\w+: no such variable)} $line]
}

# Returns NAME -> value for each of NAMES printed as "name = number".
# A name that is missing, printed twice or not a finite number is an error.
proc ngspice::measures {text names {where "the log"}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "no measurement $name in $where"
        }
        set values [dict get $found $key]
        if {[llength $values] != 1} {
            error "measurement $name is printed [llength $values] times in $where"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "measurement $name is \"$value\" in $where, not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------

# Runs every job of JOBS, a dictionary NAME -> list of decks, one for each
# attempt (the last serves for the rest).  At most WORKERS ngspice runs go
# at once.  A run that exits non-zero, logs an error, runs past SECONDS or
# does not confirm one thread is tried again, at most RETRIES times.  A
# failed measure is not retried, because it fails the same way each time.
# Returns NAME -> log text, or raises an error naming every failed job.
proc ngspice::run_jobs {jobs workers retries seconds} {
    variable queue
    variable running
    variable results
    variable failures
    variable settings
    variable finished
    variable paths
    variable retried

    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice not found on PATH"
    }
    set settings [dict create program $program retries $retries seconds $seconds workers $workers]
    set queue {}
    set running 0
    set results [dict create]
    set failures {}
    set paths [dict create]
    set retried 0
    dict for {name decks} $jobs {
        lappend queue [list $name $decks 1]
    }
    set finished 0
    fill
    if {!$finished} {
        vwait ngspice::finished
    }
    if {[llength $failures] > 0} {
        set first [lindex $failures 0]
        set more [expr {[llength $failures] > 1 ? " (and [expr {[llength $failures] - 1}] more)" : ""}]
        error "$first$more"
    }
    return $results
}

# Starts queued runs up to the worker count, and marks the end once none
# is left.
proc ngspice::fill {} {
    variable queue
    variable running
    variable settings
    variable finished
    while {$running < [dict get $settings workers] && [llength $queue] > 0} {
        start
    }
    if {$running == 0} {
        set finished 1
    }
}

proc ngspice::start {} {
    variable queue
    variable running
    variable settings
    variable state

    set queue [lassign $queue job]
    lassign $job name decks attempt
    set deck [lindex $decks [expr {min($attempt, [llength $decks]) - 1}]]
    set stem [file rootname $deck]
    set log [open $stem.log w]
    if {[catch {open |[list [dict get $settings program] -b $deck 2> $stem.err] r} channel]} {
        close $log
        failed "$name: cannot start ngspice: $channel"
        return
    }
    incr running
    fconfigure $channel -blocking 0
    set timer [after [expr {round(1000 * [dict get $settings seconds])}] [list ngspice::expire $channel]]
    set state($channel) [dict create name $name decks $decks attempt $attempt \
                             stem $stem log $log timer $timer expired 0]
    fileevent $channel readable [list ngspice::drain $channel]
}

proc ngspice::drain {channel} {
    variable state
    puts -nonewline [dict get $state($channel) log] [read $channel]
    if {[eof $channel]} {
        finish $channel
    }
}

# Stops a run that took too long, which drain then finishes as usual
proc ngspice::expire {channel} {
    variable state
    dict set state($channel) expired 1
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
}

proc ngspice::finish {channel} {
    variable state
    variable queue
    variable running
    variable results
    variable settings
    variable paths
    variable retried

    set job $state($channel)
    unset state($channel)
    after cancel [dict get $job timer]
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        switch -- [lindex $errorcode 0] {
            CHILDSTATUS { set code [lindex $errorcode 2] }
            CHILDKILLED { set code "signal [lindex $errorcode 2]" }
            default     { set code "unknown ($message)" }
        }
    }
    close [dict get $job log]
    incr running -1

    set name  [dict get $job name]
    set stem  [dict get $job stem]
    set text  [read_text $stem.log]
    set error [read_text $stem.err]
    set found [errors "$error\n$text"]
    set problem ""
    if {[dict get $job expired]} {
        set problem "ngspice ran past [dict get $settings seconds] s and was stopped"
    } elseif {$code ne "0"} {
        set problem "ngspice exited with $code[expr {[llength $found] ? ": [lindex $found 0]" : ""}]"
    } elseif {[llength $found] > 0} {
        set problem [lindex $found 0]
    } elseif {![regexp -line {^num_threads=1\s*$} $text]} {
        set problem "ngspice did not confirm num_threads=1"
    }

    set attempt [dict get $job attempt]
    if {$problem ne "" && $attempt <= [dict get $settings retries]} {
        incr retried
        lappend queue [list $name [dict get $job decks] [expr {$attempt + 1}]]
    } elseif {$problem ne ""} {
        failed "$name failed after $attempt attempt[expr {$attempt > 1 ? "s" : ""}]: $problem; see $stem.log"
    } elseif {[llength [set lost [measure_failures $text]]] > 0} {
        failed "$name: [lindex $lost 0]; see $stem.log"
    } else {
        dict set results $name $text
    }
    dict set paths $name $stem.log
    fill
}

# Log of the last attempt of NAME
proc ngspice::log_path {name} {
    variable paths
    return [dict get $paths $name]
}

proc ngspice::failed {message} {
    variable failures
    lappend failures $message
}

proc ngspice::read_text {path} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return $text
}

# Writes TEXT as FOLDER/NAME.sp, runs ngspice on it on one thread and
# returns its output; a failed run or an error line in the log is an
# error that names the log.
proc ngspice::run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set log [file join $folder $name.log]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set output [read_text $log]
    set problems [errors $output]
    if {$status || [llength $problems]} {
        set reason [expr {[llength $problems] ? [lindex $problems 0] : [string trim $message]}]
        error "ngspice failed on $name.sp: $reason, see $log"
    }
    return $output
}
