# ----------------------------------------------------------------------
# tlp.tcl  segment currents and ratios of the current-spreading study
# ----------------------------------------------------------------------

namespace eval tlp {
    # kit ESD diode models that replace the antenna diodes
    variable esd_model {down diodevss_mod up diodevdd_mod}
    variable kit_model {down dantenna up dpantenna}
}

proc tlp::fail {message} {
    return -code error "tlp: $message"
}

proc tlp::number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase -- $pattern $text -> mantissa suffix]} {
        fail "$what is '$text', not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Finite numbers only, since NaN and Inf pass string is double
proc tlp::real {value} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size]} {
        return 0
    }
    return [expr {$size < Inf}]
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# Returns {ports LIST lines LIST} of the subcircuit CELL in the file PATH,
# with continuation lines joined and comments dropped.
proc tlp::read_subckt {path cell} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set statements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail "$path: continuation line before any statement"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set inside 0
    set ports {}
    set lines {}
    foreach line $statements {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                fail "$path: .subckt inside $cell"
            }
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports lines $lines]
        }
        lappend lines $line
    }
    if {$inside} {
        fail "$path: subcircuit $cell has no .ends"
    }
    fail "$path: no subcircuit $cell"
}

# Returns the diode segments of the subcircuit's lines, each a dictionary
# with name, kind (up or down), finger, segment, anode, cathode, pad (the
# PAD-side node), l_um, w_um, area in um2 and perimeter in um.
proc tlp::segments {lines} {
    variable kit_model
    set result {}
    set seen {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set letter [string tolower [string index $name 0]]
        if {$letter in {r c}} {
            if {[llength $words] != 4} {
                fail "garbled element \"$line\""
            }
            continue
        }
        if {$letter ne "x"} {
            fail "unexpected element \"$line\" in a diode cell"
        }
        if {![regexp {^X(up|down)_f(\d+)_s(\d+)$} $name -> kind finger segment]} {
            fail "instance $name is not named Xup_fF_sS or Xdown_fF_sS"
        }
        if {$name in $seen} {
            fail "instance $name appears twice"
        }
        lappend seen $name
        lassign $words - anode cathode model
        if {[llength $words] < 4 || [string tolower $model] ne [dict get $kit_model $kind]} {
            fail "$name is not a [dict get $kit_model $kind] in \"$line\""
        }
        set values {}
        foreach word [lrange $words 4 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                fail "garbled parameter '$word' of $name"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {l w} {
            if {![dict exists $values $key]} {
                fail "$name has no $key"
            }
            set $key [number [dict get $values $key] "$key of $name"]
            if {[set $key] <= 0} {
                fail "$key of $name is [dict get $values $key], not above zero"
            }
        }
        set pad [expr {$kind eq "up" ? $anode : $cathode}]
        lappend result [dict create name $name kind $kind finger $finger segment $segment \
            anode $anode cathode $cathode pad $pad l_um [expr {$l * 1e6}] w_um [expr {$w * 1e6}] \
            area [expr {$l * $w * 1e12}] perimeter [expr {2e6 * ($l + $w)}]]
    }
    if {[llength $result] == 0} {
        fail "no diode segments"
    }
    return $result
}

# Deck lines of the cell at the top level, every segment behind a 0 V
# source Vs_<kind>_f<F>_s<S> from its PAD-side node.  MODE esd writes the
# kit's ESD diode models with the segment's area and perimeter, and MODE
# kit keeps the antenna diodes.
proc tlp::flat_lines {lines segments mode} {
    variable esd_model
    if {$mode ni {esd kit}} {
        fail "mode is '$mode', not esd or kit"
    }
    set result {}
    foreach line $lines {
        set letter [string tolower [string index $line 0]]
        if {$letter in {r c}} {
            lappend result $line
        }
    }
    foreach entry $segments {
        foreach key {name kind anode cathode pad l_um w_um area perimeter} {
            set $key [dict get $entry $key]
        }
        set tag [string range $name 1 end]
        set sense sense_$tag
        lappend result "Vs_$tag $pad $sense 0"
        if {$kind eq "up"} {
            set nodes [list $sense $cathode]
        } else {
            set nodes [list $anode $sense]
        }
        if {$mode eq "esd"} {
            lappend result [format "D%s %s %s %s area=%.6g pj=%.6g" \
                $tag {*}$nodes [dict get $esd_model $kind] $area $perimeter]
        } else {
            set model [expr {$kind eq "up" ? "dpantenna" : "dantenna"}]
            lappend result [format "X%s %s %s %s l=%.6gu w=%.6gu" $tag {*}$nodes $model $l_um $w_um]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

# Returns NAME -> value for each of NAMES measured in ngspice's OUTPUT
# ("name = value" lines).  A name that is missing or failed is an error.
proc tlp::measures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            fail "no measurement $name in the simulator output"
        }
        dict set result $name [number [dict get $found $key] "measurement $name"]
    }
    return $result
}

# ----------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------

# CURRENTS maps segment names (up_f1_s2 or Xup_f1_s2) to their forward
# current in A.  Returns the max/min ratio over segments and over whole
# fingers, and the names at each end.
proc tlp::ratios {currents} {
    set count [dict size $currents]
    if {$count == 0} {
        fail "no segment currents"
    }
    if {$count == 1} {
        fail "one segment ([dict keys $currents]) gives no ratio"
    }
    set kinds {}
    set fingers [dict create]
    dict for {name current} $currents {
        if {![regexp {^X?(up|down)_f(\d+)_s(\d+)$} $name -> kind finger segment]} {
            fail "segment name '$name' is not up_fF_sS or down_fF_sS"
        }
        if {![real $current]} {
            fail "current of $name is '$current', not a number"
        }
        if {$current <= 0} {
            fail "current of $name is $current A, not a forward current above zero"
        }
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
        dict lappend fingers $finger $current
    }
    if {[llength $kinds] != 1} {
        fail "currents of both diodes ([join $kinds { and }]) in one ratio"
    }

    set names [dict keys $currents]
    set values [dict values $currents]
    set high [lindex [lsort -real -decreasing -indices $values] 0]
    set low  [lindex [lsort -real -increasing -indices $values] 0]
    set result [dict create \
        segment_ratio [expr {[lindex $values $high] / [lindex $values $low]}] \
        segment_max [lindex $names $high] segment_min [lindex $names $low]]

    if {[dict size $fingers] < 2} {
        fail "one finger gives no finger ratio"
    }
    set lengths [lsort -unique [lmap list [dict values $fingers] {llength $list}]]
    if {[llength $lengths] != 1} {
        fail "fingers have unequal segment counts ([join $lengths {, }])"
    }
    set totals [dict create]
    dict for {finger list} $fingers {
        dict set totals $finger [tcl::mathop::+ {*}$list]
    }
    set finger_names [dict keys $totals]
    set finger_values [dict values $totals]
    set high [lindex [lsort -real -decreasing -indices $finger_values] 0]
    set low  [lindex [lsort -real -increasing -indices $finger_values] 0]
    dict set result finger_ratio [expr {[lindex $finger_values $high] / [lindex $finger_values $low]}]
    dict set result finger_max [lindex $finger_names $high]
    dict set result finger_min [lindex $finger_names $low]
    return $result
}

# Share in percent of the PAD current that flows in the intended diode.
proc tlp::share {intended pad_current} {
    if {![real $pad_current] || $pad_current <= 0} {
        fail "PAD current is '$pad_current', not above zero"
    }
    set sum 0.0
    foreach current $intended {
        if {![real $current]} {
            fail "intended current '$current' is not a number"
        }
        set sum [expr {$sum + $current}]
    }

    # More than the PAD current in one diode means a sign or a segment
    # counted twice, and would pass the 99 % floor unseen.
    set share [expr {100.0 * $sum / $pad_current}]
    if {$share > 100.5} {
        fail [format "intended diode carries %.2f %% of the PAD current, above 100.5 %%" $share]
    }
    return $share
}

# min(B, C) / max(A, D) of the segment ratios, above 1 when A and D are
# the more uniform pair.
proc tlp::rank {ratio_a ratio_b ratio_c ratio_d} {
    foreach value [list $ratio_a $ratio_b $ratio_c $ratio_d] {
        if {![real $value] || $value < 1.0} {
            fail "ratio '$value' is not a number of at least 1"
        }
    }
    return [expr {min($ratio_b, $ratio_c) / max($ratio_a, $ratio_d)}]
}

# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

# Current of one segment when COUNT equal segments in parallel take the
# pulse V_SOURCE through R_SOURCE.  Each segment is a diode of AREA um2
# with the kit's level-1 parameters IS, N, RS and IKF (per um2), whose
# high-injection current is i / (1 + sqrt(i / ikf)).  Solved by bisection
# on the segment current.
proc tlp::hand_segment {v_source r_source count area is n rs ikf temp} {
    foreach value [list $v_source $r_source $count $area $is $n $ikf] {
        if {![real $value] || $value <= 0} {
            fail "hand calculation input '$value' is not above zero"
        }
    }
    if {![real $rs] || $rs < 0} {
        fail "hand calculation RS '$rs' is not zero or above"
    }
    if {![real $temp] || $temp <= -273.15} {
        fail "hand calculation temperature '$temp' is not above absolute zero"
    }
    set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set low 0.0
    set high [expr {$v_source / $r_source / $count}]
    for {set step 0} {$step < 200} {incr step} {
        set current [expr {($low + $high) / 2.0}]
        # ideal current that gives this current after the knee
        set k [expr {$ikf * $area}]
        set root [expr {($current + sqrt($current * $current + 4.0 * $current * $k)) / (2.0 * sqrt($k))}]
        set ideal [expr {$root * $root}]
        set junction [expr {$n * $vt * log(1.0 + $ideal / ($is * $area))}]
        set drop [expr {$junction + $current * $rs / $area + $r_source * $count * $current}]
        if {$drop > $v_source} {
            set high $current
        } else {
            set low $current
        }
    }
    return [expr {($low + $high) / 2.0}]
}
