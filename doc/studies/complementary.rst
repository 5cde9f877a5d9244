=======================================================================
maple_ring complementary delay cell and its bias
=======================================================================

1 Design
========

Each stage of the ring is now a complementary differential stage. Two CMOS inverters, OUTP driven
from INP and OUTN from INN, share one nMOS tail (gate VBN) and one pMOS header (gate VBP). A weak
keeper, two small inverters back to back with their sources on the tail and header nodes, holds
OUTP and OUTN apart. The outputs swing from rail to rail and the stage draws current only while it
switches. The pins of ``maple_delay`` are those of the source-coupled cell, so the ring's wiring is
unchanged. The sizes are in design/maple_ring.yaml and are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L (um), fingers
   * - MNP, MNN
     - inverter nMOS, sources on the tail node
     - 6 / 0.13, 2
   * - MPP, MPN
     - inverter pMOS, sources on the header node
     - 12 / 0.13, 4
   * - MTAIL
     - tail, gate VBN
     - 48 / 0.13, 8
   * - MHEAD
     - header, gate VBP
     - 96 / 0.13, 16
   * - MKNP, MKNN, MKPP, MKPN
     - keeper
     - 0.3 / 0.13 and 0.6 / 0.13

The bias ``maple_bias`` turns VCTRL into a control current through MCTRL (3.5 / 0.25 um) with a
0.2 kohm rppd degeneration, adds a floor current, and draws both from the header diode MPDIODE
(12 / 0.13 um) at VBP. MMIR (12 / 0.13 um) mirrors the sum into the tail diode MNDIODE
(6 / 0.13 um) at VBN. The header and the tail are 8 times their diodes. The floor is the
gate-source voltage of MFSENSE (20 / 1 um, 4 fingers), held in weak inversion by MFBIAS
(3 / 0.13 um, a mirror of the header diode), across a chain of six rppd units of 1 / 5.65 um
(about 9 kohm). MFPASS (3 / 0.5 um) passes the floor current from VBP into the chain, and MFCOMP
(2 / 2 um, a pMOS used as a capacitor) loads the loop's gate node FGATE. The loop has a second
state with no current, which the start-up branch leaves: MSLOAD (0.15 / 10 um) holds START high and
MSPULL (0.3 / 1 um) pulls VBP down until VBN rises and MSSENSE (2 / 0.5 um) turns START off.

The counter-clock buffer ``maple_cntbuf`` runs three inverters from TN0 to CNT_CLK, so CNT_CLK
rises with TP0, and TP0 drives a copy of the first two, so both taps carry the same load. Its
inputs are 0.3 / 0.13 um and 0.6 / 0.13 um, the middle inverter twice that and the driver
1.2 / 0.13 um and 2.4 / 0.13 um. It has no bias pin.

The four cells are drawn by src/maple/layout/delay.py, bias.py, cntbuf.py and interp.py with the
kit's PCells. ``signoff run signoff/maple_ring.toml --only drc,lvs,pex`` passes drc, lvs and pex on
all four at commit a3a8cef. The cells measure 10.70 x 25.30 um (maple_delay), 32.70 x 18.72 um
(maple_bias) and 9.05 x 8.84 um (maple_cntbuf). In the extraction of maple_delay OUTP and OUTN
carry 4.71 and 4.68 fF of wiring and INP and INN 3.85 and 3.99 fF, because the INN track crosses the
P half to reach the left edge. In the extraction of maple_cntbuf INP and INN carry 0.890 and
0.891 fF.

2 Bias
======

2.1 Floor
---------

A floor from a plain rppd chain carries (VDD - Vsg) / R, so it is largest at ff_1v32, where the
bottom of the control range must stay slower than 1.98 ns, and smallest at ss_1v08, where the
ring must stay faster than 8 ns at 0.3 V. The floor of the design follows the process the other
way. The table compares it with a plain rppd floor of the same current at tt (30.2 kohm from VBP
to VSS), with VCTRL at 0 V, on the schematic (``python3 doc/studies/complementary_bias.py``,
commit a3a8cef).

