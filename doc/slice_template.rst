.. ----------------------------------------------------------------------
.. slice_template.rst  datasheet of the receiver slice row template
.. ----------------------------------------------------------------------

======================================
ciopadslice Receiver Slice Template
======================================

1 Description
=============

Every receiver slice cell is a row cell on the site ciopad_slice. The
shared parts of a row cell are drawn by one set of Magic procedures,
slice::template in magic/lib/slice.tcl, for a width given in sites: the
VSS and VDD rails on Metal1, a ptap strip under VSS and an ntap strip
under VDD along the full width, the NWell band, and the two bias tracks
VCM and VBN on Metal5. A cell script calls the template first and then
draws its own devices. The site is written to lef/ciopad_slice.lef by
tools/site_lef.tcl from the same procedures, and every cell LEF names it.

Rows are placed with every second row flipped, so neighbouring rows
share a rail. The rails and the tap strips are centred on the cell edge
and the NWell reaches 0.50 um past the VDD edge, so two rows flipped
about VDD merge their wells. Every cell carries both bias tracks from
edge to edge, so a filled row forms one continuous VCM wire and one
continuous VBN wire, closed by rx_endcap at each end of the row.

2 Template figures
==================

The figures in the following table are read from the built layout of
rx_fill_8 by tools/template_table.py. tests/test_template.tcl runs the
script on every CI run and fails if this table differs from its output,
or if the four fillers give different tables.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - site
     - ciopad_slice, CLASS CORE, SYMMETRY X Y
   * - pitch (site width)
     - 0.48 um
   * - height
     - 15.12 um
   * - VSS rail
     - Metal1, 1.00 um wide, y = -0.50 to 0.50 um
   * - VDD rail
     - Metal1, 1.00 um wide, y = 14.62 to 15.62 um
   * - VCM track
     - Metal5, 1.00 um wide, centred at y = 7.14 um, edge to edge
   * - VBN track
     - Metal5, 0.60 um wide, centred at y = 8.40 um, edge to edge
   * - ptap strip
     - P+ Activ, y = -0.22 to 0.22 um, 1 contact per site
   * - ntap strip
     - N+ Activ, y = 14.90 to 15.34 um, 1 contact per site
   * - NWell
     - y = 9.80 to 15.62 um, 0.24 um past each side
   * - pSD
     - y = -0.25 to 0.25 um over the ptap strip only

3 Tap policy
============

Every cell ties its own wells, so no tap cell is needed. The ptap strip
under VSS and the ntap strip under VDD run along the full width with one
contact in the middle of every site. Because Magic cuts each contact
area on its own grid, the contact pitch stays 0.48 um across abutted
cells. The NWell band is 5.82 um tall with its tie at the top, so every
P+ region in it lies well inside the 20 um of the kit's rule LU.a. pSD
comes from Magic's output rules, 0.03 um around the ptap Activ.

4 Routing and cell metal
========================

