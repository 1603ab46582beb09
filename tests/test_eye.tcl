# ----------------------------------------------------------------------
# test_eye.tcl  eye reader of the maximum-rate bench
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $test::root study eye.tcl]
source [file join $test::root tests cases eye make_waves.tcl]

set cases  [file join $test::root tests cases eye]
set folder [scratch eye]
set ui     $waves::ui
set start  $waves::start
set step   [expr {$ui / 50.0}]

# planted latency and levels of the generator
set planted $waves::latency
set swing   1.0
set middle  0.5

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

# {time values} of vector COLUMN in the generated file NAME
proc wave {name {column 0}} {
    global folder
    set data [eye::read_wave [file join $folder $name.txt]]
    return [list [dict get $data time] [lindex [dict get $data columns] $column]]
}

# Latency, vertical and horizontal opening of a generated case
proc judge {name {threshold 0.5} {column 0} {bits ""}} {
    global ui start
    lassign [wave $name $column] time values
    if {$bits eq ""} {
        set bits [waves::sent $name]
    }
    set latency [eye::latency $time $values $bits $ui $start $threshold]
    return [dict create \
        latency    $latency \
        vertical   [eye::vertical $time $values $bits $ui $start $latency] \
        horizontal [eye::horizontal $time $values $bits $ui $start $latency $threshold]]
}

# Longest run of VALUE in BITS, read as one period of a circle
proc longest_run {bits value} {
    set longest 0
    set run 0
    foreach bit [concat $bits $bits] {
        set run [expr {$bit == $value ? $run + 1 : 0}]
        set longest [expr {max($longest, $run)}]
    }
    return [expr {min($longest, [llength $bits])}]
}

proc reversed {openings} {
    set result [dict create]
    foreach name [lreverse [dict keys $openings]] {
        dict set result $name [dict get $openings $name]
    }
    return $result
}

case eye_make_waves {
    waves::write $folder
    foreach name [dict keys $waves::files] {
        assert {[file size [file join $folder $name.txt]] > 0} "$name.txt is empty"
    }
}

# ----------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------

case eye_prbs7_period {
    set bits [eye::prbs7 254]
    assert {[lrange $bits 0 126] eq [lrange $bits 127 end]} "bits repeat after other than 127"
    set period [lrange $bits 0 126]
    for {set shift 1} {$shift < 127} {incr shift} {
        set rotated [concat [lrange $period $shift end] [lrange $period 0 [expr {$shift - 1}]]]
        assert {$rotated ne $period} "period divides $shift"
    }
}

case eye_prbs7_balance {
    set period [eye::prbs7 127]
    set ones [tcl::mathop::+ {*}$period]
    assert {$ones == 64} "$ones ones"
    assert {127 - $ones == 63} "[expr {127 - $ones}] zeros"
}

case eye_prbs7_runs {
    set period [eye::prbs7 127]
    assert {[longest_run $period 1] == 7} "longest run of ones [longest_run $period 1]"
    assert {[longest_run $period 0] == 6} "longest run of zeros [longest_run $period 0]"
}

# Register stages 7 to 1 from the seed 0x7f. The output is stage 7, and the
# new stage 1 is stage 7 xor stage 6.
#   step  stages   out  new
#    0    1111111   1    0
#    1    1111110   1    0
#    2    1111100   1    0
#    3    1111000   1    0
#    4    1110000   1    0
#    5    1100000   1    0
#    6    1000000   1    1
#    7    0000001   0    0
#    8    0000010   0    0
#    9    0000100   0    0
#   10    0001000   0    0
#   11    0010000   0    0
#   12    0100000   0    1
#   13    1000001   1    1
#   14    0000011   0    0
#   15    0000110   0    0
case eye_prbs7_first_bits {
    set bits [eye::prbs7 16]
    assert {$bits eq {1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0}} "first bits $bits"
}

# Every state but zero lies on the one cycle, so a seed only rotates it.
case eye_prbs7_seed_rotates {
    set reference [eye::prbs7 254]
    set other [eye::prbs7 127 0x15]
    assert {$other ne [lrange $reference 0 126]} "seed 0x15 gives the default sequence"
    set found 0
    for {set shift 0} {$shift < 127} {incr shift} {
        if {[lrange $reference $shift [expr {$shift + 126}]] eq $other} {
            set found 1
        }
    }
    assert {$found} "seed 0x15 is not a rotation of the default sequence"
}

expect_fail eye_prbs7_zero_seed {
    eye::prbs7 10 0
} {^eye: seed '0' is not a state from 1 to 127$}

