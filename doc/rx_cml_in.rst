.. ----------------------------------------------------------------------
.. rx_cml_in.rst  datasheet of the CML input stage
.. ----------------------------------------------------------------------

==========================================
rx_cml_in  npn13G2 CML Input Stage
==========================================

1 Description
=============

rx_cml_in is the input stage of the receiver slice. Two npn13G2
transistors with four emitters each form a differential pair with
375 ohm rppd loads to VDD, and an lv NMOS tail (40 um, 0.5 um, eight
fingers) sinks the pair's current from the emitter node TAIL. The tail
gate is VBN, which bias_mirror sets as a replica, so the tail keeps
0.8 mA at whatever Vds the corner leaves. OUTP follows INP and OUTN is its
complement. The input is AC-coupled off the chip and rx_term sets its
common mode to VCM, so the pair sees 100 to 400 mV pp single-ended at the
terminated pad around VCM = VDD - 0.05 V.

The cell is 89 sites (42.72 x 15.12 um) on the slice template. Its left
and right halves are mirror images. The npn13G2 devices are the kit's
KLayout PCells (klayout/npn_cells.py) read into Magic by
magic/lib/npn.tcl.

2 Pins
======

The pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Function
   * - INP, INN
     - input
     - Metal2
     - differential input from rx_term
   * - OUTP, OUTN
     - output
     - Metal2
     - collector outputs, VDD down to about VDD - 0.33 V
   * - VBN
     - bias
     - Metal5 track
     - tail gate from bias_mirror
   * - VCM
     - bias
     - Metal5 track
     - carried through, not connected inside
   * - VDD, VSS
     - supply
     - Metal1 rails
     - 1.20 V nominal

The emitter node carries the label TAIL in the top cell, so a bench
probes it as v(x.TAIL) in the extracted netlist.

3 Headroom budget
=================

The narrowest point is ss at -40 C with equal inputs, where Vbe is
highest and the emitter node sits lowest. The tail is an NMOS in triode
there, and the replica bias holds its current. The tail Vds of the
extracted cell with equal inputs is 0.359 V at tt, 0.169 V at ss and
-40 C and 0.327 V at ss and 125 C, against the least of 0.08 V that the
specification allows.

4 Measured figures
==================

The figures in the following table come from the bench headroom
(benches/headroom.sp) on the extracted netlists in ``signoff run
signoff/slice.toml`` of this landing. rx_term and rx_cml_in are driven
from a 50 ohm source per side whose DC level is VCM, with VCM and VBN
from bias_mirror and four slices on one bias_mirror. The amplitudes are
100 mV pp (small) and 400 mV pp (large) single-ended at the pad, at
100 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C
     - ss -40 C
     - ss 125 C
     - Limit
   * - tail current, small / large / equal (mA)
     - 0.820 / 0.847 / 0.815
     - 0.774 / 0.826 / 0.757
     - 0.776 / 0.805 / 0.771
     - 0.68 to 0.92
   * - single-ended swing, small / large (V)
     - 0.291 / 0.325
     - 0.315 / 0.351
     - 0.284 / 0.343
     - at least 0.25
   * - tail Vds, equal inputs (V)
     - 0.359
     - 0.169
     - 0.327
     - at least 0.08
   * - supply current at its own VDD pin, equal inputs (mA)
     - 0.814
     - 0.756
     - 0.768
     - stated only
   * - delay INP to OUTP, rise / fall (ps)
     - 5.1 / 7.6
     - (ss 125 C) 7.1 / 9.7
     -
     - stated only
   * - input capacitance INP, INN (fF)
     - 32.4
     -
     -
     - stated only

The slice with equal inputs runs from a VDD source of its own, which
reads the supply current. The loads are the only path from VDD, so the
supply current is the tail current less the base currents, which the
inputs deliver. The delays are the Liberty values at 20 ps input
transition and 6 fF load (lib/ciopadslice_tt.lib and
lib/ciopadslice_ss.lib, written by char/characterise.tcl on the netlist
that ``signoff extract`` writes), which signoff's arcs check
re-simulates. The rows also hold at tt at -40 C
and 125 C, which the same run measured. The maximum rate, 32 Gb/s at tt
and 25 Gb/s at ss with cml2cmos as the load, is given in the receiver
table (doc/receiver.rst) from the bench rate.

5 Standing power
================

The Liberty power of rx_cml_in (cell_leakage_power and the two
leakage_power states) is the power that the cell's own supply and its
inputs deliver with the inputs at their Liberty levels, INP at
VDD + 0.05 V and INN at VDD - 0.15 V or the reverse. char/characterise.tcl
runs the cell with the fixture of signoff/slice.toml, in which
bias_mirror and its ideal IREF run from VDDF, a controlled copy of VDD.
The bias cell's current is therefore left out, and bias_mirror carries
its own power in its Liberty entry, so a block's power report counts each
cell once. ``make power`` (char/power_check.tcl) holds the Liberty power
within 5 % of the bench's supply current times VDD, and within 10 % of
the tail current times VDD. The figures of that run, on the ``signoff
run signoff/slice.toml`` of this landing, are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_leakage_power (mW)
     - bench supply x VDD (mW)
     - tail x VDD (mW)
   * - tt, 1.20 V, 25 C
     - 1.007
     - 0.977 (+3.0 %)
     - 0.978 (+2.9 %)
   * - ss, 1.08 V, 125 C
     - 0.860
     - 0.829 (+3.7 %)
     - 0.833 (+3.3 %)

The Liberty states draw a little more than equal inputs, because the
higher input sits 0.1 V above VCM and lifts the emitter node, which gives
the triode tail more Vds. In the characteriser's tt state deck, run again
with the node printed, TAIL sits at 0.434 V against the 0.359 V of equal
inputs, and the cell draws 0.838 mA from VDD.

6 Hand calculations
===================

The swing is the tail current in the load. At tt, the large input
switches the whole tail, and 0.847 mA in the 374.2 ohm that the rppd
model gives for the drawn 3 x 4.065 um load makes 0.317 V, 2.5 % under
the measured 0.325 V, which is read at the peak of the tail current. The
tail current follows the replica: bias_mirror sends 8 x 50 uA into a
replica with half the tail, so the tail carries 2 x 8 x 50 uA = 0.800 mA,
1.9 % under the 0.815 mA measured with equal inputs at tt. Both agree
well inside a factor of two, and the sense of each is as designed.

7 Verification
==============

signoff's drc, abutment, lvs, pex, lef, original, logic, liberty, arcs,
rebuilt and routed checks pass for rx_cml_in in ``signoff run
signoff/slice.toml``, and the kit's KLayout LVS deck matches it
(``make klvs``). The arcs check (62 items at tt and ss) simulates the
two leakage states again and finds the Liberty figures, 1.007 mW at tt
and 0.860 mW at ss. The logic check runs the extracted cell with its
bias_mirror fixture and the input and output levels of signoff/slice.toml
(inputs VDD - 0.15 to VDD + 0.05 V, outputs at most VDD - 0.2 V low and
at least VDD - 0.05 V high). The planted fault rx_inputs_swapped
(tests/faults/rx_inputs_swapped.patch), which swaps INP and INN in the
layout script, is caught by the logic check (OUTP at 1.2 V where the
model says 0).

The ESD window of the inputs is not benched yet (pending list).
