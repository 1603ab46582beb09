* ----------------------------------------------------------------------
* pad_cap_unknown_device.spice  a diode of a made-up model
* ----------------------------------------------------------------------

.subckt pad_cap_unknown_device PAD VDD VSS
X1 VSS PAD nokit_diode l=8u w=0.9u
.ends pad_cap_unknown_device
