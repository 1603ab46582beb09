* ----------------------------------------------------------------------
* rx_term_model.lib  rppd subcircuit with continued parameter lines
* ----------------------------------------------------------------------

.subckt rhigh 1 2 bn
.param w=0.5e-6 rzspec=1e-3
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
.ends rppd
