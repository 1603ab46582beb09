* ----------------------------------------------------------------------
* tlp_cell.spice  four up and four down segments behind feed resistors
* ----------------------------------------------------------------------

.subckt esd_dual_a PAD VDD VSS

* up feed, lowest at f1_s1
Rup11 PAD nu11 1
Rup12 PAD nu12 2
Rup21 PAD nu21 4
Rup22 PAD nu22 8

* down feed, lowest at f2_s2
Rdn11 PAD nd11 8
Rdn12 PAD nd12 4
Rdn21 PAD nd21 2
Rdn22 PAD nd22 1

C1 PAD VSS 100f

Xup_f1_s1 nu11 VDD dpantenna l=2u w=10u
Xup_f1_s2 nu12 VDD dpantenna l=2u w=10u
Xup_f2_s1 nu21 VDD dpantenna
+ l=2u w=10u
Xup_f2_s2 nu22 VDD dpantenna l=2u w=10u

Xdown_f1_s1 VSS nd11 dantenna l=2u w=10u
Xdown_f1_s2 VSS nd12 dantenna l=2u w=10u
Xdown_f2_s1 VSS nd21 dantenna l=2u w=10u
Xdown_f2_s2 VSS nd22 dantenna l=2u w=10u

.ends esd_dual_a
