* ----------------------------------------------------------------------
* pad_cap_no_pad.spice  plain capacitors on a pin named IO
* ----------------------------------------------------------------------

.subckt pad_cap_no_pad IO VDD VSS
C1 IO VSS 100f
C2 IO VDD 50f
.ends pad_cap_no_pad
