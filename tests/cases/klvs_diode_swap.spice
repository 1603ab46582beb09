* ----------------------------------------------------------------------
* klvs_diode_swap.spice  klvs test diode with PAD and VSS swapped
* ----------------------------------------------------------------------

.subckt klvs_diode PAD VSS
D1 PAD VSS dantenna l=8u w=0.9u
.ends
