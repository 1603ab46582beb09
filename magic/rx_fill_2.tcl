# ----------------------------------------------------------------------
# rx_fill_2.tcl  row filler, 2 sites
# ----------------------------------------------------------------------

source [file join $::ciopad_root magic lib slice.tcl]

slice::template rx_fill_2 2
property LEFclass "CORE SPACER"
