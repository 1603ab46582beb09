* ----------------------------------------------------------------------
* pad_cap_other_pin.spice  plain capacitors and an unbiased pin OUT
* ----------------------------------------------------------------------

.subckt pad_cap_other_pin PAD VDD VSS OUT
C1 PAD VSS 100f
C2 PAD OUT 50f
.ends pad_cap_other_pin
