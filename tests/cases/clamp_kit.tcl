# ----------------------------------------------------------------------
# clamp_kit.tcl  stand-in kit clamp script for the clamp tests
# ----------------------------------------------------------------------

namespace eval kit_clamp {}

proc kit_clamp::clamp {folder} {
    set path [file join $folder kit_clamp.spice]
    set channel [open $path w]
    puts $channel ".subckt kit_stand_in VDD VSS GATE\nR1 VDD GATE 1k\nR2 GATE VSS 1k\n.ends kit_stand_in"
    close $channel
    return [dict create lines [list ".include \"$path\"" "Xkit VDD VSS kit_gate kit_stand_in"] gate "v(kit_gate)"]
}
