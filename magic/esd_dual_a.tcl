# ----------------------------------------------------------------------
# esd_dual_a.tcl  dual diode, style A (full metal stripes)
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib esd_dual.tcl]

esd_dual::draw esd_dual_a [dict merge [esd_dual::defaults] {
    style          A
    cathode_offset {0 0 0 0}
}]
