# ----------------------------------------------------------------------
# all.tcl  run every test file and weigh known misses
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set file_limit  900
set log_folder  build/tests/log
set misses_file tests/misses

set passed  0
set failed  0
set missed  0
set seen    {}
set misses  [dict create]

proc say {line} {
    puts $line
    flush stdout
}

proc fail {name reason} {
    say "FAIL $name: $reason"
    incr ::failed
}

# ----------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------

if {[catch {
    set channel [open $misses_file r]
    set rows [split [read $channel] \n]
    close $channel
} message]} {
    fail $misses_file "cannot read: $message"
    set rows {}
}

set number 0
foreach row $rows {
    incr number
    set row [string trim $row]
    if {$row eq "" || [string index $row 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $row -> name reason]} {
        fail "$misses_file:$number" "row has no reason"
    } elseif {[dict exists $misses $name]} {
        fail "$misses_file:$number" "$name is listed twice"
    } else {
        dict set misses $name $reason
    }
}

# ----------------------------------------------------------------------
# Case results
# ----------------------------------------------------------------------

proc case_passed {name} {
    if {[dict exists $::misses $name]} {
        say "listed miss $name now passes: remove its row"
        incr ::failed
    } else {
        say "ok $name"
        incr ::passed
    }
}

proc case_failed {name reason} {
    if {[dict exists $::misses $name]} {
        say "miss $name: [dict get $::misses $name]"
        incr ::missed
    } else {
        fail $name $reason
    }
}

proc record {name} {
    if {$name in $::seen} {
        fail $name "reported more than once"
        return 0
    }
    lappend ::seen $name
    return 1
}

# ----------------------------------------------------------------------
# Test files
# ----------------------------------------------------------------------

# Runs FILE in its own tclsh, bounded by timeout, and weighs its lines.
proc run_file {file} {
    global file_limit log_folder

    set name  [file tail $file]
    set lines {}
    set cases 0
    set fails 0
    set start [clock milliseconds]

    set command [list timeout --kill-after=10 $file_limit [info nameofexecutable] $file]
    if {[catch {open |[list {*}$command < /dev/null 2>@1] r} channel]} {
        if {[record $name]} {
            case_failed $name "cannot start: $channel"
        }
        return
    }
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {[regexp {^ok (\S+)$} $line -> case]} {
            incr cases
            if {[record $case]} {
                case_passed $case
            }
        } elseif {[regexp {^FAIL (\S+?): (.*)$} $line -> case reason]} {
            incr cases
            incr fails
            if {[record $case]} {
                case_failed $case $reason
            }
        }
    }

    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        switch -- [lindex $errorcode 0] {
            CHILDSTATUS { set status [lindex $errorcode 2] }
            CHILDKILLED { set status [lindex $errorcode 2] }
            default     { set status "error: $message" }
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    file mkdir $log_folder
    set log [open $log_folder/[file rootname $name].log w]
    puts $log [join $lines \n]
    close $log

    # A non-zero exit is explained only by failed cases and a closing line.
    set closed [regexp {^(\w+: )?\d+ passed, \d+ failed} [lindex $lines end]]
    if {$status in {124 137}} {
        set problem "time-out after $file_limit s"
    } elseif {$status eq "0"} {
        set problem ""
    } elseif {$fails == 0} {
        set problem "exit $status without a failed case"
    } elseif {!$closed} {
        set problem "exit $status before its closing line"
    } else {
        set problem ""
    }

    if {$problem ne ""} {
        if {[record $name]} {
            case_failed $name $problem
        }
        foreach line [lrange $lines end-9 end] {
            say "  | $line"
        }
    } elseif {$cases == 0} {
        if {[record $name]} {
            case_passed $name
        }
    }
    say [format "file %s: exit %s in %.1f s" $name $status $seconds]
}

set files [lsort [glob -nocomplain tests/test_*.tcl]]
foreach file $files {
    run_file $file
}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        say "listed miss $name was not run: remove its row"
        incr failed
    }
}
if {[llength $files] == 0} {
    fail tests "no test file found"
}

say "test files: [llength $files], misses seen: $missed, logs: $log_folder"
say "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
