# ----------------------------------------------------------------------
# lib.tcl  cases, checks and scratch folders for test files
# ----------------------------------------------------------------------

namespace eval ::test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable names  {}
    variable passed 0
    variable failed 0
}

cd $::test::root

# ----------------------------------------------------------------------
# Case reports
# ----------------------------------------------------------------------

proc ::test::report {name reason} {
    variable names
    variable passed
    variable failed

    if {$name in $names} {
        set reason "case name used twice"
    }
    lappend names $name
    if {$reason eq ""} {
        puts "ok $name"
        incr passed
    } else {
        puts "FAIL $name: $reason"
        incr failed
    }
    flush stdout
}

proc ::test::first_line {text} {
    set line [string trim [lindex [split [string trim $text] \n] 0]]
    return [expr {$line eq "" ? "error without a message" : $line}]
}

# Runs SCRIPT in the caller's scope. An error fails the case, and return
# ends it early as a pass.
proc case {name script} {
    set code [catch {uplevel 1 $script} message]
    switch -- $code {
        0 - 2   { ::test::report $name "" }
        1       { ::test::report $name [::test::first_line $message] }
        default { ::test::report $name "break or continue outside a loop" }
    }
}

# Passes only when SCRIPT raises an error whose message matches the
# regular expression PATTERN.
proc expect_fail {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    if {$code != 1} {
        ::test::report $name "no error, expected one matching /$pattern/"
    } elseif {![regexp -- $pattern $message]} {
        ::test::report $name "error \"[::test::first_line $message]\" does not match /$pattern/"
    } else {
        ::test::report $name ""
    }
}

# Prints the closing line that tests/all.tcl reads and exits.
proc finish {} {
    set passed $::test::passed
    set failed $::test::failed
    if {$passed + $failed == 0} {
        puts "FAIL [file tail [info script]]: no case run"
        incr failed
    }
    puts "$passed passed, $failed failed"
    flush stdout
    exit [expr {$failed > 0}]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

proc assert {condition {message ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$message eq ""} {
            set message "assertion failed: $condition"
        }
        error $message
    }
}

# RESULT is a dictionary from run. Fails unless the exit code is CODE and
# the output matches the regular expression PATTERN.
proc expect_exit {result code {pattern ""}} {
    set output [dict get $result output]
    set last   [lindex [split [string trim $output] \n] end]
    if {[dict get $result code] != $code} {
        error "exit [dict get $result code], expected $code: $last"
    }
    if {$pattern ne "" && ![regexp -line -- $pattern $output]} {
        error "output does not match /$pattern/: $last"
    }
}

# ----------------------------------------------------------------------
# Processes and folders
# ----------------------------------------------------------------------

# run ?-dir DIR? ?-env {NAME VALUE ...}? COMMAND ?ARG ...?
# Returns a dictionary with the exit code and the output, stderr included.
proc run {args} {
    set directory   .
    set environment {}
    while {[string match -* [lindex $args 0]]} {
        switch -- [lindex $args 0] {
            -dir    { set directory   [lindex $args 1] }
            -env    { set environment [lindex $args 1] }
            --      { set args [lrange $args 1 end]; break }
            default { error "run: unknown option [lindex $args 0]" }
        }
        set args [lrange $args 2 end]
    }

    set saved {}
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $directory

    try {
        set code 0
        if {[catch {exec {*}$args < /dev/null 2>@1} output options]} {
            set errorcode [dict get $options -errorcode]
            switch -- [lindex $errorcode 0] {
                CHILDSTATUS { set code [lindex $errorcode 2] }
                CHILDKILLED { set code "killed by [lindex $errorcode 2]" }
                default     { error "cannot run [lindex $args 0]: $output" }
            }
        }
    } finally {
        cd $here
        dict for {name value} $environment {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    return [dict create code $code output $output]
}

# Environment for run that puts the stand-in ngspice of FOLDER first on
# PATH with the CHAR_FAKE_* settings of FAKE, or nothing for "real"
proc fake_environment {fake folder} {
    set environment {}
    if {$fake ne "real"} {
        dict set environment PATH "$folder:$::env(PATH)"
        dict for {key value} $fake {
            dict set environment CHAR_FAKE_$key $value
        }
    }
    return $environment
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns the empty folder build/tests/NAME, made afresh.
proc scratch {name} {
    if {[string match *..* $name] || [file pathtype $name] ne "relative"} {
        error "scratch: bad folder name \"$name\""
    }
    set folder [file join $::test::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
