* ----------------------------------------------------------------------
* klvs_diode_garbled.spice  xschem schematic in place of the netlist
* ----------------------------------------------------------------------

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/dantenna.sym} 0 0 0 0 {name=D1 model=dantenna l=8u w=0.9u}
C {iopin.sym} 0 -60 0 0 {lab=PAD}
C {iopin.sym} 0 60 0 0 {lab=VSS}
