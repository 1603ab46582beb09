v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esd_dual_b: 2 fingers x 5 segments per diode, 0.9 x 8 um each} 0 -300 0 0 0.4 0.4 {}
T {down diode, N+ on PAD in PWell (VSS)} 0 -240 0 0 0.3 0.3 {}
T {up diode, P+ on PAD in NWell (VDD)} 0 60 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=PAD}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/dantenna.sym} 0 -120 0 0 {name=D1
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=PAD}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/dantenna.sym} 120 -120 0 0 {name=D2
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 120 -150 0 0 {name=l3 lab=PAD}
C {lab_pin.sym} 120 -90 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/dantenna.sym} 240 -120 0 0 {name=D3
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 240 -150 0 0 {name=l5 lab=PAD}
C {lab_pin.sym} 240 -90 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/dantenna.sym} 360 -120 0 0 {name=D4
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 360 -150 0 0 {name=l7 lab=PAD}
C {lab_pin.sym} 360 -90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/dantenna.sym} 480 -120 0 0 {name=D5
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 480 -150 0 0 {name=l9 lab=PAD}
C {lab_pin.sym} 480 -90 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/dantenna.sym} 600 -120 0 0 {name=D6
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 600 -150 0 0 {name=l11 lab=PAD}
C {lab_pin.sym} 600 -90 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/dantenna.sym} 720 -120 0 0 {name=D7
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 720 -150 0 0 {name=l13 lab=PAD}
C {lab_pin.sym} 720 -90 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/dantenna.sym} 840 -120 0 0 {name=D8
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 840 -150 0 0 {name=l15 lab=PAD}
C {lab_pin.sym} 840 -90 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/dantenna.sym} 960 -120 0 0 {name=D9
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 960 -150 0 0 {name=l17 lab=PAD}
C {lab_pin.sym} 960 -90 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/dantenna.sym} 1080 -120 0 0 {name=D10
model=dantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 1080 -150 0 0 {name=l19 lab=PAD}
C {lab_pin.sym} 1080 -90 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/dpantenna.sym} 0 150 0 0 {name=D11
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 0 120 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 0 180 0 0 {name=l22 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 120 150 0 0 {name=D12
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 120 120 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 120 180 0 0 {name=l24 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 240 150 0 0 {name=D13
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 240 120 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 240 180 0 0 {name=l26 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 360 150 0 0 {name=D14
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 360 120 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 360 180 0 0 {name=l28 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 480 150 0 0 {name=D15
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 480 120 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 480 180 0 0 {name=l30 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 600 150 0 0 {name=D16
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 600 120 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 600 180 0 0 {name=l32 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 720 150 0 0 {name=D17
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 720 120 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 720 180 0 0 {name=l34 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 840 150 0 0 {name=D18
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 840 120 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 840 180 0 0 {name=l36 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 960 150 0 0 {name=D19
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 960 120 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 960 180 0 0 {name=l38 lab=PAD}
C {sg13g2_pr/dpantenna.sym} 1080 150 0 0 {name=D20
model=dpantenna
l=8u
w=0.9u
spiceprefix=X
}
C {lab_pin.sym} 1080 120 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1080 180 0 0 {name=l40 lab=PAD}
