.. ----------------------------------------------------------------------
.. cml2cmos.rst  datasheet of the CML to CMOS converter
.. ----------------------------------------------------------------------

==========================================
cml2cmos  CML to CMOS Converter
==========================================

1 Description
=============

cml2cmos turns the outputs of rx_cml_in, which sit between VDD and about
VDD - 0.33 V, into one full-swing CMOS output Y that drives 20 fF. Y
follows INP, and INN is its complement. Two five-transistor OTAs take the
inputs with their roles swapped. In OTA a (MA1 to MA5) the lv NMOS pair
feeds a PMOS mirror whose diode is on the INP side, so its output X
follows INP. OTA b (MB1 to MB5) is the same with INN and INP exchanged,
so its output Z follows INN. Each tail (12 um, 0.5 um) mirrors VBN from
bias_mirror.

An OTA output rises through the mirror and falls through the pair, so
its two edges differ. X reaches the node M through one inverter (MI1,
MI2) and Z through two (MI3 to MI6), and both paths drive M with the same
level, so the slow edge of one path meets the fast edge of the other and
M switches at their mean. X and Z swing from the pair's source node to
VDD, whose middle lies above VDD/2, so the first inverters of both paths
carry a 3.5 um PMOS against a 1 um NMOS, which puts their threshold near
the middle of that swing. The output inverter (MI7, MI8; 2 um and 4 um)
drives Y.

The cell is 50 sites (24.00 x 15.12 um, 362.88 um2) on the slice template.
The two OTAs are mirror images about the middle of the cell, each with
its tail at the bottom, its pair as one interleaved row above it and its
PMOS mirror in the NWell band, and the four inverters lie between them.
The picture below is drawn from the built GDS by block/picture.py.

.. image:: images/cml2cmos.png
   :alt: layout of cml2cmos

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
     - differential input from rx_cml_in's OUTP and OUTN
   * - Y
     - output
     - Metal2
     - full-swing output, follows INP
   * - VBN
     - bias
     - Metal5 track
     - gate of both tails, from bias_mirror
   * - VCM
     - bias
     - Metal5 track
     - carried through, not connected inside
   * - VDD, VSS
     - supply
     - Metal1 rails
     - 1.20 V nominal

The OTA outputs carry the labels X and Z and the pair's source nodes the
labels SA and SB in the top cell, so a bench probes them as v(x.X) or
v(x.SA) in the extracted netlist.

3 Headroom
==========

The gates of the pairs sit at VDD - 0.15 V with equal inputs, which is
where each pair's source node, and so the pair's and the tail's Vds, is
lowest. The bench cml2cmos (benches/cml2cmos.sp) reads them on the
extracted netlist with rx_cml_in driving the cell through rx_term, VCM
and VBN from bias_mirror. The figures of the ``signoff run
signoff/slice.toml`` of this landing are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt -40 C
     - tt 25 C
     - tt 125 C
     - ss -40 C
     - ss 25 C
     - ss 125 C
   * - least pair Vds, equal inputs (V)
     - 0.208
     - 0.206
     - 0.219
     - 0.181
     - 0.181
     - 0.195
   * - least tail Vds, equal inputs (V)
     - 0.379
     - 0.407
     - 0.448
     - 0.226
     - 0.250
     - 0.289

Before the layout was drawn, an ngspice operating point of the
schematic netlist at ss, 1.08 V and -40 C with both inputs at
VDD - 0.125 V gave the pair 0.158 V of Vds against the 0.164 V Vdsat that
the PSP model reports, and the tail 0.249 V against 0.198 V. The pair
therefore works at the edge of saturation there, as the plan foresaw.

4 Measured figures
==================

