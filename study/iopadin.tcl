# ----------------------------------------------------------------------
# iopadin.tcl  IO netlist copy, kit note, logs and p2c swing
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval iopadin {
    # share of VDD that p2c must pass in every two-bit window
    variable high_share 0.9
    variable low_share  0.1
    variable least_windows 4
}

proc iopadin::fail {message} {
    return -code error "iopadin: $message"
}

proc iopadin::read_file {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# Netlists and model cards
# ----------------------------------------------------------------------

# Statements of a SPICE text: continuations joined, comments dropped
proc iopadin::statements {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                fail "continuation line before any statement"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# {ports LIST lines LIST} of subcircuit NAME in TEXT
proc iopadin::subckt {text name where} {
    set inside 0
    set ports {}
    set lines {}
    foreach line [statements $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports lines $lines]
        }
        if {$first eq ".subckt"} {
            fail "$where: .subckt inside $name"
        }
        lappend lines $line
    }
    if {$inside} {
        fail "$where: subcircuit $name has no .ends"
    }
    fail "$where has no subcircuit $name"
}

# The .model statement of NAME in TEXT
proc iopadin::model_card {text name where} {
    foreach line [statements $text] {
        if {[regexp -nocase "^\\.model\\s+$name\\s+" $line]} {
            return $line
        }
    }
    fail "$where has no model $name"
}

# Parameter PARAMETER of a model card, or "" where the card has none
proc iopadin::card_value {card parameter} {
    regsub -all {\s*=\s*} $card = card
    if {[regexp -nocase "\[\\s(\]$parameter=(\[^\\s)\]+)" $card -> value]} {
        return $value
    }
    return ""
}

# Copy of the IO netlist IO_TEXT whose dantenna instances use a copy of
# the kit's dantenna (from DIODES_TEXT) with the transit time of its
# models set to zero.  In ngspice 45 a diode with both tt and bv draws a
# steady current at constant reverse bias in a transient, and behind the
# secondary resistor it drives the time step to femtoseconds.  The
# antenna diodes are fitted in reverse bias only, where the diffusion
# charge that tt sets is nil.  Returns {text instances models}.
proc iopadin::without_transit_time {io_text diodes_text} {
    set body [subckt $diodes_text dantenna "the kit's diode models"]
    set header ".subckt dantenna_nott [join [dict get $body ports]]"
    set lines [list "* dantenna with tt = 0 in its models" $header]
    set cards {}
    set models {}
    foreach line [dict get $body lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase d* [lindex $words 0]]} {
            set model [lindex $words 3]
            set card [model_card $diodes_text $model "the kit's diode models"]
            set tt [card_value $card tt]
            if {$tt ne "" && $tt != 0} {
                regsub -nocase {\mtt\s*=\s*[^\s)]+} $card tt=0 card
                regsub -nocase "^(\\.model\\s+)$model\\M" $card "\\1${model}_nott" card
                lappend cards $card
                lappend models $model
                lset words 3 ${model}_nott
                set line [join $words]
            }
        }
        lappend lines $line
    }
    if {[llength $models] == 0} {
        fail "no model of the kit's dantenna has a transit time, so there is nothing to rewrite"
    }
    lappend lines ".ends dantenna_nott" {*}$cards
    set count [regsub -all -line {^(X\S*\s+\S+\s+\S+\s+)dantenna(\s|$)} $io_text {\1dantenna_nott\2} text]
    if {$count == 0} {
        fail "the kit's IO netlist has no dantenna instance"
    }
    return [list "$text\n[join $lines \n]\n" $count $models]
}

# Reverse-bias junction capacitance in F of a dantenna or dpantenna of L
# and W (m) at REVERSE volts, from the model cards AREA, PERIMETER and
# CORNER at their nominal temperature, with the kit's DEV_A, DEV_P and
# DEV_C of the diode's subcircuit.
proc iopadin::junction_cap {cards l w reverse} {
    set sizes [list [expr {$l * $w / 1e-12}] [expr {($l + $w) / 0.5e-6}] 4]
    set total 0.0
    foreach card $cards size $sizes {
        set cj [card_value $card cj0]
        if {$cj eq ""} {
            set cj [card_value $card cj]
        }
        if {$cj eq "" || $cj == 0} {
            continue
        }
        set vj [card_value $card vj]
        set m  [card_value $card m]
        foreach value [list $cj $vj $m] {
            if {![string is double -strict $value]} {
                fail "model card without a numeric cj, vj or m: $card"
            }
        }
        set total [expr {$total + $cj * $size * pow(1.0 + $reverse / $vj, -$m)}]
    }
    return $total
}

