* ----------------------------------------------------------------------
* rx_term_netlist.spice  LVS netlist with continued lines
* ----------------------------------------------------------------------

.subckt rx_term INP INN VCM VBN VDD VSS
RR1 INP VCM 50.0 $SUB=VSS $[rppd] w=40u
+ l=7.425u b=0 m=1
RR2 INN VCM 50.0 $SUB=VSS $[rppd] w=40e-6 l=7.425e-6 b=0 m=1
.ends
