.. ----------------------------------------------------------------------
.. current_spreading.rst  current spreading of the dual-diode styles
.. ----------------------------------------------------------------------

====================================
ciopadslice Current-Spreading Study
====================================

1 Method
========

In "RF/High-Speed I/O ESD Protection: Co-optimizing Strategy Between BEOL Capacitance and HBM Immunity in Advanced CMOS Process" (sections III.D and IV), the cut-metal styles B and C fail TLP earlier than A and D, and the failure analysis places the damage where the current crowds. This study uses the spread of current over the diode segments as a proxy for that crowding. Each PAD stripe of every style is split into five Activ segments, so each diode has ten segments in two fingers, and each segment is one device in the extracted netlist.

The study drives the extracted netlist of each style (esd_dual_a to esd_dual_d) with a TLP-like pulse from a 50 ohm source. The pulse rises in 2 ns and is 100 ns wide. VDD and VSS are held at 0 V. PAD positive drives the up diode into VDD, and PAD negative draws from VSS through the down diode. The plateau is DC for the cell, so the source amplitude for 0.5, 1 and 1.33 A is set from an operating point with the current forced into PAD (the PAD voltage plus 50 ohm times the current). The current of every segment is read through a 0 V source in series with it and averaged over 70 to 90 ns.

The figures are the largest over the smallest current, over the ten segments of the intended diode (segment ratio) and over its two fingers (finger ratio). The spec rows rank A and D more uniform than B and C at 1 A. The rank figure is min(B, C) / max(A, D) of the segment ratios, with a floor of 1.01 so that a tie fails. Two more rows take the same rank over the finger ratios.

The netlist is the one that signoff signs off, written by klayout-pex 2.5D with resistance and capacitance (tools/kpex.sh), because Magic's resistance extraction fails on these cells. The study works on its own copy. The kit's antenna diodes are fitted in reverse bias only, and their series resistance gives kilohms per segment. The copy therefore replaces every dpantenna by diodevdd_mod and every dantenna by diodevss_mod from the kit's ESD model file, with the same area and perimeter. The unchanged netlist is run at the same source amplitude and printed beside, always at 25 C. On the antenna models ngspice 45 makes no progress on its pulse at 125 C (seen with the tt and with the ss libraries) and stops with a timestep too small at -40 C (ff, in the first signoff run of the study's landing), while at 25 C each run ends in about 10 s. A run of the rewritten netlist in which less than 99 % of the PAD current flows in the intended diode fails.

The study is the bench tlp in signoff/pad.toml (study/tlp_bench.tcl, with the procedures in study/tlp.tcl). signoff runs it at the tt, ss and ff corners. Each run is a transient of 90 ns in ngspice with the KLU solver and one thread.

2 Results
=========

