* ----------------------------------------------------------------------
* beol_magic_cells.spice  capacitance-only netlist of both styles
* ----------------------------------------------------------------------
.subckt esd_dual_a PAD VDD VSS
X0 PAD VDD dpantenna l=8u w=0.9u
X1 VSS PAD dantenna l=8u w=0.9u
C0 PAD VDD 200f
C1 PAD VSS 150f
.ends esd_dual_a
.subckt esd_dual_d PAD VDD VSS
X0 PAD VDD dpantenna l=8u w=0.9u
X1 VSS PAD dantenna l=8u w=0.9u
C0 PAD VDD 80f
C1 PAD VSS 60f
.ends esd_dual_d
