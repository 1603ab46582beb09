* rx_endcap_garbled_mim.spice  extracted cell with a garbled MIM width
.subckt rx_endcap VDD VSS VCM VBN
X1 VSS VCM cap_cmim l=6.14u w=35.44q
.ends rx_endcap
