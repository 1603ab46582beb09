* ----------------------------------------------------------------------
* rx_endcap_corner.lib  MIM corner sections for test_rx_endcap.tcl
* ----------------------------------------------------------------------

.LIB cap_good
.param cap_carea = 2.0E-15
.param cap_cpara  = 1.0
.include rx_endcap_models.lib
.ENDL cap_good

.LIB cap_scaled
.param cap_carea = 1.1*1.5E-15
.include rx_endcap_models.lib
.ENDL cap_scaled

.LIB cap_garbled
.param cap_carea = 1.5E-15x
.include rx_endcap_models.lib
.ENDL cap_garbled

.LIB cap_no_area
.param cap_cpara  = 1.0
.include rx_endcap_models.lib
.ENDL cap_no_area

.LIB cap_no_models
.param cap_carea = 1.5E-15
.ENDL cap_no_models

.LIB cap_missing_models
.param cap_carea = 1.5E-15
.include rx_endcap_nothere.lib
.ENDL cap_missing_models

.LIB cap_no_sidewall
.param cap_carea = 1.5E-15
.include rx_endcap_models_no_sidewall.lib
.ENDL cap_no_sidewall

.LIB cap_fixed_area
.param cap_carea = 1.5E-15
.include rx_endcap_models_fixed_area.lib
.ENDL cap_fixed_area
