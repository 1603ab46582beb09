# ----------------------------------------------------------------------
# esd_dual_small.tcl  one-finger, one-segment dual diode
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib esd_dual.tcl]

esd_dual::draw esd_dual_small [dict merge [esd_dual::defaults] {
    fingers        1
    finger_width   8.0
    segments       1
    style          D
    cathode_offset {0.5 1.0 1.5 1.5}
}]
