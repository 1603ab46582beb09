# ----------------------------------------------------------------------
# char_config.toml  configuration read by the characteriser's tests
# ----------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells = ["rx_cml_in"]

[[cell]]
name    = "rx_cml_in"
ports   = "INP INN OUTP OUTN VCM VBN VDD VSS"
legal   = "INP ^ INN"
bias    = {VCM = "open", VBN = "open"}
fixture = "vvcm VCM 0 {vdd - 0.05}\nvvbn VBN 0 0.5"
levels  = {INP = ["vdd - 0.15", "vdd + 0.05"], INN = ["vdd - 0.15", "vdd + 0.05"], OUTP = ["vdd - 0.2", "vdd - 0.05"], OUTN = ["vdd - 0.2", "vdd - 0.05"]}

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
