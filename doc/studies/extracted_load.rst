==============================================================
Central cells of maple_ring: extracted load and matching
==============================================================

1 Design
========

The central cells of doc/studies/central_cells.rst (design file of commit b850654, unchanged
until the rework of doc/studies/rework.rst) were measured after extraction and under mismatch. The ring's layout is not drawn yet, so
the ring is its schematic composed with signoff's extraction of maple_delay, maple_bias and
maple_interp (``make extract``), with or without an estimate of the ring's own wiring. Every run
below was made on the 8-core machine with one ngspice thread a run, from the commit that each
table names. The figures show that the cells meet neither the current budget nor the INL budget
of the architecture (section 3.1) after extraction, which the next step must rework.

2 Methods
=========

2.1 Tune testbench
------------------

The tune testbench runs one transient a VCTRL point, 0.3 to 0.9 V by 0.1 V, from a kick of
0.3 V. A point is live when, over the 8 periods that follow 3 settling periods, the differential
swing of TP0-TN0 is at least 200 mV, the last period alone also has 200 mV, the swing of the last
4 periods is within 5 % of the first 4 (the two windows share no period), and the period lies
between 0.5 and 10 ns. Each point therefore needs 12 rising crossings. The first point runs
30 ns, and every later one runs 12.5 periods of the period seen at the point before it, at least
20 ns and at most 130 ns. A point with fewer than 12 rising edges is run again for 12.5 periods
of what it showed.

``maple tune`` runs this testbench with plain ngspice at the specification's corners. With
``--extracted build/extracted`` it takes the three drawn cells from signoff's extraction and the
ring from its schematic, and it sets ngspice's KLU solver, because the floating rppd bodies of
the extraction make the default solver about 14 times slower (doc/run_times.rst).

2.2 Wiring estimate
-------------------

The composition has none of the ring's own wiring, so ``--wiring estimate`` adds one capacitor
to VSS on every tap net of maple_ring, from the floorplan of architecture section 1.6 and the
kit's metal capacitance (``maple.wiring``). The stages stand in one row in interleaved order, so
that every stage-to-stage wire spans two pitches once the two short wires are lengthened. Each
string lies beside the wire it spans, and its tap pins sit on the edge next to it. The
arithmetic for the drawn cells of this study is given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Arithmetic
     - Value
   * - Metal2 per um
     - 0.2 um x 18.180 aF/um2 + 2 x 34.798 aF/um + 40.981 aF/um / (1.0 - 0.033) um, from the
       nominal rules of the kit's Magic extraction file, with one neighbour 1 um away
     - 115.6 aF/um
   * - Cell sizes
     - maple_delay 7.10 x 16.48 um, maple_interp 50.27 x 7.01 um (two strings side by side)
     - string 25.14 um
   * - Stage pitch
     - a string spans two pitches: 25.14 / 2
     - 12.57 um
   * - String rows
     - 22 strings, 5 to a row of 11 pitches, so 5 rows, 3 on the larger side of the stages
     - 5
   * - Stage to string row
     - mean of 0.5, 1.5 and 2.5 rows of 7.01 um
     - 10.52 um
   * - Stage output
     - 2 pitches + one stage height (half at each end) + 2 x 10.52 um to the two strings it
       starts and ends: 25.14 + 16.48 + 21.03
     - 62.6 um, 7.24 fF
   * - Inner tap
     - string row to its edge, mean of 2.5, 1.5 and 0.5 rows
     - 10.5 um, 1.22 fF

The estimate adds 22 x 7.24 + 66 x 1.22 = 240 fF to the ring. The rough estimate of the previous
measurements (1.5 fF on every tap net and 3 fF more on every stage output) added 198 fF, with
less on the stage outputs (4.5 fF) and more on the inner taps (1.5 fF).

2.3 Mismatch probe
------------------

