* ----------------------------------------------------------------------
* rx_term_corner_other.lib  the typical section without the rppd sheet resistance
* ----------------------------------------------------------------------

.LIB res_typ
  .param rsh_rhigh = 1360
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 286.0
.ENDL res_wcs
