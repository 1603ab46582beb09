# ----------------------------------------------------------------------
# esd_dual_bad.tcl  dual diode with zero fingers, refused by the check
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib esd_dual.tcl]

esd_dual::draw esd_dual_bad [dict merge [esd_dual::defaults] {fingers 0}]
