* ----------------------------------------------------------------------
* kpex_grid_schematic.spice  schematic of the kpex_grid database
* ----------------------------------------------------------------------
.subckt kpex_grid PAD VDD VSS
*.PININFO PAD:B VDD:B VSS:B
XD1 VSS PAD dantenna l=8u w=0.9u
XD2 VSS PAD dantenna l=8u w=0.9u
XD3 VSS PAD dantenna l=8u w=0.9u
XD4 VSS PAD dantenna l=8u w=0.9u
XD5 VSS PAD dantenna l=8u w=0.9u
XD6 VSS PAD dantenna l=8u w=0.9u
XD7 PAD VDD dpantenna l=8u w=0.9u
XD8 PAD VDD dpantenna l=8u w=0.9u
XD9 PAD VDD dpantenna l=8u w=0.9u
XD10 PAD VDD dpantenna l=8u w=0.9u
XD11 PAD VDD dpantenna l=8u w=0.9u
XD12 PAD VDD dpantenna l=8u w=0.9u
.ends
