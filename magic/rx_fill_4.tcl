# ----------------------------------------------------------------------
# rx_fill_4.tcl  row filler, 4 sites
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]

slice::template rx_fill_4 4
property LEFclass "CORE SPACER"
