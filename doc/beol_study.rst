.. ----------------------------------------------------------------------
.. beol_study.rst  BEOL capacitance of the dual-diode styles
.. ----------------------------------------------------------------------

====================================
ciopadslice BEOL Capacitance Study
====================================

1 Method
========

Style D of the dual diode (esd_dual_d) pulls the rail-side metal away from the PAD stripes by 0.5, 1.0, 1.5 and 1.5 um on Metal2 to Metal5, while Metal1 and the whole FEOL are those of style A (esd_dual_a). The study measures what the taper saves in PAD capacitance at equal FEOL, the way the tapered-metal paper argues it in its section III.

The BEOL capacitance of a style is the sum of the extracted wiring capacitors between PAD and every AC-ground net. In Magic's extraction the substrate is tied to VSS by the cell's P+ ring, so the ground nets are VDD and VSS. klayout-pex keeps the substrate apart as VSUBS, which is then a third ground net. Junction capacitance sits in the diode models and is not part of this sum. It enters only the 1 MHz AC comparison of section 2.5.

The study is the bench beol in signoff/pad.toml (study/beol_bench.tcl). The netlist that signoff signs off for these cells is klayout-pex's (make pex), so the bench has every style extracted by Magic through ``signoff extract`` with -D pex=, which gives signoff's own Magic netlist. A fault planted in the layout therefore reaches the figures. The bench then builds and extracts the variants itself, and reads the klayout-pex figures of section 2.4 from the signed-off netlist. Styles B and C (esd_dual_b and esd_dual_c) are printed beside A and D. The wiring capacitance and the drawn areas do not depend on the corner, so the rows of the bench run at the typical corner only and signoff runs the bench once. The 1 MHz AC comparison of section 2.5 depends on the corner through the junctions, and it is the bench beol_ac, which extracts the four styles in the same way and runs at every corner.

Each taper gain comes from a variant of esd_dual_d that is built by the same generator with one metal's cathode offset set to zero (tools/magic.sh with CIOPAD_FLAT_METAL) and extracted by ``signoff extract``. The gain is the variant's PAD capacitance less C_D, in percent of C_A.

2 Results
=========

Every figure in this section comes from one run, ``signoff run signoff/pad.toml`` at the landing of the wide-line spaces, bench beol at the tt corner (build/signoff/pad/spec/beol/tt/command.log), except where a table or a sentence names another corner or run.

2.1 A against D
---------------

The PAD wiring capacitance of both styles is given in the following table. The paper reports 30 % for its structure D at 28 GHz (its Table V). That figure is printed beside the result as a reference and is never a pass mark.

=========================  ==========  ===========
Figure                     Magic       klayout-pex
=========================  ==========  ===========
C_A (fF)                   359.1       194.0
C_B (fF)                   231.6       129.0
C_C (fF)                   177.6       115.0
C_D (fF)                   137.0       93.6
(C_A - C_D) / C_A (%)      61.8        51.7
=========================  ==========  ===========

B and C lower the PAD capacitance too, by cutting Metal1 to Metal4, and C more than B because its rail pieces face a PAD piece over 2.0 um of the 8.8 um period instead of 4.8 um. D stays lowest. The B and C figures are printed only. The klayout-pex column comes from the netlist with resistance that signoff signs off (resistor nodes of a net folded into the net).

The drawn FEOL of the two cells is equal, as the following table shows. nSD is not drawn in either cell, because the kit forms N+ where pSD is absent. The spec row beol_feol_equal holds the sum of the absolute differences to 0 um2.

=======  ============  ============
Layer    A (um2)       D (um2)
=======  ============  ============
Activ    1514.800      1514.800
pSD      881.669       881.669
nSD      0             0
NWell    843.360       843.360
=======  ============  ============

2.2 Taper gain per metal
------------------------

The following table lists, for each metal, the PAD capacitance of D with that metal's offset set to zero and the gain over D. The floor of every gain is 2 % of C_A (7.2 fF).

======  =================  ==================
Metal   Variant (fF)       Gain (% of C_A)
======  =================  ==================
Metal2  186.5              13.77
Metal3  201.3              17.92
Metal4  213.3              21.24
Metal5  212.1              20.92
======  =================  ==================

2.3 Equation (1) against extraction
-----------------------------------

Equation (1) of the paper, C_M = e0 * ed * t_m / d_s, is evaluated per metal with t_m and ed read from the kit's typical interconnect stack (sg13g2_typ.itf in the kit's parasitics folder) and d_s measured on the drawn layout (study/beol_geometry.py, the PAD-to-VDD space with the longest facing run). The Magic column is the kit's nominal sidewall rule, cap / (d_s + offset). The extracted column is the PAD-to-VDD capacitance of a copy of the cell that holds that metal alone, extracted by Magic with signoff's settings (tools/extract.sh), divided by the facing length. The comparison is printed only and gates nothing.

The per-metal coupling in aF per um of facing length is given in the following table.

