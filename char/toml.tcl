# ----------------------------------------------------------------------
# toml.tcl  signoff configurations read through Python's tomllib
# ----------------------------------------------------------------------

# A table comes back as a dictionary, an array of tables as a list of
# dictionaries, an array as a list, and booleans as true and false.
# Floats keep their written form, and dates and times are RFC 3339 text.

package require json

namespace eval toml {
    variable script [file join [file dirname [file normalize [info script]]] toml_json.py]
}

proc toml::read {path} {
    if {[catch {open $path rb} channel options]} {
        error "cannot read $path: [lindex [dict get $options -errorcode] end]"
    }
    set bytes [::read $channel]
    close $channel
    return [convert $bytes $path]
}

proc toml::parse {content {name "toml"}} {
    return [convert [encoding convertto utf-8 $content] $name]
}

# Runs toml_json.py on BYTES. Its messages name no file, so NAME is put
# in front of them.
proc toml::convert {bytes name} {
    variable script
    set python /opt/eda/bin/python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }

    if {[catch {open |[list $python $script 2>@1] r+} channel]} {
        error "$name: cannot run $python: $channel"
    }
    fconfigure $channel -translation binary

    # A failed write still leaves Python's message to read.
    catch {
        puts -nonewline $channel $bytes
        chan close $channel write
    }
    set output [encoding convertfrom utf-8 [::read $channel]]

    if {[catch {close $channel} message]} {
        set reason [string trim $output]
        if {$reason eq ""} {
            set reason "$python failed: $message"
        }
        error "$name: $reason"
    }
    if {[catch {json::json2dict $output} document]} {
        error "$name: $python gave no JSON: [lindex [split [string trim $output] \n] 0]"
    }
    return $document
}
