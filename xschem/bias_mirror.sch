v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: VCM from a resistor drop, VBN from a replica of half of rx_cml_in} 0 -400 0 0 0.4 0.4 {}
T {IREF (50 uA) flows into the cell and is sunk by M1} 0 -340 0 0 0.3 0.3 {}
T {Q1 and M6 copy one input transistor and half the tail at VCM, and M5 feeds them 8 x IREF} 0 -300 0 0 0.3 0.3 {}
T {R1 is 212 ohm on 4 x IREF rather than 1 kohm on IREF, because the base currents of nine npn at ss and 125 C would drop 13 mV across 1 kohm} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=IREF}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VCM}
C {iopin.sym} -300 -150 0 0 {name=p3 lab=VBN}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -50 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 0 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 170 -30 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 170 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 170 -100 0 0 {name=R1
w=4e-6
l=3.005e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 170 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 170 -70 0 0 {name=l10 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=PGATE}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M4
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 0 {name=l15 lab=PGATE}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l17 lab=PGATE}
C {lab_pin.sym} 320 -150 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=M5
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 430 -150 0 0 {name=l19 lab=PGATE}
C {lab_pin.sym} 470 -180 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 470 -120 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 470 -150 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx"
}
C {lab_pin.sym} 470 -30 0 1 {name=l23 lab=VBN}
C {lab_pin.sym} 430 0 0 0 {name=l24 lab=VCM}
C {lab_pin.sym} 470 30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 470 0 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=M6
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 430 150 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 470 120 0 1 {name=l28 lab=TAIL}
C {lab_pin.sym} 470 180 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 470 150 0 1 {name=l30 lab=VSS}