The layers left to the block and to the cells are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Layer
     - Block
     - Cell
   * - Metal1
     - rails only
     - devices and local wiring, at least 0.22 um from the rails (M1.e)
   * - Metal2, Metal4
     - vertical signal routing (the kit's tech LEF direction)
     - local wiring, signal pins on Metal2
   * - Metal3
     - horizontal signal routing
     - local wiring
   * - Metal5
     - none
     - the two bias tracks, and own metal at least 0.24 um from them (Mn.e)
   * - TopMetal1
     - vertical VDD and VSS straps, at most 40 um apart
     - rx_endcap only (its VSS plate over the MIM)

A cell's metal on Metal1 to Metal4 that is no pin is written to its LEF
as an obstruction, shape by shape, so the router can pass over the rest.

5 Cells on the template
=======================

The cells drawn so far are listed in the following table. Widths are in
sites of 0.48 um, and the area is signoff's figure.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Contents
   * - rx_term
     - 170
     - 1233.8
     - 50 ohm rppd from INP and from INN to VCM
   * - rx_cml_in
     - 89
     - 645.9
     - npn13G2 CML input pair with rppd loads and an NMOS tail (rx_cml_in datasheet)
   * - cml2cmos
     - 50
     - 362.9
     - CML to CMOS converter, two NMOS-pair OTAs and an inverter chain (cml2cmos datasheet)
   * - bias_mirror
     - 114
     - 827.4
     - VCM and VBN from a 50 uA reference (bias_mirror datasheet)
   * - rx_endcap
     - 83
     - 602.4
     - ends both bias tracks, MIM on VCM and an NMOS gate on VBN
   * - rx_fill_1, _2, _4, _8
     - 1, 2, 4, 8
     - 7.26 to 58.06
     - template only

The cells without logic carry no signal pin in Liberty. Their Liberty is
written from their LEF by char/plain_liberty.tcl, and signoff/slice.toml
biases their analog ports. char/characterise.tcl adds rx_cml_in and
cml2cmos from the netlists that ``signoff extract`` writes (``make lib``). The fillers have no bench,
and the configuration gives the reason.

5.1 rx_term
-----------

Each side is one rppd, 40 um wide and 7.425 um long, with no bend. INP
and INN are pins on Metal2 along the lower head of each resistor, and
the upper heads join the VCM track through Metal1 to Metal5 via stacks. Magic
writes no EXTBlock over rppd, so magic/lib/marker.tcl adds it from a
small GDS cell that Magic reads with ``gds readonly true``.

The width is set by the ESD window of the specification, not by the
resistance. In a 2 kV HBM zap the pad can reach about 9 V while VCM stays
near VDD, so about 160 mA flows in the 50 ohm for about 100 ns. At 40 um
this is 4.0 mA/um, above the kit's DC lifetime rating of 1.2 mA/um
(process specification, section 2.8), which is the only current figure
the kit gives for rppd. A pulse of 160 mA for 100 ns, run on the rppd
model's own self-heating network, heats the body by 476 K at 40 um, 870 K
at 30 um and 1950 K at 20 um. 40 um is also about the widest body that
fits below the NWell. No pulse rating was found, so the robustness of the
body is not verified here.

The measured figures are listed in the following table. They come from
the bench rx_term (benches/rx_term.sp, 100 uA forced differentially, VCM
held at VDD - 0.05 V) on the extracted netlist, in the ``signoff run
signoff/slice.toml`` of this landing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - differential resistance (ohm)
     - 99.97
     - 111.50
     - 85 to 115
   * - single-ended mismatch (%)
     - 1.5e-6
     - 1.7e-6
     - stated only

The layout is symmetric, so the extracted mismatch is rounding. A
mismatch run of 30 samples at tt, made once outside CI, gave -0.25 to
+0.33 %. The ss value is above the 93.8 to 106 ohm of the plan's review,
which left out temperature: at 125 C the body adds about 2 % to the wcs
sheet resistance. tests/test_rx_term.tcl computes the resistance at tt
from the kit's sheet resistance (rsh_rppd), end resistance (rzspec) and
width offset and the drawn w and l, and requires the bench within 2 %.
The hand value is 100.01 ohm.

5.2 rx_endcap
-------------

The end cap is placed at both ends of every row, mirrored at the right
end. VCM and VBN enter from one side and end inside the cell.

VCM is decoupled by two MIM capacitors (cap_cmim) of 35.44 x 6.14 um and
35.44 x 4.32 um, with the VCM track widened into their bottom plates and
a TopMetal1 plate on VSS on top. A MIM and not a gate oxide is used,
because in an HBM zap VCM follows the pad through rx_term towards 9 V,
and a thin oxide may see at most 4.0 V. VBN is a gate bias near 0.5 V
that does not reach the pads, so it is decoupled by an lv NMOS gate (6
fingers of 6.4 x 2 um) to VSS under the MIM. A few pF on VCM would need
about 130 um of row, so the 40 um cell holds about 0.6 pF. VCM clamp
diodes, the other choice of the plan, are not drawn.

The measured figures are listed in the following table. They come from
the bench rx_endcap (benches/rx_endcap.sp, 1 MHz, VCM at VDD - 0.05 V and
VBN at 0.5 V) on the extracted netlist, in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Datasheet floor
   * - VCM capacitance (pF)
     - 0.582
     - 0.638
     - 0.55
   * - VBN capacitance (pF)
     - 0.878
     - 0.828
     - 0.75

tests/test_rx_endcap.tcl computes the VCM capacitance from the kit's MIM
area and perimeter capacitance (cap_carea and the CJSW of cmim_core) and
the drawn MIM sizes, 0.563 pF, and requires the bench within 10 %. The
3.5 % between them is the 19.5 fF of extracted wiring on VCM.

6 Routed block
==============

The block rx_block (block/) proves that the cells abut and route. Its
Verilog holds four slices, each an rx_term whose INP and INN go on to an
rx_cml_in whose OUTP and OUTN go on to a cml2cmos, with the inputs, the
CML outputs and each Y on block pins, one
bias_mirror in each row with its IREF on a block pin, and one rx_endcap at
each end of each row. block/flow.tcl builds it in OpenROAD. The flow sets
two rows, the second flipped, fixes the end caps, a bias column and the
bias_mirror at the left of each row, places two slices in each row and
fills every gap with rx_fill_8 to rx_fill_1. It adds TopMetal1 VDD and
VSS straps 2.2 um wide and at most 40 um apart, joined to the Metal1
rails, and TritonRoute routes the signals on Metal2 to Metal4. VDD, VSS,
VCM and VBN are connected by abutment. One Metal4 strap each for VCM and
VBN, over the bias column, joins the two rows' tracks, so the two
bias_mirror cells drive them in parallel. block/gds.py writes the GDS from
the routed DEF and the cells' GDS, and block/picture.py draws the picture
below (``make block``).

.. image:: images/rx_block.png
   :alt: routed block rx_block, two rows

The block is 525.60 x 35.04 um with 76 instances and every row cell is
used. In the runs of the landing of the wide-line spaces the
router ended with no violation, signoff's routed check passed its
DRC (the kit's KLayout deck) and LVS (128 devices), and `make
wide-space` found no violation of the wide-line space rules, which the
kit's deck does not report (README, Known Issues).