.. list-table::
   :header-rows: 1

   * - Corner
     - Floor of the design (uA)
     - Plain rppd floor (uA)
   * - tt
     - 24.53
     - 24.53
   * - ss_1v08
     - 25.65
     - 17.14
   * - ff_1v32
     - 23.29
     - 33.35
   * - ss_1v08, -20 C
     - 29.26
     - 16.45
   * - ff_1v08, 85 C
     - 15.61
     - 26.35
   * - ss_1v08, bcs
     - 31.84
     - 20.58
   * - ff_1v32, wcs
     - 18.54
     - 27.66

With the same script the ring of schematic cells with the wiring estimate runs at VCTRL 0.3 V as
shown below, so the floor of the design widens both ends of the control range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Period at 0.3 V, design (ns)
     - Period at 0.3 V, plain rppd floor (ns)
   * - ss_1v08
     - 4.626
     - 6.372
   * - ff_1v32
     - 2.619
     - 2.257
   * - ss_1v08, -20 C
     - 4.556
     - 7.294
   * - ff_1v08, 85 C
     - 2.576
     - 2.344
   * - ss_1v08, bcs
     - 3.945
     - 5.502
   * - ff_1v32, wcs
     - 2.937
     - 2.497

The first form of the loop (MFSENSE 0.9 / 4 um across 6 x 1 / 15 um, start-up sensing FLOOR) had
no headroom at 1.08 V and its floor still grew at fast process. A review of the change found it
(doc/design_review.rst, findings 20 to 24), and the loop was remade as above. The control device
was narrowed from 4.5 um to 3.5 um, because its subthreshold current at ff_1v32 and 0.3 V made the
bare schematic, which signoff judges until the ring is drawn, reach 1.886 ns there.

2.2 Settling of the bias lines
------------------------------

VBP and VBN carry the gates of 11 headers and 11 tails. With the header and tail 24 times their
diodes, the bias lines settled with a time constant of about 10 ns after the ring started, and a
period measured after the tune testbench's 3 settling periods read 1 to 4 % short. The diodes were
made three times wider, with the control and floor currents scaled with them. The table gives the
period after the kick at the tt operating point against the settled period
(``python3 doc/studies/complementary_bias.py``, part 2, commit 36d2c26).

.. list-table::
   :header-rows: 1

   * - Mirror ratio
     - 1 ns
     - 5 ns
     - 10 ns
     - 20 ns
   * - 8 (design file)
     - -2.44 %
     - -0.51 %
     - -0.02 %
     - 0.00 %
   * - 24
     - -2.77 %
     - -3.06 %
     - -1.55 %
     - -0.32 %

The bias draws 104 to 170 uA at the 1.98 ns point, 7 to 14 % of the supply current, by the review's
runs on the first loop (finding 24). Settling after a supply step with the remade loop was not run
again (section 9).

3 Figures on the extracted cells
================================

