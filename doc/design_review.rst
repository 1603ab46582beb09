.. ----------------------------------------------------------------------
.. design_review.rst  design review findings and their coverage
.. ----------------------------------------------------------------------

=========================
ciopadslice Design Review
=========================

1 Review
========

The architecture was reviewed before design work in three independent readings, each given only the requirements and the architecture. Every fault was reported with a concrete failing case, and the architecture was then fixed.

The findings are listed in the following table. Severity is blocker (the part can't be built as planned), major (a requirement would be missed or a check could not fail) or minor. The last column gives the test or run that covers each finding now, or the pending key of the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Style D with two fingers on a shared 1.8 um cathode stripe. The cathode metal left on Metal3 and above is 1.8 - 2 x (0.42 + offset) um, which is zero or less from a 0.5 um offset on.
     - blocker
     - Every rail stripe is 4.00 um wide in every style (default cathode_width). The generator refuses an offset that leaves under 0.30 um of cathode metal on a shared stripe.
     - tests/test_generator.tcl (the case just past 0.30 um) and ``signoff run signoff/pad.toml`` (DRC and LVS of esd_dual_d with offsets of 0.5, 1.0, 1.5 and 1.5 um on Metal2 to Metal5). The bench beol measures D's PAD-to-cathode space on the drawn layout as 0.71, 1.21, 1.71 and 1.71 um on Metal2 to Metal5, each over about 178 um of facing cathode metal per diode (doc/beol_study.rst, section 2.3).
   * - R2
     - Per-finger TLP ratio of a symmetric two-finger cell. The antenna diode models put kilohms in series with each finger against milliohms of metal, and NWell and substrate extract as one node, so every style reads 1.000.
     - major
     - Kit ESD diode models in the study's own netlist, 5 segments per PAD stripe and a one-sided-feed run. A ranking that still fails is listed as a miss.
     - Segments drawn in esd_dual_a and esd_dual_d (20 devices per cell in LVS). Study not built yet (ciopadslice:study:tlp, pad:spec:tlp_*)
   * - R3
     - rx_cml_in at ss and -40 C. Vbe of npn13G2 is 0.91 to 0.945 V instead of 0.74 V, the emitter node falls to about 0.17 V and a 0.2 V tail leaves saturation. The swing margin was 0.26 to 0.29 V against a 0.25 V floor.
     - major
     - VCM = VDD - 0.05 V, tail Vdsat at most 0.12 V at ss, 0.8 mA into 375 ohm loads and a swing of at least 0.25 V at every corner. The ss rows run at -40 C and at 125 C.
     - Not built yet (ciopadslice:cell:rx_cml_in)
   * - R4
     - Routed block without fillers. NWell gaps of 0.48 um break NW.b (0.62 um), and horizontal rails and bias tracks on Metal2 and Metal4 (vertical in the kit's tech LEF) block the router.
     - major
     - rx_fill_1, _2, _4 and _8 carry rails, taps, NWell and both tracks. Rails are on Metal1 and bias tracks on Metal5 (horizontal).
     - Not built yet (ciopadslice:cell:rx_fill_*, ciopadslice:block:routed)
   * - R5
     - ff corner on the slice configuration. Kind "cells" needs Liberty per corner and only tt and ss Liberty exists, so the run can't be configured.
     - minor
     - The slice is signed off at tt and ss. ff on the slice is a listed open item.
     - Not built yet (ciopadslice:corner:slice_ff, ciopadslice:config:slice)
   * - R6
     - A 200 um NMOS rail clamp in the slice row holds 0.09 to 0.5 A against the 1.33 A of 2 kV HBM, and 1 um Metal1 rails add 0.054 ohm per um.
     - major
     - clamp_rc is a pad-side block of about 1 mm NMOS on 10 um Metal5 and TopMetal1 buses. VDD - VSS must stay at most 3.0 V at 1.33 A (tt), and a 1 us VDD ramp must not trigger it.
     - Rows clamp_hold and clamp_ramp in signoff/pad.toml. Cell not built yet (ciopadslice:cell:clamp_rc, pad:spec:clamp_*)
   * - R7
     - Taper gain with a min of 0. Signoff's min is inclusive and a layer pulled back to minimum spacing gains exactly 0, so the planted fault passes.
     - minor
     - The reduction and every taper gain have a floor of 2% of C_A.
     - Rows beol_reduction and beol_gain_metal2 to beol_gain_metal5 of the bench beol in signoff/pad.toml, which passed with gains of 14.6 to 21.1 % of C_A. The fault d_cathode_pulled_back made beol_gain_metal3 fail in the same run. tests/test_beol.tcl computes gains of 1.99 % and 2.01 % on either side of the floor.
   * - R8
     - TLP on the unchanged netlist at the rewritten netlist's amplitude. Kilohms per finger push PAD to the opposite diode's breakdown (about 11.6 V), so the current flows the wrong way.
     - minor
     - Both netlists use the same source amplitude, and a run fails where less than 99% of the PAD current flows in the intended diode.
     - Row tlp_intended_share in signoff/pad.toml. Bench not built yet (pad:spec:tlp_*)
   * - R9
     - S21 of the demonstrator with antenna models. The series resistance hides the junction, so one section reads 1.2 fF at 10 GHz against 55 fF of junction and both builds look alike.
     - major
     - Kit ESD diode models in the AC study, inductors sized on wiring plus junction capacitance and the port DC at VCM, so the port draws no bias current.
     - Not built yet (ciopadslice:study:sparam, ciopadslice:cell:rx_demo_a, ciopadslice:cell:rx_demo_d)
   * - R10
     - CI budget. Benches run once per corner (x3), studies run in tests and again in signoff, and LVS, faults and rate runs were not counted, so the sum passed 60 minutes.
     - major
     - Partly fixed. .ci/run prints the measured time of each step, and studies run only inside signoff as benches. The capacitance bench carries no_corners, which only excuses figures that are equal at every corner, so signoff still runs it at tt, ss and ff and once more under the fault d_cathode_pulled_back. The measured budget replaces the estimate as studies land.
     - The CI log of each landing. At the landing of the dual diodes, .ci/run on a clean clone took 20 s to install, 2 s to build and 51 s for make test. At the landing of the BEOL study, on a clean clone limited to 2 cores (taskset -c 0,1), it took 22 s to install, 2 s to build and 241 s for make test, of which signoff's spec check took 75 s and its faults 102 s.

2 Points that held
==================

The review also found that rx_term gives 93.8 to 106 ohm differential over the rppd corners, that cml2cmos works from the CML common mode and that every corner is one that signoff accepts. The 60 um pad opening meets the pad rules, the Metal5 track spacing meets the metal rules, and removing the contacts of a down-diode N+ finger makes LVS fail.

3 Known miss
============

On the up diode the rail side is the NWell, which is one net for every finger. A tap stripe that loses its contacts is therefore no open for LVS, and the extraction gives the well no resistance, so the current ratio cannot see it either.

The case is kept as the fault up_tap_contacts_removed in signoff/pad.toml. Its patch (tests/faults/up_tap_contacts_removed.patch) removes the contacts of the middle NWell tap stripe of the up diode in esd_dual_a. When run, signoff's LVS passed the patched cell with no item going from pass to fail, and the kit's KLayout deck matched it too, as the review expected. The fault stays listed as pad:faults:up_tap_contacts_removed. The down-diode case (tests/faults/down_contacts_removed.patch) is caught by signoff's LVS.
