v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: two OTAs with swapped inputs and an inverter chain to a full-swing Y} 0 -400 0 0 0.4 0.4 {}
T {OTA a (MA1 to MA5) gives X, which follows INP, and OTA b (MB1 to MB5) gives Z, which follows INN} 0 -340 0 0 0.3 0.3 {}
T {X reaches M through one inverter and Z through two, so the edges of both paths average at M} 0 -300 0 0 0.3 0.3 {}
T {MI7 and MI8 drive Y, which follows INP, and the tails MA5 and MB5 mirror VBN} 0 -260 0 0 0.3 0.3 {}
T {X and Z are labelled in the layout for the benches, and VCM passes through on its Metal5 track} 0 -220 0 0 0.3 0.3 {}
T {X and Z swing from the pair's source node to VDD, so MI2 and MI4 are wide and MI1 and MI3 switch near the middle of that swing} 0 -180 0 0 0.3 0.3 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -50 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 0 0 0 {name=p4 lab=VCM}
C {iopin.sym} -300 50 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MA1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 120 0 1 {name=l2 lab=DA}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=SA}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MA2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 150 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 170 120 0 1 {name=l6 lab=X}
C {lab_pin.sym} 170 180 0 1 {name=l7 lab=SA}
C {lab_pin.sym} 170 150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA3
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=DA}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=DA}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MA4
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 130 0 0 0 {name=l13 lab=DA}
C {lab_pin.sym} 170 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 170 30 0 1 {name=l15 lab=X}
C {lab_pin.sym} 170 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 75 300 0 0 {name=MA5
l=0.5u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 55 300 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 95 270 0 1 {name=l18 lab=SA}
C {lab_pin.sym} 95 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 95 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MB1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 150 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 420 120 0 1 {name=l22 lab=DB}
C {lab_pin.sym} 420 180 0 1 {name=l23 lab=SB}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=MB2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 530 150 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 570 120 0 1 {name=l26 lab=Z}
C {lab_pin.sym} 570 180 0 1 {name=l27 lab=SB}
C {lab_pin.sym} 570 150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB3
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 420 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MB4
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 530 0 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 570 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 570 30 0 1 {name=l35 lab=Z}
C {lab_pin.sym} 570 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 475 300 0 0 {name=MB5
l=0.5u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 455 300 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 495 270 0 1 {name=l38 lab=SB}
C {lab_pin.sym} 495 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 495 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 150 0 0 {name=l41 lab=X}
C {lab_pin.sym} 820 120 0 1 {name=l42 lab=M}
C {lab_pin.sym} 820 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MI2
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=X}
C {lab_pin.sym} 820 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=M}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 150 0 0 {name=MI3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 930 150 0 0 {name=l49 lab=Z}
C {lab_pin.sym} 970 120 0 1 {name=l50 lab=ZB}
C {lab_pin.sym} 970 180 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 970 150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=MI4
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 930 0 0 0 {name=l53 lab=Z}
C {lab_pin.sym} 970 -30 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 970 30 0 1 {name=l55 lab=ZB}
C {lab_pin.sym} 970 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MI5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 150 0 0 {name=l57 lab=ZB}
C {lab_pin.sym} 1120 120 0 1 {name=l58 lab=M}
C {lab_pin.sym} 1120 180 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MI6
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 0 0 0 {name=l61 lab=ZB}
C {lab_pin.sym} 1120 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l63 lab=M}
C {lab_pin.sym} 1120 0 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 150 0 0 {name=MI7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1230 150 0 0 {name=l65 lab=M}
C {lab_pin.sym} 1270 120 0 1 {name=l66 lab=Y}
C {lab_pin.sym} 1270 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1270 150 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MI8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1230 0 0 0 {name=l69 lab=M}
C {lab_pin.sym} 1270 -30 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1270 30 0 1 {name=l71 lab=Y}
C {lab_pin.sym} 1270 0 0 1 {name=l72 lab=VDD}
