.. ----------------------------------------------------------------------
.. receiver.rst  receiver table of the slice chain
.. ----------------------------------------------------------------------

==========================================
Receiver Chain  rx_term, rx_cml_in, cml2cmos
==========================================

1 Description
=============

The receiver's signal path in a slice is rx_term, which terminates INP
and INN in 2 x 50 ohm to VCM, rx_cml_in, the npn13G2 CML input stage, and
cml2cmos, which gives one full-swing CMOS output Y. bias_mirror supplies
VCM and VBN, and rx_endcap decouples them. The input is AC-coupled off
the chip, so every bench drives the pad from a 50 ohm source per side
whose DC level is VCM, with twice the pad amplitude open-circuit. The
amplitudes are 100 mV pp (small) and 400 mV pp (large) single-ended at
the terminated pad.

Every figure below comes from ``signoff run signoff/slice.toml`` of the
cml2cmos landing, on the netlists that ``signoff extract`` writes, and
names the bench or Liberty file that made it. The slice is signed off at
tt (1.20 V) and ss (1.08 V, res, cap and hbt wcs); the rate and headroom
benches also run at -40 C and 125 C at each corner.

2 Receiver table
================

The figures of each cell and of the chain are listed in the following
table, at 25 C at tt and at -40 C and 125 C at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C
     - ss -40 C
     - ss 125 C
     - Source
   * - rx_cml_in single-ended swing at 100 mV pp (V)
     - 0.291
     - 0.315
     - 0.284
     - bench rate
   * - rx_cml_in supply current (mA)
     - 0.814
     - 0.756
     - 0.768
     - bench headroom
   * - rx_cml_in delay into 48 fF, rise / fall (ps)
     - 15.6 / 15.3
     - (ss 125 C) 19.1 / 18.0
     -
     - Liberty
   * - rx_cml_in maximum rate (Gb/s)
     - 32
     - 25
     - 25
     - bench rate
   * - cml2cmos output swing (V)
     - 0 to 1.20
     - 0 to 1.08
     - 0 to 1.08
     - bench cml2cmos
   * - cml2cmos supply current (mA)
     - 0.453
     - 0.397
     - 0.399
     - bench cml2cmos
   * - cml2cmos delay into 20 fF, rise / fall (ps)
     - 187.5 / 181.0
     - (ss 125 C) 249.2 / 256.1
     -
     - Liberty
   * - chain maximum rate (Gb/s)
     - 8
     - 5
     - 5
     - bench rate
   * - chain delay, pad to Y (ps)
     - 174.0
     - 225.0
     - 236.8
     - bench rate
   * - chain supply power on PRBS7 at its rate (mW)
     - 1.712
     - 1.381
     - 1.370
     - bench rate
   * - chain energy per bit at its rate (fJ)
     - 214.0
     - 276.2
     - 274.0
     - bench rate
   * - duty cycle of Y on 1010 at the chain's rate (%)
     - 49.8
     - 50.7
     - 50.7
     - bench rate

The swing is rx_cml_in's static single-ended swing at 100 mV pp (bench
rate, from the operating point before its transient). The supply current
is each cell's own VDD current: rx_cml_in with equal inputs (bench
headroom), cml2cmos with INP high while rx_cml_in drives it (bench
cml2cmos, equal to four figures in both states). The cell delays are the
Liberty values at 20 ps input transition (lib/ciopadslice_tt.lib and
_ss.lib): rx_cml_in into 48 fF, the grid point nearest cml2cmos's input
capacitance of 49 fF, and cml2cmos into 20 fF, interpolated between its
12 fF and 24 fF columns. The
chain's delay is the mean of both edges from the pad's zero crossing to
Y at VDD/2, on 1010 at the chain's rate. The energy per bit is the
supply power of rx_cml_in and cml2cmos of one PRBS7 chain over the rate.

3 Maximum rate
==============

