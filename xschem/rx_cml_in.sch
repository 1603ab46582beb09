v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_cml_in: npn13G2 pair, 375 ohm rppd loads, NMOS tail on VBN} 0 -400 0 0 0.4 0.4 {}
T {OUTP is the collector of the INN side, so OUTP follows INP} 0 -340 0 0 0.3 0.3 {}
T {TAIL is the emitter node, labelled in the layout for the headroom bench} 0 -300 0 0 0.3 0.3 {}
T {VCM passes through on its Metal5 track} 0 260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -150 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -50 0 0 {name=p5 lab=VCM}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VBN}
C {iopin.sym} -300 50 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1
w=3e-6
l=4.065e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=R2
w=3e-6
l=4.065e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 200 -180 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -120 0 0 {name=l4 lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx"
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx"
}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M1
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 150 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 120 120 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 120 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l16 lab=VSS}
