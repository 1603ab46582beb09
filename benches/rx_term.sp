rx_term input resistance
* ----------------------------------------------------------------------
* rx_term.sp  DC input resistance of the termination
* ----------------------------------------------------------------------

* supplies and bias rails
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 {vdd - 0.05}
vbn VBN 0 0

* small differential current, in at INP and out at INN
iinp 0 INP 100u
iinn INN 0 100u

x1 INP INN VCM VBN VDD VSS rx_term

.control
op
let drive    = @iinp[dc]
let r_inp    = (v(INP) - v(VCM)) / drive
let r_inn    = (v(VCM) - v(INN)) / drive
let r_diff   = (v(INP) - v(INN)) / drive
let mismatch = 100 * (r_inp - r_inn) / ((r_inp + r_inn) / 2)
echo "r_diff_ohm = $&r_diff"
echo "r_inp_ohm = $&r_inp"
echo "r_inn_ohm = $&r_inn"
echo "mismatch_pct = $&mismatch"
.endc

.end