The maximum rate is the highest rate of the list 5, 8, 10, 12.5, 16, 20,
25, 32 and 40 Gb/s at which the eye stays open at both amplitudes.
study/rate_bench.tcl runs one deck a rate with a row of four slices on
one bias_mirror and one rx_endcap: two PRBS7 chains (small and large), a
1010 chain at the small amplitude for the duty cycle and the delay, and a
step chain for the hand check. Each source edge takes 0.2 UI. The list
is searched by bisection for both figures at once, and a run answers
both wherever their intervals share a rate. One extracted point was
measured before the search was written: a deck of 147 bits at 16 Gb/s
ran in 27 s on the schematic converter and the extracted cells. In the
clean-clone CI run of this landing on 8 cores, each extracted run took
27 to 49 s, and a point took five runs at ss and six at tt (tt at 25 C:
16, 8, 10, 25, 32 and 40 Gb/s, 4.3 minutes), with the six points side
by side.

Each sample is sorted by the bit that was sent, after the latency that
study/eye.tcl measures on the same waveform, with disagreements counted
against, so an output that inverts or drops bits closes its eye. The
first eight bits are left out as settling. rx_cml_in's eye is read on
OUTP - OUTN with cml2cmos as its load and is open when its vertical
opening reaches 60 % of the static differential swing (twice the static
single-ended swing of the same run). The chain's eye is read on Y with
20 fF and is open when its horizontal opening at VDD/2 reaches 0.6 UI.

The figures of the search at each point are listed in the following
table. The vertical opening is a share of twice the static swing, both at
rx_cml_in's rate, and the horizontal opening is that of Y at the chain's
rate, the worse of the two amplitudes in each case.

.. list-table::
   :header-rows: 1

   * - Point
     - rx_cml_in (Gb/s)
     - vertical (%)
     - chain (Gb/s)
     - horizontal (UI)
     - duty (%)
     - hand ratio
   * - tt, -40 C
     - 32
     - 61.1
     - 8
     - 0.95
     - 51.1
     - 0.98
   * - tt, 25 C
     - 32
     - 60.8
     - 8
     - 0.92
     - 49.8
     - 0.97
   * - tt, 125 C
     - 32
     - 60.4
     - 8
     - 0.82
     - 47.7
     - 0.93
   * - ss, -40 C
     - 25
     - 68.0
     - 5
     - 0.98
     - 50.7
     - 1.13
   * - ss, 25 C
     - 25
     - 67.7
     - 5
     - 0.99
     - 50.5
     - 1.12
   * - ss, 125 C
     - 25
     - 66.5
     - 5
     - 0.98
     - 50.7
     - 1.08

The limits are the specification's: rx_cml_in at least 10 Gb/s, the
chain at least 5 Gb/s, the horizontal opening at least 0.6 UI and the
duty cycle 45 to 55 %. The chain is held by cml2cmos, whose OTA outputs
swing nearly rail to rail on about 0.2 mA a side, and at ss its eye that
is open at 5 Gb/s is closed at 8 Gb/s. The search assumes that an eye,
once closed, stays closed at the higher rates; a pass above a listed
failure is printed as a note and not taken.

The rate found for rx_cml_in is compared with a hand rate. A first-order
front end of time constant tau opens its eye to 1 - 2 exp(-UI / tau) of
the swing, which reaches 60 % at UI = tau ln 5, and tau is the step
chain's 10 to 90 % fall time over ln 9. The row rate_hand_ratio fails
outside 0.5 to 2.

4 Input node
============

The INP node capacitance of rx_term with rx_cml_in, and cml2cmos on its
outputs, is read by the bench input_cap (benches/input_cap.sp) as the
imaginary part of the node admittance. The figures are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - INP capacitance at 1 MHz (fF)
     - 68.9
     - 70.1
   * - INP capacitance at 10 GHz (fF)
     - 55.9
     - 56.5
   * - INP conductance at 10 GHz (mS)
     - 20.6
     - 18.5

The conductance is rx_term's 50 ohm in the main (20 mS), and the rest is
the npn13G2 input and the wiring. INN returns to VCM through the 50 ohm of
its own source.

