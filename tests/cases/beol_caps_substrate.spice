* ----------------------------------------------------------------------
* beol_caps_substrate.spice  test netlist with a separate substrate node
* ----------------------------------------------------------------------
.subckt beol_cell PAD VDD VSS
Cw0 PAD VDD 2.0e-13
Cw1 PAD VSS 2.0e-13
Cw2 PAD VSUBS 4.0e-14
.ends beol_cell
