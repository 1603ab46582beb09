* ----------------------------------------------------------------------
* rx_term_corner.lib  corner sections of a resistor library
* ----------------------------------------------------------------------

.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 286.0
.ENDL res_wcs