``maple probe`` runs one 20 ns transient a sample at a fixed VCTRL, with the kit's mismatch
libraries (cornerMOSlv mos_ss_mismatch, cornerRES res_wcs_mismatch and cornerCAP cap_wcs_mismatch
at ss_1v08) and ``.option seed`` equal to the sample number, 1 to 40. It records every tap pair
from 12 ns on, and ``maple.density`` takes the crossing times of all 44 tap pairs, armed by
50 mV of hysteresis and timed where each difference passes zero. The 88 code widths start at the
rising crossing of TP0-TN0 and are averaged over the whole periods of the record (3 or 4 at
1.98 ns). DNL(k) is w(k)/mean(w) - 1 and INL(k) the sum of DNL(0) to DNL(k). The half-period
difference is the first 44 codes less the last 44, in LSB, so the INL at mid-period is half of
it. It equals the time from the rising to the falling crossing of TP0-TN0 less the time back
while the tap pairs cross in order, which held in every sample here (no code narrower than
0.59 LSB). A sample passes with |DNL| at most 0.6 LSB and |INL|
at most 1.5 LSB, the limits of the specification's dnl and inl rows. With ``--mismatch GROUP``
every device outside that group gets mm_ok=0, so only the group is drawn. Devices of maple_delay
are told apart by their gate net, which holds for the schematic and the extraction alike.

The probe's period and current were compared with the tune bench once. Without mismatch
(``--mismatch none``) at ss_1v08 and VCTRL 0.8889 V the probe gave 1.979 ns and 3.000 mA on the
extracted cells, where the tune bench of section 3.2 interpolates 1.98 ns and 3.00 mA, and
1.977 ns and 2.233 mA on the schematic at 0.7146 V, against 1.98 ns and 2.234 mA.

The same deck runs under signoff with doc/studies/probe.toml, whose sample k also has seed k.
On the ring's schematic at ss_1v08 and VCTRL 0.7146 V (``signoff sim doc/studies/probe.toml probe
--samples 40 --at vctrl=0.7146``, commit 0499b9d), every sample's half-period difference agreed
with ``maple probe`` within 0.0005 LSB, the rounding of the printed figures, and signoff gave the
same yield (0.90) and standard deviation (1.524 LSB). This is the second source of the probe's
mismatch setup. The code-density arithmetic itself is checked against a hand calculation on a
synthetic ring (tests/test_density.py).

3 Tune figures
==============

3.1 Schematic
-------------

The ring's schematic gave the figures below with ``maple tune --corners all`` on commit 87fba98,
post-processed again on commit 0499b9d (the figures of two corners could not be read before the
wrdata reader took rows of equal time, section 7). They agree with those of
doc/studies/central_cells.rst section 5, which were taken over 4 measured periods, within one in
the last printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - period_min_ns
     - period_max_ns
     - dead_points
     - vctrl_op_v
     - idd_op_ma
   * - tt
     - 1.152
     - 3.358
     - 0
     - 0.527
     - 2.07
   * - tt_1v08
     - 1.244
     - 3.756
     - 0
     - 0.571
     - 2.05
   * - tt_1v32
     - 1.086
     - 3.028
     - 0
     - 0.486
     - 2.07
   * - ss_1v08
     - 1.544
     - 5.001
     - 0
     - 0.715
     - 2.23
   * - ss_1v32
     - 1.323
     - 3.996
     - 0
     - 0.618
     - 2.30
   * - ff_1v08
     - 1.022
     - 2.819
     - 0
     - 0.446
     - 1.89
   * - ff_1v32
     - 0.906
     - 2.306
     - 0
     - 0.369
     - 1.91

3.2 Extracted cells
-------------------

The composed extracted cells without the wiring estimate (``maple tune --extracted build/extracted --wiring none``, which ``make extracted-tune WIRING=none`` runs)
gave the figures below on commit 30af412. The figures of tt_1v32 and ff_1v08 were read again on
commit 0499b9d from the same run's files. Every figure is within 1 % of the measurements that
opened this step (tt_1v08 and tt_1v32 were not among them).

.. list-table::
   :header-rows: 1

   * - Corner
     - period_min_ns
     - period_max_ns
     - dead_points
     - bin_nom_ps
     - vctrl_op_v
     - idd_op_ma
   * - tt
     - 1.447
     - 4.278
     - 0
     - 24.57
     - 0.657
     - 2.90
   * - tt_1v08
     - 1.562
     - 4.787
     - 0
     - 26.73
     - 0.704
     - 2.81
   * - tt_1v32
     - 1.364
     - 3.855
     - 0
     - 22.83
     - 0.610
     - 2.90
   * - ss_1v08
     - 1.952
     - 6.415
     - 0
     - 35.46
     - 0.889
     - 3.00
   * - ss_1v32
     - 1.674
     - 5.122
     - 0
     - 29.50
     - 0.767
     - 3.24
   * - ff_1v08
     - 1.274
     - 3.570
     - 0
     - 20.81
     - 0.559
     - 2.62
   * - ff_1v32
     - 1.130
     - 2.914
     - 0
     - 18.15
     - 0.478
     - 2.66

