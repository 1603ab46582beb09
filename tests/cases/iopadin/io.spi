* ----------------------------------------------------------------------
* io.spi  rewrite test netlist in the form of the kit's IO netlist
* ----------------------------------------------------------------------
.subckt pad_diodes anode cathode guard
Xdcdiode[0] anode cathode dantenna l=1.26um w=27.78um
Xdcdiode[1] anode cathode dantenna l=1.26um w=27.78um
Xup cathode guard dpantenna l=1.26um w=27.78um
.ends pad_diodes

.subckt second iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
XDN iovss core dantenna
+ l=3.1um w=0.64um
.ends second
