# ----------------------------------------------------------------------
# char_ngspice.tcl  stand-in for ngspice in the characteriser's tests
# ----------------------------------------------------------------------

# Answers a deck of char/characterise.tcl or char/static_power.tcl with
# plausible figures.  The environment variables CHAR_FAKE_* override the
# defaults in setting.

set deck [lindex $argv end]
set channel [open $deck r]
set text [read $channel]
close $channel

proc setting {name} {
    set defaults {
        THREADS 1  EXIT 0  FAILURES 0  SLEEP 0  SLEEP_DECK ""  COUNTS ""
        POWER 1e-3  SUPPLY 8e-4  LOW -0.3  HIGH 0  DELAY_PS 10
        SLEW_FIRST_PS 6  SLEW_LAST_PS ""  CHARGE_RISE 4e-17  CHARGE_FALL 4e-17
        GARBLE ""  MISSING ""  FAILED ""
    }
    if {[info exists ::env(CHAR_FAKE_$name)]} {
        return $::env(CHAR_FAKE_$name)
    }
    return [dict get $defaults $name]
}

proc say {name value} {
    if {$name eq [setting MISSING]} {
        return
    }
    if {$name eq [setting FAILED]} {
        puts "Error: measure  $name  when(WHEN) : out of interval"
        puts " meas tran $name when v(x)=1 rise=1 failed!"
        return
    }
    if {$name eq [setting GARBLE]} {
        set value 1.2e-1x
    }
    puts "$name = $value"
}

puts "num_threads=[setting THREADS]"

# Runs of the same deck stem are counted, so the first FAILURES fail.
set stem [regsub {\.\d+\.sp$} [file tail $deck] ""]
if {[setting COUNTS] ne ""} {
    set count_file [file join [setting COUNTS] $stem]
    set count 0
    if {[file exists $count_file]} {
        set channel [open $count_file r]
        set count [string trim [read $channel]]
        close $channel
    }
    incr count
    set channel [open $count_file w]
    puts $channel $count
    close $channel
    if {$count <= [setting FAILURES]} {
        puts "Error: Timestep too small"
        exit 1
    }
}
if {[setting SLEEP] > 0 && $stem eq [setting SLEEP_DECK]} {
    after [expr {round(1000 * [setting SLEEP])}]
}

regexp -line {^\.param vdd=(\S+)} $text -> vdd

if {[regexp -line {^op$} $text]} {
    if {[regexp -line {^echo "supply = } $text]} {
        say supply [setting SUPPLY]
    }
    say power [setting POWER]
    exit [setting EXIT]
}

# Middle of the first input's edge
regexp -line {^v\w+ \S+ 0 pwl\((.*)\)$} $text -> pairs
set points [regexp -all -inline {\S+} $pairs]
set volts [lmap {time value} $points {set value}]
set middle [expr {([tcl::mathfunc::min {*}$volts] + [tcl::mathfunc::max {*}$volts]) / 2}]
foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
    if {($value - $middle) * ($next_value - $middle) <= 0 && $value != $next_value} {
        set at [expr {$time + ($next_time - $time) * ($middle - $value) / ($next_value - $value)}]
        break
    }
}

set rising [dict create]
foreach {line name out word which} [regexp -all -inline -line {^meas tran (\w+) when v\((\w+)\)=\S+ (rise|fall)=(\w+)$} $text] {
    dict set rising $out [expr {$word eq "rise"}]
    set slew [expr {$which eq "1" || [setting SLEW_LAST_PS] eq "" ? [setting SLEW_FIRST_PS] : [setting SLEW_LAST_PS]}]
    set time [expr {$at + [setting DELAY_PS] * 1e-12}]
    set half [expr {$slew * 0.5e-12 * ($word eq "rise" ? 1 : -1)}]
    switch -glob -- $name {
        *_lower_* { set time [expr {$time - $half}] }
        *_upper_* { set time [expr {$time + $half}] }
    }
    say $name [format %e $time]
}

set edge [expr {[string match "*rise of*" [lindex [split $text \n] 0]] ? "RISE" : "FALL"}]
foreach name [regexp -all -inline -line {^echo "\w+} $text] {
    set name [string range $name 6 end]
    if {[regexp {^(\w+)_v([01])$} $name -> out end]} {
        set low  [expr {$vdd + [setting LOW]}]
        set high [expr {$vdd + [setting HIGH]}]
        set up [dict get $rising $out]
        say $name [expr {$up == $end ? $high : $low}]
    } elseif {[string match *_charge $name]} {
        say $name [setting CHARGE_$edge]
    }
}
exit [setting EXIT]
