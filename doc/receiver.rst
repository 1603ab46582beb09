.. ----------------------------------------------------------------------
.. receiver.rst  receiver table of the slice chain
.. ----------------------------------------------------------------------

==========================================
Receiver Chain  rx_term, rx_cml_in, cml2cmos
==========================================

1 Description
=============

The receiver's signal path in a slice is rx_term, which terminates INP
and INN in 2 x 50 ohm to VCM, rx_cml_in, the npn13G2 CML input stage, and
cml2cmos, which gives one full-swing CMOS output Y. bias_mirror supplies
VCM and VBN, and rx_endcap decouples them. The input is AC-coupled off
the chip, so every bench drives the pad from a 50 ohm source per side
whose DC level is VCM, with twice the pad amplitude open-circuit. The
amplitudes are 100 mV pp (small) and 400 mV pp (large) single-ended at
the terminated pad.

Every figure below comes from ``signoff run signoff/slice.toml`` of the
cml2cmos landing, on the netlists that ``signoff extract`` writes, and
names the bench or Liberty file that made it. The slice is signed off at
tt (1.20 V) and ss (1.08 V, res, cap and hbt wcs); the rate and headroom
benches also run at -40 C and 125 C at each corner.

2 Receiver table
================

The figures of each cell and of the chain are listed in the following
table, at 25 C at tt and at -40 C and 125 C at ss.

@TABLE@

The swing is rx_cml_in's static single-ended swing at 100 mV pp (bench
rate, from the operating point before its transient). The supply current
is each cell's own VDD current with equal inputs (bench headroom for
rx_cml_in, bench cml2cmos for cml2cmos, in both states equal to four
figures). The cell delays are the Liberty values at 20 ps input
transition: rx_cml_in into 6 fF, cml2cmos into 20 fF (0.02 pF). The
chain's delay is the mean of both edges from the pad's zero crossing to
Y at VDD/2, on 1010 at the chain's rate. The energy per bit is the
supply power of rx_cml_in and cml2cmos of one PRBS7 chain over the rate.

3 Maximum rate
==============

The maximum rate is the highest rate of the list 5, 8, 10, 12.5, 16, 20,
25, 32 and 40 Gb/s at which the eye stays open at both amplitudes.
study/rate_bench.tcl runs one deck a rate with a row of four slices on
one bias_mirror and one rx_endcap: two PRBS7 chains (small and large), a
1010 chain at the small amplitude for the duty cycle and the delay, and a
step chain for the hand check. Each source edge takes 0.2 UI. The list
is searched by bisection for both figures at once, and a run answers
both wherever their intervals share a rate, so a corner takes four to
six runs.

Each sample is sorted by the bit that was sent, after the latency that
study/eye.tcl measures on the same waveform, with disagreements counted
against, so an output that inverts or drops bits closes its eye. The
first eight bits are left out as settling. rx_cml_in's eye is read on
OUTP - OUTN with cml2cmos as its load and is open when its vertical
opening reaches 60 % of the static differential swing (twice the static
single-ended swing of the same run). The chain's eye is read on Y with
20 fF and is open when its horizontal opening at VDD/2 reaches 0.6 UI.

@RATES@

The rate found for rx_cml_in is compared with a hand rate. A first-order
front end of time constant tau opens its eye to 1 - 2 exp(-UI / tau) of
the swing, which reaches 60 % at UI = tau ln 5, and tau is the step
chain's 10 to 90 % fall time over ln 9. The row rate_hand_ratio fails
outside 0.5 to 2.

4 Input node
============

The INP node capacitance of rx_term with rx_cml_in, and cml2cmos on its
outputs, is read by the bench input_cap (benches/input_cap.sp) as the
imaginary part of the node admittance. The figures are listed in the
following table.

@INPUT@

5 Kit anchors
=============

@ANCHORS@
