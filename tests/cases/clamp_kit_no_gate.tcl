# ----------------------------------------------------------------------
# clamp_kit_no_gate.tcl  kit clamp script whose clamp has no gate
# ----------------------------------------------------------------------

namespace eval kit_clamp {}

proc kit_clamp::clamp {folder} {
    return [dict create lines {"Xkit VDD VSS kit_stand_in"}]
}
