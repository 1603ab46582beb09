* ----------------------------------------------------------------------
* klvs_diode.spice  matching netlist of the klvs test diode
* ----------------------------------------------------------------------

.subckt klvs_diode PAD VSS
D1 VSS PAD dantenna l=8u w=0.9u
.ends
