# ----------------------------------------------------------------------
# eye.tcl  eye openings of the maximum-rate bench
# ----------------------------------------------------------------------

namespace eval eye {
    # latency search step is UI / steps_per_ui
    variable steps_per_ui  50
    variable least_bits    20
    variable settling_bits 8
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc eye::fail {message} {
    return -code error "eye: $message"
}

proc eye::require_number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value)) < Inf}} finite]
            || !$finite} {
        fail "$what is '$value', not a number"
    }
}

proc eye::require_positive {value what} {
    require_number $value $what
    if {$value <= 0} {
        fail "$what is $value, not above zero"
    }
}

proc eye::require_wave {time values} {
    if {[llength $time] < 2} {
        fail "waveform has [llength $time] points, at least 2 needed"
    }
    if {[llength $values] != [llength $time]} {
        fail "waveform has [llength $time] times and [llength $values] values"
    }
}

proc eye::require_bits {bits} {
    foreach bit $bits {
        if {$bit ni {0 1}} {
            fail "bit '$bit' is neither 0 nor 1"
        }
    }
}

# ----------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------

# Fibonacci register of x^7 + x^6 + 1, stage 7 in bit 6. The output is
# stage 7, and stage 1 takes stage 7 xor stage 6.
proc eye::prbs7 {count {seed 0x7f}} {
    if {![string is entier -strict $count] || $count < 0} {
        fail "bit count '$count' is not a whole number"
    }
    if {![string is entier -strict $seed] || $seed < 1 || $seed > 127} {
        fail "seed '$seed' is not a state from 1 to 127"
    }
    set state [expr {$seed & 0x7f}]
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set output [expr {($state >> 6) & 1}]
        lappend bits $output
        set feedback [expr {$output ^ (($state >> 5) & 1)}]
        set state [expr {(($state << 1) | $feedback) & 0x7f}]
    }
    return $bits
}

# ----------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------

# ngspice wrdata, a time and value pair per saved vector
proc eye::read_wave {path} {
    variable number

    if {![file isfile $path]} {
        fail "no waveform $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set time    {}
    set columns {}
    set width   0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path:$line_number"
        foreach field $fields {
            if {![regexp -- $number $field]} {
                fail "$where: field '$field' is not a number"
            }
        }
        if {$width == 0} {
            set width [llength $fields]
            if {$width % 2} {
                fail "$where: $width columns, not time and value pairs"
            }
            set columns [lrepeat [expr {$width / 2}] {}]
        } elseif {[llength $fields] != $width} {
            fail "$where: [llength $fields] columns where the first row has $width"
        }

        set now [expr {double([lindex $fields 0])}]
        if {[llength $time] > 0 && $now <= [lindex $time end]} {
            fail "$where: time $now does not follow [lindex $time end]"
        }
        lappend time $now
        set pair 0
        foreach {pair_time value} $fields {
            if {$pair_time != $now} {
                fail "$where: time $pair_time of vector [expr {$pair + 1}] differs from $now"
            }
            lset columns $pair end+1 [expr {double($value)}]
            incr pair
        }
    }

    if {[llength $time] == 0} {
        fail "waveform $path is empty"
    }
    if {[llength $time] < 2} {
        fail "waveform $path has a single row"
    }
    return [dict create time $time columns $columns]
}

# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

