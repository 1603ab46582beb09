* ----------------------------------------------------------------------
* beol_caps_bad_value.spice  test netlist with a capacitor value that is no number
* ----------------------------------------------------------------------
.subckt beol_cell PAD VDD VSS
Cw0 PAD VDD 2.0e-13
Cw1 PAD VSS two.e-13
.ends beol_cell