Every corner needs more than the 2.5 mA limit at the 1.98 ns point before the counter-clock
buffer is added, and ss_1v08 reaches 1.98 ns only 11 mV below the top of the control range.

3.3 Extracted cells with the wiring estimate
--------------------------------------------

With the wiring estimate (``maple tune --extracted build/extracted --wiring estimate``, commit 30af412; ff_1v08 and ff_1v32 read again
on commit 0499b9d) the ring is about 22 % slower again at equal VCTRL, and neither ss corner
reaches 1.98 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - period_min_ns
     - period_max_ns
     - dead_points
     - bin_nom_ps
     - vctrl_op_v
     - idd_op_ma
   * - tt
     - 1.762
     - 5.235
     - 0
     - 30.00
     - 0.795
     - 3.80
   * - tt_1v08
     - 1.900
     - 5.857
     - 0
     - 32.63
     - 0.863
     - 3.62
   * - tt_1v32
     - 1.662
     - 4.718
     - 0
     - 27.88
     - 0.748
     - 3.88
   * - ss_1v08
     - 2.377
     - 7.863
     - 0
     - 43.40
     - not reached
     - not reached
   * - ss_1v32
     - 2.043
     - 6.283
     - 0
     - 36.11
     - not reached
     - not reached
   * - ff_1v08
     - 1.547
     - 4.362
     - 0
     - 25.36
     - 0.682
     - 3.43
   * - ff_1v32
     - 1.373
     - 3.560
     - 0
     - 22.12
     - 0.591
     - 3.53

These figures differ from those of the rough estimate by more than 3 %: 3.80 against 3.65 mA at
tt, 3.53 against 3.38 mA at ff_1v32, and a period_min_ns of 2.377 against 2.30 at ss_1v08 (the
rough estimate still reached 1.98 ns at ss_1v32, at 4.07 mA). The difference is the estimate
itself. Section 2.2 puts 7.24 fF on every stage output where the rough estimate put 4.5 fF, and
1.22 fF on the inner taps against 1.5 fF, so a stage carries 21.8 fF of wiring against 18.0 fF,
and most of it on the outputs, which drive the strings. The ring's layout will replace both
estimates with its extraction.

4 Double count of the rppd terminal capacitance
===============================================

The extracted netlist keeps the rppd model's own terminal capacitance (postsim stays 0) beside
the head capacitance that Magic extracts. One unit of the string (w 2 um, l 0.8 um) was drawn
alone with a substrate tap, extracted by signoff and driven at both heads by one AC source, with
``python3 doc/studies/rppd_heads.py`` on commit 26df047. The table gives the capacitance of one
terminal to VSS.

.. list-table::
   :header-rows: 1

   * - Netlist
     - One terminal (fF)
   * - model, postsim 0
     - 0.241
   * - model, postsim 1
     - 0.000
   * - extracted, postsim 0
     - 0.578
   * - extracted, postsim 1
     - 0.337

By hand, the model charges each terminal 90 aF/um2 over half the body and head area,
0.5 x (0.8 + 0.86) um x 2 um = 1.66 um2, and 25 aF/um over 0.8 + 0.86 + 2 = 3.66 um of edge, so
149 + 92 = 241 aF, as simulated. Magic extracts 0.304 fF from each head to VSS, and the floating
body net adds 0.033 fF a head through 47 aF of coupling. With postsim 1 the model subtracts more
area than the head has and charges nothing, so it also drops its share of the body, whose
0.213 fF to VSS the extraction holds only on the floating net. If the body's capacitance is
shared by its two ends, a terminal really carries 0.304 + 0.106 = 0.41 fF, against 0.578 fF in
signoff's netlist and 0.337 fF with postsim 1. The double count is therefore about 0.17 fF a
head, and at most the model's 0.24 fF. Each stage carries 32 heads (two strings of 8 units), so
about 5.4 fF, and at most 7.7 fF, of a stage's load is counted twice. The 7.7 fF is what postsim 1
removed from the composition for 0.35 mA at tt. The design must meet the rows on signoff's
extraction as it stands, so this margin is not taken.

