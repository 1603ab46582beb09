.. ----------------------------------------------------------------------
.. clamp_rc.rst  datasheet of the RC-triggered rail clamp
.. ----------------------------------------------------------------------

======================================
clamp_rc  RC-Triggered Rail Clamp
======================================

1 Description
=============

clamp_rc holds VDD - VSS down while an ESD zap flows from a pad through
the up diode of an esd_dual cell into VDD. It is a pad-side block beside
the pad, because the 1 um Metal1 rails of the slice rows can't carry the
zap current. A 1 mm lv NMOS (MN1, MN2) shunts VDD to VSS, and its gate
is driven from VDD itself, so the clamp works on an unpowered part.

Detection and hold are separate. The detector is an rhigh resistor (RD)
from VDD to DET with an NMOS gate capacitor (MCD) on DET. A fast rise of
VDD leaves DET low, and two inverters (MI1N/MI1P to TRIG, MI2N/MI2P to START) turn on
the PMOS switch MS, which charges the timer node TIM to VDD. The on-timer
is the NMOS gate capacitor MCT on TIM, discharged to VSS through four
rhigh resistors in series (RT1 to RT4). Only the detector can charge TIM,
so a slow power-up ramp, which keeps DET within a tenth of a volt of VDD,
never starts the timer. TIM drives the clamp gate through two inverters
(MI3N/MI3P to GB, MI4N/MI4P to GATE). GB carries an NMOS gate capacitor (MCG) that holds
it low for the first nanoseconds of a zap, so GATE follows VDD before the
timer node has charged. Without MCG the schematic clamp let VDD rise to
7.8 V within 0.3 ns at ss and 125 C (a scratch ngspice run of the
schematic netlist with the zap straight into VDD, not part of the
benches).

The devices are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Size
     - Function
   * - RD
     - rhigh
     - w 0.5 um, l 30 um
     - detector resistor, VDD to DET
   * - MCD
     - lv NMOS gate
     - 10 x 10 um
     - detector capacitor on DET
   * - MI1N/MI1P, MI2N/MI2P
     - lv inverters
     - 1/2 um and 2/4 um
     - DET to TRIG to START
   * - MS
     - lv PMOS
     - 32 um in 8 fingers
     - starts the timer, VDD to TIM
   * - RT1 to RT4
     - rhigh
     - 4 x (w 0.5 um, l 30 um)
     - timer resistor, TIM to VSS
   * - MCT
     - lv NMOS gate
     - 5 x 10 x 10 um
     - timer capacitor on TIM
   * - MI3N/MI3P
     - lv inverter
     - 2/4 um
     - TIM to GB
   * - MCG
     - lv NMOS gate
     - 10 x 10 um
     - holds GB low at the start of a zap
   * - MI4N/MI4P
     - lv inverter
     - 20 um in 4 fingers / 40 um in 8
     - GB to GATE
   * - MN1, MN2
     - lv NMOS
     - 2 x 500 um in 32 fingers of 15.6 um, l 0.13 um
     - the clamp

2 Pins
======

The pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - VDD
     - TopMetal1 bus x 17.15 to 32.63 um, full height; Metal5 at x 16.83 to 32.63 um at the top and bottom edges
     - supply, the clamped rail
   * - VSS
     - TopMetal1 bus x 0.03 to 15.51 um, full height; Metal5 at x 0.03 to 15.83 um at the top and bottom edges
     - ground

The cell is 34.66 um wide, the width of esd_dual_d, and is placed
abutting the bottom edge of an esd_dual cell. Its Metal5 pins at the top
edge lie on the esd_dual cell's VSS and VDD pins, and the Metal5 and
TopMetal1 buses run the full height of the cell, at least 15.5 um wide.
The nets DET, TRIG, START, TIM, GB and GATE are labelled in the top cell,
so a bench probes them as v(xclamp.gate).

3 Layout
========

