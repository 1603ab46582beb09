# ----------------------------------------------------------------------
# toml.tcl  reader for the signoff configuration files
# ----------------------------------------------------------------------

# The subset that signoff/*.toml uses: tables, arrays of tables, basic,
# literal and multi-line strings, numbers, booleans, arrays and inline
# tables.  Values come back as plain Tcl values, so the caller knows
# whether a value is a list or a dictionary.  An array of tables is a
# list of dictionaries.

namespace eval toml {
    variable text
    variable at
    variable where
}

proc toml::read {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set content [::read $channel]
    close $channel
    return [parse $content $path]
}

proc toml::parse {content {name "toml"}} {
    variable text $content
    variable at 0
    variable where $name

    set document [dict create]
    set table {}
    set arrays {}
    while {[skip_blank]} {
        set char [string index $text $at]
        if {$char eq "\["} {
            if {[string index $text [expr {$at + 1}]] eq "\["} {
                incr at 2
                set table [keys]
                expect "\]\]"
                set list [expr {[dict exists $document {*}$table] ? [dict get $document {*}$table] : {}}]
                if {[dict exists $document {*}$table] && $table ni $arrays} {
                    fail "\[\[[join $table .]\]\] names a table defined before"
                }
                lappend list [dict create]
                dict set document {*}$table $list
                lappend arrays $table
            } else {
                incr at
                set table [keys]
                expect "\]"
                if {$table in $arrays} {
                    fail "\[[join $table .]\] names an array of tables"
                }
                if {![dict exists $document {*}$table]} {
                    dict set document {*}$table [dict create]
                }
            }
        } else {
            set key [keys]
            skip_space
            expect =
            set value [value]
            if {$table in $arrays} {
                set list [dict get $document {*}$table]
                set last [lindex $list end]
                if {[dict exists $last {*}$key]} {
                    fail "key [join $key .] is given twice"
                }
                dict set last {*}$key $value
                lset list end $last
                dict set document {*}$table $list
            } else {
                if {[dict exists $document {*}$table {*}$key]} {
                    fail "key [join [concat $table $key] .] is given twice"
                }
                dict set document {*}$table {*}$key $value
            }
        }
        end_of_line
    }
    return $document
}

# ----------------------------------------------------------------------
# Scanning
# ----------------------------------------------------------------------

proc toml::fail {message} {
    variable text
    variable at
    variable where
    set line [expr {[regexp -all \n [string range $text 0 [expr {$at - 1}]]] + 1}]
    error "$where:$line: $message"
}

# Skips spaces, comments and newlines. Returns 0 at the end of the text.
proc toml::skip_blank {} {
    variable text
    variable at
    while {$at < [string length $text]} {
        set char [string index $text $at]
        if {$char in {" " "\t" "\n" "\r"}} {
            incr at
        } elseif {$char eq "#"} {
            comment
        } else {
            return 1
        }
    }
    return 0
}

proc toml::skip_space {} {
    variable text
    variable at
    while {[string index $text $at] in {" " "\t"}} {
        incr at
    }
}

proc toml::comment {} {
    variable text
    variable at
    set next [string first \n $text $at]
    set at [expr {$next < 0 ? [string length $text] : $next}]
}

proc toml::end_of_line {} {
    variable text
    variable at
    skip_space
    if {[string index $text $at] eq "#"} {
        comment
    }
    if {$at < [string length $text] && [string index $text $at] ni {"\n" "\r"}} {
        fail "unexpected '[string index $text $at]' after a value"
    }
}

proc toml::expect {token} {
    variable text
    variable at
    skip_space
    if {[string range $text $at [expr {$at + [string length $token] - 1}]] ne $token} {
        fail "expected '$token'"
    }
    incr at [string length $token]
}

# A dotted key, as a list of its parts
proc toml::keys {} {
    variable text
    variable at
    set parts {}
    while 1 {
        skip_space
        set char [string index $text $at]
        if {$char eq "\""} {
            lappend parts [basic_string]
        } elseif {$char eq "'"} {
            lappend parts [literal_string]
        } elseif {[regexp -start $at {\A[A-Za-z0-9_-]+} $text word]} {
            lappend parts $word
            incr at [string length $word]
        } else {
            fail "expected a key"
        }
        skip_space
        if {[string index $text $at] ne "."} {
            return $parts
        }
        incr at
    }
}

# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

proc toml::value {} {
    variable text
    variable at
    skip_space
    set char [string index $text $at]
    switch -- $char {
        "\"" {
            if {[string range $text $at [expr {$at + 2}]] eq "\"\"\""} {
                return [multi_line "\"\"\"" 1]
            }
            return [basic_string]
        }
        "'" {
            if {[string range $text $at [expr {$at + 2}]] eq "'''"} {
                return [multi_line ''' 0]
            }
            return [literal_string]
        }
        "\[" { return [list_value] }
        "\{" { return [inline_table] }
    }
    if {[regexp -start $at {\A(true|false)\M} $text word]} {
        incr at [string length $word]
        return $word
    }
    if {[regexp -start $at {\A[-+]?(?:\d[\d_]*)(?:\.\d[\d_]*)?(?:[eE][-+]?\d+)?} $text word]
            && $word ne ""} {
        incr at [string length $word]
        return [string map {_ ""} $word]
    }
    fail "expected a value"
}

proc toml::basic_string {} {
    variable text
    variable at
    incr at
    set result ""
    while 1 {
        set char [string index $text $at]
        if {$char eq "" || $char eq "\n"} {
            fail "unterminated string"
        }
        incr at
        if {$char eq "\""} {
            return $result
        }
        if {$char eq "\\"} {
            append result [escape]
        } else {
            append result $char
        }
    }
}

proc toml::escape {} {
    variable text
    variable at
    set char [string index $text $at]
    incr at
    switch -- $char {
        n    { return \n }
        t    { return \t }
        r    { return \r }
        b    { return \b }
        f    { return \f }
        "\"" { return "\"" }
        "\\" { return "\\" }
        u - U {
            set count [expr {$char eq "u" ? 4 : 8}]
            set digits [string range $text $at [expr {$at + $count - 1}]]
            if {![regexp "^\[0-9A-Fa-f\]{$count}\$" $digits]} {
                fail "bad \\$char escape"
            }
            incr at $count
            return [format %c [scan $digits %x]]
        }
    }
    fail "unknown escape \\$char"
}

proc toml::literal_string {} {
    variable text
    variable at
    set end [string first ' $text [expr {$at + 1}]]
    set newline [string first \n $text $at]
    if {$end < 0 || ($newline >= 0 && $newline < $end)} {
        fail "unterminated string"
    }
    set result [string range $text [expr {$at + 1}] [expr {$end - 1}]]
    set at [expr {$end + 1}]
    return $result
}

proc toml::multi_line {quote escapes} {
    variable text
    variable at
    incr at 3
    if {[string index $text $at] eq "\n"} {
        incr at
    } elseif {[string range $text $at [expr {$at + 1}]] eq "\r\n"} {
        incr at 2
    }
    set result ""
    while 1 {
        if {$at >= [string length $text]} {
            fail "unterminated multi-line string"
        }
        if {[string range $text $at [expr {$at + 2}]] eq $quote} {
            incr at 3
            return $result
        }
        set char [string index $text $at]
        incr at
        if {$escapes && $char eq "\\"} {
            if {[regexp -start $at {\A[ \t]*\r?\n\s*} $text blank]} {
                incr at [string length $blank]
            } else {
                append result [escape]
            }
        } else {
            append result $char
        }
    }
}

proc toml::list_value {} {
    variable text
    variable at
    incr at
    set result {}
    while 1 {
        skip_blank
        if {[string index $text $at] eq "\]"} {
            incr at
            return $result
        }
        lappend result [value]
        skip_blank
        set char [string index $text $at]
        if {$char eq ","} {
            incr at
        } elseif {$char ne "\]"} {
            fail "expected ',' or '\]' in an array"
        }
    }
}

proc toml::inline_table {} {
    variable text
    variable at
    incr at
    set result [dict create]
    skip_space
    if {[string index $text $at] eq "\}"} {
        incr at
        return $result
    }
    while 1 {
        set key [keys]
        expect =
        if {[dict exists $result {*}$key]} {
            fail "key [join $key .] is given twice"
        }
        dict set result {*}$key [value]
        skip_space
        set char [string index $text $at]
        incr at
        if {$char eq "\}"} {
            return $result
        }
        if {$char ne ","} {
            fail "expected ',' or '\}' in an inline table"
        }
    }
}