5 Matching
==========

5.1 Forty samples at ss_1v08
----------------------------

The probe was run with 40 samples on the ring's schematic at VCTRL 0.7146 V and on the extracted
cells without the wiring estimate at 0.8889 V, the operating points of sections 3.1 and 3.2. The
extracted probe could not be run with the wiring estimate, because that composition does not
reach 1.98 ns at ss_1v08.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - Passing
     - Half-period sd (LSB)
     - Worst |DNL| (LSB)
     - Worst |INL| (LSB)
     - Mean period (ns)
     - Mean current (mA)
   * - schematic
     - ``maple probe --vctrl 0.7146``, commit 0499b9d
     - 36 of 40 (seeds 9, 11, 18, 23)
     - 1.52
     - 0.38
     - 2.12
     - 1.981
     - 2.24
   * - extracted cells
     - ``maple probe --vctrl 0.8889 --extracted build/extracted``, commit 0499b9d
     - 38 of 40 (seeds 13, 14)
     - 1.47
     - 0.41
     - 3.03
     - 1.998
     - 2.98

Every failing sample failed on INL alone, and |DNL| stayed under 0.41 LSB in every sample. The
schematic's four failing seeds and their INL (2.03, 1.81, 1.66 and 2.12 LSB) are those of the 30
samples that opened this step, and its standard deviation (1.52 LSB over 40 samples) is within
5 % of the 1.6 LSB over 30 and 1.56 LSB over 60 samples measured then; the estimate of a standard
deviation from 40 samples has a spread of about 11 %. The extracted cells passed 38 of 40 here
against 35 of 40 then, on other seeds (1001 to 1040), and the standard deviation is the same
within that spread, so 38 of 40 is luck of the draw rather than a margin: seed 14 reached
3.03 LSB. Both netlists miss the budget of 1.0 LSB.

5.2 Share of each device group
------------------------------

The probe was run again with the kit's mismatch on one device group at a time (``maple probe
--vctrl 0.8889 --extracted build/extracted --mismatch GROUP``, 40 samples, seeds 1 to 40, commit
0499b9d). The pair and the biased load were also run on the schematic at 0.7146 V, to compare
like with like with the 60 schematic samples that opened this step.

.. list-table::
   :header-rows: 1

   * - Device group
     - Half-period sd, extracted (LSB)
     - Half-period sd, schematic (LSB)
     - Worst |INL|, extracted (LSB)
     - Passing, extracted
   * - input pair
     - 1.08
     - 1.16
     - 1.52
     - 39 of 40
   * - biased load
     - 0.69
     - 0.76
     - 1.22
     - 40 of 40
   * - diode load
     - 0.034
     - not run
     - 0.37
     - 40 of 40
   * - tail
     - 0.00003
     - not run
     - 0.52
     - 40 of 40
   * - bias
     - 0.0001
     - not run
     - 0.35
     - 40 of 40
   * - interpolator resistors
     - 0.007
     - not run
     - 0.38
     - 40 of 40

On the schematic the pair and the biased load give 1.16 and 0.76 LSB against the 1.17 and
0.74 LSB of the 60-sample study, within 3 %. On the extracted cells both are 7 to 9 % lower, at a
higher operating point (0.889 V against 0.715 V), which is within the 11 % spread of a 40-sample
estimate. The tail, the bias and the strings act on both sides of a stage alike, so they leave
the half periods equal. The tail's spread of stage delays still moves the worst INL from the
0.33 LSB of the ring without mismatch (section 5.3) to 0.52 LSB.

The kit's mismatch models draw a number for every device whether its mm_ok is 1 or 0, but a
group run and the all-device run of the same seed did not give the same draws (their
half-period differences do not add up sample by sample), so the shares add only in variance and
within the spread of the estimates: the root sum of squares of the groups is 1.29 LSB against
the 1.47 LSB of all devices together. The pair and the biased load set the half-period
difference, the pair by about 70 % of its variance, and the budget of 1.0 LSB is missed by the
pair alone.

