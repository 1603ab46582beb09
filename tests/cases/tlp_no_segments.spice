* ----------------------------------------------------------------------
* tlp_no_segments.spice  cell with its feed wiring and no diode
* ----------------------------------------------------------------------

.subckt esd_dual_a PAD VDD VSS
Rup11 PAD nu11 1
Rdn11 PAD nd11 1
C1 PAD VSS 100f
.ends esd_dual_a
