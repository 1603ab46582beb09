# ----------------------------------------------------------------------
# clamp_ngspice.tcl  stand-in for ngspice in the clamp bench tests
# ----------------------------------------------------------------------

# Answers a deck of study/clamp_bench.tcl with made-up waves and an
# operating point.  The environment variables CLAMP_FAKE_* override the
# defaults in setting.

set deck [lindex $argv end]
set channel [open $deck r]
set text [read $channel]
close $channel
set name [file rootname [file tail $deck]]

proc setting {key} {
    set defaults {
        THREADS 1  EXIT 0  DECAY_NS 150  RISE_NS 1.5  STOP_SHARE 1.0  NAN ""  ID 1.2  ERROR ""
        RELEASE_US 1.5  DETECTOR_NS 100
    }
    if {[info exists ::env(CLAMP_FAKE_$key)]} {
        return $::env(CLAMP_FAKE_$key)
    }
    return [dict get $defaults $key]
}

puts "num_threads=[setting THREADS]"
if {[setting ERROR] eq $name} {
    puts "Error: unknown subckt: xclamp vdd vss clamp_rc"
}

# operating point
if {[regexp -line {^op$} $text]} {
    puts "id = [setting ID]"
    exit [setting EXIT]
}

# transient: time and value pairs of every vector that wrdata names
if {![regexp -line {^\.tran \S+ (\S+)} $text -> stop] || ![regexp -line {^wrdata (\S+) (.*)$} $text -> wave names]} {
    puts "Error: the stand-in found no .tran or wrdata in $deck"
    exit 1
}
set stop [expr {$stop * [setting STOP_SHARE]}]
set decay [expr {[setting DECAY_NS] * 1e-9}]
set rise [expr {[setting RISE_NS] * 1e-9}]
set level [expr {[regexp {pwl\(0 0 \S+ (\S+)} $text -> found] ? $found : 1.2}]
set steps 3000
set rows {}
for {set index 0} {$index <= $steps} {incr index} {
    set t [expr {$stop * $index / $steps}]
    set zap [expr {1.3 * (exp(-$t / $decay) - exp(-$t / $rise))}]
    set values [dict create \
        vdd      [expr {$name eq "hbm" ? 0.3 + 1.2 * $zap : $level}] \
        vss      0.0 \
        pad      [expr {6.0 * $zap}] \
        zap      $zap \
        clamp    [expr {$name eq "hbm" ? $zap : 1e-5 * $level}] \
        gate     [expr {$name eq "hbm" ? 0.3 + 1.2 * $zap : ($t < [setting RELEASE_US] * 1e-6 ? $level : 0.0)}] \
        detector [expr {$level * (1 - exp(-$t / ([setting DETECTOR_NS] * 1e-9)))}]]
    set row {}
    foreach vector $names {
        set value [format %.10e [dict get $values $vector]]
        if {[setting NAN] eq $name && $index == $steps / 2} {
            set value nan
        }
        lappend row [format %.10e $t] $value
    }
    lappend rows [join $row " "]
}
set channel [open $wave w]
puts $channel [join $rows \n]
close $channel
exit [setting EXIT]
