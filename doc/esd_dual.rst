.. ----------------------------------------------------------------------
.. esd_dual.rst  datasheet of the dual-diode cells
.. ----------------------------------------------------------------------

================================================================
esd_dual_a, esd_dual_b, esd_dual_c, esd_dual_d  ESD dual diode
================================================================

1 Description
=============

esd_dual_a to esd_dual_d protect a high-speed input pad with two diodes.
The up diode is a P+ anode on PAD in an NWell that is tied to VDD
(dpantenna). The down diode is an N+ cathode on PAD in the substrate,
which is tied to VSS (dantenna). The four cells have the same FEOL and
differ only in the metal stack, after the four styles of "RF/High-Speed
I/O ESD Protection: Co-optimizing Strategy Between BEOL Capacitance and
HBM Immunity in Advanced CMOS Process", section III.

- Style A runs every metal as a full stripe at the Metal1
  anode-to-cathode space.
- Style B cuts Metal1 to Metal4 of the PAD and rail stripes into aligned
  4.8 um pieces with 4.0 um gaps. Metal5 stays a full stripe.
- Style C cuts as B, with 6.0 um rail pieces shifted half a period
  (4.4 um) from the PAD pieces, so a PAD piece faces a rail gap.
- Style D keeps Metal1 at the A space and steps the rail metal of Metal2
  to Metal5 away from the PAD stripe. This lowers the sidewall
  capacitance of the PAD net (the tapered style).

Each diode has two fingers. A finger is one PAD stripe between two rail
stripes, and neighbouring fingers share their rail stripe. Every PAD
stripe is split into five Activ segments with their own contacts, so
each segment is one device in the extracted netlist. The rail stripes,
a bus at the bottom and a bar at the top form one tap ladder per diode.
The up diode's NWell is ringed by a P+ ring on VSS that joins the down
diode's ladder. The PAD stripes rise through Metal2 to Metal5 past the
top bar to a Metal5 bus, which is stacked up to TopMetal2. In B and C
one PAD piece sits over each segment, so every segment keeps its
contacts and its own stack of vias to the full Metal5 stripe.

2 Pins
======

The pins are listed in the following table. Coordinates are in um from
the lower left corner of the cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
     - Layer
     - Rectangle
   * - PAD
     - signal
     - TopMetal2 (Metal5 below it)
     - 4.400 51.470 28.260 55.470
   * - VDD
     - power
     - Metal5
     - 16.830 0.000 32.630 6.030 (D: top at 4.660)
   * - VSS
     - ground
     - Metal5
     - 0.030 0.000 15.830 6.030 (D: top at 4.660)

B and C have the pins of A. All four cells are LEF blocks (CLASS
BLOCK) with their wells tied inside. Their abstracts are
lef/esd_dual_a.lef to lef/esd_dual_d.lef.

Every layer lies inside the cell boundary (prBoundary), so a cell can be
placed against a neighbour that holds nSD or other implants at its edge.
Magic grows pSD 0.03 um past P+ Activ, so the ring and the outer rails
are drawn 0.03 um inside the left, bottom and right edges, and pSD ends
on the boundary. The VDD and VSS pins run down to the bottom edge.

3 Parameters
============

