# ----------------------------------------------------------------------
# devices_trial.tcl  MOS rows and poly resistors in every option
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib mos.tcl]
source [file join $::ciopad_root magic lib polyres.tcl]
source [file join $::ciopad_root magic lib marker.tcl]
source [file join $::ciopad_root magic lib logic.tcl]

load devices_trial -silent

# short lv gates with ties, a p row in its own NWell
mos::row n 2 2 fingers 4 length 0.13 width 1.0 ties {left right}
draw::rect nwell 0.5 8 10 14
mos::row p 2 10 fingers 3 length 0.13 width 2.0 gate below ties {left right}

# many fingers with bars on both sides, a long gate with a wide tie
mos::row n 14 2 fingers 20 length 0.13 width 5.0 gate both metal cut
mos::row n 14 10 fingers 4 length 1.0 width 2.0 strip 0.40 ties left tie_width 0.40

# an ABBA row on two gate nets, and an inverter across a well edge
mos::row n 50 22 fingers 8 length 0.13 width 2.0 gate both \
    contacts {above above below below below below above above}
draw::rect nwell 48 $slice::well_bottom 54 16
logic::inverter 50 1.0 1.6
logic::inverter 52 2.0 4.0 right

# rppd along x and y, rhigh along y
set blocks {}
lappend blocks [dict get [polyres::draw 2 20 30 20.5 along x] block]
lappend blocks [dict get [polyres::draw 36 20 36.5 24] block]
lappend blocks [dict get [polyres::draw 32 20 33 30 kind rhigh] block]
marker::place devices_trial_extblock 111 0 $blocks
load devices_trial

# Magic's rule check; any error fails the run
select top cell
drc check
drc catchup
set count 0
foreach pair [drc listall count] {
    incr count [lindex $pair 1]
}
if {$count > 0} {
    error "devices_trial: $count Magic DRC errors: [drc listall why]"
}
puts "devices_trial: no Magic DRC error"