expect_fail eye_prbs7_wide_seed {
    eye::prbs7 10 0x80
} {seed '0x80' is not a state}

expect_fail eye_prbs7_bad_count {
    eye::prbs7 -1
} {bit count '-1' is not a whole number}

# ----------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------

case eye_read_two_vectors {
    set data [eye::read_wave [file join $folder two_eyes.txt]]
    set time [dict get $data time]
    set columns [dict get $data columns]
    assert {[llength $columns] == 2} "[llength $columns] vectors"
    assert {[llength $time] == 20001} "[llength $time] points"
    foreach column $columns {
        assert {[llength $column] == [llength $time]} "a vector of [llength $column] points"
    }
    near [lindex $time end] 20e-9 1e-18
    near [lindex $columns 0 0] -0.3 1e-12
}

# A real wrdata file, with ngspice's own uneven time steps
case eye_read_ngspice {
    set run_folder [scratch eye/ngspice]
    set bits [eye::prbs7 60]
    set delay 50e-12
    set edge 5e-12
    set points "0 0"
    set level 0
    set index 0
    foreach bit $bits {
        set t [expr {$delay + $index * $ui}]
        lappend points [format %.6e $t] $level [format %.6e [expr {$t + $edge}]] $bit
        set level $bit
        incr index
    }
    write_file [file join $run_folder rc.sp] [join [list \
        "eye reader RC probe" \
        "vsource in 0 pwl([join $points { }])" \
        "rseries in out 1k" \
        "cload out 0 10f" \
        ".control" \
        "set num_threads=1" \
        "tran 1p 6n" \
        "wrdata rc.txt v(in) v(out)" \
        ".endc" \
        ".end"] \n]\n
    set result [run -dir $run_folder ngspice -b rc.sp]
    expect_exit $result 0
    set data [eye::read_wave [file join $run_folder rc.txt]]
    set time [dict get $data time]
    set steps {}
    foreach early [lrange $time 0 end-1] late [lrange $time 1 end] {
        lappend steps [format %.3g [expr {$late - $early}]]
    }
    assert {[llength [lsort -unique $steps]] > 1} "ngspice wrote even steps only"

    # RC of 10 ps reaches the middle about 6.9 ps after the middle of a 5 ps edge
    set expected [expr {$delay + 0.5 * $edge + 10e-12 * log(2.0)}]
    set output [lindex [dict get $data columns] 1]
    set latency [eye::latency $time $output $bits $ui 0.0 0.5]
    near $latency $expected [expr {$ui / 50.0}]
    assert {[eye::vertical $time $output $bits $ui 0.0 $latency] > 0.95} "RC eye closed"
}

expect_fail eye_read_missing {
    eye::read_wave [file join $cases absent.txt]
} {^eye: no waveform .*absent\.txt$}

expect_fail eye_read_empty {
    eye::read_wave [file join $cases empty.txt]
} {^eye: waveform .*empty\.txt is empty$}

expect_fail eye_read_blank {
    eye::read_wave [file join $cases blank.txt]
} {blank\.txt is empty$}

expect_fail eye_read_single_row {
    eye::read_wave [file join $cases single_row.txt]
} {single_row\.txt has a single row$}

expect_fail eye_read_letter {
    eye::read_wave [file join $cases letter.txt]
} {letter\.txt:3: field '1\.0000000Oe-01' is not a number$}

expect_fail eye_read_nan {
    eye::read_wave [file join $cases nan.txt]
} {nan\.txt:2: field 'nan' is not a number$}

expect_fail eye_read_short_row {
    eye::read_wave [file join $cases short_row.txt]
} {short_row\.txt:3: 3 columns where the first row has 4$}

expect_fail eye_read_odd_columns {
    eye::read_wave [file join $cases odd_columns.txt]
} {odd_columns\.txt:1: 3 columns, not time and value pairs$}

expect_fail eye_read_decreasing {
    eye::read_wave [file join $cases decreasing.txt]
} {decreasing\.txt:4: time 2e-12 does not follow 3e-12$}

expect_fail eye_read_pair_time {
    eye::read_wave [file join $cases pair_time.txt]
} {pair_time\.txt:3: time 2\.50000000e-12 of vector 2 differs from 2e-12$}

# ----------------------------------------------------------------------
# Latency and samples
# ----------------------------------------------------------------------

case eye_latency_open {
    set found [dict get [judge open] latency]
    near $found $planted $step
}

expect_fail eye_latency_short {
    lassign [wave short] time values
    eye::latency $time $values [waves::sent short] $ui $start $middle
} {^eye: 17 bits inside the waveform after the 8 UI latency search, at least 20 needed$}

