# ----------------------------------------------------------------------
# rx_fill_8.tcl  row filler, 8 sites
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]

slice::template rx_fill_8 8
property LEFclass "CORE SPACER"
