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
     - tests/test_generator.tcl (the case just past 0.30 um) and ``signoff run signoff/pad.toml`` (DRC and LVS of esd_dual_d with offsets of 0.5, 1.0, 1.5 and 1.5 um on Metal2 to Metal5). The bench beol measures D's PAD-to-cathode space on the drawn layout as 0.74, 1.24, 1.74 and 1.74 um on Metal2 to Metal5, each over about 178 um of facing cathode metal per diode (doc/beol_study.rst, section 2.3).
   * - R2
     - Per-finger TLP ratio of a symmetric two-finger cell. The antenna diode models put kilohms in series with each finger against milliohms of metal, and NWell and substrate extract as one node, so every style reads 1.000.
     - major
     - Kit ESD diode models in the study's own netlist, 5 segments per PAD stripe and a one-sided-feed run. A ranking that still fails is listed as a miss.
     - Bench tlp in signoff/pad.toml with the rows tlp_rank_up and tlp_rank_down, which the segment ranks pass (1.126 and 1.181 at 1 A, tt), and tests/test_tlp.tcl. The one-sided feed moves A's segment ratio from 1.056 to 1.319. The finger ranks (0.998 and 0.997) miss and stand in signoff/pending. The proxy sees only PAD-side metal, so A and D read alike, and so do B and C (doc/current_spreading.rst).
   * - R3
     - rx_cml_in at ss and -40 C. Vbe of npn13G2 is 0.91 to 0.945 V instead of 0.74 V, the emitter node falls to about 0.17 V and a 0.2 V tail leaves saturation. The swing margin was 0.26 to 0.29 V against a 0.25 V floor.
     - major
     - VCM = VDD - 0.05 V, tail Vdsat at most 0.12 V at ss, 0.8 mA into 375 ohm loads and a swing of at least 0.25 V at every corner. The ss rows run at -40 C and at 125 C.
     - The bench headroom in signoff/slice.toml on the extracted cells, at tt and ss at -40, 25 and 125 C. At ss and -40 C the tail carries 0.757 to 0.826 mA, the swing is 0.315 V (small input) and the tail Vds 0.169 V (doc/rx_cml_in.rst).
   * - R4
     - Routed block without fillers. NWell gaps of 0.48 um break NW.b (0.62 um), and horizontal rails and bias tracks on Metal2 and Metal4 (vertical in the kit's tech LEF) block the router.
     - major
     - rx_fill_1, _2, _4 and _8 carry rails, taps, NWell and both tracks. Rails are on Metal1 and bias tracks on Metal5 (horizontal). The NWell of every row cell reaches 0.24 um past each side, so a one-site filler meets the NWell width rule alone.
     - The routed block rx_block, in which signoff's routed check passed DRC and LVS with every gap filled and no router violation, and signoff's drc and abutment checks of the fillers in signoff/slice.toml (doc/slice_template.rst, section 6).
   * - R5
     - ff corner on the slice configuration. Kind "cells" needs Liberty per corner and only tt and ss Liberty exists, so the run can't be configured.
     - minor
     - The slice is signed off at tt and ss. ff on the slice is a listed open item.
     - signoff/slice.toml has the corners tt and ss with Liberty for each. ff stays listed as ciopadslice:corner:slice_ff.
   * - R6
     - A 200 um NMOS rail clamp in the slice row holds 0.09 to 0.5 A against the 1.33 A of 2 kV HBM, and 1 um Metal1 rails add 0.054 ohm per um.
     - major
     - clamp_rc is a pad-side block of about 1 mm NMOS on 10 um Metal5 and TopMetal1 buses. VDD - VSS must stay at most 3.0 V at 1.33 A (tt), and a 1 us VDD ramp must not trigger it.
     - clamp_rc, a pad-side block of 1000 um lv NMOS on Metal5 and TopMetal1 buses 15.5 um wide (doc/clamp_rc.rst). The bench clamp of signoff/pad.toml runs the whole 2 kV HBM pulse, through which VDD - VSS peaks at 2.104 V (tt), 2.675 V (ss) and 1.805 V (ff) against the row clamp_hold's 3.0 V, and the power-up ramp, on which the clamp draws at most 0.329 mA (ss) against clamp_ramp's 1 mA, in the clean-clone CI run of this landing. The first layout's metal between the buses and the NMOS dropped 0.8 V at the peak and put ss at 3.36 V; the redrawn array drops at most 0.10 V on each side.
   * - R7
     - Taper gain with a min of 0. Signoff's min is inclusive and a layer pulled back to minimum spacing gains exactly 0, so the planted fault passes.
     - minor
     - The reduction and every taper gain have a floor of 2% of C_A.
     - Rows beol_reduction and beol_gain_metal2 to beol_gain_metal5 of the bench beol in signoff/pad.toml, which passed with gains of 14.6 to 21.1 % of C_A. The fault d_cathode_pulled_back made beol_gain_metal3 fail in the same run. tests/test_beol.tcl computes gains of 1.99 % and 2.01 % on either side of the floor.
   * - R8
     - TLP on the unchanged netlist at the rewritten netlist's amplitude. Kilohms per finger push PAD to the opposite diode's breakdown (about 11.6 V), so the current flows the wrong way.
     - minor
     - Both netlists use the same source amplitude, and a run fails where less than 99% of the PAD current flows in the intended diode.
     - Row tlp_intended_share in signoff/pad.toml, 100 % in every run of the rewritten netlist. The unchanged netlist at the same amplitude gave 57.5 to 78.3 % with PAD at 26.8 to 70.7 V, as the review expected (doc/current_spreading.rst, section 2.2).
   * - R9
     - S21 of the demonstrator with antenna models. The series resistance hides the junction, so one section reads 1.2 fF at 10 GHz against 55 fF of junction and both builds look alike.
     - major
     - Kit ESD diode models in the AC study, inductors sized on wiring plus junction capacitance and the port DC at VCM, so the port draws no bias current.
     - Not built yet (ciopadslice:study:sparam, ciopadslice:cell:rx_demo_a, ciopadslice:cell:rx_demo_d)
   * - R10
     - CI budget. Benches run once per corner (x3), studies run in tests and again in signoff, and LVS, faults and rate runs were not counted, so the sum passed 60 minutes.
     - major
     - Fixed. .ci/run prints the measured time of each step, and studies run only inside signoff as benches. The rows of the capacitance bench run at the typical corner only, because its figures are equal at every corner, so signoff runs it once and once more under the fault d_cathode_pulled_back. Its corner-dependent AC comparison is the small bench beol_ac. The measured budget replaces the estimate as studies land, and U5 gives the budget of the later parts.
     - The CI log of each landing. At the landing of the dual diodes, .ci/run on a clean clone took 20 s to install, 2 s to build and 51 s for make test. At the landing of the BEOL study, on a clean clone limited to 2 cores (taskset -c 0,1), it took 22 s to install, 2 s to build and 241 s for make test, of which signoff's spec check took 75 s and its faults 102 s. At the landing of styles B and C and the current-spreading study, on a clean clone limited to 2 cores, it took 29 s to install, 568 s to build (mostly the four klayout-pex runs) and 1255 s for make test, of which signoff's spec check took 849 s and its faults 322 s, 30.9 min in all. After the dual diodes were moved inside their boundary, on a clean clone limited to 2 cores, it took 27 s to install, 476 s to build and 1234 s for make test, of which signoff's spec check took 818 s and its faults 319 s.

2 Second review
===============

A second reading of the plan, by the same method, gave the four cases S1 to S4. The changes made for them were read once more, with short DC decks on the kit's models, which gave T1 to T5. Each rule of a part not built yet is written into the pending row of that part in signoff/pending, and the case is checked when the part lands. The last column names the run for the parts built so far.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - clamp_rc with a single 0.5 us RC on a 1 us VDD ramp to 1.2 V. At 0.5 us VDD is 0.60 V and the RC node 0.22 V, so the 1 mm NMOS conducts during power-up. An RC short enough to stay off releases about 0.13 us after an HBM edge, while the pulse still carries about 0.56 A. A row at peak current passes both.
     - major
     - A detector near 0.1 us and an on-timer that only the detector starts. Benches on the whole 2 kV HBM waveform (VDD - VSS at most 3.0 V over the pulse, clamp still on at 1 us) and on a 1 us ramp to 1.32 V (clamp current under 1 mA).
     - clamp_rc has a detector of 97.6 ns and a hold of 1.71 us at tt (doc/clamp_rc.rst, section 4). The bench clamp of signoff/pad.toml runs the whole 2 kV HBM pulse (rows clamp_hold, at most 3.0 V over the pulse, and clamp_on_1us, gate at least 50 % of VDD - VSS at 1 us, which read 100.1 % at every corner) and the 1 us ramp to 1.32 V (clamp_ramp, at most 0.329 mA of the 1 mA). The fault clamp_timer_bypassed takes the gate from the detector alone. In a scratch ``signoff sim`` at tt it read 0.039 % at 1 us, 9.32 V over the pulse and 10.6 mA on the ramp, so that single RC fails all three rows.
   * - S2
     - 1.33 A into PAD with VSS grounded. The clamp row limits VDD - VSS only, while the up diode puts PAD near 9 V, on the rx_cml_in base, and rx_term pulls VCM and its decoupling towards it. No row limits that voltage.
     - major
     - An ESD voltage window on every protected node with the receiver cells connected, in four zap modes and the pin pair, with the highest HBM level that holds it reported. A miss is a pending row.
     - Not built yet (ciopadslice:study:esd_window). rx_endcap decouples VCM in MIM, not in gate oxide, and rx_term's resistors are 40 um wide for the zap current (doc/slice_template.rst, section 5). Neither is benched in a zap yet.
   * - S3
     - ss, 1.08 V, -40 C with a DC-coupled CML driver. The inputs sit 25 to 125 mV below the budget, the emitter node falls to 0.08 V and the tail collapses, while benches with inputs centred on VCM pass.
     - major
     - The input is AC-coupled off the chip and rx_term sets the common mode. A replica-biased tail, several emitters per input transistor, and headroom rows run through rx_term from a 50 ohm source at both amplitude limits and with equal inputs.
     - The bench headroom drives rx_term and rx_cml_in from a 50 ohm source per side at VCM, with VCM and VBN from bias_mirror, at 100 and 400 mV pp and with equal inputs. Its rows cml_* pass at tt and ss at -40, 25 and 125 C on the extracted cells. The least tail current is 0.757 mA (ss, -40 C), the least swing 0.272 V (tt, 125 C, small input) and the least tail Vds 0.169 V (ss, -40 C) (doc/rx_cml_in.rst).
   * - S4
     - bias_mirror at ss cannot deliver VCM = 1.03 V from a follower, and the rx_cml_in rows applied ideal levels, so they pass without a VCM source.
     - major
     - VCM is a mirrored current in about 1 kohm from VDD, which only supplies base currents. Its error at the block's slice count is a row, and the receiver rows take VCM from bias_mirror through rx_term.
     - The bench bias_mirror on the extracted cells with four slices on VCM and VBN. VCM is the drop of 4 x IREF in 212.5 ohm from VDD, and its error is at most 2.90 mV (ss, 125 C) against the 10 mV row. The headroom rows take VCM and VBN from bias_mirror (doc/bias_mirror.rst).
   * - T1
     - The window's npn13G2 limits were to come from the model's 1 uA reverse point, but the kit's VBIC model has no base-emitter breakdown, so no limit exists and a 4 V reverse base-emitter passes.
     - major
     - The model card's ratings are the limits (vbe_max 1.6 V, vbc_max 5.1 V, vce_max 1.6 V).
     - Not built yet (ciopadslice:study:esd_window)
   * - T2
     - The four zap modes leave out the pin pair. 1.33 A from INP into a grounded INN reverses INN's base-emitter by about 12 V.
     - major
     - The pin pair is benched in both polarities, and anti-parallel diodes between the bases come with the window bench.
     - Not built yet (ciopadslice:study:esd_window)
   * - T3
     - The input amplitude had no reference point. 100 mV pp open-circuit behind 50 ohm leaves the swing below 0.25 V at ss.
     - major
     - The amplitude is stated at the terminated pad, and the bench drives twice that open-circuit.
     - The bench headroom drives 0.2 and 0.8 V pp open-circuit per side behind 50 ohm, 100 and 400 mV pp at the pad, and its swing rows pass (doc/rx_cml_in.rst).
   * - T4
     - Rows that could not fail: the tail's Vds had no limit and no probe point, and the window named cml2cmos inputs that its bench left out.
     - minor
     - Vds at least 0.08 V, the emitter node labelled in the top cell, cml2cmos connected in the window bench.
     - rx_cml_in labels TAIL in its top cell, and the rows cml_vds_* have a floor of 0.08 V and pass. The window bench is not built yet (ciopadslice:study:esd_window).
   * - T5
     - A 1 us on-timer that trips at VDD/2 releases at 0.69 us, short of the row that asks for conduction at 1 us.
     - minor
     - The on-timer is near 2 us. Only the detector starts it, so power-up is unchanged.
     - The powered release of clamp_rc's timer is 1.71 us at tt, 1.64 us at ss and 1.51 us at ff (hand value 1.89 us), and in the zap the gate is still at 100 % of VDD - VSS at 1 us at every corner (bench clamp, row clamp_on_1us).

The changes made for cml2cmos, the leakage rule, the maximum rate, the kit's clamp as an anchor and the CI budget were read by one reviewer, given only the requirements and the plan, who ran a toy signoff configuration, DC decks on the kit's models and one schematic-level PRBS7 chain. This gave U1 to U5, which are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A signoff bench deck that includes the kit's IO netlist and names sg13g2_IOPadVdd stops with "no .subckt", because signoff takes sg13g2_* subcircuits from the standard cells only, so every clamp row on that bench fails with the anchor. The kit's clamp carries 0.29 A at 3 V, so at 1.33 A the diodes would set the printed voltage.
     - major
     - The kit's clamp runs in a command bench of its own with stretch rows only, and both clamps print the current at VDD - VSS = 3.0 V, the ramp current and the area.
     - For sg13g2_IOPadIn: the command bench iopadin of signoff/slice.toml (study/iopadin_bench.tcl), which writes and runs its own deck with the kit's IO netlist, stretch rows only; tests/test_iopadin.tcl. For the clamp: the command bench kit_clamp of signoff/pad.toml runs study/clamp_bench.tcl -clamp kit, whose decks include a copy of the kit's IO netlist with RCClampResistor, RCClampInverter and Clamp_N43N43D4R connected as in sg13g2_IOPadVdd (study/kit_clamp.tcl, tests/test_kit_clamp.tcl), stretch rows only. At tt it prints 0.287 A at 3.0 V against 2.08 A for clamp_rc, 7.11 V of VDD - VSS on the 2 kV zap against 2.104 V, 0.010 mA on the ramp against 0.039 mA, and 5902.7 um2 for its three cells against 3321.1 um2 (doc/clamp_rc.rst, section 6).
   * - U2
     - rx_cml_in's fixture draws 1.545 mA in all against a 0.82 mA tail at tt, so a Liberty leakage of the cell's own power is 1.9 times off signoff's figure, and the Liberty counted the bias cell once per slice and never for itself.
     - major
     - bias_mirror and IREF run from VDDF, a voltage-controlled copy of VDD (efix VDDF 0 VDD 0 1), so the cell's VDD carries its own current only. bias_mirror's Liberty carries its standing power from an operating point of its extracted netlist (char/static_power.tcl), and the benches print each cell's own supply current.
     - signoff's arcs check on rx_cml_in, 62 of 62 items including leakage, in ``signoff run signoff/slice.toml`` of the landing of this change. ``make power`` (char/power_check.tcl, run by ``make test`` after signoff) held the Liberty power to the bench supply current times VDD within 5 %: rx_cml_in 1.007 mW against 0.977 mW at tt and 0.860 mW against 0.829 mW at ss, bias_mirror 0.815 mW against 0.820 mW at tt and 0.699 mW against 0.711 mW at ss. It also holds them within 10 % of the hand figures (the bench's tail current times VDD, and 13 x IREF x VDD). tests/test_power.tcl covers the comparison, and tests/test_char.tcl shows that a load on VDDF is not counted while the same load on VDD is.
   * - U3
     - At ss, -40 C and 10 Gb/s an eye of 0.16 V on OUTP - OUTN reads 62 % of a single-ended swing and passes at 31 % of the differential one. A stuck Y passes 0 against 0.6 x 0, a Y that drops bits reads 100 %, and a rail-to-rail Y keeps a full vertical eye with its edges spread.
     - major
     - Samples sorted by the sent bit after the measured latency, rx_cml_in's vertical eye against twice the static single-ended swing, Y judged by its horizontal opening at VDD/2 (0.6 UI), and stuck, dropped-bit and half-bit cases as tests that must fail.
     - study/eye.tcl and the bench rate (study/rate_bench.tcl) in ``signoff run signoff/slice.toml``. The static swing comes from the operating point of the same run, never from the waveform. tests/test_eye.tcl holds the cases eye_stuck, eye_inverted, eye_dropped_bit, eye_half_bit_pulses, eye_closed, eye_limit_vertical_* and eye_limit_horizontal_* (0.59 fails and 0.61 passes), two eyes of unequal opening in both orders, and missing and garbled waveforms. In the run of the cml2cmos landing rx_cml_in reached 32 Gb/s at tt and 25 Gb/s at ss (vertical 60.4 to 68.0 % of twice the static swing at that rate), and the chain 8 Gb/s at tt and 5 Gb/s at ss (horizontal 0.82 to 0.99 UI).
   * - U4
     - On a 1010 pattern a correct Y is high for a whole bit, so a duty cycle of 45 to 55 % of the bit period fails it and passes a Y with half-bit pulses, and the pattern hides the drift of an AC-coupled input over PRBS7's seven equal bits.
     - major
     - The duty cycle is the high time over the two-bit period of 1010, and the horizontal eye of Y on PRBS7 is a row too.
     - Rows rate_chain_duty (45 to 55 %) and rate_chain_horizontal (0.6 UI) of the bench rate, both at the chain's rate. tests/test_eye.tcl holds eye_duty_whole_bit (a correct Y reads 50 %, not 100 %) and duty cases of 44, 50 and 56 %. cml2cmos is DC-coupled, so the drift of an AC-coupled input does not arise, and the PRBS7 row would show one. In the run of the cml2cmos landing the duty cycle read 47.7 to 51.1 % at the six points (L12 gives the first layout's miss).
   * - U5
     - The rate rows, the clamp and window benches and the parts to come need more than the 25 minutes left of a 60-minute budget on 2 cores.
     - major
     - The budget is 60 minutes on the 8-core CI machine, with each landing under 45 minutes there and the 2-core time printed. The serial make steps run side by side: the four klayout-pex runs, the characterisation of both corners and the routed block in one parallel make (job count from the machine's cores), the two signoff configurations at the same time in ``make test``, and the capacitance bench once instead of once per corner.
     - The CI log of each landing, which prints the time of every step and, from this change on, of every part of ``make test``. .ci/run on a clean clone with an empty HOME, before the change (4f6806b) and after it (cb58d7e), took the times in seconds listed here as install, make and make test. On the 8-core CI machine: 25, 695 and 884 s before (26.7 min), and 34, 418 and 840 s after (21.5 min). Limited to 2 cores (taskset -c 0,1): 24, 592 and 1207 s before (30.4 min, the CI log of the landing of rx_cml_in), and 32, 654 and 1317 s after (33.4 min). On 2 cores the side-by-side steps gain nothing, because the work is bound by the cores, and this change adds work (the npn13G2 device check, the power comparison, the tests of the shared procedures, and the AC comparison's Magic extraction at each corner). The longest path on 8 cores is now the pad sign-off (spec 461 s, faults 376 s), whose pulse bench runs its 56 pulses one after another at each corner, and in make its esd_dual_d klayout-pex run (256 to 405 s in these runs). The cml2cmos landing adds the converter's characterisation at both corners, the rate bench (six points of five or six extracted runs each), the converter, input-node and kit-anchor benches and the fault c2c_inputs_swapped. .ci/run on a clean clone with an empty HOME at ba92081 took 21, 299 and 660 s on the 8-core CI machine (16.3 min; slice sign-off 303 s, pad sign-off 659 s), and 22, 711 and 1619 s limited to 2 cores (39.2 min; slice sign-off 1304 s, pad sign-off 1618 s). The 2-core time is the closer to the 45-minute landing limit, and the longest path there is still the pad sign-off.

3 Review of the extraction change
=================================

Magic's resistance extraction fails on the diode cells, so the current-spreading study needed a netlist with resistance from elsewhere. The change makes klayout-pex (2.5D, resistance and capacitance) write the netlist that signoff signs off for every pad cell (extracted in signoff/pad.toml), while signoff's own Magic run still gives LVS and its capacitance check. The change was read by one reviewer given only the specification and the plan, before the work. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - CI time. Four kpex runs of 1.5 to 3.5 min each and a pulse bench at three corners were not in the budget.
     - major
     - make pex runs as many cells at a time as the machine has cores for (two on the 2-core machine), and the bench uses the KLU solver. The measured time is recorded in R10 and U5.
     - The CI log of the landing (R10)
   * - P2
     - signoff's check wants the supplied netlist to hold at least half of Magic's capacitance. kpex reads 46 % (A) and 32 % (D) below Magic on the PAD net, so a kpex that was wrong by a factor of 2 could still pass.
     - major
     - None in the check, which is signoff's. The capacitance figures of the BEOL study stay on Magic's netlist, and the disagreement stays open.
     - ciopadslice:study:beol_kpex_agreement in signoff/pending
   * - P3
     - Mixed extractors. A study that sizes from one netlist and simulates another mixes their errors.
     - minor
     - Each study sizes and simulates on the same netlist and prints the other extractor's figure beside. The S-parameter study is to size its inductors on the netlist it simulates.
     - ciopadslice:study:sparam (rule in its pending row)
   * - P4
     - The half-capacitance floor would also hold a later cell that Magic can extract to a kpex netlist.
     - minor
     - extracted is set in [library] for the diode cells only while they are the library. A later cell that Magic extracts sets extracted = "" in its own entry.
     - Comment in signoff/pad.toml
   * - P5
     - Faults run on a copy of the build folder. A fault that changes the layout would keep the clean kpex netlist, so a spec row could pass on a stale netlist.
     - major
     - d_cathode_pulled_back rebuilds build/pex/esd_dual_d.spice. The two LVS faults rebuild the GDS only, because LVS reads the layout.
     - Fault entries in signoff/pad.toml
   * - P6
     - Scope of extracted. Benches that read capacitance from SIGNOFF_NETLIST would silently move from Magic to kpex.
     - major
     - The BEOL bench asks signoff extract for Magic's netlist with -D pex= and reads the kpex netlist only for its kpex rows.
     - study/beol_bench.tcl, row beol_kpex_reduction
   * - P7
     - kpex writes the ports in its own order, and a bench that instantiates by position would swap PAD and a rail.
     - major
     - tools/pex_names.py writes the ports in the schematic's order and checks them.
     - tests/test_kpex.tcl
   * - P8
     - Running Magic from the project to get a C netlist would copy signoff's extraction.
     - minor
     - signoff extract with -D pex= gives Magic's netlist, so no extraction script is copied.
     - study/beol_bench.tcl
   * - P9
     - kpex names diode instances X$1, X$2 in no fixed order, so a segment could not be found by name.
     - major
     - tools/pex_names.py names each segment by its position in kpex's LVS database and refuses a grid that is not full.
     - tests/test_kpex.tcl
   * - P10
     - The bench uses ngspice's KLU solver for speed, which could change the result unseen.
     - minor
     - The solver is stated in the study, and one pulse is compared with the default solver.
     - doc/current_spreading.rst, section 3

4 Review of the landings
========================

The first landing of esd_dual_a and esd_dual_d was run from a clean clone, its layout was measured on the built GDS, and a draw of 16 one-fault mutants (seed 20261222) was run through the kit's KLayout LVS deck. This gave L1 to L4. The two mutants of L3 and L4 were made again on the present layout in a scratch copy and run with ``signoff run signoff/pad.toml --only drc,lvs`` and tools/klvs.tcl. Those runs are not part of CI.

A second draw of 24 one-fault mutants (seed 20261223) was made on the built rx_cml_in, bias_mirror, rx_term, rx_endcap, esd_dual_b and esd_dual_c. It deleted vias, contacts and metal, cut wires, bridged nets and moved device shapes, and each mutant was run through signoff's drc and lvs and the kit's KLayout LVS deck. These runs caught 17 mutants. The seven that passed all three are L5 to L11. Only L5 was made again here, as a test copy. The severity of L6 to L11 was reasoned from the layout scripts and the counts of the draw, and no run was made on those mutants.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The Metal5 VDD and VSS buses of esd_dual_d came from the pin rectangles (y = 0 to 6.0 um) and ended 0.355 um below every PAD stripe, where D's Metal5 offset asks for 1.74 um.
     - major
     - The outlet to the pins keeps the top cathode metal's pull-back, so D's pins end at y = 4.660 um. This went in with the BEOL study.
     - tests/test_beol_geometry.tcl measures the least PAD-to-rail space of D on the built GDS, corners included, as 1.74 um on Metal5 for VDD and VSS, and a copy with the VDD Metal5 moved 5 nm towards the PAD bus fails at 1.735 um.
   * - L2
     - pSD reached 0.03 um past the boundary on the left, bottom and right of every cell, where a neighbour may hold nSD.
     - major
     - The drawing sits 0.03 um inside the boundary, the pSD grow of Magic's output rules, and the boundary is 34.66 x 55.47 um.
     - ``make layers`` (tools/layers.tcl -inside prBoundary.boundary) and tests/test_layers.tcl, with a case just outside on each edge and a copy of esd_dual_a with one pSD shape moved 5 nm out. On the build before the fix the check reported pSD 0.030 um past the left, bottom and right edges of esd_dual_a and esd_dual_d.
   * - L3
     - 253 tap contacts removed over 8.6 um of the up diode's outer rail passed LVS, the mechanism of the known miss of section 6. Made again here, the same 8.6 um removes 264 contacts.
     - minor
     - None. Both LVS runs match the mutant. signoff's DRC fails it with three Cnt.b errors at the top bar, only because Magic cuts the contacts left above the gap on a new grid. With the same 264 contacts deleted in the GDS, DRC and both LVS runs pass.
     - Listed with the known miss, pad:faults:up_tap_contacts_removed in signoff/pending.
   * - L4
     - The whole Metal2 stripe of that rail deleted. Metal1 and Metal3 still join the rail to the VDD bus, so LVS passes.
     - minor
     - None. Deleted in the GDS with its vias left, signoff's DRC fails it with 752 M2.c1 and 752 V2.c1 errors, so signoff's drc catches that case. Erased in the layout script, Magic removes the 752 Via1 and 752 Via2 cuts as well, and DRC, signoff's LVS and the kit's deck all pass. No check sees that case.
     - The runs of this section. Named in the datasheet's list of what is not checked.
   * - L5
     - rx_cml_in with the second emitter window (EmWind) of the left npn13G2 (Q1) moved 0.1 um in x, off the centre of its opening and 0.05 um past the device's HeatTrans mark. Both extractors still see a 0.07 x 0.9 um emitter, so drc, lvs and the kit's deck passed it.
     - major
     - The device no longer has the kit's npn13G2 geometry and no longer matches its partner Q2. tools/npn_check.py (``make npn``, run by ``make test``) compares every placed npn13G2 of rx_cml_in and bias_mirror with a fresh kit PCell of the same emitter count, layer by layer by XOR in the device's frame. The parent's shapes over a device count on every layer but the metals, vias and prBoundary, and a device mark (TRANS, EmWind, HeatTrans) outside every placed device fails. The built layout needed no change.
     - ``make npn``, which found Q1 and Q2 of rx_cml_in and Q1 of bias_mirror equal to the PCell on 14 layers and 9 texts each. tests/test_npn_check.tcl, where a copy of rx_cml_in with this window moved fails with an EmWind XOR of 0.126 um2, the same window moved one 5 nm grid step fails with 0.009 um2, and a three-emitter device under Q1 fails.
   * - L6
     - esd_dual_b with one of the 143 contacts of the VSS tap stripe beside down-diode finger 0, segment 4, deleted. The stripe keeps 142 contacts to VSS, so both LVS runs matched it.
     - minor
     - None. The tap stripe is the down diode's anode contact, on the current path of a negative zap. One contact in 143 is a loss of 0.7 % on that path. This is the mechanism of the known miss of section 6, on the down diode.
     - Reasoned from the contact count of the draw, with no zap or current run on the mutant. The mechanism is listed as pad:faults:up_tap_contacts_removed in signoff/pending.
   * - L7
     - rx_cml_in with one of the 89 contacts of the substrate tap strip under VSS deleted. The other 88 still tie the strip, so both LVS runs matched it.
     - minor
     - None. The strip only ties the substrate to VSS and carries no DC current, and the contacts on either side of the gap remain.
     - Reasoned from the layout, not run.
   * - L8
     - rx_term with one of the 170 contacts of the substrate tap strip under VSS deleted, matched by both LVS runs for the reason of L7.
     - minor
     - None, for the reason of L7.
     - Reasoned from the layout, not run.
   * - L9
     - rx_term with one of the 4 Via1 cuts of one of the 16 via stacks from the resistors' upper heads to the VCM track deleted. The stack keeps 3 of its 4 Via1, so both LVS runs matched it.
     - minor
     - None. The differential current passes from one resistor to the other through the Metal1 strip that joins their upper heads and never enters the stacks. The stacks carry only common-mode current from VCM (the input pair's base currents and the common-mode part of the signal), and 15 stacks beside it are whole.
     - Reasoned from the layout script of rx_term, not run.
   * - L10
     - rx_endcap with one of the 16 Via2 cuts of the VSS stack from the rail to the TopMetal1 sheet over the MIM plates deleted, matched by both LVS runs.
     - minor
     - None. The stack ties the MIM top plates to VSS and carries only the current that charges and discharges the VCM decoupling. It keeps 15 of its 16 Via2.
     - Reasoned from the layout script of rx_endcap, not run.
   * - L11
     - rx_endcap with one of the 252 contacts of the NMOS decoupling device on VBN deleted, matched by both LVS runs.
     - minor
     - None. Source and drain of every finger lie on VSS and the gate on VBN, so the contacts carry only the current that charges the gate capacitance when VBN moves. 251 contacts remain.
     - Reasoned from the layout script of rx_endcap, not run.
   * - L12
     - The first layout of cml2cmos, with all three small inverters at 1 um NMOS and 1.6 um PMOS, read a duty cycle of 39.5 % at tt and 25 C and 43.3 % at tt and -40 C at the chain's rate of 8 Gb/s. X and Z swing from the pair's source node to VDD, and an inverter threshold near VDD/2 lies in the lower third of that swing.
     - major
     - The first inverters of both paths (MI1 to MI4) carry a 3.5 um PMOS, which puts their threshold near the middle of the swing of X and Z. A schematic sweep of that width, with 3 to 5 fF added on the internal nodes, chose it.
     - Row rate_chain_duty in ``signoff run signoff/slice.toml``: 39.5 % before and 47.7 to 51.1 % after, both runs of the cml2cmos landing.

5 Points that held
==================

The review also found that rx_term gives 93.8 to 106 ohm differential over the rppd corners, that cml2cmos works from the CML common mode and that every corner is one that signoff accepts. The 60 um pad opening meets the pad rules, the Metal5 track spacing meets the metal rules, and removing the contacts of a down-diode N+ finger makes LVS fail.

6 Known miss
============

On the up diode the rail side is the NWell, which is one net for every finger. A tap stripe that loses its contacts is therefore no open for LVS, and the extraction gives the well no resistance, so the current ratio cannot see it either.

The case is kept as the fault up_tap_contacts_removed in signoff/pad.toml. Its patch (tests/faults/up_tap_contacts_removed.patch) removes the contacts of the middle NWell tap stripe of the up diode in esd_dual_a. When run, signoff's LVS passed the patched cell with no item going from pass to fail, and the kit's KLayout deck matched it too, as the review expected. The fault stays listed as pad:faults:up_tap_contacts_removed. The down-diode case (tests/faults/down_contacts_removed.patch) is caught by signoff's LVS.
