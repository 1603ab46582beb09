* ----------------------------------------------------------------------
* pad_cap_plain.spice  100 fF to VSS and 50 fF to VDD
* ----------------------------------------------------------------------

.subckt pad_cap_plain PAD VDD VSS
C1 PAD VSS 100f
C2 PAD VDD 50f
.ends pad_cap_plain
