* ----------------------------------------------------------------------
* beol_caps_b.spice  test netlist, smaller PAD capacitance
* ----------------------------------------------------------------------
.subckt beol_cell PAD VDD VSS
X0 PAD VDD dpantenna l=8u w=0.9u
Cw0 PAD VDD 0.1p
Cw1 PAD VSS 1e-13
Cw2 VDD VSS 1.5e-14
.ends beol_cell
