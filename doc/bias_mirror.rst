.. ----------------------------------------------------------------------
.. bias_mirror.rst  datasheet of the slice bias cell
.. ----------------------------------------------------------------------

==========================================
bias_mirror  VCM and VBN Bias
==========================================

1 Description
=============

bias_mirror makes the two bias rails of a slice row from one reference
current of 50 uA that flows into IREF. An lv NMOS diode (M1) takes IREF,
and M2 mirrors four times IREF into a 212.5 ohm rppd from VDD, whose
drop sets VCM = VDD - 0.05 V. M3 mirrors IREF into a PMOS diode (M4), and
M5 sends eight times IREF into VBN. VBN is the collector of a replica of
one input transistor (npn13G2, four emitters, base at VCM) above an NMOS
(M6) of half the rx_cml_in tail, so the loop sets VBN where the replica
carries 8 x IREF at the Vds it gets, and the full tail carries twice
that, 0.8 mA.

The VCM resistor is 212.5 ohm on 4 x IREF, not about 1 kohm on IREF. With
1 kohm the base current of the npn on VCM (nine at the routed block's
load) dropped about 13 mV at ss and 125 C and the VCM error missed the
10 mV row (23.0 mV in the schematic runs of the design).

The cell is 114 sites (54.72 x 15.12 um). The PMOS devices lie in the
NWell band, the NMOS devices, the resistor and the npn13G2 in the
substrate area. VCM and VBN reach the Metal5 tracks through via stacks,
so every cell of the row receives them by abutment.

2 Pins
======

The pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - IREF
     - Metal2
     - reference current, 50 uA into the pin (about 0.5 V)
   * - VCM
     - Metal5 track
     - input common mode, VDD - 0.05 V
   * - VBN
     - Metal5 track
     - tail gate of rx_cml_in
   * - VDD, VSS
     - Metal1 rails
     - supply

3 Measured figures
==================

The figures in the following table come from the bench bias_mirror
(benches/bias_mirror.sp, ideal 50 uA into IREF, four rx_term and
rx_cml_in slices on VCM and VBN) on the extracted netlists in ``signoff
run signoff/slice.toml`` of this landing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 25 C
     - ss -40 C
     - ss 125 C
     - Limit
   * - VCM error against VDD - 0.05 V (mV)
     - 2.12
     - 1.38
     - 2.90
     - at most 10
   * - tail current set in one rx_cml_in (mA)
     - 0.815
     - 0.757
     - 0.771
     - 0.68 to 0.92
   * - supply current at its own VDD pin, IREF apart (mA)
     - 0.683
     - 0.649
     - 0.658
     - stated only

The bench feeds bias_mirror from a VDD source of its own and IREF from
the slices' supply, so the supply current is the cell's own. The rows
also hold at tt at -40 C and 125 C and at ss at 25 C in the same run.

4 Standing power
================

The Liberty files give bias_mirror the power that it draws at its VDD
pin, the supply current times VDD. It comes from an operating point of
the extracted cell alone (char/static_power.tcl in ``make lib``), with an
ideal 50 uA into IREF from a source of its own and VCM and VBN unloaded,
at each corner's process, supply and temperature. ``make power``
(char/power_check.tcl) holds it within 5 % of the bench's supply current
times VDD, and within 10 % of the hand figure of section 5. The figures
of that run, on the ``signoff run signoff/slice.toml`` of this landing,
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating point (mA)
     - cell_leakage_power (mW)
     - bench x VDD (mW)
     - hand (mW)
   * - tt, 1.20 V, 25 C
     - 0.679
     - 0.815
     - 0.820 (-0.6 %)
     - 0.780 (+4.5 %)
   * - ss, 1.08 V, 125 C
     - 0.647
     - 0.699
     - 0.711 (-1.7 %)
     - 0.702 (-0.5 %)

The bench reads slightly more than the cell alone, because the base
currents of the four slices on VCM also flow in the VCM resistor.

5 Hand calculations
===================

With ideal mirrors the tail carries 2 x 8 x 50 uA = 0.800 mA. The
mirror ratios that the design runs found, M3/M1 of 1.014 and M5/M4 of
8.03 at tt, give 0.814 mA, against 0.815 mA measured. The VCM drop is
212.5 ohm x (4 x IREF + the base current of the npn on VCM). With the
M2 current of 221 uA of those runs, this gives an error of +2.14 mV at tt
against the +2.12 mV measured.

The cell draws three currents from VDD: 4 x IREF in the VCM resistor
(M2), IREF in the PMOS diode (M4) and 8 x IREF into VBN (M5). With ideal
mirrors that is 13 x 50 uA = 0.650 mA, or 0.780 mW at 1.20 V and
0.702 mW at 1.08 V. With the ratios and the M2 current above, 221 + 50.7
+ 8.03 x 50.7 uA gives 0.679 mA at tt, the figure of the operating point.

6 Verification
==============

signoff's drc, abutment, lvs, pex, lef, original, rebuilt and routed
checks pass for bias_mirror, and the kit's KLayout LVS deck matches it.
It has no logic, and its bench with binding rows stands in for the logic
and arcs checks. ``make power`` compares its Liberty power with the bench
and the hand figure (section 4). In the routed block one bias_mirror is placed in each
row, and the Metal4 bias straps join the rows, so the two cells drive
VCM and VBN in parallel. The bench covers one cell with four slices, not
this parallel case.
