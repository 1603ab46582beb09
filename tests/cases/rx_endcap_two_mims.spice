* rx_endcap_two_mims.spice  extracted cell with two MIMs, one reversed
.subckt rx_endcap VDD VSS VCM VBN
X1 VSS VCM cap_cmim l=10u w=20u
X2 VCM VSS cap_cmim l=5u w=5u
X3 VSS VCM cap_cmim
+ l=2u w=4u
.ends rx_endcap
