* ----------------------------------------------------------------------
* pad_cap_continued.spice  plain capacitors, pins on a continuation line
* ----------------------------------------------------------------------

.SUBCKT pad_cap_continued vss
+ pad vdd
C1 pad vss 100f
C2 pad vdd 50f
.ENDS pad_cap_continued
