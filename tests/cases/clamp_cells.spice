* ----------------------------------------------------------------------
* clamp_cells.spice  small dual diode and the sized RC rail clamp
* ----------------------------------------------------------------------

.subckt esd_dual_d PAD VDD VSS

* feeds
Rpad PAD PAD.1 0.5
Rvdd VDD.1 VDD 0.2
Rvss VSS.1 VSS 0.2
C1 PAD VSS 20f
C2 PAD VDD 20f

Xup_f1_s1 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f1_s2 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f1_s3 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f1_s4 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f1_s5 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f2_s1 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f2_s2 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f2_s3 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f2_s4 PAD.1 VDD.1 dpantenna w=8u l=0.9u
Xup_f2_s5 PAD.1 VDD.1 dpantenna w=8u l=0.9u

Xdown_f1_s1 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f1_s2 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f1_s3 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f1_s4 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f1_s5 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f2_s1 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f2_s2 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f2_s3 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f2_s4 VSS.1 PAD.1 dantenna w=8u l=0.9u
Xdown_f2_s5 VSS.1 PAD.1 dantenna w=8u l=0.9u

.ends esd_dual_d

.subckt clamp_rc VDD VSS

* detector
XRD VDD DET VSS rhigh w=0.5e-6 l=30e-6 b=0
XMCD VSS DET VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* start
XMI1N TRIG DET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI1P TRIG DET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMI2N START TRIG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMI2P START TRIG VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* on-timer
XMS TIM START VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XRT1 TIM T1 VSS rhigh w=0.5e-6 l=30e-6 b=0
XRT2 T1 T2 VSS rhigh w=0.5e-6 l=30e-6 b=0
XRT3 T2 T3 VSS rhigh w=0.5e-6 l=30e-6 b=0
XRT4 T3 VSS VSS rhigh w=0.5e-6 l=30e-6 b=0
XMCT VSS TIM VSS VSS sg13_lv_nmos w=50u l=10u ng=5

* gate driver
XMCG VSS GB VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XMI3N GB TIM VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMI3P GB TIM VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMI4N GATE GB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMI4P GATE GB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8

* clamp NMOS
XMN1 VDD GATE VSS VSS sg13_lv_nmos w=500u l=0.13u ng=50
XMN2 VDD GATE VSS VSS sg13_lv_nmos w=500u l=0.13u ng=50

.ends clamp_rc
