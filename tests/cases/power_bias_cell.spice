* ----------------------------------------------------------------------
* power_bias_cell.spice  resistor bias cell for standing power checks
* ----------------------------------------------------------------------

.subckt bias_mirror IREF VCM VBN VDD VSS
rsupply VDD VSS 12k
rvcm VDD VCM 1k
rvbn VBN VSS 1k
rreference IREF VSS 10k
.ends bias_mirror