The generator, esd_dual::draw in magic/lib/esd_dual.tcl, takes the
parameters in the following table. Lengths are in um. A missing, unknown
or garbled parameter stops the build with a message, and no GDS is
written.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - style
     - A
     - metal style, A, B, C or D
   * - fingers
     - 2
     - PAD stripes per diode
   * - finger_width
     - 40.0
     - junction length per finger, the sum of its segments
   * - segments
     - 5
     - Activ segments per PAD stripe (8.0 um each)
   * - segment_space
     - 0.80
     - Activ space between segments (segment pitch 8.8 um)
   * - anode_width
     - 0.90
     - PAD stripe width (P+ up, N+ down)
   * - cathode_width
     - 4.00
     - rail stripe width, equal in every style
   * - gap
     - 0.50
     - Activ space from PAD stripe to rail stripe
   * - metal_space
     - 0.24
     - PAD-to-rail metal space on Metal1, and on every metal of A
   * - top_cathode
     - Metal5
     - highest metal of the rail stack
   * - cathode_offset
     - 0 0 0 0
     - extra PAD-to-rail space on Metal2 to top_cathode (D only)
   * - cut
     - (empty)
     - B and C: piece length of the PAD stripe, then of the rail stripe
       if it differs, on Metal1 to the level below top_cathode
   * - cut_gap
     - 0
     - B and C: gap between PAD pieces; cut + cut_gap must equal the
       segment pitch
   * - cut_shift
     - 0
     - C: shift of the rail pieces from the PAD pieces, above 0 and under
       the pitch; 0 in B
   * - bus_width
     - 4.00
     - rail bus at the bottom of each ladder
   * - bar_width
     - 1.00
     - rail bar at the top of each ladder
   * - ring_width
     - 1.00
     - outer P+ ring on VSS
   * - well_enclosure
     - 0.50
     - NWell beyond the up diode's ladder
   * - well_space
     - 0.50
     - NWell to the P+ ring and to the down diode's ladder
   * - pad_bus
     - 4.00
     - height of the PAD bus on Metal5 to TopMetal2

A shared rail stripe keeps cathode_width + (gap - metal_space) - 2 x
offset of metal on each level, and the generator refuses an offset that
leaves less than 0.30 um, the least that carries a via. It also refuses
a metal_space under 0.24 um. Every PAD and rail line is wider than
0.39 um and runs beside its neighbour for more than 1 um, so the
wide-line space of Metal2 to Metal5 (Mn.e, 0.24 um) applies on every
level, and it also meets that of Metal1 (M1.e, 0.22 um).

The generator also refuses a parameter set that does not match its
style. A and D take no cut, B and C take no offset, D needs an offset, B
has equal pieces and no shift, and C has a shift. A PAD piece must fit
on its segment with the contact inset, every piece must be at least
0.50 um long, and a rail piece must not end within metal_space of the
bus or the bar. In B and C, contacts are drawn only under Metal1 pieces,
and rail contacts keep 0.4 um from the contact rows of the bus and the
bar.

4 Metal styles
==============

The PAD-to-rail metal space of each style is given in the following
table, in um. The PAD stripe metal is 1.16 um wide on every level.

.. list-table::
   :header-rows: 1

   * - Level
     - esd_dual_a
     - esd_dual_d
     - Shared rail metal, D
   * - Metal1
     - 0.24
     - 0.24
     - 4.26
   * - Metal2
     - 0.24
     - 0.74
     - 3.26
   * - Metal3
     - 0.24
     - 1.24
     - 2.26
   * - Metal4
     - 0.24
     - 1.74
     - 1.26
   * - Metal5
     - 0.24
     - 1.74
     - 1.26

The offsets also pull the rail bus, the rail ends and the Metal5 outlet
to the VDD and VSS pins back from the PAD stack by the same amount, so
D's pins are lower than A's. The architecture asked for the D cathode to be
widened outward to keep its cross-section. That is not done, because a
shared rail has no outward side and the outer rails lie at the cell
edge, so each offset narrows the rail metal of D on that level.

B and C keep the A space of 0.24 um wherever a PAD piece faces a rail
piece, but they face each other over less length. The pieces on Metal1
to Metal4 are given in the following table, per segment pitch of
8.8 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - esd_dual_b
     - esd_dual_c
   * - PAD piece (um)
     - 4.8, centred on its segment
     - 4.8, centred on its segment
   * - rail piece (um)
     - 4.8, aligned with the PAD piece
     - 6.0, centred 4.4 um above the PAD piece
   * - gap between pieces (um)
     - 4.0
     - 4.0 (PAD), 2.8 (rail)
   * - PAD length facing a rail piece (um)
     - 4.8
     - 2.0 (1.0 at each end of the PAD piece)

Rail pieces that would run into the bus or the bar are clipped to the
ladder, so the lowest and highest rail pieces of C are shorter than
6.0 um.

5 Measured figures
==================

The figures below come from `make layers` (tools/layers.tcl, merged GDS
areas) and `signoff run signoff/pad.toml`, both run at the landing of
the wide-line spaces.

