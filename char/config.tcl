# ----------------------------------------------------------------------
# config.tcl  corners, SPICE settings and ports for the characterisers
# ----------------------------------------------------------------------

namespace eval config {
    variable power_pattern  {^(VDD|VCC|VPWR|KAPWR|VPB|VNW)!?$}
    variable ground_pattern {^(VSS\w*|VEE|V?GND\w*|VNB|VPW|V?SUBS?)!?$}
}

# Entry NAME of the [[corner]] list in DOCUMENT, read from PATH
proc config::corner {document path name} {
    set found ""
    foreach entry [expr {[dict exists $document corner] ? [dict get $document corner] : {}}] {
        if {[dict get $entry name] eq $name} {
            set found $entry
        }
    }
    if {$found eq ""} {
        error "$path has no corner '$name'"
    }
    return $found
}

# The [spice] table, each key with its default
proc config::spice {document} {
    set settings [dict create]
    foreach {key default} {options "" include {} osdi {} init {}} {
        dict set settings $key [expr {[dict exists $document spice $key] ? [dict get $document spice $key] : $default}]
    }
    return $settings
}

# Ports of .subckt NAME in PATH, continuation lines joined
proc config::subckt_ports {path name} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> found rest]
                && [string equal -nocase $found $name]} {
            set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $rest] *=*]
            if {$ports ne ""} {
                return $ports
            }
        }
    }
    error "$path has no .subckt $name with ports"
}

# SPICE node of a port
proc config::node {port} {
    set name [regsub -all {\W} [string tolower $port] _]
    return [expr {$name eq "gnd" ? "gnd_" : $name}]
}