======  =====  ======  ======  ====  ========  =====  =========
Metal   Style  d_s     t_m     ed    Eq. (1)   Magic  Extracted
======  =====  ======  ======  ====  ========  =====  =========
Metal1  A      0.240   0.420   4.1   63.5      157.0  151.2
Metal2  A      0.240   0.490   4.1   74.1      198.0  195.1
Metal3  A      0.240   0.490   4.1   74.1      193.2  188.4
Metal4  A      0.240   0.490   4.1   74.1      203.0  206.4
Metal5  A      0.240   0.490   4.1   74.1      203.6  204.3
Metal1  D      0.240   0.420   4.1   63.5      157.0  151.2
Metal2  D      0.740   0.490   4.1   24.0      58.0   57.7
Metal3  D      1.240   0.490   4.1   14.3      31.5   31.4
Metal4  D      1.740   0.490   4.1   10.2      28.4   28.5
Metal5  D      1.740   0.490   4.1   10.2      30.2   30.2
======  =====  ======  ======  ====  ========  =====  =========

The extraction follows the kit's rule to within 4 %, and both lie 2.2 to 3.0 times above equation (1), which has no fringe term. Metal1 is the same in both styles, as it must be.

2.4 Magic against klayout-pex
-----------------------------

klayout-pex 0.6.12 with its 2.5D engine reads 46 % less than Magic on A and 32 % less on D, so the two extractions disagree by more than the 15 % that the study expects. Both agree on the direction and size of the saving (52 % and 62 %). A separate klayout-pex run on A, with the settings of tools/kpex.sh and its capacitance report (--report-caps), gives 87.3 of its 94.8 fF between PAD and VDD as same-layer sidewall coupling, about 99 aF/um on Metal2 at 0.24 um over the 181.64 um facing length, against the 195 aF/um that Magic extracts there. The disagreement is listed in signoff/pending as ciopadslice:study:beol_kpex_agreement.

2.5 The kit's ESD pair
----------------------

The PAD capacitance including the junctions was measured in ngspice AC at 1 MHz with PAD at VDD - 0.05 V (study/pad_cap.tcl), beside that of the kit's diodevdd_4kv and diodevss_4kv at the same bias. The following table gives it at the three corners of signoff/pad.toml (bench beol_ac). This is a comparison, not a pass mark.

=======  ===========  ===========  ==============  ========  ========
Corner   A (fF)       D (fF)       Kit pair (fF)   A / kit   D / kit
=======  ===========  ===========  ==============  ========  ========
tt       477.2        255.1        108.2           4.41      2.36
ss       488.4        266.4        116.9           4.18      2.28
ff       470.1        248.1        101.5           4.63      2.44
=======  ===========  ===========  ==============  ========  ========

With the wiring capacitors removed from the extracted netlist, the 20 antenna diodes of either cell give 118.1 fF at tt (a separate run of study/pad_cap.tcl on the netlists of that run), near the kit pair's 108.2 fF. The difference to the kit pair is therefore the wiring of section 2.1. With the junctions included, D is 46.5 % below A at tt.

3 Verification
==============

The spec rows beol_reduction, beol_feol_equal and beol_gain_metal2 to beol_gain_metal5 are judged by signoff on the figures of section 2, and every one passed in the run named there. The fault d_cathode_pulled_back (tests/faults/d_cathode_pulled_back.patch) sets the Metal3 offset of esd_dual_d to zero in a copy of the project, and signoff reported the row beol_gain_metal3 failing under it, as it must.

The following tests cover the study's own code.

* tests/test_beol.tcl: the netlist reader on missing, empty, garbled, truncated and non-numeric input, a substrate node that is not named as ground, two netlists with unequal capacitance in both orders, gains of 1.99 % and 2.01 % of C_A on either side of the floor, the interconnect-stack and Magic-rule readers, equation (1) by hand, and the Metal1 hand check below.
* tests/test_beol_geometry.tcl: facing space and length of both cells, the Metal1 facing length of A against the generator's parameters (178.48 um per net), and failing inputs.
* tests/test_kpex.tcl and tests/test_pad_cap.tcl: the second extraction and the AC tool, including a junction capacitance worked out from the model's parameters.

The Metal1 hand check takes the PAD-to-VDD coupling of A's Metal1 alone. Equation (1) gives 63.5 aF/um and the coplanar-strip fringe of both faces, e0 * ed * K(k') / K(k) with k = s / (s + 2w) for the 1.16 um anode metal, gives 86.7 aF/um. Over the 178.48 um facing length this is 26.8 fF by hand, and Magic extracts 27.0 fF (a separate run of the test's steps on the build of the run of section 2). The test passes within a ratio of 0.75 to 1.33, which a factor of 2 cannot meet.

4 Limits of the Study
=====================

The study has the following limits.

* The AC comparison uses the antenna diode models, which are fitted in reverse bias. At 1 MHz their series resistance does not matter.
* The paper's 30 % is a measured S-parameter figure of a different process and includes its junction and pad. The study's figures are extractions of this cell alone.
