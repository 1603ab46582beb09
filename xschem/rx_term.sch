v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: 50 ohm rppd from each input to VCM, w = 40 um for the HBM current} 0 -300 0 0 0.4 0.4 {}
T {VBN passes through on its Metal5 track} 0 -240 0 0 0.3 0.3 {}
T {value is the symbol's formula in expr(): xschem 3.4.7 leaves expr_eng() as text, which the kit's LVS reader refuses} 0 80 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VCM}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1
w=40e-6
l=7.425e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=VCM}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R2
w=40e-6
l=7.425e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( ( @b + 1 ) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"
}
C {lab_pin.sym} 200 -130 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 200 -70 0 0 {name=l4 lab=VCM}