5.3 Bins within a stage
-----------------------

The four bins of each stage were read with the probe at tt without mismatch (``--mismatch
none``, one sample, commit 0499b9d), at the operating point of each netlist. The table gives the
mean over the 22 half stages of each tap position. Every half stage had the same bins (dnl_sys
under 0.0005 LSB), since the composed ring has no wiring that differs from stage to stage.

.. list-table::
   :header-rows: 1

   * - Netlist
     - VCTRL (V)
     - Period (ns)
     - Bins (ps)
     - DNL of the bins (LSB)
     - Worst |INL| (LSB)
   * - schematic
     - 0.5267
     - 1.968
     - 26.01, 24.06, 21.23, 18.17
     - +0.16, +0.08, -0.05, -0.19
     - 0.24
   * - extracted cells
     - 0.6566
     - 1.969
     - 27.29, 24.49, 20.71, 17.01
     - +0.22, +0.09, -0.07, -0.24
     - 0.31

The bins fall along each string in both netlists, and extraction steepens the fall across the
stage from 0.35 to 0.46 LSB. The capacitance to VSS that extraction adds to every inner tap of
the strings is the likely cause, but it was not separated from the other extracted loads here. The aim of the next step, every bin within
0.1 LSB of its stage's mean, is missed by the first and the last bin. At ss_1v08 without
mismatch the extracted cells give 27.79, 24.71, 20.67 and 16.78 ps, |DNL| 0.25 LSB and |INL|
0.33 LSB, so the systematic pattern takes 0.25 of the 0.6 LSB DNL limit and 0.33 of the 1.5 LSB
INL limit before mismatch.

6 What the rework must reach
============================

The rows and budgets below stay in signoff/pending with these figures. The next step
(central cells reworked for the extracted load and for matching) starts from them.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured here
     - Needed
   * - current at 1.98 ns, extracted cells with the wiring estimate
     - 3.43 to 3.88 mA; ss_1v08 and ss_1v32 out of range
     - at most 2.35 mA at every corner (2.2 mA aim), and 1.98 ns reached
   * - current at 1.98 ns, extracted cells alone
     - 2.62 to 3.24 mA
     - no target of its own
   * - bin_nom_ps at tt, extracted cells
     - 24.57 ps
     - at most 23.75 ps
   * - half-period sd at ss_1v08, extracted cells
     - 1.47 LSB
     - under 1.0 LSB
   * - probe at ss_1v08, extracted cells
     - 38 of 40
     - at least 38 of 40 (aim 40)
   * - bins within a stage at tt, extracted cells
     - +0.22 to -0.24 LSB
     - within 0.1 LSB of the stage mean (aim)

The current must fall by about 40 % at tt with the wiring estimate, while the pair's share of the
half-period variance must fall by half. The wiring estimate puts about 11 fF on each stage
output's share of the ring (7.24 fF, and half of the three inner taps of each of its two
strings), against an effective load of about 41 fF a stage output on the schematic
(doc/studies/central_cells.rst, section 3), and it made the ring about 22 % slower. The stage
outputs' wiring and the strings' capacitance to VSS (section 4) are therefore the loads that the
rework, and the ring's floorplan, can shorten.

7 Notes on the testbench
========================

Two time points at the end of some transients print alike, even with ten digits, because ngspice
ends them with a step below the printed resolution. The first runs of this study stopped on
those files in six of the 21 corner runs, and the reader now keeps the later of two rows with equal times
(``maple.wave.read_wrdata``, tests/test_tune.py, test_repeated_time_keeps_the_later_row). A time
that falls still fails. The figures of those corners were read again from the same files.

8 Later changes
===============

The source-coupled cells of this study were replaced by the complementary cells of
doc/studies/complementary.rst. Its figures came from ``maple tune`` and ``maple probe`` on the
source-coupled design file at the commits named above. The same commands run on its schematic cells
with ``--design tests/cases/source_coupled.yaml``, but the tune testbench now also applies the
opposition rule, which the source-coupled taps fail: at tt and 0.6 V their single-ended crossings
of VDD/2 lie 158 ps apart against the 63 ps that one stage delay allows (one run at commit
a3a8cef). The group names of ``--mismatch`` follow the design file's architecture.
