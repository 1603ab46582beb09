* ----------------------------------------------------------------------
* rx_term_netlist_garbled.spice  width that is no number
* ----------------------------------------------------------------------

.subckt rx_term INP INN VCM VBN VDD VSS
RR1 INP VCM 50.0 $SUB=VSS $[rppd] w=4o.0u l=7.425u b=0 m=1
RR2 INN VCM 50.0 $SUB=VSS $[rppd] w=40u l=7.425u b=0 m=1
.ends
