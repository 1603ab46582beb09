# ----------------------------------------------------------------------
# tlp_bench.tcl  current spreading of the dual-diode styles under TLP
# ----------------------------------------------------------------------
#
# Run by signoff as the bench tlp on esd_dual_a to esd_dual_d, or alone:
#     tclsh study/tlp_bench.tcl -netlist CELLS.spice -header HEADER ?-dir FOLDER?
#         ?-styles A,B? ?-amps 1? ?-temp 25?

source [file join [file dirname [file normalize [info script]]] tlp.tcl]

set kit      [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set esd_lib  [file join $kit libs.tech ngspice models sg13g2_esd.lib]
set cells    {A esd_dual_a B esd_dual_b C esd_dual_c D esd_dual_d}
set amps     {0.5 1 1.33}
set r_source 50.0
set window   {70n 90n}
set polarity {up 1 down -1}

# ngspice 45 makes no progress in the transient of the unchanged netlist
# at 125 C (the kit's antenna models, with either corner's libraries),
# so the unchanged netlist always runs at 25 C.
set unchanged_temp 25

set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
set header  [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
set folder  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/tlp"}]
set temp    [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 25}]
set styles  [dict keys $cells]
foreach {option value} $argv {
    switch -- $option {
        -netlist { set netlist $value }
        -header  { set header $value }
        -dir     { set folder $value }
        -styles  { set styles [split $value ,] }
        -amps    { set amps [split $value ,] }
        -temp    { set temp $value }
        default  {
            puts stderr "tlp_bench: unknown option $option"
            exit 2
        }
    }
}
foreach style $styles {
    if {![dict exists $cells $style]} {
        puts stderr "tlp_bench: unknown style $style (one of [dict keys $cells])"
        exit 2
    }
}

# The report and the hand check look up the runs at exactly 1 A, so the
# amplitudes are written as %g and 1 must be one of them.
foreach amp $amps {
    if {![tlp::real $amp] || $amp <= 0} {
        puts stderr "tlp_bench: amplitude '$amp' is not a current above zero"
        exit 2
    }
}
set amps [lmap amp $amps {format %g $amp}]
if {1 ni $amps} {
    puts stderr "tlp_bench: amplitudes $amps leave out 1 A, the one reported"
    exit 2
}
if {![tlp::real $temp]} {
    puts stderr "tlp_bench: temperature '$temp' is not a number"
    exit 2
}
file mkdir $folder
set folder [file normalize $folder]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc figure {name value} {
    puts [format "%-30s = %.5g" $name $value]
}

proc line {text} {
    puts $text
}

proc amp_tag {amp} {
    return [string map {. p} [format %g $amp]]a
}

# Writes DECK, runs ngspice on one thread and returns its output.
proc simulate {name text} {
    global folder env
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set env(OMP_NUM_THREADS) 1
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        set reason [lindex [split [string trim $message] \n] end]
        if {![catch {open $log r} handle]} {
            set text [read $handle]
            close $handle
            if {[regexp -line -nocase {^.*error.*$} $text found]} {
                set reason [string trim $found]
            }
        }
        error "ngspice failed on $name.sp: $reason, see $log"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(.*(?:[Ee]rror|singular|[Tt]imestep too small).*)$} $output -> problem]} {
        error "ngspice on $name.sp: $problem, see $log"
    }
    return $output
}

# The temperature is set after the header, which may hold its own.
proc deck_head {title {temperature ""}} {
    global header temp
    if {$header eq "" || ![file isfile $header]} {
        error "no model header '$header' (SIGNOFF_HEADER or -header)"
    }
    if {$temperature eq ""} {
        set temperature $temp
    }
    return "* $title\n.include $header\n.temp $temperature\n.options klu\n"
}

# ----------------------------------------------------------------------
# Source amplitude
# ----------------------------------------------------------------------

