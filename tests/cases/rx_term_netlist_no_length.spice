* ----------------------------------------------------------------------
* rx_term_netlist_no_length.spice  resistor without its length
* ----------------------------------------------------------------------

.subckt rx_term INP INN VCM VBN VDD VSS
RR1 INP VCM 50.0 $SUB=VSS $[rppd] w=40u b=0 m=1
.ends
