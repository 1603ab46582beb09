v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_fill_1: row filler, rails, taps, NWell and bias tracks only} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VCM}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=VBN}
