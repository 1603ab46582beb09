# ----------------------------------------------------------------------
# beol.tcl  capacitance reader and BEOL study arithmetic
# ----------------------------------------------------------------------

namespace eval beol {
    # vacuum permittivity in aF/um
    variable e0 8.8541878128
}

proc beol::fail {message} {
    return -code error "beol: $message"
}

# ----------------------------------------------------------------------
# SPICE numbers
# ----------------------------------------------------------------------

# Returns the value of a SPICE number such as 2.0454e-13, 204.5f or 1meg.
proc beol::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase -- $pattern $text -> mantissa suffix]} {
        fail "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# ----------------------------------------------------------------------
# Netlist capacitors
# ----------------------------------------------------------------------

# Returns a dictionary {NET NET} -> farads of every capacitor in the
# subcircuit CELL of the netlist PATH, the pair in sorted order.  With
# FOLD, a node PORT.anything of a netlist with resistance counts as the
# port PORT, and a capacitor within one port's net is left out.
proc beol::read_caps {path cell {fold 0}} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail "netlist $path is empty"
    }

    # continuation lines joined, comments dropped
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found  0
    set caps   [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                fail "$path: .subckt [lindex $words 1] inside $cell"
            }
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found  1
                set ports  [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        if {![regexp {^[a-z]\S*$} $first] || [llength $words] < 3} {
            fail "$path: garbled line \"$line\""
        }
        if {[string index $first 0] ne "c"} {
            continue
        }
        if {[llength $words] < 4} {
            fail "$path: capacitor without a value \"$line\""
        }
        lassign $words name net1 net2 text
        if {[catch {spice_number $text} value]} {
            fail "$path: capacitor $name has value '$text', not a number"
        }
        if {$value < 0} {
            fail "$path: capacitor $name is negative ($text)"
        }
        if {$fold} {
            foreach var {net1 net2} {
                if {[regexp {^([^.]+)\.} [set $var] -> port] && $port in $ports} {
                    set $var $port
                }
            }
            if {$net1 eq $net2} {
                continue
            }
        }
        set pair [lsort [list $net1 $net2]]
        if {[dict exists $caps $pair]} {
            set value [expr {[dict get $caps $pair] + $value}]
        }
        dict set caps $pair $value
    }

    if {!$found} {
        fail "$path: no subcircuit $cell"
    }
    if {$inside} {
        fail "$path: subcircuit $cell has no .ends"
    }
    if {[dict size $caps] == 0} {
        fail "$path: subcircuit $cell holds no capacitor"
    }
    return $caps
}

# Returns the capacitance in farads between PAD and the nets GROUNDS.
# Every ground net must exist in CAPS, and PAD must reach at least one.
# A capacitor from PAD to a net that is neither a ground nor in OTHERS
# fails, so that a substrate node under a new name is not dropped.
proc beol::pad_cap {caps pad grounds {others {}}} {
    set nets {}
    foreach pair [dict keys $caps] {
        lappend nets {*}$pair
        if {$pad in $pair} {
            set far [lindex $pair [expr {[lindex $pair 0] eq $pad}]]
            if {$far ni $grounds && $far ni $others} {
                fail "$pad couples to $far, which is neither a ground net nor a known signal"
            }
        }
    }
    if {$pad ni $nets} {
        fail "net $pad has no capacitor"
    }
    set total 0.0
    set reached 0
    foreach ground $grounds {
        if {$ground eq $pad} {
            fail "$pad is also given as a ground net"
        }
        if {$ground ni $nets} {
            fail "ground net $ground has no capacitor"
        }
        set pair [lsort [list $pad $ground]]
        if {[dict exists $caps $pair]} {
            set total [expr {$total + [dict get $caps $pair]}]
            incr reached
        }
    }
    if {$reached == 0} {
        fail "no capacitor between $pad and [join $grounds {, }]"
    }
    return $total
}

# ----------------------------------------------------------------------
# Study arithmetic
# ----------------------------------------------------------------------

proc beol::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name is '$value', not a capacitance above zero"
    }
}

# (C_A - C_D) / C_A in percent
proc beol::reduction {c_a c_d} {
    positive C_A $c_a
    positive C_D $c_d
    return [expr {100.0 * ($c_a - $c_d) / $c_a}]
}

# Increase of the flattened variant over D, in percent of C_A
proc beol::gain {c_flat c_d c_a} {
    positive "the variant's capacitance" $c_flat
    positive C_D $c_d
    positive C_A $c_a
    return [expr {100.0 * ($c_flat - $c_d) / $c_a}]
}