The figures in the following table come from ``signoff run
signoff/slice.toml`` of this landing on the extracted netlists: the
supply current from the bench cml2cmos, the delays, the input
capacitance and the standing power from the Liberty written by
char/characterise.tcl (lib/ciopadslice_tt.lib and _ss.lib), and the duty
cycle from the rate bench (section 5). Y drives 20 fF in every bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C
     - ss -40 C
     - ss 125 C
     - Limit
   * - supply current, driven by rx_cml_in, INP high / low (mA)
     - 0.453 / 0.453
     - 0.397 / 0.397
     - 0.399 / 0.399
     - 0.30 to 0.60
   * - supply current, inputs at the Liberty levels (mA)
     - 0.463
     - 0.434
     - 0.424
     - stated only
   * - Liberty standing power (mW)
     - 0.555
     - (ss 125 C) 0.457
     -
     - stated only
   * - delay INP to Y into 20 fF, rise / fall (ps)
     - 187.5 / 181.0
     - (ss 125 C) 249.2 / 256.1
     -
     - stated only
   * - output transition into 20 fF, rise / fall (ps)
     - 35.0 / 32.5
     - (ss 125 C) 54.2 / 52.0
     -
     - stated only
   * - input capacitance INP / INN (fF)
     - 49.2 / 48.6
     - (ss 125 C) 46.6 / 46.1
     -
     - stated only
   * - duty cycle of Y on 1010 at the chain's rate (%)
     - 49.8 (8 Gb/s)
     - 50.7 (5 Gb/s)
     - 50.7 (5 Gb/s)
     - 45 to 55

The delays and transitions are interpolated between the 12 fF and 24 fF
columns of the Liberty tables at 20 ps input transition. The Liberty
inputs swing only 0.15 V (VDD - 0.2 V to VDD - 0.05 V), so the delay from
the 50 % point of that swing is longer than in the chain, where
rx_cml_in swings about 0.29 V: the rate bench gives 174 ps from the pad to
Y at tt and 25 C, rx_cml_in included. The input capacitance is the
Liberty pin capacitance that signoff's arcs check holds to ngspice; it
includes the Miller charge of the pair at the small Liberty swing. At
tt and -40 C and at tt and 125 C the duty cycle read 51.1 % and 47.7 %
at 8 Gb/s.

The supply band of 0.30 to 0.60 mA is this datasheet's statement: the
two tails mirror VBN, which bias_mirror sets for rx_cml_in's triode tail,
so a saturated tail's current moves with the corner, and the band is
twice a 0.22 mA tail within about 30 %. The current barely moves with
temperature, because the replica in bias_mirror holds VBN where
rx_cml_in's tail keeps its current.

The kit's sg13g2_buf_2 at the same corner and load is the yardstick of
the CMOS end (bench kit_anchor, section 5 of the receiver table,
doc/receiver.rst): it takes 87.2 ps into 20 fF at tt and 132.4 ps at ss
from its Liberty, against 187.5 ps and 256.1 ps for cml2cmos, and 24.4 fJ
and 19.6 fJ a transition against 46.0 fJ and 37.2 fJ. The energy of
cml2cmos is the row c2c_energy of the bench cml2cmos: a 1010 pattern at
1 Gb/s at the Liberty levels, the supply charge less the standing current
over six periods, times VDD, over twelve transitions, which holds the
load's C V^2 / 2 on average as the kit's figure does. The project's
characteriser writes no internal power tables, so the Liberty holds no
energy of its own.

5 Duty cycle
============

The duty cycle is the high time of Y over the two-bit period of a 1010
pattern at the chain's maximum rate (study/rate_bench.tcl, chain 3 of
its deck, read by eye::duty at VDD/2). A correct Y is high for a whole
bit, which reads 50 %, and a Y with half-bit pulses reads 25 %. The
limit is 45 to 55 %. The first layout had all three small inverters at
1 um and 1.6 um. Its duty cycle read 39.5 % at tt and 25 C at the
chain's rate of 8 Gb/s, and 43.3 % at tt and -40 C, in the ``signoff
run`` of that layout. The cause was the threshold of the first inverters,
near VDD/2, which lies in the lower third of the swing of X and Z. The
first inverters were then given 3.5 um PMOS devices, after a schematic
sweep of that width with 3 to 5 fF added on the internal nodes, and the
present figures are those of section 4.

6 Checks
=========

signoff's drc, abutment, lvs, pex, lef, original, logic, liberty, arcs,
rebuilt and routed checks run on cml2cmos in ``signoff run
signoff/slice.toml``, and the kit's KLayout LVS deck matches it (``make
klvs``). The logic check drives the inputs at the output levels that
rx_cml_in's Liberty states (highest 0 at VDD - 0.2 V, lowest 1 at
VDD - 0.05 V), with the bias_mirror fixture on VDDF. The planted fault
c2c_inputs_swapped (tests/faults/c2c_inputs_swapped.patch), which swaps
INP and INN in the layout script, is caught by the logic check.
