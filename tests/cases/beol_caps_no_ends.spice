* ----------------------------------------------------------------------
* beol_caps_no_ends.spice  test netlist cut short
* ----------------------------------------------------------------------
.subckt beol_cell PAD VDD VSS
Cw0 PAD VDD 2.0e-13
Cw1 PAD VSS 2.0e-13
