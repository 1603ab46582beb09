# ----------------------------------------------------------------------
# rx_fill_1.tcl  row filler, 1 site
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]

slice::template rx_fill_1 1
property LEFclass "CORE SPACER"
