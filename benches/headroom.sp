rx_cml_in headroom through rx_term with bias from bias_mirror
* ----------------------------------------------------------------------
* headroom.sp  tail current, swing, tail Vds and supply of rx_cml_in
* ----------------------------------------------------------------------

* Amplitudes are open-circuit peaks per side behind 50 ohm, so the
* terminated pad sees half: 100 mV pp (small) and 400 mV pp (large).
.param freq      = 100meg
.param amp_small = 0.1
.param amp_large = 0.4

* supplies and reference
vdd  VDD 0 {vdd}
iref VDD IREF 50u

* bias for the four slices of a row
x3 IREF VCM VBN VDD 0 bias_mirror

* Every source floats on VCM in place of the off-chip coupling
* capacitor, so the pads sit at the VCM that bias_mirror makes.
* Each slice returns its VSS through its own 0 V source, which reads
* the tail current.

* smallest input
vsp1 SP1 VCM dc 0 sin(0 {amp_small} {freq})
vsn1 SN1 VCM dc 0 sin(0 {-amp_small} {freq})
rsp1 SP1 INP1 50
rsn1 SN1 INN1 50
x1 INP1 INN1 VCM VBN VDD 0 rx_term
x2 INP1 INN1 OUTP1 OUTN1 VCM VBN VDD VSS1 rx_cml_in
vss1 VSS1 0 0

* largest input
vsp2 SP2 VCM dc 0 sin(0 {amp_large} {freq})
vsn2 SN2 VCM dc 0 sin(0 {-amp_large} {freq})
rsp2 SP2 INP2 50
rsn2 SN2 INN2 50
x4 INP2 INN2 VCM VBN VDD 0 rx_term
x5 INP2 INN2 OUTP2 OUTN2 VCM VBN VDD VSS2 rx_cml_in
vss2 VSS2 0 0

* equal inputs, with a supply of its own that reads the cell's current
rsp3 VCM INP3 50
rsn3 VCM INN3 50
x6 INP3 INN3 VCM VBN VDD 0 rx_term
x7 INP3 INN3 OUTP3 OUTN3 VCM VBN VDD3 VSS3 rx_cml_in
vss3 VSS3 0 0
vdd3 VDD3 0 {vdd}

* fourth slice, idle
x8 INP4 INN4 VCM VBN VDD 0 rx_term
x9 INP4 INN4 OUTP4 OUTN4 VCM VBN VDD 0 rx_cml_in

.control
tran 10p 40n

* tail current, mean over the last two periods
let tail1 = 1000 * i(vss1)
let tail2 = 1000 * i(vss2)
let tail3 = 1000 * i(vss3)
meas tran tail_small_ma avg tail1 from=20n to=40n
meas tran tail_large_ma avg tail2 from=20n to=40n
meas tran tail_equal_ma avg tail3 from=20n to=40n

* own supply current with equal inputs
let supply3 = -1000 * i(vdd3)
meas tran supply_equal_ma avg supply3 from=20n to=40n

* single-ended swing
meas tran swing_small_v pp v(OUTP1) from=20n to=40n
meas tran swing_large_v pp v(OUTP2) from=20n to=40n

* least tail Vds
let vds1 = v(x2.TAIL) - v(VSS1)
let vds2 = v(x5.TAIL) - v(VSS2)
let vds3 = v(x7.TAIL) - v(VSS3)
meas tran vds_small_v min vds1 from=20n to=40n
meas tran vds_large_v min vds2 from=20n to=40n
meas tran vds_equal_v min vds3 from=20n to=40n
.endc

.end
