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

@HEADROOM@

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

@FIGURES@

The supply band of 0.30 to 0.60 mA is this datasheet's statement: the
two tails mirror VBN, which bias_mirror sets for rx_cml_in's triode tail,
so a saturated tail's current moves with the corner, and the band is
twice a 0.22 mA tail within about 30 %. The current barely moves with
temperature, because the replica in bias_mirror holds VBN where
rx_cml_in's tail keeps its current.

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

6 Verification
==============

signoff's drc, abutment, lvs, pex, lef, original, logic, liberty, arcs,
rebuilt and routed checks run on cml2cmos in ``signoff run
signoff/slice.toml``, and the kit's KLayout LVS deck matches it (``make
klvs``). The logic check drives the inputs at the output levels that
rx_cml_in's Liberty states (highest 0 at VDD - 0.2 V, lowest 1 at
VDD - 0.05 V), with the bias_mirror fixture on VDDF. The planted fault
c2c_inputs_swapped (tests/faults/c2c_inputs_swapped.patch), which swaps
INP and INN in the layout script, is caught by the logic check.
