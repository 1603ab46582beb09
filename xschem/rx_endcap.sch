v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_endcap: bias track ends, MIM on VCM and NMOS gate capacitor on VBN} 0 -300 0 0 0.4 0.4 {}
T {MIM top plates on VSS, bottom plates on the VCM track} 0 -250 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VCM}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C1
model=cap_cmim
w=35.44e-6
l=6.14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 120 -120 0 0 {name=C2
model=cap_cmim
w=35.44e-6
l=4.32e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -150 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -90 0 0 {name=l4 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 0 {name=M1
l=2u
w=6.4u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -120 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 300 -150 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 300 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 300 -90 0 1 {name=l8 lab=VSS}
