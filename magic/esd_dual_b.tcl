# ----------------------------------------------------------------------
# esd_dual_b.tcl  dual diode, style B (cut metals, aligned)
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib esd_dual.tcl]

# Metal1 to Metal4 in 4.8 um pieces with 4.0 um gaps, one per segment
esd_dual::draw esd_dual_b [dict merge [esd_dual::defaults] {
    style     B
    cut       4.8
    cut_gap   4.0
    cut_shift 0
}]
