* ----------------------------------------------------------------------
* rx_term_model_no_end.lib  rppd subcircuit without its end resistance
* ----------------------------------------------------------------------

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.006e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
.ends rppd