expect_fail eye_latency_garbled_bits {
    lassign [wave open] time values
    eye::latency $time $values {1 0 2} $ui $start $middle
} {bit '2' is neither 0 nor 1}

# Sample k sits at start + k UI + latency + phase UI, from bit 8 on.
case eye_samples_settling {
    lassign [wave open] time values
    set bits [waves::sent open]
    lassign [eye::samples $time $values $bits $ui $start $planted 0.5] ones zeros
    set expected 0
    set sent_ones 0
    for {set bit 8} {$bit < [llength $bits]} {incr bit} {
        if {$start + ($bit + 0.5) * $ui + $planted <= [lindex $time end]} {
            incr expected
            incr sent_ones [lindex $bits $bit]
        }
    }
    assert {[llength $ones] + [llength $zeros] == $expected} \
        "[llength $ones] + [llength $zeros] samples, expected $expected"
    assert {[llength $ones] == $sent_ones} "[llength $ones] ones, expected $sent_ones"
}

# An isolated 1 after a long run of 0s, through a first-order step of
# tau = UI/2, ends its bit at 1 - exp(-UI/tau) = 1 - exp(-2) = 0.8647 of
# the swing. The edge leaves at the pure delay, so that latency with
# phase 1 samples the end of the bit.
case eye_samples_isolated_one {
    lassign [wave isolated] time values
    set bits [waves::sent isolated]
    assert {[lrange $bits 17 23] eq {0 0 0 1 0 0 0}} "pattern [lrange $bits 17 23]"
    set delay [waves::pure_delay isolated]
    lassign [eye::samples $time $values $bits $ui $start $delay 1.0] ones zeros
    assert {[llength $ones] == 1} "[llength $ones] sent 1s"
    set expected [expr {$swing * (1.0 - exp(-2.0))}]
    near [lindex $ones 0] $expected [expr {0.01 * $expected}]
}

# ----------------------------------------------------------------------
# Openings
# ----------------------------------------------------------------------

# tau = 0.1 UI settles within 1e-4 of the rails, and every crossing of the
# middle comes 0.069 UI after its edge.
case eye_open {
    set eye [judge open]
    set vertical [dict get $eye vertical]
    set horizontal [dict get $eye horizontal]
    assert {$vertical > 0.99 * $swing} "vertical $vertical"
    assert {$horizontal >= 0.97 && $horizontal <= 1.0} "horizontal $horizontal"
    assert {[eye::vertical_pass $vertical $swing] == 1} "open eye fails vertical"
    assert {[eye::horizontal_pass $horizontal] == 1} "open eye fails horizontal"
}

# tau = 2 UI: an isolated bit reaches 1 - exp(-0.5) = 0.39 of the swing.
case eye_closed {
    set eye [judge closed]
    set vertical [dict get $eye vertical]
    set horizontal [dict get $eye horizontal]
    assert {$vertical < 0.05 * $swing} "vertical $vertical"
    assert {$horizontal < 0.6} "horizontal $horizontal"
    assert {[eye::vertical_pass $vertical $swing] == 0} "closed eye passes vertical"
    assert {[eye::horizontal_pass $horizontal] == 0} "closed eye passes horizontal"
}

case eye_stuck {
    set eye [judge stuck]
    set vertical [dict get $eye vertical]
    set horizontal [dict get $eye horizontal]
    assert {$vertical <= 0} "vertical $vertical"
    assert {$horizontal == 0} "horizontal $horizontal"
    assert {[eye::vertical_pass $vertical $swing] == 0} "stuck output passes vertical"
    assert {[eye::horizontal_pass $horizontal] == 0} "stuck output passes horizontal"
}

# The waveform's own range of a stuck output is zero, and 0 >= 0.6 x 0.
expect_fail eye_vertical_pass_zero_swing {
    eye::vertical_pass 0.0 0.0
} {^eye: static swing is 0\.0, not above zero$}

expect_fail eye_vertical_pass_negative_swing {
    eye::vertical_pass 0.2 -0.5
} {static swing is -0\.5, not above zero}

expect_fail eye_vertical_pass_garbled {
    eye::vertical_pass 0.2x 0.5
} {vertical opening is '0\.2x', not a number}

# At the planted latency an inverted output scores against the sent bits,
# so the search ends elsewhere, and the eye stays shut.
case eye_inverted {
    set eye [judge inverted]
    set offset [expr {abs([dict get $eye latency] - $planted)}]
    assert {$offset > 0.5 * $ui} "latency [dict get $eye latency] matches the planted $planted"
    set vertical [dict get $eye vertical]
    set horizontal [dict get $eye horizontal]
    assert {$vertical < -0.5 * $swing} "vertical $vertical"
    assert {$horizontal == 0} "horizontal $horizontal"
    assert {[eye::vertical_pass $vertical $swing] == 0} "inverted output passes vertical"
    assert {[eye::horizontal_pass $horizontal] == 0} "inverted output passes horizontal"
}

