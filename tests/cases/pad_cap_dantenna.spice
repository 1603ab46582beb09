* ----------------------------------------------------------------------
* pad_cap_dantenna.spice  one down diode, VSS to PAD
* ----------------------------------------------------------------------

.subckt pad_cap_dantenna PAD VDD VSS
X1 VSS PAD dantenna l=8u w=0.9u
.ends pad_cap_dantenna