# Metres from an instance value such as 1.26um
proc iopadin::length {text} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(um|u|nm|n)?$} $text -> value unit]} {
        fail "'$text' is not a length"
    }
    return [expr {$value * [dict get {"" 1.0 um 1e-6 u 1e-6 nm 1e-9 n 1e-9} [string tolower $unit]]}]
}

# ----------------------------------------------------------------------
# Kit note
# ----------------------------------------------------------------------

# Statements of the kit's input performance note, read from its text
proc iopadin::note_figures {path} {
    set text [read_file $path "kit note"]
    regsub -all {<[^>]*>} $text "" text
    set text [string map {&quot; \" &#39; ' &lt; < &gt; > &amp; &} $text]
    set found [dict create]
    foreach {key pattern} {
        corner   {(?n)^corner = "(\w+)"$}
        supplies {(\w+) corner: Vdd=([0-9.]+)V, IOVdd=([0-9.]+)V, temp=([0-9.]+)}
        load     {tb\.C\("p2c", "p2c", "vss", ([0-9.eE+-]+)\)}
        edges    {enumerate\(\(([0-9.]+)\*period, ([0-9.]+)\*period\)\)}
        freqs    {freqs = \(([^)]*)\)}
        target   {to verify if (\d+)MHz input frequency can be reached}
        reached  {One can see that (\d+)MHz operation is not a problem for this corner}
    } {
        set match [regexp -inline -- $pattern $text]
        if {[llength $match] == 0} {
            fail "the kit note $path no longer states its $key"
        }
        dict set found $key [lrange $match 1 end]
    }
    if {[lindex [dict get $found supplies] 0] ne [lindex [dict get $found corner] 0]} {
        fail "the kit note names corner [dict get $found corner] and prints [lindex [dict get $found supplies] 0]"
    }
    return $found
}

# ----------------------------------------------------------------------
# Logs and waveforms
# ----------------------------------------------------------------------

# NAME -> value of every name in NAMES from an ngspice log; an error
# line, a failed measure or a missing or garbled value is an error.
proc iopadin::read_log {text names where} {
    set errors [ngspice::errors $text]
    if {[llength $errors] > 0} {
        fail "$where: [lindex $errors 0]"
    }
    set lost [ngspice::measure_failures $text]
    if {[llength $lost] > 0} {
        fail "$where: [lindex $lost 0]"
    }
    if {[catch {ngspice::measures $text $names $where} result]} {
        fail $result
    }
    return $result
}

# Rows {time value ...} of an ngspice wrdata file with one time column
# and COLUMNS values per row; a header line of names is skipped.
proc iopadin::waveform {path columns} {
    set text [read_file $path "waveform"]
    set rows {}
    set number 0
    set last -Inf
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$number == 1 && ![string is double -strict [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != $columns + 1} {
            fail "$path:$number has [llength $words] columns, not [expr {$columns + 1}]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                fail "$path:$number: '$word' is not a number"
            }
        }
        set time [lindex $words 0]
        if {$time < $last} {
            fail "$path:$number: time goes back from $last to $time"
        }
        set last $time
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] sample(s)"
    }
    return $rows
}

# Rail-to-rail test of COLUMN of ROWS from START on: every window of
# PERIOD s up to the last sample must reach HIGH_SHARE of VDD and fall
# to LOW_SHARE of it.  Returns windows, holds (1 or 0), lowest_high
# (the least window maximum) and highest_low, in volts.
proc iopadin::swing {rows column start period vdd} {
    variable high_share
    variable low_share
    variable least_windows
    set end [lindex $rows end 0]
    set count [expr {int(floor(($end - $start) / $period * (1 + 1e-9)))}]
    if {$count < $least_windows} {
        fail [format "the waveform holds %d window(s) of %g s after %g s, fewer than %d" \
            $count $period $start $least_windows]
    }
    set lowest_high Inf
    set highest_low -Inf
    for {set window 0} {$window < $count} {incr window} {
        set from [expr {$start + $window * $period}]
        set to [expr {$from + $period}]
        set high -Inf
        set low Inf
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $from} {
                continue
            }
            if {$time > $to} {
                break
            }
            set value [lindex $row $column]
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
        if {$high == -Inf} {
            fail [format "no sample between %g s and %g s" $from $to]
        }
        set lowest_high [expr {min($lowest_high, $high)}]
        set highest_low [expr {max($highest_low, $low)}]
    }
    set holds [expr {$lowest_high >= $high_share * $vdd && $highest_low <= $low_share * $vdd}]
    return [dict create windows $count holds $holds lowest_high $lowest_high highest_low $highest_low]
}

# Highest rate of RESULTS (rate -> holds) below which every listed rate
# holds too, or 0 where the lowest fails
proc iopadin::highest_rate {results} {
    set best 0
    foreach rate [lsort -real [dict keys $results]] {
        if {![dict get $results $rate]} {
            break
        }
        set best $rate
    }
    return $best
}
