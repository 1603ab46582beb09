rx_endcap decoupling capacitance on VCM and VBN
* ----------------------------------------------------------------------
* rx_endcap.sp  VCM and VBN capacitance of the end cap
* ----------------------------------------------------------------------

.param vcm_drop = 0.05
.param vbn_bias = 0.5
.param freq     = 1meg
.param omega    = {6.283185307 * freq}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* One instance per measured node, so the other bias stays at AC ground.
* The AC drive leads by 90 degrees, so the real part of the source
* current is omega C, and .meas reads real parts only.
vcm_a vcm_a 0 dc {vdd - vcm_drop} ac 1 90
vbn_a vbn_a 0 dc {vbn_bias}
x1 vdd vss vcm_a vbn_a rx_endcap

vcm_b vcm_b 0 dc {vdd - vcm_drop}
vbn_b vbn_b 0 dc {vbn_bias} ac 1 90
x2 vdd vss vcm_b vbn_b rx_endcap

* source currents as voltages, 1 V per pF
hvcm sense_vcm 0 vcm_a {1e12 / omega}
hvbn sense_vbn 0 vbn_b {1e12 / omega}

.ac dec 10 100k 10meg

.meas ac c_vcm_pf find v(sense_vcm) at={freq}
.meas ac c_vbn_pf find v(sense_vbn) at={freq}

.end
