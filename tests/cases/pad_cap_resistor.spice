* ----------------------------------------------------------------------
* pad_cap_resistor.spice  a resistor PAD to VSS, no capacitance
* ----------------------------------------------------------------------

.subckt pad_cap_resistor PAD VDD VSS
R1 PAD VSS 1k
.ends pad_cap_resistor