All figures in this section are on the ring's schematic over the four drawn and extracted cells
(``make extract``, signoff's extraction), with the estimate of the ring's own wiring (7.73 fF on
every stage output, 1.16 fF on every inner tap, 0.58 fF of buffer stub on TP0 and TN0), the 5 fF
sampler loads and 20 fF on CNT_CLK, at commit a3a8cef.

3.1 Tuning
----------

The tune testbench at the 7 corners (``make extracted-tune``) gives the figures below. Every
point is live under all the liveness rules of architecture section 2, including the two new ones
(section 5), and CNT_CLK completes its edges at every live point.

.. list-table::
   :header-rows: 1

   * - Corner
     - period_min_ns
     - period_max_ns
     - bin_nom_ps
     - vctrl_op_v
   * - tt
     - 1.062
     - 3.928
     - 15.79
     - 0.481
   * - tt_1v08
     - 1.316
     - 4.214
     - 18.63
     - 0.520
   * - tt_1v32
     - 0.901
     - 3.708
     - 14.00
     - 0.459
   * - ss_1v08
     - 1.687
     - 5.051
     - 25.26
     - 0.676
   * - ss_1v32
     - 1.102
     - 4.371
     - 18.58
     - 0.548
   * - ff_1v08
     - 1.033
     - 3.181
     - 14.06
     - 0.413
   * - ff_1v32
     - 0.736
     - 2.779
     - 10.79
     - 0.376

The targets of the step are met: period_min_ns 1.687 at ss_1v08 against 1.88 (aim 1.76),
period_max_ns 2.779 at ff_1v32 against 2.08 (aim 2.2), the period at 0.3 V at ss_1v08 5.05 ns
against 8 ns, and bin_nom_ps 15.79 at tt against 23.75. The stage delay at 0.9 V at ss_1v08 is
77 ps against the 80 ps budget, and at 0.3 V at ff_1v32 126 ps against 100 ps. The tt operating
point lies at 0.474 V by the supply testbench's search, so the control range is centred on the
period margins of its two ends rather than on the tt point.

The period changes with the supply as below, from the same sweeps (the 1.08 V and 1.32 V corners of
each process at equal VCTRL).

.. list-table::
   :header-rows: 1

   * - Process
     - 0.3 V
     - 0.5 V
     - 0.7 V
     - 0.9 V
   * - tt
     - -12.0 %
     - -20.8 %
     - -28.2 %
     - -31.5 %
   * - ss
     - -13.5 %
     - -22.4 %
     - -30.6 %
     - -34.7 %
   * - ff
     - -12.6 %
     - -19.4 %
     - -26.0 %
     - -28.7 %

The stage gain at balance (``maple.size.offset``, schematic cells of the final design, commit
d4f1b2c) is 47.8 at ff_1v32 and 0.3 V, 50.9 at tt and 0.474 V and 44.5 at ss_1v08 and 0.667 V, far
over the 1.3 of the budget, because the keeper adds positive feedback.

3.2 Supply current
------------------

``make extracted-supply`` gives the current at the 1.98 ns point below, with the counter-clock
buffer fed apart. The same command on the schematic cells with the same wiring estimate
(``maple supply --wiring estimate``) gives the second column, and their ratio is the new cell's
extraction factor, 1.05 to 1.12 (against the 1.41 that finding 18 allowed).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (mA)
     - Schematic (mA)
     - Factor
     - Buffer (uA)
   * - tt
     - 1.640
     - 1.538
     - 1.067
     - 27.4
   * - tt_1v08
     - 1.485
     - 1.378
     - 1.078
     - 24.6
   * - tt_1v32
     - 1.822
     - 1.719
     - 1.060
     - 30.5
   * - ss_1v08
     - 1.533
     - 1.374
     - 1.116
     - 24.6
   * - ss_1v32
     - 1.768
     - 1.650
     - 1.071
     - 29.9
   * - ff_1v08
     - 1.511
     - 1.428
     - 1.058
     - 24.9
   * - ff_1v32
     - 1.892
     - 1.803
     - 1.049
     - 31.9

The supply current is at most 1.892 mA against 2.35 mA, and ring and bias take at most 1.860 mA
against the 2.2 mA budget. The aim of 1.6 mA is missed at five corners. The buffer takes at most
32 uA against 150 uA.

3.3 Matching and bins
---------------------

The mismatch probe (``maple probe``, 40 samples, seeds 1 to 40) at ss_1v08 at that corner's
operating point on the extracted cells (VCTRL 0.6672 V from ``maple op``) passes 40 of 40 samples.
The half-period difference has a standard deviation of 0.158 LSB against the budget of 1.0 LSB
(aim 0.4 LSB), the worst |DNL| is 0.443 LSB and the worst |INL| 0.734 LSB.

The four bins of a stage at the tt operating point without mismatch are 31.07, 26.23, 19.04 and
13.66 ps (``maple op``), +0.38 to -0.39 LSB of their mean. They miss the 0.1 LSB budget, because
the strings have equal segments. Unequal segments belong to ``maple size interp``, a later step.

The buffer's load moves the DNL of the four codes next to tap pair 0 by +0.017 to +0.023 LSB at tt
against the 0.05 LSB limit (``python3 doc/studies/cntbuf.py --corners tt --vctrl tt=0.4743``, from
sorted tap crossing times, at commit 36d2c26).

The same script on the cells with their MOS guard rings (section 10), at commit 8676f73 with
``--corners tt,ss_1v08,ff_1v32 --vctrl tt=0.4743,ss_1v08=0.6672,ff_1v32=0.3699``, gives the
changes below. They stay under 0.05 LSB at the three corners, the largest being +0.032 LSB at
ff_1v32.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (LSB)
     - Code 43 (LSB)
     - Code 44 (LSB)
     - Code 87 (LSB)
   * - tt
     - +0.0177
     - +0.0261
     - +0.0182
     - +0.0266
   * - ss_1v08
     - +0.0129
     - +0.0205
     - +0.0128
     - +0.0205
   * - ff_1v32
     - +0.0231
     - +0.0320
     - +0.0235
     - +0.0320

4 Crossings and start-up
========================

The tune testbench at the crossings of doc/studies/crossings.toml on the same extracted cells
(``maple tune --corner-file``) gives every point live and cnt_clk_fails 0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - period_min_ns
     - period_max_ns
   * - ss_1v08, -20 C
     - 1.698
     - 4.979
   * - ff_1v08, 85 C
     - 1.035
     - 2.748
   * - ss_1v08, bcs
     - 1.674
     - 4.310
   * - ff_1v32, wcs
     - 0.745
     - 3.106

The start-up study (``python3 doc/studies/startup.py``, commit 36d2c26) starts every node at 0 V,
ramps VDD in 1 ns and in 100 ns with VCTRL held at 0.3 V, and judges the last 100 ns of a 250 ns
transient on the schematic cells with the wiring estimate. At the 7 corners and the 4 crossings
the ring is live after both ramps, within 0.6 % of the period of the tune point started from its
DC point in section 2.1 (4.6265 against 4.626 ns at ss_1v08, 2.6345 against 2.619 ns at ff_1v32),
so the loop found its working state every time. The tune point reads the shorter period at the ff
corners, because their bias is still settling at the end of its 30 ns run. A start with VCTRL below 0.3 V was run only by the review on
the first loop.

5 Liveness rules
================

The tune testbench applies two more rules (``maple.tune.judge``). In every measured period TP0 and
TN0 each cross VDD/2 once in each direction, in opposite directions, within one stage delay (the
period over 22) of each other. The period lies within 20 and 24 times the mean delay from a
crossing of TP0-TN0 to the next crossing of TP4-TN4. Single-ended crossings are armed by the same
50 mV hysteresis as the differential ones.

tests/test_tune.py holds the synthetic cases: complementary halves, halves in phase, lagging and
90 degrees apart, a three-edge mode at a ratio of 7.33, pair skews at 0.98 and 1.02 of the limit in
both pairings, ratios at 0.99 and 1.01 of 20 and 24, a glitch and a missing TP4 column.
tests/test_tune_ring.py, test_halves_out_of_opposition_are_dead, runs a copy of the ring with the
keepers removed and the strings cut, started with the halves five stages apart. It locks 0.37 of a
period apart, is live by the older rules and dead by the opposition rule. No circuit case runs in a
three-edge mode: a three-edge start falls back to the fundamental within about 1 ns at 0.3 V and
0.6 V, in the ring and in the cut copy. An in-phase start of the ring, even without keepers, settles
into opposition within the first period, because the strings join outP(k) to outN(k+1).

6 Keeper
========

``python3 doc/studies/keeper.py`` scales both keeper devices together and runs the tune point.
It ran at commit a3a8cef on the schematic cells of the final design with the wiring estimate,
98 runs (build/runs-keeper.log). The factor is the width of both keeper devices against the drawn
0.3 and 0.6 um. A stage stops switching when the period leaves the 10 ns limit of the liveness
rule or the run shows fewer than 12 rising crossings.

.. list-table::
   :header-rows: 1

   * - case
     - last live factor
     - first dead factor
     - margin of the drawn keeper
   * - ff_1v32, 0.3 V, strings drawn
     - 38.9 (9.84 ns)
     - 43.2 (10.58 ns)
     - 38.9
   * - ss_1v08, 0.3 V, strings drawn
     - 13.1 (9.87 ns)
     - 14.5 (10.51 ns)
     - 13.1

.. list-table::
   :header-rows: 1

   * - case (halves held apart)
     - strings drawn
     - strings cut
   * - ff_1v32, 0.3 V, in-phase start
     - every factor, keeper removed too
     - from 0.5; with the keeper removed the ring does not start
   * - ff_1v32, 0.3 V, quarter-period start
     - every factor, keeper removed too
     - from 0.8 (0.767 out of opposition); margin 1.25 to 1.30
   * - tt, 0.6 V, both starts
     - every factor, keeper removed too
     - from 0.5, the narrowest drawn
   * - ss_1v08, 0.9 V, both starts
     - every factor, keeper removed too
     - from 0.5, the narrowest drawn

.. list-table::
   :header-rows: 1

   * - corner, Vctrl
     - no keeper
     - 0.5 x
     - drawn
     - 2 x
   * - ff_1v32, 0.3 V
     - 2.371 ns (-9.5 %)
     - 2.530 ns
     - 2.619 ns
     - 2.884 ns (+10.1 %)
   * - ss_1v08, 0.9 V
     - 1.474 ns (-4.1 %)
     - 1.506 ns
     - 1.536 ns
     - 1.599 ns (+4.1 %)

The ring never latched within the widths tried. A wider keeper slows it, and a stage stops
switching when the period passes the 10 ns liveness limit, which happens first at ss_1v08 and
0.3 V (13.1 to 14.5 times the drawn width), not at ff_1v32 (38.9 to 43.2 times), because the ring
is slowest there. Past about 50 times at ff_1v32 and 16 times at ss_1v08 the ring no longer makes
12 rising crossings in the run. The strings alone hold the halves apart at every corner and from
every start, with the keeper removed. With the strings cut, the narrowest keeper that holds the
halves apart at ff_1v32 and 0.3 V from a quarter-period start is 0.8 times the drawn one, so the
drawn keeper holds them with a margin of 1.25 to 1.30 in width; with the strings cut and no keeper
the ring does not start from an in-phase start and runs out of opposition from a quarter-period
start. The periods of the first transient
(30 ns) and of a 150 ns transient agree within 0.6 %.

The same study on the extracted cells ran at commit 424d247, with the first bias of section 2
(mirror ratio 24), and was not rerun on the final bias: a stage stopped switching at 6.87 to 6.93
times at ss_1v08 and 0.3 V and at 43.2 to 47.7 times at ff_1v32 and 0.3 V, and with the strings cut
the quarter-period start held from 0.8 times.

7 Models
========

``maple.size.trade`` now describes a stage that draws charge only while it switches: the ring
current is 2 N (C_eff + C_added) VDD / T, plus a share of 2 VDD / R_string for the 2 N strings,
plus the bias current from a DC run. A fit on three runs at tt at 1.98 ns on the schematic cells
with the wiring estimate (``python3 doc/studies/complementary_trade.py``, commit bb36d8b, first
bias) gives C_eff = 85.9 fF an output and a string share of 0.156. tests/test_trade.py,
test_current_model_predicts_another_corner, checks it against a second simulation: calibrated at
tt on the bare schematic, it predicts ss_1v08 at 0.62 V within 7.7 % and fails past 15 %.

``maple.size.offset`` gives the stage offset by device group from the kit's mismatch parameters.
At ss_1v08 and 0.62 V on the schematic the stage offset is 3.55 mV, of which the inverter nMOS
take 3.28 mV, and the model predicts a half-period standard deviation of 0.092 LSB (commit bb36d8b,
first bias). The 40-sample probe on the schematic cells of the final bias gives 0.141 LSB
(section 8). The probe also draws the strings, the bias and the buffer, so the two are not the same
quantity.

8 Side by side
==============

Both cells were run on one testbench by the project's own commands: the schematic cells with the
same wiring estimate (from the drawn maple_delay and maple_interp), ``maple op``, ``maple supply``
and ``maple probe`` at ss_1v08 with 40 samples at each cell's operating point. The source-coupled
cells are those of tests/cases/source_coupled.yaml, whose netlists equal those of commit 4a39982.
The source-coupled runs were made at commit d01e156, the complementary ones at commit a3a8cef.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source-coupled
     - Complementary
   * - supply current at 1.98 ns, 7 corners
     - 3.45 to 4.20 mA
     - 1.37 to 1.80 mA
   * - Vctrl at 1.98 ns, ss_1v08 / ff_1v32
     - 0.714 / 0.430 V
     - 0.610 / 0.358 V
   * - TP0-TN0 swing and slope at zero, tt
     - 1.66 V, 4.80 V/ns
     - 2.40 V, 9.71 V/ns
   * - 40 samples at ss_1v08: passing, half-period sd
     - 40, 0.736 LSB
     - 40, 0.141 LSB
   * - worst |DNL|, |INL| of the 40 samples
     - 0.369, 1.279 LSB
     - 0.407, 0.723 LSB
   * - four bins of a stage at tt, no mismatch
     - 27.75 25.14 20.81 16.29 ps
     - 30.51 25.44 19.31 14.74 ps

The complementary cell draws less than half the current and its half-period spread is a fifth,
at the cost of a period that moves 12 to 35 % with VDD and of wider bins within a stage.

9 Open points
=============

- The current aim of 1.6 mA is missed at five corners (1.64 to 1.89 mA). The budget and the limit
  are met.
- The bins within a stage miss the 0.1 LSB budget (+0.38 to -0.39 LSB at tt) until ``maple size
  interp`` sizes unequal segments.
- The figures are on the composed extracted cells with the wiring estimate. The ring's layout
  replaces the estimate.
- The bias's settling after a supply step and the loop's gain margin were measured by the review on
  the first loop only. The remade loop was started from supply ramps (section 4) and judged by the
  liveness rules, but its gain margin after extraction was not measured.
- The tune testbench's own rise count in the deck is not armed by hysteresis, so a start with the
  halves in phase can read one rise more than the liveness rule counts, and a point near 12 rises
  is not run longer. This only touches the keeper study's in-phase starts.

10 Guard rings round the MOS groups
===================================

Each nMOS group of maple_delay, maple_cntbuf and maple_bias stands in a closed ptap ring and each
pMOS group in a closed ntap ring inside its well. A ring is the kit's tap row under its rail,
closed by sides and a free side of one contact's width (0.30 um of Activ, 0.26 um of Metal1), all
contacted and tied to the rail in Metal1. The free sides lie between the groups, the ptap one over
the nMOS and the ntap one at the foot of the well, 0.24 um inside it and 0.24 um from the ptap
(NW.e, NW.f). The devices keep 0.20 um of Metal1, 0.21 um of Activ, 0.03 um of pMOS implant and
0.33 um of nFET gate from their ring's Activ, so that M1.b, Act.b, pSD.d, pSD.d1 and pSD.j hold
for upright devices too. In maple_bias the nMOS ring shares its left side with the strings' ring.
Signals cross the rings in Metal2 and above: the delay cell's drain bar is split into one bar per
ring, joined at the output drop, and the buffer's drain straps and the bias's drain risers leave
their Metal1 through a via.

``signoff run signoff/maple_ring.toml --only drc,lvs`` passes drc and lvs on all five cells at
commit cc883d3, and ``make check-guard`` passes. The cell areas are those of the same run against
the run at commit 098d1dd, without the MOS rings.

.. list-table::
   :header-rows: 1

   * - Cell
     - without (um)
     - with (um)
     - area (um2)
   * - maple_delay
     - 10.70 x 25.30
     - 11.40 x 27.06
     - 270.7 to 308.5
   * - maple_cntbuf
     - 9.05 x 8.84
     - 9.73 x 10.33
     - 80.0 to 100.5
   * - maple_bias
     - 32.70 x 18.72
     - 33.14 x 18.72
     - 612.1 to 620.3
   * - maple_ring
     - 227.77 x 47.52
     - 228.21 x 49.28
     - 10823 to 11246

The delay cell stays within the 12 um that the 16 um stage pitch leaves. maple_ring places the
buffer on its side between the stage row and the top VSS rail, which leaves it 9.74 um of width;
its ptap ring's sides therefore stand at the cell's edges, outside the tap row.

The extracted wiring capacitance of the ports, summed over the C elements of each net
(``signoff extract signoff/maple_ring.toml maple_delay maple_bias maple_interp maple_cntbuf
maple_ring`` at both commits), is given below in fF.

.. list-table::
   :header-rows: 1

   * - Net
     - without
     - with
     - of which added to VDD and VSS
   * - maple_delay OUTP, OUTN
     - 4.71, 4.68
     - 5.95, 5.93
     - 1.05, 1.05
   * - maple_delay INP, INN
     - 3.85, 3.99
     - 4.34, 4.47
     - 0.17, 0.16
   * - maple_cntbuf INP, INN
     - 0.89, 0.89
     - 1.25, 1.25
     - 0.13, 0.13

Most of the rest on the delay cell's inputs is coupling to the opposite output (INP to OUTN, 0.32
to 0.56 fF), which swings with the input, and 0.10 fF more between INP and INN. In maple_cntbuf the input stage's drain run stands 0.35 um
past its drain column, because beside the input's gate line over the rings it took the coupling
from the tap to the output it inverts from 0.22 to 0.84 fF; it is 0.40 fF as drawn. Lifting both
delay bars 0.30 um further from their rings (a cell 0.60 um taller) was tried and took 0.25 fF
from each output. The tune and supply figures of section 3 were taken without the rings.
