* ----------------------------------------------------------------------
* pad_cap_negative.spice  a negative capacitor PAD to VSS
* ----------------------------------------------------------------------

.subckt pad_cap_negative PAD VDD VSS
C1 PAD VSS -100f
.ends pad_cap_negative