.. list-table::
   :header-rows: 1

   * - Figure
     - esd_dual_a
     - esd_dual_b
     - esd_dual_c
     - esd_dual_d
     - Source
   * - cell size (um)
     - 34.66 x 55.47
     - 34.66 x 55.47
     - 34.66 x 55.47
     - 34.66 x 55.47
     - LEF SIZE, prBoundary
   * - prBoundary area (um2)
     - 1922.590
     - 1922.590
     - 1922.590
     - 1922.590
     - make layers
   * - area figure (um2)
     - 1922.6
     - 1922.6
     - 1922.6
     - 1922.6
     - signoff lvs, CELL.area_um2
   * - Activ area (um2)
     - 1514.800
     - 1514.800
     - 1514.800
     - 1514.800
     - make layers
   * - pSD area (um2)
     - 881.669
     - 881.669
     - 881.669
     - 881.669
     - make layers
   * - NWell area (um2)
     - 843.360
     - 843.360
     - 843.360
     - 843.360
     - make layers
   * - diode junction, both diodes (um2)
     - 144.000
     - 144.000
     - 144.000
     - 144.000
     - make layers (Recog.diode)
   * - devices in LVS
     - 20
     - 20
     - 20
     - 20
     - signoff lvs
   * - wiring capacitance, all nets, klayout-pex (fF)
     - 233.4
     - 159.3
     - 153.0
     - 131.5
     - signoff pex, CELL.wiring_fF
   * - PAD to VDD and VSS, Magic (fF)
     - 359.1
     - 231.6
     - 177.6
     - 137.0
     - bench beol

The Activ, pSD and NWell areas are equal, the XOR of each of these
layers against esd_dual_a is empty, and Magic writes no nSD or nBuLay
in any cell. The Activ area and the junction area agree with a
calculation from the default parameters (tests/test_generator.tcl). Each
diode has 72 um2 of junction in ten 0.9 x 8.0 um segments. The wiring
figure is the whole capacitance of the klayout-pex netlist that signoff
signs off, VDD to VSS included. The Magic row is the PAD wiring
capacitance to the rails, from the BEOL capacitance study
(doc/beol_study.rst). The klayout-pex and Magic figures disagree, which
the study lists as open.

6 Verification
==============

All four cells pass the kit's KLayout DRC deck, Magic and netgen LVS
against the xschem netlist, the LEF check, the rebuilt-view check and
the check of the supplied klayout-pex netlist in `signoff run
signoff/pad.toml`, and the kit's KLayout LVS deck (tools/klvs.tcl).
The kit's deck reports no violation of the wide-line space rules (M1.e,
M1.f, M2.e to M5.f) in any layout (README, Known Issues), so `make
wide-space` checks them with tools/wide_space.drc, and all four cells
pass. The planted fault down_contacts_removed, which removes
every contact of one N+ segment of the down diode in esd_dual_a, is
caught by signoff's LVS.

`make layers` also checks that every layer of each cell, labels
included, lies inside its prBoundary, and tests/test_layers.tcl shows
that a copy of esd_dual_a with one pSD shape moved 5 nm out fails on
that edge. tests/test_beol_geometry.tcl measures the least PAD-to-rail
space on each metal of the built GDS, corners included. In esd_dual_d it
is 0.24, 0.74, 1.24, 1.74 and 1.74 um on Metal1 to Metal5, and a copy
with the Metal5 VDD metal moved 5 nm towards the PAD bus fails.

The following were not checked:

- antenna and density rules, which signoff does not run on these cells;
- wire resistance in Magic, whose resistance extraction ends with
  signal 11 on these diode-only cells, so the netlist with resistance
  comes from klayout-pex (make pex);
- ESD robustness and current density in the rails and buses. The
  current-spreading study (doc/current_spreading.rst) gives only the
  spread of current over the segments;
- a lost NWell tap, which LVS does not see (the fault
  up_tap_contacts_removed passes LVS and stands as a known miss);
- a rail stripe that loses its Metal2 together with its Via1 and Via2,
  which passes DRC and both LVS runs, because Metal1 and Metal3 still
  join the rail to the bus (Design Review, section 4);
- abutment with pad_rx and clamp_rc, which are not drawn yet.