Unless a section says otherwise, the figures of this section come from the tt run (25 C, the kit's typical diode models) of the bench tlp in ``signoff run signoff/pad.toml`` at the landing of the wide-line spaces, on the netlists of ``make pex`` of that landing (build/signoff/pad/spec/tlp/tt/command.log).

2.1 Segment and finger ratios
-----------------------------

The ratios of every style, polarity and amplitude are given in the following table. The share is the part of the PAD current that flows in the intended diode, and it was 100.00 % in every run.

=====  =====  ===========  ==========  =======  =============  ============
Style  Diode  Current (A)  Source (V)  PAD (V)  Segment ratio  Finger ratio
=====  =====  ===========  ==========  =======  =============  ============
A      up     0.50         28.30       3.296    1.0574         1.0303
A      up     1.00         55.59       5.595    1.0578         1.0306
A      up     1.33         73.61       7.106    1.0580         1.0306
A      down   0.50         27.73       2.725    1.0807         1.0418
A      down   1.00         54.41       4.410    1.0821         1.0425
A      down   1.33         72.01       5.514    1.0825         1.0427
B      up     0.50         28.43       3.434    1.1928         1.0285
B      up     1.00         55.87       5.871    1.1944         1.0287
B      up     1.33         73.97       7.474    1.1948         1.0288
B      down   0.50         27.86       2.860    1.2767         1.0386
B      down   1.00         54.68       4.682    1.2818         1.0391
B      down   1.33         72.38       5.875    1.2831         1.0393
C      up     0.50         28.43       3.434    1.1928         1.0285
C      up     1.00         55.87       5.871    1.1944         1.0287
C      up     1.33         73.97       7.474    1.1948         1.0288
C      down   0.50         27.86       2.860    1.2767         1.0386
C      down   1.00         54.68       4.682    1.2818         1.0391
C      down   1.33         72.38       5.875    1.2831         1.0393
D      up     0.50         28.30       3.296    1.0574         1.0303
D      up     1.00         55.59       5.595    1.0578         1.0306
D      up     1.33         73.61       7.106    1.0580         1.0306
D      down   0.50         27.73       2.725    1.0807         1.0418
D      down   1.00         54.41       4.410    1.0821         1.0425
D      down   1.33         72.01       5.514    1.0825         1.0427
=====  =====  ===========  ==========  =======  =============  ============

In every style the highest segment current flows in segment 5, next to the PAD bus at the top of the stripes, and the lowest in segment 1 at the bottom. For the up diode they are up_f1_s5 and up_f2_s1, and for the down diode down_f2_s5 and down_f1_s1. The ratios barely move with the amplitude, because the model's series resistance (289.6 ohm um2 for the up diode, 40 ohm per segment) ballasts each segment and is linear.

A and D give the same figures to every printed digit, and so do B and C. The proxy sees only the PAD-side metal (section 3). D differs from A only in its rail metal, and C differs from B only in its rail pieces. B and C read higher because only their Metal5 runs the full length of the PAD stripe, so the current runs along the stripe mainly in one metal instead of five.

The rank figures at 1 A are given in the following table. The segment ranks pass their rows. Per finger, B and C are slightly more uniform than A and D, so the finger rank misses the 1.01 floor in both polarities. The higher stripe resistance of B and C ballasts each finger against the uneven feed of the PAD bus. The finger rank rows stay in signoff/pad.toml and stand in signoff/pending.

=====  ============  ===========  ============================
Diode  Segment rank  Finger rank  Spec row
=====  ============  ===========  ============================
up     1.1291        0.9982       tlp_rank_up, at least 1.01
down   1.1846        0.9968       tlp_rank_down, at least 1.01
=====  ============  ===========  ============================

2.2 Unchanged netlist
---------------------

The unchanged netlist, with the antenna diodes, gives the figures below at the same source amplitude. The table lists the 1 A runs. Over all three amplitudes the PAD voltage is 26.8 to 70.8 V and the share 57.5 to 78.3 %. The segment ratio is at most 1.0005 in every style, because the antenna model's series resistance swamps the metal. From the PAD voltage and the intended current of style A at 1 A (up), that is about 16 kohm per segment. PAD rises until the opposite diode conducts in breakdown, so every run is below the 99 % floor. That is why the study rewrites the models.

=====  =====  ===============  =======  =========  =============
Style  Diode  PAD current (A)  PAD (V)  Share (%)  Segment ratio
=====  =====  ===============  =======  =========  =============
A      up     0.0466           53.26    68.61      1.0001
A      down   0.0435           52.23    60.72      1.0001
B      up     0.0469           53.53    68.56      1.0005
B      down   0.0438           52.49    60.66      1.0004
C      up     0.0469           53.53    68.56      1.0005
C      down   0.0438           52.49    60.66      1.0004
D      up     0.0466           53.26    68.61      1.0001
D      down   0.0435           52.23    60.72      1.0001
=====  =====  ===============  =======  =========  =============

2.3 One-sided feed
------------------

To show that the ratio can move, one run per style feeds the pulse at the PAD node of the lowest segment of finger 1 of the up diode instead of at the PAD pin, at the 1 A source amplitude. The current now has to spread from one corner of the diode along the stripes. The ratios rise from 1.058 to 1.326 (A and D) and from 1.194 to 1.874 (B and C), as the following table shows.

=====  =============  ============  =======================
Style  Segment ratio  Finger ratio  Segment ratio, PAD feed
=====  =============  ============  =======================
A      1.3259         1.2147        1.0578
B      1.8739         1.4741        1.1944
C      1.8739         1.4741        1.1944
D      1.3259         1.2147        1.0578
=====  =============  ============  =======================

2.4 Hand check
--------------

One segment current is compared with a hand calculation. For style A at 1 A, the up diode's ten segments are taken as equal diodes (diodevdd_mod, 7.2 um2 each) in parallel behind the 50 ohm source. Each carries i, with V_source = 50 x 10 i + n V_T ln(1 + I_d / (IS x area)) + RS / area x i, where i = I_d / (1 + sqrt(I_d / (IKF x area))) is the model's high-injection knee. The equation is solved for i by bisection (tlp::hand_segment). IS is taken at the model's nominal temperature, which matters little beside the 500 ohm of source that each segment sees.

=======================================  ======
Figure                                   Value
=======================================  ======
hand calculation, one segment (mA)       100.98
simulated mean of the ten segments (mA)  100.00
hand over simulated                      1.0098
=======================================  ======

The hand figure is about 1 % above the simulated mean, because it leaves out the metal. A simulated current wrong by a factor of 2 would give 0.5 or 2. In tests/test_tlp.tcl, the hand calculation meets a value worked out separately within 1 %, while a doubled RS moves it by about 6 % and a junction turned the wrong way by far more.

2.5 Solver
----------

The bench uses ngspice's KLU solver, which is about five times faster on these netlists. The pulse of style A, up diode, 1 A was run twice on the netlist of the run named above, outside the bench, from one deck that differed only in ``.options klu`` against ``.options sparse``. The PAD current, the PAD voltage and all ten segment currents of the up diode agreed to all seven printed digits (1.000000 A, 5.594577 V, and 102.9936 mA and 97.36272 mA for the highest and lowest segment). The run took 22 s with KLU and 112 s without it, each on one core.

2.6 Corners
-----------

The bench tlp ran at the three corners of signoff/pad.toml in the same signoff run (build/signoff/pad/spec/tlp/CORNER/command.log). The ESD diode models have no corner, so only the temperature moves the figures, as the following table shows.

======  =======  ===========  ===========  =============  ==============  ==================
Corner  Temp     Rank, up     Rank, down   Finger, up     Finger, down    Hand / simulated
======  =======  ===========  ===========  =============  ==============  ==================
tt      25 C     1.1291       1.1846       0.99824        0.99676         1.0098
ss      125 C    1.1287       1.1835       0.99825        0.99680         1.0022
ff      -40 C    1.1294       1.1853       0.99823        0.99674         1.0146
======  =======  ===========  ===========  =============  ==============  ==================

The intended share was 100 % at every corner, and the unchanged netlist (at 25 C) gave at least 57.5 %.

3 Limits of the Proxy
=====================

The ratio is a proxy, and it sees less than the paper's failure analysis. The following are not in it.

- The extraction gives the NWell and the substrate no resistance. Each diode's rail side is one node (VDD for the up diode, VSS for the down diode), so the rail metal carries no segment current. B and C differ only in their rail pieces, so the study cannot tell them apart, and their ratios are equal to four places.
- klayout-pex attaches each diode terminal to the conductor that overlaps it most. In A and D that is the Metal1 stripe. In B and C it is the full Metal5 stripe, because the Metal1 piece covers 4.8 um of the 8.0 um segment. The current of a B or C segment therefore enters at Metal5, and the pieces, their vias and their contacts carry none of it in the netlist. The proxy sees the lost Metal1 to Metal4 conductance along the PAD stripe, which is what ranks B and C below A, but not the crowding in the pieces and their vias.
- Contact resistance is not extracted (klayout-pex has no Cont conductor), and every segment has the same via stack, so neither shifts the ratio.
- There is no self-heating and no current-density limit. A ratio says where current gathers, not at what current a segment fails.
- A tap stripe that loses its contacts is invisible, because the NWell is one node. This is the known miss up_tap_contacts_removed (doc/design_review.rst).

4 Verification
==============

The ratio, share, rank and hand-check procedures are tested in tests/test_tlp.tcl, with unequal currents in both orders, values just past the 1.01 and 99 % floors, a single segment, zero and negative currents, and missing and garbled input. The bench is also run there end to end on a small netlist whose feed resistors fix which segment carries the most. The naming of the segments by position is tested in tests/test_kpex.tcl.

In the signoff run named in section 2, the rows tlp_rank_up, tlp_rank_down and tlp_intended_share passed at all three corners. The rows tlp_finger_rank_up and tlp_finger_rank_down failed at every corner and stand in signoff/pending, with two open items of the study, the terminal attachment of section 3 (ciopadslice:study:tlp_pieces) and the temperature of the unchanged netlist of section 1 (ciopadslice:study:tlp_unchanged_temp).
