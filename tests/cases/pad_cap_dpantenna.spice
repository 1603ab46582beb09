* ----------------------------------------------------------------------
* pad_cap_dpantenna.spice  one up diode, PAD to VDD
* ----------------------------------------------------------------------

.subckt pad_cap_dpantenna PAD VDD VSS
X1 PAD VDD dpantenna l=8u w=0.9u
.ends pad_cap_dpantenna