# Sum over LAYERS of |area D - area A|; a layer drawn in neither is 0.
proc beol::feol_difference {areas_a areas_d layers} {
    set total 0.0
    foreach layer $layers {
        set a [expr {[dict exists $areas_a $layer] ? [dict get $areas_a $layer] : 0.0}]
        set d [expr {[dict exists $areas_d $layer] ? [dict get $areas_d $layer] : 0.0}]
        set total [expr {$total + abs($d - $a)}]
    }
    return $total
}

# ----------------------------------------------------------------------
# Interconnect stack and extraction rules
# ----------------------------------------------------------------------

# Returns METAL -> {THICKNESS_UM ER} from an ITF file. A conductor is
# embedded in the dielectric listed just above it.
proc beol::itf {path} {
    if {![file isfile $path]} {
        fail "no interconnect stack file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set stack  [dict create]
    set above  ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^DIELECTRIC\s+(\S+)\s*\{(.*)\}} $line -> name body]} {
            if {![regexp {\mER\s*=\s*([0-9.]+)} $body -> er]} {
                fail "$path: dielectric $name has no ER"
            }
            set above $er
        } elseif {[regexp {^CONDUCTOR\s+(\S+)\s*\{(.*)\}} $line -> name body]} {
            if {![regexp {\mTHICKNESS\s*=\s*([0-9.]+)} $body -> thickness]} {
                fail "$path: conductor $name has no THICKNESS"
            }
            if {$above eq ""} {
                fail "$path: conductor $name has no dielectric above it"
            }
            dict set stack $name [list $thickness $above]
        }
    }
    if {[dict size $stack] == 0} {
        fail "$path: no conductor found"
    }
    return $stack
}

# Returns {CAP OFFSET} of the nominal sidewall rule of METAL (Metal1 ...)
# in the kit's Magic extraction rules. Magic gives CAP / (space + OFFSET)
# in aF per um of facing length.
proc beol::magic_sidewall {path metal} {
    if {![regexp {^Metal([1-5])$} $metal -> level]} {
        fail "no Magic sidewall rule for '$metal'"
    }
    if {![file isfile $path]} {
        fail "no Magic extraction rules $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    # only the nominal variants () section counts
    set nominal 0
    set rule {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^variants\s+(.*)$} $line -> names]} {
            set nominal [expr {[string trim $names] eq "()"}]
            continue
        }
        if {$nominal && [regexp "^defaultsidewall\\s+allm$level\\s+metal$level\\s+(\\S+)\\s+(\\S+)$" \
                $line -> cap offset]} {
            if {[llength $rule] > 0} {
                fail "$path: two nominal sidewall rules for $metal"
            }
            if {![string is double -strict $cap] || ![string is double -strict $offset]} {
                fail "$path: garbled sidewall rule \"$line\""
            }
            set rule [list $cap $offset]
        }
    }
    if {[llength $rule] == 0} {
        fail "$path: no nominal sidewall rule for $metal"
    }
    return $rule
}

# Equation (1) of the tapered-metal paper per um of facing length, in aF/um
proc beol::eq1 {thickness er space} {
    variable e0
    positive "the space" $space
    return [expr {$e0 * $er * $thickness / $space}]
}

proc beol::magic_coupling {rule space} {
    lassign $rule cap offset
    set distance [expr {$space + $offset}]
    if {$distance <= 0} {
        fail "space $space with offset $offset leaves no distance"
    }
    return [expr {$cap / $distance}]
}

# Complete elliptic integral of the first kind K(k), by the arithmetic-
# geometric mean
proc beol::elliptic_k {k} {
    if {$k < 0 || $k >= 1} {
        fail "modulus $k is outside 0 to 1"
    }
    set a 1.0
    set b [expr {sqrt(1.0 - $k * $k)}]
    for {set step 0} {$step < 40 && abs($a - $b) > 1e-15} {incr step} {
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
    }
    return [expr {acos(-1) / (2.0 * $a)}]
}

# Fringe coupling per um between two coplanar strips of width WIDTH at
# SPACE in one dielectric, both faces, in aF/um: e0 er K(k') / K(k)
# with k = s / (s + 2 w).
proc beol::coplanar_fringe {er width space} {
    variable e0
    positive "the space" $space
    positive "the width" $width
    set k [expr {$space / ($space + 2.0 * $width)}]
    set k_prime [expr {sqrt(1.0 - $k * $k)}]
    return [expr {$e0 * $er * [elliptic_k $k_prime] / [elliptic_k $k]}]
}
