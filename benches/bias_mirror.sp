bias_mirror VCM error, tail current and supply current with a row of four slices
* ----------------------------------------------------------------------
* bias_mirror.sp  VCM error, tail current and own supply current
* ----------------------------------------------------------------------

* supplies and reference
vdd  VDD 0 {vdd}
iref VDD IREF 50u

* The bias cell has a supply of its own, so vdd3 reads only its VDD pin.
vdd3 VDD3 0 {vdd}
x3 IREF VCM VBN VDD3 0 bias_mirror

* four slices with equal inputs, as the row's load on VCM and VBN
x1 INP1 INN1 VCM VBN VDD 0 rx_term
x2 INP1 INN1 OUTP1 OUTN1 VCM VBN VDD VSS1 rx_cml_in
vss1 VSS1 0 0
x4 INP2 INN2 VCM VBN VDD 0 rx_term
x5 INP2 INN2 OUTP2 OUTN2 VCM VBN VDD 0 rx_cml_in
x6 INP3 INN3 VCM VBN VDD 0 rx_term
x7 INP3 INN3 OUTP3 OUTN3 VCM VBN VDD 0 rx_cml_in
x8 INP4 INN4 VCM VBN VDD 0 rx_term
x9 INP4 INN4 OUTP4 OUTN4 VCM VBN VDD 0 rx_cml_in

.control
op
let vcm_error_mv = 1000 * abs(v(VCM) - (v(VDD) - 0.05))
let tail_ma      = 1000 * i(vss1)
let supply_ma    = -1000 * i(vdd3)
echo "vcm_error_mv = $&vcm_error_mv"
echo "tail_ma = $&tail_ma"
echo "supply_ma = $&supply_ma"
.endc

.end
