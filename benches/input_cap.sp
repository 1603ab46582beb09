rx_term and rx_cml_in INP node capacitance at 1 MHz and 10 GHz
* ----------------------------------------------------------------------
* input_cap.sp  INP node capacitance of the receiver input
* ----------------------------------------------------------------------

* An AC source between INP and VCM reads the node's admittance; rx_term's
* 50 ohm is its real part, so the capacitance is Im(Y) / (2 pi f).  INN
* returns to VCM through the 50 ohm of its own source, and cml2cmos loads
* rx_cml_in's outputs as in the slice.

* supplies and reference
vdd  VDD 0 {vdd}
iref VDD IREF 50u
x0 IREF VCM VBN VDD 0 bias_mirror
x9 VDD 0 VCM VBN rx_endcap

vin INP VCM dc 0 ac 1
rsn INN VCM 50
x1 INP INN VCM VBN VDD 0 rx_term
x2 INP INN OUTP OUTN VCM VBN VDD 0 rx_cml_in
x3 OUTP OUTN Y VCM VBN VDD 0 cml2cmos
cy Y 0 20f

.control
ac lin 1 1meg 1meg
let c_inp_1meg_ff = 1e15 * imag(-i(vin)) / (2 * pi * 1e6)
echo "c_inp_1meg_ff = $&c_inp_1meg_ff"
ac lin 1 10g 10g
let c_inp_10g_ff = 1e15 * imag(-i(vin)) / (2 * pi * 1e10)
let g_inp_10g_ms = 1e3 * real(-i(vin))
echo "c_inp_10g_ff = $&c_inp_10g_ff"
echo "g_inp_10g_ms = $&g_inp_10g_ms"
.endc

.end
