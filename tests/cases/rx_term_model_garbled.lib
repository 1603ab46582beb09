* ----------------------------------------------------------------------
* rx_term_model_garbled.lib  width offset that is no number
* ----------------------------------------------------------------------

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+zero
+rzspec=35e-6
.ends rppd
