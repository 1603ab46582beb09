* ----------------------------------------------------------------------
* io_no_dantenna.spi  rewrite test netlist without dantenna
* ----------------------------------------------------------------------
.subckt pad_diodes anode cathode guard
Xup cathode guard dpantenna l=1.26um w=27.78um
.ends pad_diodes

.subckt second iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
.ends second
