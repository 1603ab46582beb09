# ----------------------------------------------------------------------
# make_waves.tcl  synthetic wrdata waveforms for the eye tests
# ----------------------------------------------------------------------
#
# tclsh make_waves.tcl FOLDER writes NAME.txt for every case below into
# FOLDER. The files copy ngspice's wrdata layout, which has no header, so
# they carry no first line of their own and are written afresh by every
# test run instead of being committed.

source [file join [file dirname [file dirname [file dirname [file dirname \
    [file normalize [info script]]]]]] study eye.tcl]

namespace eval waves {
    variable ui    100e-12
    variable step  1e-12
    variable start 0.0

    # delay to the mid-swing crossing after a long run
    variable latency 173e-12

    variable cases [dict create]
}

proc waves::case {name args} {
    variable cases
    set entry [dict create shape exp width 0.1 low 0.0 high 1.0 count 200 \
        pattern prbs7 inverted 0 constant {}]
    dict for {key value} $args {
        if {![dict exists $entry $key]} {
            error "make_waves: case $name has no setting $key"
        }
        dict set entry $key $value
    }
    dict set cases $name $entry
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

# Width is tau (exp) or the full-swing ramp time (slew), in UI. An
# alternate pattern sends 1010 and holds each 1 for the given fraction of
# the two-bit period.
waves::case open
waves::case closed         width 2.0
waves::case stuck          constant 0.8
waves::case inverted       inverted 1
waves::case dropped        pattern dropped
waves::case half           pattern half
waves::case eye_wide       low -0.3 high 0.3 width 0.1
waves::case eye_narrow     low -0.3 high 0.3 width 0.6
waves::case vertical_59    shape slew width [expr {2.0 / 1.59}]
waves::case vertical_61    shape slew width [expr {2.0 / 1.61}]
waves::case horizontal_59  shape slew width 1.41
waves::case horizontal_61  shape slew width 1.39
waves::case duty_50        pattern {alternate 0.50}
waves::case duty_44        pattern {alternate 0.44}
waves::case duty_56        pattern {alternate 0.56}
waves::case isolated       width 0.5 count 40 pattern isolated
waves::case short          count 25

# Vectors per file, each a case above
namespace eval waves {
    variable files [dict create]
    foreach name [dict keys $cases] {
        dict set files $name [list $name]
    }
    dict unset files eye_wide
    dict unset files eye_narrow
    dict set files two_eyes {eye_wide eye_narrow}
}

# ----------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------

# Bits that the source sends
proc waves::sent {name} {
    variable cases
    set entry [dict get $cases $name]
    set count [dict get $entry count]
    switch -glob -- [dict get $entry pattern] {
        isolated {
            set bits [lrepeat $count 0]
            lset bits [marked_bit $name] 1
            return $bits
        }
        alternate* {
            return [lrepeat [expr {$count / 2}] 1 0]
        }
        default {
            return [eye::prbs7 $count]
        }
    }
}

# Index of the dropped bit, or of the isolated 1 in its run of 0s
proc waves::marked_bit {name} {
    variable cases
    if {[dict get $cases $name pattern] eq "isolated"} {
        return 20
    }
    set bits [eye::prbs7 [dict get $cases $name count]]
    for {set bit 100} {$bit < [llength $bits]} {incr bit} {
        if {[lindex $bits $bit] != [lindex $bits [expr {$bit - 1}]]} {
            return $bit
        }
    }
    error "make_waves: no bit to drop"
}

# Target levels as {time level ...}, from the pure delay on
proc waves::targets {name} {
    variable cases
    variable ui
    variable start
    set entry [dict get $cases $name]
    set low   [dict get $entry low]
    set high  [dict get $entry high]
    if {[dict get $entry inverted]} {
        lassign [list $low $high] high low
    }
    set delay [expr {$start + [pure_delay $name]}]
    set bits  [sent $name]
    set pattern [dict get $entry pattern]

    if {$pattern eq "dropped"} {
        set bit [marked_bit $name]
        lset bits $bit [lindex $bits [expr {$bit - 1}]]
    }

    set result {}
    if {[string match alternate* $pattern]} {
        set fraction [lindex $pattern 1]
        for {set pair 0} {$pair < [llength $bits] / 2} {incr pair} {
            set rise [expr {$delay + 2 * $pair * $ui}]
            lappend result $rise $high [expr {$rise + 2 * $fraction * $ui}] $low
        }
        return $result
    }
    set index 0
    foreach bit $bits {
        set edge [expr {$delay + $index * $ui}]
        if {$pattern eq "half" && $bit} {
            lappend result $edge $high [expr {$edge + 0.5 * $ui}] $low
        } else {
            lappend result $edge [expr {$bit ? $high : $low}]
        }
        incr index
    }
    return $result
}

# Delay before the first edge, so the mid-swing crossing after a long run
# lands at the planted latency
proc waves::pure_delay {name} {
    variable cases
    variable ui
    variable latency
    set width [dict get $cases $name width]
    if {[dict get $cases $name shape] eq "exp"} {
        return [expr {$latency - $width * $ui * log(2.0)}]
    }
    return [expr {$latency - 0.5 * $width * $ui}]
}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

proc waves::times {name} {
    variable cases
    variable ui
    variable step
    variable start
    set points [expr {int(round([dict get $cases $name count] * $ui / $step))}]
    set result {}
    for {set point 0} {$point <= $points} {incr point} {
        lappend result [expr {$start + $point * $step}]
    }
    return $result
}

# First-order (exp) or slew-limited (slew) response to the targets,
# starting settled at the low level
proc waves::values {name times} {
    variable cases
    variable ui
    set entry [dict get $cases $name]
    if {[dict get $entry constant] ne ""} {
        return [lrepeat [llength $times] [dict get $entry constant]]
    }
    set shape [dict get $entry shape]
    set width [expr {[dict get $entry width] * $ui}]
    set slope [expr {abs([dict get $entry high] - [dict get $entry low]) / $width}]
    set targets [targets $name]
    set level [expr {[dict get $entry inverted] ? [dict get $entry high] : [dict get $entry low]}]

    set edge_time  [lindex $times 0]
    set edge_value $level
    set target     $level
    set next       0
    set result {}
    foreach t $times {
        while {$next < [llength $targets] && [lindex $targets $next] <= $t} {
            set edge_value [response $shape $width $slope $edge_value $target \
                [expr {[lindex $targets $next] - $edge_time}]]
            set edge_time [lindex $targets $next]
            set target    [lindex $targets [expr {$next + 1}]]
            incr next 2
        }
        lappend result [response $shape $width $slope $edge_value $target \
            [expr {$t - $edge_time}]]
    }
    return $result
}

proc waves::response {shape width slope from to elapsed} {
    if {$shape eq "exp"} {
        return [expr {$to + ($from - $to) * exp(-$elapsed / $width)}]
    }
    set distance [expr {$to - $from}]
    set moved [expr {min($slope * $elapsed, abs($distance))}]
    return [expr {$from + ($distance < 0 ? -$moved : $moved)}]
}

proc waves::write {folder} {
    variable files
    file mkdir $folder
    dict for {file names} $files {
        set times [times [lindex $names 0]]
        set columns {}
        foreach name $names {
            lappend columns [values $name $times]
        }
        set channel [open [file join $folder $file.txt] w]
        for {set point 0} {$point < [llength $times]} {incr point} {
            set t [lindex $times $point]
            set row ""
            foreach column $columns {
                append row [format " %.8e  %.8e " $t [lindex $column $point]]
            }
            puts $channel $row
        }
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh make_waves.tcl FOLDER"
        exit 2
    }
    waves::write [lindex $argv 0]
}
