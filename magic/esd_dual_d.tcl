# ----------------------------------------------------------------------
# esd_dual_d.tcl  dual diode, style D (tapered upper cathodes)
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib esd_dual.tcl]

# Metal2 to Metal5 cathode offsets in um
esd_dual::draw esd_dual_d [dict merge [esd_dual::defaults] {
    style          D
    cathode_offset {0.5 1.0 1.5 1.5}
}]
