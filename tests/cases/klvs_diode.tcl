# ----------------------------------------------------------------------
# klvs_diode.tcl  N+ antenna diode drawn for the klvs tests
# ----------------------------------------------------------------------

drc off
load klvs_diode -silent

proc rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# diode stripe, 0.9 x 8 um
rect ndiode    0.00   0.00   0.90   8.00
rect ndic      0.07   0.07   0.83   7.93
rect metal1    0.00   0.00   0.90   8.00

# substrate taps
rect psd      -1.60   0.00  -0.50   8.00
rect psc      -1.53   0.07  -0.57   7.93
rect metal1   -1.60   0.00  -0.50   8.00
rect psd       1.40   0.00   2.50   8.00
rect psc       1.47   0.07   2.43   7.93
rect metal1    1.40   0.00   2.50   8.00

# tap strap
rect metal1   -1.60   8.50   2.50   9.50
rect metal1   -1.60   7.90  -0.50   9.50
rect metal1    1.40   7.90   2.50   9.50

# pins
box values 0 0 0.9um 8um
label PAD c metal1
box values -1.6um 8.5um 2.5um 9.5um
label VSS c metal1

save klvs_diode
gds write klvs_diode.gds
quit -noprompt
