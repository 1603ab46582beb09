* ----------------------------------------------------------------------
* beol_caps_garbled.spice  test netlist with a broken line
* ----------------------------------------------------------------------
.subckt beol_cell PAD VDD VSS
Cw0 PAD VDD 2.0e-13
Cw1 PAD VSS 2.0e-13
}}} not a spice line
.ends beol_cell