# The plateau is DC for the cell, so a current forced into PAD gives the
# PAD voltage, and the source amplitude is that voltage plus 50 ohm times
# the current.  Returns {polarity amp} -> volts.
proc amplitudes {style flat} {
    global amps polarity r_source
    set text [deck_head "tlp amplitude, style $style"]
    append text [join $flat \n] \n
    append text "Vvdd VDD 0 0\nVvss VSS 0 0\nItest 0 PAD dc 0\n"
    append text ".control\nset num_threads=1\n"
    set names {}
    foreach {kind sign} $polarity {
        foreach amp $amps {
            set name v_${kind}_[amp_tag $amp]
            lappend names $name
            append text "alter itest [expr {$sign * $amp}]\nop\nlet $name = v(PAD)\nprint $name\n"
        }
    }
    append text ".endc\n.end\n"
    set values [tlp::measures [simulate amplitude_$style $text] $names]
    set result [dict create]
    foreach {kind sign} $polarity {
        foreach amp $amps {
            set v_pad [dict get $values v_${kind}_[amp_tag $amp]]
            dict set result [list $kind $amp] [expr {$v_pad + $sign * $amp * $r_source}]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# One pulse
# ----------------------------------------------------------------------

# Drives FEED with a pulse of V_SOURCE through 50 ohm, VDD and VSS held at
# 0 V, and returns pad_current (into PAD, signed), v_pad and the forward
# current of each segment of the intended diode KIND.
proc pulse {name flat segments kind v_source feed {temperature ""}} {
    global r_source window
    lassign $window from to
    set text [deck_head "tlp pulse $name" $temperature]
    append text [join $flat \n] \n
    append text "Vvdd VDD 0 0\nVvss VSS 0 0\n"
    append text [format "Vsrc src 0 pulse(0 %.6g 0 2n 2n 100n 1u)\nRsrc src %s %g\n" $v_source $feed $r_source]
    append text ".tran 0.5n $to\n.control\nset num_threads=1\nrun\n"
    set names {ipad vpad}
    append text "meas tran ipad avg i(vsrc) from=$from to=$to\n"
    append text "meas tran vpad avg v(PAD) from=$from to=$to\n"
    foreach segment $segments {
        set tag [string range [dict get $segment name] 1 end]
        lappend names s_$tag
        append text "meas tran s_$tag avg i(vs_$tag) from=$from to=$to\n"
    }
    append text ".endc\n.end\n"
    set output [simulate $name $text]
    set values [tlp::measures $output $names]

    # ngspice gives 0 for a window that the run did not reach
    if {![regexp -line {^ipad\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)} $output -> start end]
            || ![tlp::real $end] || $end < [tlp::number $to "window end"] * 0.999} {
        error "ngspice on $name.sp did not reach the end of the window $from to $to"
    }

    # the source's current flows out of its positive node into PAD
    set result [dict create pad_current [expr {-[dict get $values ipad]}] v_pad [dict get $values vpad]]
    set intended [dict create]
    set other 0.0
    foreach segment $segments {
        set tag [string range [dict get $segment name] 1 end]
        set current [dict get $values s_$tag]
        set forward [expr {[dict get $segment kind] eq "up" ? $current : -$current}]
        if {[dict get $segment kind] eq $kind} {
            dict set intended $tag $forward
        } else {
            set other [expr {$other + $forward}]
        }
    }
    dict set result intended $intended
    dict set result other $other
    return $result
}

# Share and ratios of one pulse; a run whose current is not in the
# intended diode or whose ratio can't be formed says why in ratio_error.
proc judge {run sign} {
    set pad [expr {$sign * [dict get $run pad_current]}]
    if {$pad <= 0} {
        error [format "PAD current %.4g A has the wrong sign for this polarity" [dict get $run pad_current]]
    }
    dict set run share [tlp::share [dict values [dict get $run intended]] $pad]
    if {[catch {tlp::ratios [dict get $run intended]} ratios]} {
        dict set run ratio_error $ratios
    } else {
        dict set run ratios $ratios
    }
    return $run
}

# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------

proc model_parameters {model} {
    global esd_lib
    set handle [open $esd_lib r]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.model\\s+$model\\s+d\\s*\\((.*)\\)" $text -> body]} {
        error "$esd_lib has no model $model"
    }
    regsub -all {\s*=\s*} $body = body
    set result [dict create]
    foreach word $body {
        if {[regexp {^([a-z0-9]+)=(\S+)$} [string tolower $word] -> key value]} {
            dict set result $key [tlp::number $value "$key of $model"]
        }
    }
    foreach key {is n rs ikf} {
        if {![dict exists $result $key]} {
            error "model $model has no $key"
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

proc study {} {
    global cells styles amps polarity netlist temp unchanged_temp

    if {$netlist eq ""} {
        error "no netlist (SIGNOFF_NETLIST or -netlist)"
    }
    set results [dict create]
    set worst_share 100.0
    set kit_shares {}

    foreach style $styles {
        set cell [dict get $cells $style]
        set subckt [tlp::read_subckt $netlist $cell]
        set ports [lsort [dict get $subckt ports]]
        if {$ports ne {PAD VDD VSS}} {
            error "$cell has ports $ports, not PAD, VDD and VSS"
        }
        set segments [tlp::segments [dict get $subckt lines]]
        set esd [tlp::flat_lines [dict get $subckt lines] $segments esd]
        set kit [tlp::flat_lines [dict get $subckt lines] $segments kit]
        set sources [amplitudes $style $esd]

        line ""
        line "style $style ($cell), [llength $segments] segments"
        line [format "  %-5s %5s %8s %8s %7s %8s %9s %8s   %s" \
            diode amp_A source_V pad_A pad_V share_% segment fingers "unchanged netlist at $unchanged_temp C: pad_A pad_V share_% segment"]
        foreach {kind sign} $polarity {
            foreach amp $amps {
                set v_source [dict get $sources [list $kind $amp]]
                set tag [string tolower $style]_${kind}_[amp_tag $amp]
                set run [judge [pulse ${tag}_esd $esd $segments $kind $v_source PAD] $sign]
                set old [judge [pulse ${tag}_kit $kit $segments $kind $v_source PAD $unchanged_temp] $sign]
                dict set run v_source $v_source
                foreach segment $segments {
                    if {[dict get $segment kind] eq $kind} {
                        dict set run area [dict get $segment area]
                        break
                    }
                }
                dict set results $style $kind $amp $run
                if {[dict exists $run ratio_error]} {
                    error "style $style, $kind, $amp A: [dict get $run ratio_error]"
                }
                set worst_share [expr {min($worst_share, [dict get $run share])}]
                lappend kit_shares [dict get $old share]
                set ratios [dict get $run ratios]
                set old_ratio [expr {[dict exists $old ratios]
                    ? [format %.4f [dict get $old ratios segment_ratio]] : "none"}]
                line [format "  %-5s %5.2f %8.3f %8.4f %7.3f %8.2f %9.4f %8.4f   %8.4f %7.3f %8.2f %s%s" \
                    $kind $amp $v_source [dict get $run pad_current] [dict get $run v_pad] \
                    [dict get $run share] [dict get $ratios segment_ratio] [dict get $ratios finger_ratio] \
                    [dict get $old pad_current] [dict get $old v_pad] [dict get $old share] $old_ratio \
                    [expr {[dict get $old share] < 99 ? "  (under 99 %, the run fails)" : ""}]]
            }
        }
    }
    return [list $results $worst_share $kit_shares]
}

proc report {results worst_share kit_shares} {
    global styles

    line ""
    line "segment and finger ratios at 1 A"
    foreach style $styles {
        foreach kind {up down} {
            set ratios [dict get $results $style $kind 1 ratios]
            set name [string tolower $style]_${kind}
            figure ${name}_segment_ratio [dict get $ratios segment_ratio]
            figure ${name}_finger_ratio [dict get $ratios finger_ratio]
            line [format "  %s %s: highest %s, lowest %s" $style $kind \
                [dict get $ratios segment_max] [dict get $ratios segment_min]]
        }
    }
    if {[llength $styles] == 4} {
        foreach kind {up down} {
            set values {}
            set fingers {}
            foreach style {A B C D} {
                lappend values [dict get $results $style $kind 1 ratios segment_ratio]
                lappend fingers [dict get $results $style $kind 1 ratios finger_ratio]
            }
            figure rank_$kind [tlp::rank {*}$values]
            figure finger_rank_$kind [tlp::rank {*}$fingers]
        }
    }
    figure intended_share_pct $worst_share
    figure unchanged_share_min_pct [tcl::mathfunc::min {*}$kit_shares]
}

# One-sided feed: the pulse enters at the bottom segment of the first
# finger instead of the PAD bus, at the same source amplitude.
proc one_sided {results} {
    global cells styles netlist
    line ""
    line "one-sided feed at the bottom of finger 1, up diode, 1 A source amplitude"
    foreach style $styles {
        set cell [dict get $cells $style]
        set subckt [tlp::read_subckt $netlist $cell]
        set segments [tlp::segments [dict get $subckt lines]]
        set esd [tlp::flat_lines [dict get $subckt lines] $segments esd]
        set feed ""
        foreach segment $segments {
            if {[dict get $segment name] eq "Xup_f1_s1"} {
                set feed [dict get $segment pad]
            }
        }
        if {$feed eq ""} {
            error "$cell has no segment Xup_f1_s1"
        }
        set v_source [dict get $results $style up 1 v_source]
        set run [judge [pulse [string tolower $style]_one_sided $esd $segments up $v_source $feed] 1]
        if {[dict exists $run ratio_error]} {
            error "style $style, one-sided feed: [dict get $run ratio_error]"
        }
        set ratios [dict get $run ratios]
        figure [string tolower $style]_one_sided_segment_ratio [dict get $ratios segment_ratio]
        figure [string tolower $style]_one_sided_finger_ratio [dict get $ratios finger_ratio]
    }
}

proc hand_check {results} {
    global styles r_source temp
    set style [lindex $styles 0]
    set run [dict get $results $style up 1]
    set intended [dict get $run intended]
    set count [dict size $intended]
    set area [dict get $run area]
    set model [model_parameters diodevdd_mod]
    set v_source [dict get $run v_source]
    set hand [tlp::hand_segment $v_source $r_source $count $area \
        [dict get $model is] [dict get $model n] [dict get $model rs] [dict get $model ikf] $temp]
    set mean [expr {[tcl::mathop::+ {*}[dict values $intended]] / $count}]
    line ""
    line [format "hand check, style %s, up diode at 1 A: %d segments of %.2f um2 behind %.0f ohm" \
        $style $count $area $r_source]
    figure hand_segment_ma [expr {1000.0 * $hand}]
    figure simulated_segment_ma [expr {1000.0 * $mean}]
    figure hand_over_simulated [expr {$hand / $mean}]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if {[catch {
    lassign [study] results worst_share kit_shares
    report $results $worst_share $kit_shares
    one_sided $results
    hand_check $results
} message]} {
    puts stderr "tlp_bench: $message"
    exit 1
}
