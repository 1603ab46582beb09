* rx_endcap_no_mim.spice  extracted cell without a MIM
.subckt rx_endcap VDD VSS VCM VBN
X0 VSS VBN VSS VSS sg13_lv_nmos w=6.4u l=2u
Cw0 VCM VSS 1.0e-14
.ends rx_endcap
