* ----------------------------------------------------------------------
* tlp_down_first.spice  small down segments listed ahead of the up ones
* ----------------------------------------------------------------------

.subckt esd_dual_a PAD VDD VSS

Rdn11 PAD nd11 1
Rdn12 PAD nd12 1
Rdn21 PAD nd21 1
Rdn22 PAD nd22 1
Rup11 PAD nu11 1
Rup12 PAD nu12 1
Rup21 PAD nu21 1
Rup22 PAD nu22 1

Xdown_f1_s1 VSS nd11 dantenna l=1u w=5u
Xdown_f1_s2 VSS nd12 dantenna l=1u w=5u
Xdown_f2_s1 VSS nd21 dantenna l=1u w=5u
Xdown_f2_s2 VSS nd22 dantenna l=1u w=5u

Xup_f1_s1 nu11 VDD dpantenna l=2u w=10u
Xup_f1_s2 nu12 VDD dpantenna l=2u w=10u
Xup_f2_s1 nu21 VDD dpantenna l=2u w=10u
Xup_f2_s2 nu22 VDD dpantenna l=2u w=10u

.ends esd_dual_a
