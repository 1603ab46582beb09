v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp_rc: RC-triggered rail clamp, a 1 mm lv NMOS between VDD and VSS} 0 -500 0 0 0.4 0.4 {}
T {RD and MCD detect a fast VDD edge (about 0.1 us), and I1 and I2 turn it into START} 0 -450 0 0 0.3 0.3 {}
T {MS charges TIM to VDD, and RT1 to RT4 with MCT let it fall back in about 2 us, so only the detector starts the timer} 0 -410 0 0 0.3 0.3 {}
T {MCG keeps GB low in the first nanoseconds of a zap, so GATE follows VDD at once} 0 -370 0 0 0.3 0.3 {}
T {DET, TRIG, START, TIM, GB and GATE are labelled in the layout for the benches} 0 -330 0 0 0.3 0.3 {}
T {value is the symbol's formula in expr(): xschem 3.4.7 leaves expr_eng() as text, which the kit's LVS reader refuses} 0 450 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCD
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=DET}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MI1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=DET}
C {lab_pin.sym} 220 70 0 1 {name=l6 lab=TRIG}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=MI1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -50 0 0 {name=l9 lab=DET}
C {lab_pin.sym} 220 -80 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -20 0 1 {name=l11 lab=TRIG}
C {lab_pin.sym} 220 -50 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MI2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l13 lab=TRIG}
C {lab_pin.sym} 420 70 0 1 {name=l14 lab=START}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MI2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -50 0 0 {name=l17 lab=TRIG}
C {lab_pin.sym} 420 -80 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=START}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MS
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 0 {name=l21 lab=START}
C {lab_pin.sym} 620 -80 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -20 0 1 {name=l23 lab=TIM}
C {lab_pin.sym} 620 -50 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MCT
l=10u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 250 0 0 {name=l25 lab=TIM}
C {lab_pin.sym} 820 220 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MI3N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 100 0 0 {name=l29 lab=TIM}
C {lab_pin.sym} 1020 70 0 1 {name=l30 lab=GB}
C {lab_pin.sym} 1020 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=MI3P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -50 0 0 {name=l33 lab=TIM}
C {lab_pin.sym} 1020 -80 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 -20 0 1 {name=l35 lab=GB}
C {lab_pin.sym} 1020 -50 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MCG
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 250 0 0 {name=l37 lab=GB}
C {lab_pin.sym} 1220 220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MI4N
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 100 0 0 {name=l41 lab=GB}
C {lab_pin.sym} 1420 70 0 1 {name=l42 lab=GATE}
C {lab_pin.sym} 1420 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -50 0 0 {name=MI4P
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -50 0 0 {name=l45 lab=GB}
C {lab_pin.sym} 1420 -80 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1420 -20 0 1 {name=l47 lab=GATE}
C {lab_pin.sym} 1420 -50 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN1
l=0.13u
w=500u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 100 0 0 {name=l49 lab=GATE}
C {lab_pin.sym} 1620 70 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1620 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN2
l=0.13u
w=500u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 100 0 0 {name=l53 lab=GATE}
C {lab_pin.sym} 1820 70 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1820 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -250 0 0 {name=RD
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"
}
C {lab_pin.sym} 0 -280 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 0 -220 0 0 {name=l58 lab=DET}
C {sg13g2_pr/rhigh.sym} 200 -250 0 0 {name=RT1
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"
}
C {lab_pin.sym} 200 -280 0 0 {name=l59 lab=TIM}
C {lab_pin.sym} 200 -220 0 0 {name=l60 lab=T1}
C {sg13g2_pr/rhigh.sym} 350 -250 0 0 {name=RT2
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"
}
C {lab_pin.sym} 350 -280 0 0 {name=l61 lab=T1}
C {lab_pin.sym} 350 -220 0 0 {name=l62 lab=T2}
C {sg13g2_pr/rhigh.sym} 500 -250 0 0 {name=RT3
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"
}
C {lab_pin.sym} 500 -280 0 0 {name=l63 lab=T2}
C {lab_pin.sym} 500 -220 0 0 {name=l64 lab=T3}
C {sg13g2_pr/rhigh.sym} 650 -250 0 0 {name=RT4
w=0.5e-6
l=30e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 1.6e-4 / @w + 1360.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w - 0.04e-6 ) + 0.18e-6 ) * @b ) / ( @w - 0.04e-6 ) ) / @m )"
}
C {lab_pin.sym} 650 -280 0 0 {name=l65 lab=T3}
C {lab_pin.sym} 650 -220 0 0 {name=l66 lab=VSS}
