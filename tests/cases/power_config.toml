# ----------------------------------------------------------------------
# power_config.toml  configuration read by the standing power tests
# ----------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells = ["bias_mirror"]
bias  = {VCM = "vdd - 0.05", VBN = "open"}

[[cell]]
name  = "bias_mirror"
ports = "IREF VCM VBN VDD VSS"
bias  = {IREF = "open", VCM = "open", VBN = "open"}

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
