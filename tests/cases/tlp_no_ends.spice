* ----------------------------------------------------------------------
* tlp_no_ends.spice  diode cell cut off before its .ends
* ----------------------------------------------------------------------

.subckt esd_dual_a PAD VDD VSS
Rup11 PAD nu11 1
Rdn11 PAD nd11 1
Xup_f1_s1 nu11 VDD dpantenna l=2u w=10u
Xdown_f1_s1 VSS nd11 dantenna l=2u w=10u
