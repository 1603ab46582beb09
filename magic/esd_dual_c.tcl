# ----------------------------------------------------------------------
# esd_dual_c.tcl  dual diode, style C (cut metals, shifted)
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib esd_dual.tcl]

# PAD pieces as in B, rail pieces 6.0 um and half a period (4.4 um) away
esd_dual::draw esd_dual_c [dict merge [esd_dual::defaults] {
    style     C
    cut       {4.8 6.0}
    cut_gap   4.0
    cut_shift 4.4
}]
