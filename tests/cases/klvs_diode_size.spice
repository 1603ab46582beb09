* ----------------------------------------------------------------------
* klvs_diode_size.spice  klvs test diode with l off by 0.5 um
* ----------------------------------------------------------------------

.subckt klvs_diode PAD VSS
D1 VSS PAD dantenna l=8.5u w=0.9u
.ends