# The dropped 1 reads as a 0 deeper in its run than any sent 0.
case eye_dropped_bit {
    set bit [waves::marked_bit dropped]
    assert {$bit >= 8} "dropped bit $bit lies in the settling bits"
    set eye [judge dropped]
    near [dict get $eye latency] $planted $step
    set vertical [dict get $eye vertical]
    set horizontal [dict get $eye horizontal]
    assert {$vertical < 0} "vertical $vertical"
    assert {$horizontal == 0} "horizontal $horizontal"
    assert {[eye::vertical_pass $vertical $swing] == 0} "dropped bit passes vertical"
}

case eye_half_bit_pulses {
    set eye [judge half]
    set horizontal [dict get $eye horizontal]
    assert {$horizontal <= 0.5} "horizontal $horizontal"
    assert {[eye::horizontal_pass $horizontal] == 0} "half-bit pulses pass horizontal"
}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

# Slew-limited edges that take W UI (1 < W < 2) for the full swing. The
# least 1 is an isolated 1 after a run of 0s, which reaches S/W at the end
# of its bit, and the greatest 0 mirrors it, so the vertical opening is
# S (2/W - 1). An edge after a long run crosses the middle W/2 UI after
# it starts. An edge after an isolated bit starts S/W short of the rail of
# the run before, so it crosses 1 - W/2 UI after it starts, and the
# horizontal opening is 1 - (W - 1) = 2 - W.
foreach {name fraction pass} {vertical_59 0.59 0 vertical_61 0.61 1} {
    case eye_limit_$name {
        set eye [judge $name]
        set width [dict get $waves::cases $name width]
        set formula [expr {$swing * (2.0 / $width - 1.0)}]
        near $formula [expr {$fraction * $swing}] 1e-9
        set vertical [dict get $eye vertical]
        near $vertical $formula [expr {$swing / 50.0}]
        assert {[eye::vertical_pass $vertical $swing] == $pass} \
            "vertical $vertical of swing $swing, pass [eye::vertical_pass $vertical $swing]"
    }
}

foreach {name fraction pass} {horizontal_59 0.59 0 horizontal_61 0.61 1} {
    case eye_limit_$name {
        set eye [judge $name]
        set width [dict get $waves::cases $name width]
        set formula [expr {2.0 - $width}]
        near $formula $fraction 1e-9
        set horizontal [dict get $eye horizontal]
        near $horizontal $formula [expr {1.0 / 100 + 1e-9}]
        assert {[eye::horizontal_pass $horizontal] == $pass} \
            "horizontal $horizontal UI, pass [eye::horizontal_pass $horizontal]"
    }
}

case eye_horizontal_pass_limit {
    assert {[eye::horizontal_pass 0.6] == 1} "0.6 UI fails"
    assert {[eye::horizontal_pass 0.599] == 0} "0.599 UI passes"
    assert {[eye::vertical_pass 0.3 0.5] == 1} "0.3 of 0.5 fails"
    assert {[eye::vertical_pass 0.2999 0.5] == 0} "0.2999 of 0.5 passes"
}

expect_fail eye_horizontal_pass_garbled {
    eye::horizontal_pass {}
} {horizontal opening is '', not a number}

# ----------------------------------------------------------------------
# Worst eye
# ----------------------------------------------------------------------

# Two amplitudes in one file, read on their differential middle
case eye_worst_two_eyes {
    set openings [dict create]
    foreach name {eye_wide eye_narrow} column {0 1} {
        set eye [judge two_eyes 0.0 $column [waves::sent $name]]
        dict set openings $name [dict get $eye vertical]
    }
    set wide [dict get $openings eye_wide]
    set narrow [dict get $openings eye_narrow]
    assert {$narrow < $wide - 0.1} "openings $openings"
    foreach order [list $openings [reversed $openings]] {
        lassign [eye::worst $order] name value
        assert {$name eq "eye_narrow" && $value == $narrow} "worst of $order is $name $value"
    }
}

case eye_worst_orders {
    foreach order {{small -0.02 large 0.4} {large 0.4 small -0.02}} {
        assert {[eye::worst $order] eq {small -0.02}} "worst of $order is [eye::worst $order]"
    }
}

expect_fail eye_worst_empty {
    eye::worst {}
} {^eye: no openings to compare$}

