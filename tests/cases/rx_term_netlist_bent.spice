* ----------------------------------------------------------------------
* rx_term_netlist_bent.spice  a bent resistor
* ----------------------------------------------------------------------

.subckt rx_term INP INN VCM VBN VDD VSS
RR1 INP VCM 50.0 $SUB=VSS $[rppd] w=40u l=3.5u b=1 m=1
.ends
