# ----------------------------------------------------------------------
# devices_crowded.tcl  MOS row too narrow for contacts between two bars
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib mos.tcl]

load devices_crowded -silent
mos::row n 2 2 fingers 2 length 0.5 width 0.30 gate both gate_gap 0.14
