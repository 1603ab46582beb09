* char_rc_cell.spice  ideal current switch into 1 kohm loads, for hand checks
.subckt rx_cml_in INP INN OUTP OUTN VCM VBN VDD VSS
rp VDD OUTP 1k
rn VDD OUTN 1k
bp OUTP VSS i = 0.3m * (0.5 - 0.5 * tanh((v(INP) - v(INN)) / 0.01))
bn OUTN VSS i = 0.3m * (0.5 + 0.5 * tanh((v(INP) - v(INN)) / 0.01))
cp INP VSS 2f
cn INN VSS 2f
.ends rx_cml_in
