* kit_clamp case: sg13g2_IOPadVdd without its .ends

.subckt sg13g2_GuardRing_A conn

.ends sg13g2_GuardRing_A

.subckt sg13g2_Clamp_N43N43D4R iovss iovdd pad gate
Xclamp_g0_r0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xclamp_g1_r0 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
XOuterRing iovdd sg13g2_GuardRing_A
XInnerRing iovss sg13g2_GuardRing_A
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_N43N43D4R

.subckt sg13g2_RCClampResistor pin1 pin2
Xres_fing[0] pin1 conn_0_1 sub! rppd l=20.0um w=1.0um
Xres_fing[1] conn_0_1 pin2 sub! rppd l=20.0um w=1.0um
.ends sg13g2_RCClampResistor

.subckt sg13g2_CapStage ground in
Xcapmos0 ground in ground ground sg13_hv_nmos l=9.5um w=9.0um
.ends sg13g2_CapStage

.subckt sg13g2_RCClampInverter supply ground in out
Xcap0 ground in sg13g2_CapStage
Xcap1 ground in sg13g2_CapStage
Xnmos0_r0 ground in out ground sg13_hv_nmos l=0.5um w=9.0um
Xpmos0_r0 supply in out supply sg13_hv_pmos l=0.5um w=7.0um
Xpmos1_r0 out in supply supply sg13_hv_pmos
+ l=0.5um w=7.0um
Xnmosguardring ground sg13g2_GuardRing_A
.ends sg13g2_RCClampInverter

.subckt sg13g2_IOPadVdd vss vdd iovss iovdd
Xnclamp iovss iovdd vdd ngate sg13g2_Clamp_N43N43D4R
Xrcres vdd res_cap sg13g2_RCClampResistor
Xrcinv vdd iovss res_cap ngate sg13g2_RCClampInverter
Xpad_guard iovss sg13g2_GuardRing_A