expect_fail eye_worst_garbled {
    eye::worst {small 0.1 large high}
} {opening of large is 'high', not a number}

# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------

# 1010 from 2 ns to 18 ns, away from the first edges
foreach {name expected} {duty_50 50.0 duty_44 44.0 duty_56 56.0} {
    case eye_$name {
        lassign [wave $name] time values
        near [eye::duty $time $values $middle 2e-9 18e-9] $expected 0.5
    }
}

# A correct output is high for a whole bit, half of the two-bit period.
case eye_duty_whole_bit {
    lassign [wave duty_50] time values
    set duty [eye::duty $time $values $middle 2e-9 18e-9]
    assert {abs($duty - 50.0) <= 0.5} "duty $duty %, not 50"
    assert {abs($duty - 100.0) > 40} "duty $duty % reads the high time over one bit"
}

expect_fail eye_duty_few_crossings {
    lassign [wave duty_50] time values
    eye::duty $time $values $middle 2e-9 2.5e-9
} {^eye: 2 rising and 3 falling crossings of 0\.5 from 2e-9 to 2\.5e-9, at least 4 of each needed$}

expect_fail eye_duty_stuck {
    lassign [wave stuck] time values
    eye::duty $time $values $middle 2e-9 18e-9
} {0 rising and 0 falling crossings}

# ----------------------------------------------------------------------
# Crossings and delay
# ----------------------------------------------------------------------

# A 1010 input of straight edges and an output of the same edges, each
# rising edge RISE late and each falling edge FALL late
proc delayed_pair {rise fall} {
    set period 200e-12
    set time {}
    set input {}
    set output {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 1e-12}]
        lappend time $t
        lappend input [square $t $period 0 0]
        lappend output [square $t $period $rise $fall]
    }
    return [list $time $input $output]
}

# 0 to 1 ramp of 10 ps at the start of each period, 1 to 0 at its half
proc square {t period rise fall} {
    set phase [expr {fmod($t, $period)}]
    set up [expr {min(max(($phase - $rise) / 10e-12, 0.0), 1.0)}]
    set down [expr {min(max(($phase - $period / 2 - $fall) / 10e-12, 0.0), 1.0)}]
    if {$phase < $period / 2 + $fall && $phase >= $rise} {
        return [expr {$up}]
    }
    if {$phase >= $period / 2 + $fall} {
        return [expr {1.0 - $down}]
    }
    return 0.0
}

# Unequal edge delays in both orders: each sense keeps its own delay.
foreach {name rise fall} {delay_rise_slow 30e-12 10e-12 delay_fall_slow 10e-12 30e-12} {
    case eye_$name {
        lassign [delayed_pair $rise $fall] time input output
        lassign [eye::delay $time $input 0.5 $output 0.5 0.3e-9 3.5e-9 20e-12] found_rise found_fall mean
        near $found_rise $rise 0.2e-12
        near $found_fall $fall 0.2e-12
        near $mean 20e-12 0.2e-12
    }
}

# An output that misses one falling edge has no match for it.
expect_fail eye_delay_dropped_edge {
    lassign [delayed_pair 20e-12 20e-12] time input output
    set index [lsearch -real -sorted $time 1.1e-9]
    for {set step $index} {$step < $index + 110} {incr step} {
        lset output $step 1.0
    }
    eye::delay $time $input 0.5 $output 0.5 0.3e-9 3.5e-9 20e-12
} {^eye: no fall output crossing within a quarter period}

expect_fail eye_delay_no_input {
    lassign [delayed_pair 20e-12 20e-12] time input output
    eye::delay $time [lrepeat [llength $time] 0.0] 0.5 $output 0.5 0.3e-9 3.5e-9 20e-12
} {^eye: 0 rising and 0 falling input crossings}

case eye_value_at {
    lassign [delayed_pair 20e-12 20e-12] time input output
    near [eye::value_at $time $input 5.5e-12] 0.55 1e-9
}

expect_fail eye_value_outside {
    lassign [delayed_pair 20e-12 20e-12] time input output
    eye::value_at $time $input 5e-9
} {lies outside the waveform}

case eye_crossing_sense {
    lassign [delayed_pair 20e-12 20e-12] time input output
    near [eye::crossing $time $output 0.5 rise 0.1e-9] 225e-12 0.1e-12
    near [eye::crossing $time $output 0.5 fall 0.1e-9] 125e-12 0.1e-12
}

expect_fail eye_crossing_bad_sense {
    lassign [delayed_pair 20e-12 20e-12] time input output
    eye::crossing $time $output 0.5 up 0
} {^eye: sense 'up' is neither rise nor fall$}

finish
