* ----------------------------------------------------------------------
* rx_term_netlist_empty.spice  no resistor in the cell
* ----------------------------------------------------------------------

.subckt rx_term INP INN VCM VBN VDD VSS
.ends
