cml2cmos supply current and headroom with rx_cml_in driving it
* ----------------------------------------------------------------------
* cml2cmos.sp  supply current and headroom of cml2cmos
* ----------------------------------------------------------------------

* Each chain runs through rx_term from a 50 ohm source at VCM, with a
* static input of 100 mV pp single-ended at the pad, and cml2cmos has a
* supply of its own.  Y drives 20 fF.

* supplies and reference
vdd  VDD 0 {vdd}
iref VDD IREF 50u
x0 IREF VCM VBN VDD 0 bias_mirror

* INP high
vsp1 SP1 VCM 0.1
vsn1 SN1 VCM -0.1
rsp1 SP1 INP1 50
rsn1 SN1 INN1 50
x1 INP1 INN1 VCM VBN VDD 0 rx_term
x2 INP1 INN1 OUTP1 OUTN1 VCM VBN VDD 0 rx_cml_in
x3 OUTP1 OUTN1 Y1 VCM VBN VDD1 0 cml2cmos
c1 Y1 0 20f
vdd1 VDD1 0 {vdd}

* INP low
vsp2 SP2 VCM -0.1
vsn2 SN2 VCM 0.1
rsp2 SP2 INP2 50
rsn2 SN2 INN2 50
x4 INP2 INN2 VCM VBN VDD 0 rx_term
x5 INP2 INN2 OUTP2 OUTN2 VCM VBN VDD 0 rx_cml_in
x6 OUTP2 OUTN2 Y2 VCM VBN VDD2 0 cml2cmos
c2 Y2 0 20f
vdd2 VDD2 0 {vdd}

* equal inputs, where the pair's headroom is least
rsp3 VCM INP3 50
rsn3 VCM INN3 50
x7 INP3 INN3 VCM VBN VDD 0 rx_term
x8 INP3 INN3 OUTP3 OUTN3 VCM VBN VDD 0 rx_cml_in
x9 OUTP3 OUTN3 Y3 VCM VBN VDD 0 cml2cmos

* INP high at the levels of the Liberty file, as the characteriser
* drives the cell for its standing power
vlp LP 0 {vdd - 0.05}
vln LN 0 {vdd - 0.2}
x13 LP LN Y5 VCM VBN VDD5 0 cml2cmos
c5 Y5 0 20f
vdd5 VDD5 0 {vdd}

* 1010 at 1 Gb/s at the Liberty levels, 20 ps edges, for the energy
vep EP 0 pulse({vdd - 0.2} {vdd - 0.05} 1n 20p 20p 480p 1n)
ven EN 0 pulse({vdd - 0.05} {vdd - 0.2} 1n 20p 20p 480p 1n)
x14 EP EN Y6 VCM VBN VDD6 0 cml2cmos
c6 Y6 0 20f
vdd6 VDD6 0 {vdd}

* one idle slice, as the rest of the row's load on VCM and VBN
x10 INP4 INN4 VCM VBN VDD 0 rx_term
x11 INP4 INN4 OUTP4 OUTN4 VCM VBN VDD 0 rx_cml_in
x12 OUTP4 OUTN4 Y4 VCM VBN VDD 0 cml2cmos

.control
op
let supply_high_ma = -1000 * i(vdd1)
let supply_low_ma  = -1000 * i(vdd2)
let supply_liberty_ma = -1000 * i(vdd5)
let y_high_v       = v(Y1)
let y_low_v        = v(Y2)
echo "supply_high_ma = $&supply_high_ma"
echo "supply_low_ma = $&supply_low_ma"
echo "supply_liberty_ma = $&supply_liberty_ma"
echo "y_high_v = $&y_high_v"
echo "y_low_v = $&y_low_v"
let pair_vds_v = min(v(x9.X) - v(x9.SA), v(x9.Z) - v(x9.SB))
let tail_vds_v = min(v(x9.SA), v(x9.SB))
echo "pair_vds_v = $&pair_vds_v"
echo "tail_vds_v = $&tail_vds_v"
let static6 = -i(vdd6)
let vdd6 = v(VDD)
set static6 = "$&static6"
set vdd6 = "$&vdd6"
tran 2p 9n
meas tran charge integ i(vdd6) from=3n to=9n
let energy_fj = 1e15 * (-charge - $static6 * 6e-9) * $vdd6 / 12
echo "energy_fj = $&energy_fj"
.endc

.end
