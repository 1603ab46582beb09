* ----------------------------------------------------------------------
* diodes.lib  rewrite test models in the form of the kit's diode library
* ----------------------------------------------------------------------
.MODEL darea D (tnom=27 is=2.3E-019 rs=2.2E+005 cj0=1.0E-015 m=0.5 vj=0.5 bv=11.6 ibv=3.5E-007 nbv = 48.9 tt=7.0E-007)
.MODEL dperim D (tnom=27 is=3.9E-021 rs=1.7E+006 bv=31.9 ibv=6.1E-014 cj=2.0E-017 m=0.25 vj=1.0 tt=7.0E-007)
.MODEL dcorner D (tnom=27 is=6.5E-021 rs=4.9E+005 bv=11.6 ibv=3.5E-007 cj=0 m =0.5 vj=0.7)

.subckt dantenna 1 2
.params l=780n   w=780n   DEV_A=(l*w)/1p  DEV_P=(l+w)/0.5u  DEV_C=4
D1 1 2 darea area=DEV_A
D2 1 2 dperim area=DEV_P
D3 1 2 dcorner area=DEV_C
.ends dantenna
