* ----------------------------------------------------------------------
* pad_cap_garbled.spice  device lines cut from a netlist, no subckt
* ----------------------------------------------------------------------

X0 PAD VDD dpantenna l=8u w=0.9u
X1 VSS PAD dantenna l=8u w=0.9u
Cw0 PAD VDD 2.0454e-13
{ unmatched "brace
.ends esd_dual_a