The cell is 34.66 x 95.82 um (3321.1 um2, signoff's clamp_rc.area_um2).
The clamp NMOS lies directly under the top edge in two facing rows of 32
fingers that share one gate bar, with gates running across the cell. Its
source and drain strips are 1.25 um wide and stacked in Metal1 to Metal4
over their whole length, and each drain stack meets the VDD bus straight
above it and each source stack the VSS bus, so the zap current runs at
most half the cell width along 64 parallel stacks. The capacitors, the
resistors and the logic lie below the array, and a ptap ring on VSS runs
round the whole cell. The array is drawn by mos::array (magic/lib/mos.tcl),
which later cells reuse for finger arrays. The picture below is drawn
from the built GDS by block/picture.py.

.. image:: images/clamp_rc.png
   :alt: layout of clamp_rc

With Magic's resistance extraction and a 2 kV zap straight into VDD, the
metal between the pins and the NMOS drops at most 0.096 V on the VDD
side and 0.100 V on the VSS side at the 1.28 A peak, at tt, ss and ff.
A first layout with 2.19 um Metal3 bands between the array and the buses
dropped about 0.8 V there and put VDD - VSS at 3.36 V at ss. Magic's
extraction joins the two metals of one via area at a single point, so
the bus vias are drawn in short pieces.

4 Time Constants
================

The hand values use the typical rhigh sheet resistance of 1360 ohm per
square over the effective width of 0.46 um, and 15.4 fF/um2 of thin
oxide (2.24 nm, the PSP model's toxo) for every gate capacitor. The
measured figures come from the bench clamp (section 5): a 1 ns step of
VDD from 0 V to the corner's supply, the time for DET to reach 63.2 % of
VDD, and the time until GATE falls below VDD/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - tt 25 C
     - ss 125 C
     - ff -40 C
   * - detector, RD x MCD (ns)
     - 88.7 kohm x 1.54 pF = 137
     - 97.6
     - 92.6
     - 91.6
   * - hold, 0.69 x (RT1..RT4) x MCT (us)
     - 0.69 x 355 kohm x 7.70 pF = 1.89
     - 1.71
     - 1.64
     - 1.51

DET rises faster than the hand RC because MCD's gate stays below its
threshold for most of the rise, where its capacitance is lower than that
of the inverted channel. The hold is the timer's release at VDD/2. In a
zap the rail itself collapses to about 0.4 V once the clamp conducts, so
the gate inverters trip lower and the clamp holds longer than this.

5 Bench
=======

The bench clamp of signoff/pad.toml (study/clamp_bench.tcl) runs at every
corner of the pad configuration on the extracted clamp_rc (Magic, with
resistance) and esd_dual_d. Its runs are listed below.

- HBM: 100 pF charged to 2 kV, 1.5 kohm and 2.5 uH into PAD, VSS held at
  0 V and VDD floating, to 1.5 us with every node at 0 V at the start.
  The zap current rises in 3.23 ns (10 to 90 %) and decays to 1/e in
  150.5 ns. A run whose rise lies outside 2 to 10 ns or whose decay lies
  outside 120 to 180 ns fails. The up and down diodes of esd_dual_d are
  the kit's ESD diode models (diodevdd_mod, diodevss_mod) with the summed
  area (72 um2) and perimeter (178 um) of the cell's extracted segments.
- Power-up: VDD from 0 to 1.32 V in 1 us at every corner, held to 3 us.
- Triggered current: VDD stepped from 0 to 3.0 V in 1 ns, read 100 ns
  later.
- Timers: VDD stepped to the corner's supply (section 4).

The figures of the clamp bench in the clean-clone CI run of this
landing (``signoff run signoff/pad.toml``) are listed in the following
table with the specification's limits. The hand ratios come from
``signoff sim signoff/pad.toml clamp`` at each corner after the
schematic took the drawn 64 fingers, which changed no other figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.20 V 25 C
     - ss 1.08 V 125 C
     - ff 1.32 V -40 C
     - Limit
   * - highest VDD - VSS over the HBM pulse (V)
     - 2.104
     - 2.675
     - 1.805
     - at most 3.0
   * - gate over VDD - VSS at 1 us (%)
     - 100.1
     - 100.1
     - 100.1
     - at least 50
   * - clamp current at 1 us (mA)
     - 1.69
     - 1.70
     - 1.69
     - stated only
   * - highest PAD voltage (V)
     - 8.29
     - 8.81
     - 8.03
     - stated only
   * - highest current on the power-up ramp (mA)
     - 0.039
     - 0.329
     - 0.019
     - at most 1.0
   * - current 100 ns after a step to 3.0 V (A)
     - 2.08
     - 1.49
     - 2.68
     - stated only
   * - hand estimate over the simulated peak
     - 0.933
     - 0.951
     - 0.909
     - 0.8 to 1.25

Once the clamp conducts, the rail falls to about 0.4 V at 1 us, where
the NMOS carries the remaining 1.7 mA of the zap with its gate at VDD, so
the gate row reads the chain's drive as a share of the rail. A clamp
whose gate follows the detector alone (the fault clamp_timer_bypassed
below) reads 0.04 % there.

The hand check takes the gate voltage and VDD - VSS at the instant of
the HBM peak, simulates one lone lv NMOS of 1000 um in 64 fingers at
those voltages in a DC operating point, and multiplies its Vds over Id
by the clamp current at that instant. The ratio lies within 10 % of 1 at
every corner; the difference is the bus and strip metal, which the lone
device does not have.

The diode cell is lumped because its extracted network of about 35,000
lines makes a run take minutes. At tt a run with the segments and the
network (``-diodes network``, 523 s) gave 2.1033 V of VDD - VSS against
2.1038 V lumped, and the same gate share and current at 1 us. The
highest PAD voltage rises from 8.29 V to 8.95 V with the network, because
the lumped diodes leave out the cell's own metal, so the PAD figure of
the table is low by that much. tests/test_clamp.tcl holds the lumped and
the segmented runs of a small case cell within 2 % of each other.

6 The Kit's Clamp
=================

The kit's own supply clamp is the anchor: sg13g2_RCClampResistor,
sg13g2_RCClampInverter and sg13g2_Clamp_N43N43D4R, connected as the kit's
IO netlist connects them in sg13g2_IOPadVdd. It runs in the bench
kit_clamp on the same zap, ramp and step, in decks that include a copy of
the kit's IO netlist (study/kit_clamp.tcl), with stretch rows only. Its
rows can never stop clamp_rc's. Every MOS device in it is thick-oxide
(172 sg13_hv_nmos of l 0.6 um in the clamp, 26 sg13_hv_nmos and 50
sg13_hv_pmos in the inverter), for the same 1.2 V core supply. The two
clamps are compared in the following table at tt, from the same CI
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - clamp_rc
     - kit's clamp
   * - highest VDD - VSS over the 2 kV HBM pulse (V)
     - 2.104
     - 7.11
   * - gate over VDD - VSS at 1 us (%)
     - 100.1
     - 0.55
   * - highest current on the power-up ramp (mA)
     - 0.039
     - 0.010
   * - current 100 ns after a step to 3.0 V (A)
     - 2.08
     - 0.287
   * - time from a supply step until the gate falls below VDD/2 (us)
     - 1.71
     - 0.24
   * - area (um2)
     - 3321.1
     - 5902.7 (three cells)

The kit's cells carry no prBoundary, so their area is the extent of
every layer in the kit's IO GDS (Clamp_N43N43D4R 2084.6 um2,
RCClampResistor 905.0 um2, RCClampInverter 2913.1 um2), and
sg13g2_IOPadVdd is 80 x 180 um in the kit's LEF. Its thick-oxide NMOS of
757 um carries 0.29 A at 3.0 V (0.20 A at ss, 0.38 A at ff), so on the
2 kV zap the rail rises to 7.1 V (7.98 V at ss, 6.53 V at ff), and its single RC of about 0.8 us releases the gate well before
1 us.

7 Fault
=======

The fault clamp_timer_bypassed of signoff/pad.toml
(tests/faults/clamp_timer_bypassed.patch) takes I3's input from TRIG
instead of TIM in the schematic and the layout script alike, so the
clamp gate follows the 0.1 us detector alone. It must fail the row
clamp_on_1us. In a scratch copy with the patch applied, ``signoff sim
signoff/pad.toml clamp --corner tt`` gave 0.039 % at 1 us, and also
9.32 V of VDD - VSS over the pulse and 10.6 mA on the power-up ramp.
