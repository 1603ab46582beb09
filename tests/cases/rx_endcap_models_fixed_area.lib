* ----------------------------------------------------------------------
* rx_endcap_models_fixed_area.lib  MIM card with its own CJ
* ----------------------------------------------------------------------

.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=2E-15 CJSW=40E-18)

.subckt cap_cmim PLUS MINUS
.param sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