5 Kit anchors
=============

The kit's own cells stand beside the table as anchors and never as pass
marks, in the stretch rows of two command benches of
signoff/slice.toml. kit_anchor (study/kit_anchor_bench.tcl, reading
Liberty tables through study/kit_liberty.tcl) prints sg13g2_buf_2 from
the kit's standard-cell Liberty beside cml2cmos from the project's, and
sg13g2_IOPadIn from the kit's IO Liberty. iopadin (study/iopadin_bench.tcl)
runs the kit's IO netlist of sg13g2_IOPadIn in a deck of its own,
because a signoff deck that names an IO cell can't run: signoff takes
sg13g2_* subcircuits from the standard cells only. The figures of
``signoff sim signoff/slice.toml kit_anchor`` and ``... iopadin`` of this
landing, which ``signoff run`` repeats, are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (125 C)
   * - sg13g2_buf_2 delay A to X into 20 fF at 20 ps, slower edge (ps)
     - 87.2
     - 132.4
   * - cml2cmos delay INP to Y into 20 fF at 20 ps, slower edge (ps)
     - 187.5
     - 256.1
   * - sg13g2_buf_2 energy per transition into 20 fF (fJ)
     - 24.4
     - 19.6
   * - cml2cmos energy per transition into 20 fF (fJ), bench cml2cmos at 25 C and 125 C
     - 46.0
     - 37.2
   * - sg13g2_buf_2 / cml2cmos input capacitance (fF)
     - 2.6 / 49.2
     - 2.5 / 46.6
   * - sg13g2_IOPadIn pad capacitance, IO Liberty (fF)
     - 220.7
     - 220.9
   * - sg13g2_IOPadIn pad capacitance of its netlist at 1 MHz / 10 GHz, PAD at 0 V (fF)
     - 121.0 / 11.8
     - 128.3 / 11.2
   * - sg13g2_IOPadIn pad to p2c, IO Liberty, 120 ps slew into 24 fF, slower edge (ps)
     - 449.6
     - 678.0
   * - sg13g2_IOPadIn pad to p2c of its netlist, 20 ps edge into 20 fF, rise / fall (ps)
     - 64.5 / 437.6
     - 95.4 / 681.7
   * - sg13g2_IOPadIn highest 1010 rate with p2c rail to rail, of 0.5, 1, 2, 5 Gb/s
     - 2
     - 1

cml2cmos takes 2.1 times the delay of sg13g2_buf_2 at tt and 1.9 times
at ss into the same 20 fF, and about twice its energy per transition,
because its OTAs draw a standing 0.45 mA. Its input is a CML level that
no kit cell accepts. The kit's input performance note states a target of
100 MHz and 200 MHz as no problem in its slow room-temperature corner;
the netlist run reaches a rail-to-rail p2c at 2 Gb/s at tt and 1 Gb/s at
ss, against the chain's 8 and 5 Gb/s. The netlist's pad capacitance at
1 MHz is 45 % below the IO Liberty's 220.7 fF at tt. Its diode junctions
alone give 107.4 fF from the model cards, and 123.4 fF with the oxide of
the two hv gates, so the run lies between those bounds; the Liberty may
include pad metal that the netlist leaves out, which was not established.

The kit's IO netlist does not run as it stands in a transient in
ngspice 45. Its dantenna diodes carry both a transit time (tt = 7e-7)
and a breakdown voltage, which together draw a steady current at a
constant reverse bias, and the time step falls to femtoseconds (at ss and
125 C a 100 ps edge stopped with "Timestep too small" at 1.25 ns after
ten minutes). The iopadin bench therefore runs its transients on a copy
in which dantenna uses copies of the two diode models with tt = 0, read
from the kit at run time, and runs its DC and AC parts on the unchanged
netlist and the copy both: the currents are equal and the capacitance
differs by up to 1 %. The copy also ties the floating resistor body node
sub! to 0 V.
