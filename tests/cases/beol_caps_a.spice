* ----------------------------------------------------------------------
* beol_caps_a.spice  test netlist, larger PAD capacitance
* ----------------------------------------------------------------------
.subckt other PAD VDD VSS
C9 PAD VSS 1p
.ends other
.subckt beol_cell PAD VDD VSS
X0 PAD VDD dpantenna l=8u w=0.9u
X1 VSS PAD dantenna l=8u w=0.9u
Cw0 PAD VDD 2.0e-13
Cw1 VSS PAD
+ 150f
Cw2 PAD VSS 50.0f
Cw3 VDD VSS 2.5e-14
.ends beol_cell