# Index I from LOW on with time(I) <= T <= time(I+1), for T inside the
# waveform. A few linear steps cover the dense queries of a sweep.
proc eye::locate {time t low} {
    set last [expr {[llength $time] - 2}]
    set index [expr {min(max($low, 0), $last)}]
    if {[lindex $time $index] > $t} {
        set index 0
    }
    for {set step 0} {$step < 4} {incr step} {
        if {[lindex $time [expr {$index + 1}]] >= $t} {
            return $index
        }
        if {$index == $last} {
            return $index
        }
        incr index
    }
    set high $last
    while {$index < $high} {
        set middle [expr {($index + $high + 1) / 2}]
        if {[lindex $time $middle] <= $t} {
            set index $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $index
}

# Values at the ascending TIMES, each inside the waveform
proc eye::resample {time values times} {
    set result {}
    set index 0
    foreach t $times {
        set index [locate $time $t $index]
        set t0 [lindex $time $index]
        set t1 [lindex $time [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------

# Delay from 0 to MAX_UI UI, in steps of UI/50, at which the output read
# mid-bit agrees best with the sent bits. A disagreement counts against,
# so an inverting chain finds no latency that opens its eye. The middle of
# the longest run of best delays is returned.
proc eye::latency {time values bits ui start threshold {max_ui 8}} {
    variable steps_per_ui
    variable least_bits

    require_wave $time $values
    require_bits $bits
    require_positive $ui "UI"
    require_number $start "start time"
    require_number $threshold "threshold"
    require_number $max_ui "search window"
    if {$max_ui < 0} {
        fail "search window is $max_ui UI, below zero"
    }

    set first_time [lindex $time 0]
    set last_time  [lindex $time end]
    set window     [expr {$max_ui * $ui}]
    set delays     [expr {int(round($max_ui * $steps_per_ui))}]

    # bits inside for every delay
    set inside {}
    for {set bit 0} {$bit < [llength $bits]} {incr bit} {
        set sample [expr {$start + ($bit + 0.5) * $ui}]
        if {$sample >= $first_time && $sample + $window <= $last_time} {
            lappend inside $bit
        }
    }
    if {[llength $inside] < $least_bits} {
        fail "[llength $inside] bits inside the waveform after the $max_ui UI latency\
            search, at least $least_bits needed"
    }

    # output read on the grid of search steps
    set low  [expr {[lindex $inside 0] * $steps_per_ui}]
    set high [expr {[lindex $inside end] * $steps_per_ui + $delays}]
    set times {}
    for {set point $low} {$point <= $high} {incr point} {
        set t [expr {$start + (0.5 + double($point) / $steps_per_ui) * $ui}]
        lappend times [expr {min(max($t, $first_time), $last_time)}]
    }
    set read {}
    foreach value [resample $time $values $times] {
        lappend read [expr {$value > $threshold ? 1 : -1}]
    }

    # signed agreement per delay
    set scores {}
    for {set delay 0} {$delay <= $delays} {incr delay} {
        set score 0
        foreach bit $inside {
            set sent [expr {2 * [lindex $bits $bit] - 1}]
            incr score [expr {$sent * [lindex $read [expr {$bit * $steps_per_ui + $delay - $low}]]}]
        }
        lappend scores $score
    }

    # middle of the longest best run
    set best [tcl::mathfunc::max {*}$scores]
    set run_start  -1
    set run_length 0
    set best_start  0
    set best_length 0
    for {set delay 0} {$delay <= $delays} {incr delay} {
        if {[lindex $scores $delay] == $best} {
            if {$run_length == 0} {
                set run_start $delay
            }
            incr run_length
            if {$run_length > $best_length} {
                set best_start  $run_start
                set best_length $run_length
            }
        } else {
            set run_length 0
        }
    }
    set middle [expr {$best_start + ($best_length - 1) / 2.0}]
    return [expr {$middle * $ui / $steps_per_ui}]
}

# ----------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------

# {ones zeros} sorted by the sent bit, settling bits skipped
proc eye::samples {time values bits ui start latency phase} {
    variable settling_bits

    require_wave $time $values
    require_bits $bits
    require_positive $ui "UI"
    require_number $start "start time"
    require_number $latency "latency"
    require_number $phase "phase"

    set first_time [lindex $time 0]
    set last_time  [lindex $time end]
    set times {}
    set sent  {}
    for {set bit $settling_bits} {$bit < [llength $bits]} {incr bit} {
        set t [expr {$start + ($bit + $phase) * $ui + $latency}]
        if {$t >= $first_time && $t <= $last_time} {
            lappend times $t
            lappend sent [lindex $bits $bit]
        }
    }

    set ones  {}
    set zeros {}
    foreach value [resample $time $values $times] bit $sent {
        if {$bit} {
            lappend ones $value
        } else {
            lappend zeros $value
        }
    }
    return [list $ones $zeros]
}

proc eye::require_phases {phases} {
    if {![string is entier -strict $phases] || $phases < 1} {
        fail "phase count '$phases' is not a whole number above zero"
    }
}

proc eye::both_kinds {ones zeros phase} {
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        fail "phase $phase holds [llength $ones] sent 1s and [llength $zeros] sent 0s,\
            both kinds needed"
    }
}

# ----------------------------------------------------------------------
# Openings
# ----------------------------------------------------------------------

# Greatest gap over phases, negative when closed
proc eye::vertical {time values bits ui start latency {phases 50}} {
    require_phases $phases
    set best -Inf
    for {set step 0} {$step < $phases} {incr step} {
        set phase [expr {double($step) / $phases}]
        lassign [samples $time $values $bits $ui $start $latency $phase] ones zeros
        both_kinds $ones $zeros $phase
        set gap [expr {[tcl::mathfunc::min {*}$ones] - [tcl::mathfunc::max {*}$zeros]}]
        set best [expr {max($best, $gap)}]
    }
    return $best
}

# The swing is the caller's static figure, never the waveform's range.
proc eye::vertical_pass {opening static_swing} {
    require_number $opening "vertical opening"
    require_positive $static_swing "static swing"
    return [expr {$opening >= 0.6 * $static_swing}]
}

# Longest circular run of clean phases, in UI
proc eye::horizontal {time values bits ui start latency threshold {phases 100}} {
    require_phases $phases
    require_number $threshold "threshold"
    set open {}
    for {set step 0} {$step < $phases} {incr step} {
        set phase [expr {double($step) / $phases}]
        lassign [samples $time $values $bits $ui $start $latency $phase] ones zeros
        both_kinds $ones $zeros $phase
        lappend open [expr {[tcl::mathfunc::min {*}$ones] > $threshold
            && [tcl::mathfunc::max {*}$zeros] < $threshold}]
    }

    set longest 0
    set run 0
    foreach flag [concat $open $open] {
        set run [expr {$flag ? $run + 1 : 0}]
        set longest [expr {max($longest, $run)}]
    }
    return [expr {double(min($longest, $phases)) / $phases}]
}

proc eye::horizontal_pass {opening} {
    require_number $opening "horizontal opening"
    return [expr {$opening >= 0.6}]
}

# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------

# Mean high time over the mean period of rising crossings inside FROM to
# TO, in percent. On 1010 the period is two bits, so a correct output
# reads 50.
proc eye::duty {time values threshold from to} {
    require_wave $time $values
    require_number $threshold "threshold"
    require_number $from "window start"
    require_number $to "window end"
    if {$to <= $from} {
        fail "window $from to $to is empty"
    }

    lassign [crossings $time $values $threshold $from $to] rising falling
    if {[llength $rising] < 4 || [llength $falling] < 4} {
        fail "[llength $rising] rising and [llength $falling] falling crossings of\
            $threshold from $from to $to, at least 4 of each needed"
    }

    set highs {}
    set next 0
    foreach rise $rising {
        while {$next < [llength $falling] && [lindex $falling $next] <= $rise} {
            incr next
        }
        if {$next < [llength $falling]} {
            lappend highs [expr {[lindex $falling $next] - $rise}]
        }
    }
    set periods {}
    foreach early [lrange $rising 0 end-1] late [lrange $rising 1 end] {
        lappend periods [expr {$late - $early}]
    }
    set high   [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]
    set period [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]
    return [expr {100.0 * $high / $period}]
}

# ----------------------------------------------------------------------
# Crossings and delay
# ----------------------------------------------------------------------

# Rising and falling crossings of THRESHOLD inside FROM to TO, by linear
# interpolation, as {rising falling}
proc eye::crossings {time values threshold from to} {
    set rising  {}
    set falling {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set up   [expr {$v0 < $threshold && $v1 >= $threshold}]
        set down [expr {$v0 >= $threshold && $v1 < $threshold}]
        if {$up || $down} {
            set crossing [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$crossing >= $from && $crossing <= $to} {
                if {$up} {
                    lappend rising $crossing
                } else {
                    lappend falling $crossing
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return [list $rising $falling]
}

# Value at T, inside the waveform
proc eye::value_at {time values t} {
    require_wave $time $values
    require_number $t "time"
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        fail "time $t lies outside the waveform ([lindex $time 0] to [lindex $time end])"
    }
    return [lindex [resample $time $values [list $t]] 0]
}

# First crossing of THRESHOLD after AFTER, SENSE rise or fall
proc eye::crossing {time values threshold sense after} {
    require_wave $time $values
    require_number $threshold "threshold"
    require_number $after "start time"
    if {$sense ni {rise fall}} {
        fail "sense '$sense' is neither rise nor fall"
    }
    lassign [crossings $time $values $threshold $after [lindex $time end]] rising falling
    set found [expr {$sense eq "rise" ? $rising : $falling}]
    foreach t $found {
        if {$t > $after} {
            return $t
        }
    }
    fail "no $sense crossing of $threshold after $after"
}

# Delay from each crossing of INPUT at IN_THRESHOLD inside FROM to TO to
# the crossing of OUTPUT at OUT_THRESHOLD of the same sense nearest to
# the input crossing plus HINT, as {rise fall mean} in seconds.  A match
# further than a quarter of the input's mean period from the hint is
# none, so a chain that drops edges fails.
proc eye::delay {time input in_threshold output out_threshold from to hint} {
    require_wave $time $input
    require_wave $time $output
    foreach {value what} [list $in_threshold "input threshold" $out_threshold "output threshold" \
            $from "window start" $to "window end" $hint "delay hint"] {
        require_number $value $what
    }
    lassign [crossings $time $input $in_threshold $from $to] in_rise in_fall
    lassign [crossings $time $output $out_threshold $from [lindex $time end]] out_rise out_fall
    if {[llength $in_rise] < 2 || [llength $in_fall] < 2} {
        fail "[llength $in_rise] rising and [llength $in_fall] falling input crossings\
            from $from to $to, at least 2 of each needed"
    }
    set period [expr {([lindex $in_rise end] - [lindex $in_rise 0]) / ([llength $in_rise] - 1)}]
    set result {}
    foreach sense {rise fall} inputs [list $in_rise $in_fall] outputs [list $out_rise $out_fall] {
        set delays {}
        foreach t $inputs {
            set wanted [expr {$t + $hint}]
            set best ""
            foreach candidate $outputs {
                if {$best eq "" || abs($candidate - $wanted) < abs($best - $wanted)} {
                    set best $candidate
                }
            }
            if {$best eq "" || abs($best - $wanted) > $period / 4.0} {
                fail "no $sense output crossing within a quarter period of [expr {$wanted}] s"
            }
            lappend delays [expr {$best - $t}]
        }
        lappend result [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    }
    lappend result [expr {([lindex $result 0] + [lindex $result 1]) / 2.0}]
    return $result
}

# ----------------------------------------------------------------------
# Worst eye
# ----------------------------------------------------------------------

# Least opening as {name opening}, the first name on a tie
proc eye::worst {openings} {
    if {[catch {dict size $openings} size] || $size == 0} {
        fail "no openings to compare"
    }
    set worst_name  ""
    set worst_value Inf
    dict for {name value} $openings {
        require_number $value "opening of $name"
        if {$worst_name eq "" || $value < $worst_value} {
            set worst_name  $name
            set worst_value $value
        }
    }
    return [list $worst_name $worst_value]
}
