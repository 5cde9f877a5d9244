=======================================================================
maple_ring code-density testbench
=======================================================================

1 Testbench
===========

The code-density testbench measures DNL, INL, the systematic DNL and the two bins of the drawn
ring after extraction. It is a signoff command (benches/density_run.py) that runs once at every
corner and once for every mismatch sample, and it runs plain ngspice on the deck
benches/density.sp with signoff's models and extracted netlist, one thread a run. The deck carries
the loads of the testbench conditions (5 fF on every tap, 20 fF on CNT_CLK) and records all 44 tap
pairs, CNT_CLK and VDD at the 5 ps maximum step.

A run goes through the steps below.

.. list-table::
   :header-rows: 1

   * - Step
     - Transient
     - Length (periods of 1.98 ns)
     - Result
   * - search
     - transient A at the corner's 1.98 ns point from the design file, then the Newton step from
       the corner's tuning slope, then secant steps on the logarithm of the period, at most 4
     - 3 settling and 2.8 recorded
     - the first run within 3 % of 1.98 ns is the operating point
   * - crossings
     - the last transient A
     - two whole periods
     - every tap pair's rising and falling crossing, the bins, dnl_sys and CNT_CLK's crossings of
       VDD/2
   * - code density
     - the behavioural sampler on the tap times of the last transient A
     - 10 model periods
     - the code histogram of 176,000 hits and the mean code count between strobes 25 ns apart
   * - frequency
     - transient B at the same Vctrl, kicked on the middle stage's output in the other sense
     - 3 settling and 1.5 recorded
     - the period of B over 88

Transient A starts from 0.3 V across TP0 and TN0, so pair 0 rises about half a period after
every whole period and a record from 3 to 5.8 periods holds two whole periods while the period
stays within 5 % of 1.98 ns. Transient B starts from 0.3 V across TN20 and TP20, so pair 0 rises
about a quarter period after every whole period and its record from 3 to 4.5 periods holds one.
The two transients share no samples. A run whose last transient A holds fewer than two whole
periods fails, so a change of the kick's phase cannot pass unseen.

The period tolerance of the search is 3 %. Mismatch alone moves the period of a sample's first
run, which starts at the corner's nominal 1.98 ns point: in the CI run of section 3 the 40 samples
at ss_1v08 started at 1.946 to 2.025 ns (-1.7 to +2.3 %), so a tolerance of 1 % would have added a
second transient to many of them. The crossing-time figures move little over 3 % (section 6.4).

A mismatch sample is judged on lin_ok alone, so it runs no transient B. A search that finds no
operating point within 4 transients, or a record that does not hold the whole periods, prints no
figure, so every row of the bench fails. An ngspice, iverilog or vvp error ends the command with
a non-zero exit.

The figures are defined below. Every tap time is a zero crossing of TP(i) - TN(i), the
differential reading of each tap pair. DNL(k) is the width of code k over the mean width, minus 1,
and INL(k) is the sum of DNL(0) to DNL(k), with code 0 starting at the rising crossing of pair 0,
which feeds CNT_CLK.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Definition
   * - dnl_max_lsb, inl_max_lsb
     - code density
     - largest \|DNL\| and \|INL\|
   * - inl_fit_max_lsb
     - code density
     - largest \|INL\| with its mean removed, for information
   * - lin_ok
     - code density
     - 1 when \|DNL\| stays within 0.6 LSB and \|INL\| within 1.5 LSB, else 0
   * - dnl_sys_lsb
     - crossing times
     - largest distance of a bin from the mean of its tap position over the 22 half stages, in
       LSB
   * - dnl_cross_max_lsb, half_diff_lsb
     - crossing times
     - largest \|DNL\|, and the first half period less the second, in LSB
   * - bin_cd_ps
     - sampler
     - the strobe interval, 25 ns, over the mean code count between the strobes
   * - bin_freq_ps, bin_agree_pct
     - transient B
     - the period of B over 88, and \|bin_cd_ps - bin_freq_ps\| over bin_freq_ps
   * - vctrl_op_v, period_ns, runs
     - search
     - Vctrl and period of the last transient A, and the number of A transients

2 Behavioural model and sampler
===============================

views/verilog/maple_ring.v is the block's behavioural Verilog model. It has the block's pins and
reads the tap delays from a text file at time 0, so the same model serves the testbench and a
system simulation at any corner. Its outputs repeat with the file's period. Pair i's TP rises at
its rise time and falls at its fall time after the start of every period, TN is TP inverted, and
CNT_CLK has its own rise and fall times. The first period starts one period after time 0, and the
outputs hold their periodic levels from time 0. The model refuses a file that is missing or
garbled, a time outside one period, a pair more than a quarter period from its place in an ideal
11-stage ring (which catches a pair whose rise and fall are swapped), and a CNT_CLK that rises in
the middle half of the codes or falls outside it.

The tap-delay file holds one line per item, times in ps from the rising crossing of pair 0.

.. list-table::
   :header-rows: 1

   * - Line
     - Fields
   * - period
     - the ring period
   * - pair, 44 lines in order 0 to 43
     - index, rise time, fall time (pair 0 rises at 0)
   * - cnt
     - CNT_CLK's rise and fall times

The testbench benches/density_sampler.v reads the hit times, samples TP of all 44 pairs at each
hit and again 25 ns later, and decodes each sample with a table of the 88 states that the file's
crossings pass through in time order, searched onward from the last code found. A state in no
entry counts as a bad hit, and a density run with any bad hit fails. Two counters follow CNT_CLK,
one on its rising and one on its falling edges. The rising-edge counter gives the coarse count of
the middle half of the codes and the falling-edge counter that of the rest, so a hit next to either
CNT_CLK edge never reads a count 88 codes off. maple.sampler writes the tap-delay file from the
crossings of the last transient A, averaged over its two whole periods, draws the hits at uniform
random times over 10 model periods from seed 1, runs iverilog and vvp, and reads the counts, which
must add up to the hits.

At 2,000 hits a code the counting noise of one bin is 0.022 LSB (sigma), which the DNL from code
density carries and the crossing-time figures do not (the design review, finding 19).

3 Figures at the seven corners
==============================

The testbench ran at the seven corners in ``signoff run`` in the CI run on a clean clone of
commit b735250 (empty HOME, 2 cores), on signoff's extraction of the drawn ring. Every search
ended on its first transient, because the design file holds each corner's 1.98 ns point. The
figures are listed below (dnl, inl, dnl_sys and bin_agree are rows of the specification).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vctrl (V)
     - Period (ns)
     - \|DNL\| (LSB)
     - \|INL\| (LSB)
     - INL fit (LSB)
     - dnl_sys (LSB)
     - Code bin (ps)
     - Frequency bin (ps)
     - Agreement (%)
   * - tt
     - 0.4891
     - 1.97953
     - 0.396
     - 0.61
     - 0.442
     - 0.0332
     - 22.4946
     - 22.4896
     - 0.022
   * - tt_1v08
     - 0.5334
     - 1.98018
     - 0.3925
     - 0.565
     - 0.412
     - 0.0325
     - 22.5021
     - 22.5014
     - 0.003
   * - tt_1v32
     - 0.4641
     - 1.97974
     - 0.4295
     - 0.624
     - 0.463
     - 0.0352
     - 22.4971
     - 22.4792
     - 0.079
   * - ss_1v08
     - 0.7100
     - 1.98017
     - 0.4075
     - 0.5495
     - 0.395
     - 0.0322
     - 22.5020
     - 22.5020
     - 0.000
   * - ss_1v32
     - 0.5554
     - 1.97992
     - 0.4145
     - 0.6365
     - 0.458
     - 0.0337
     - 22.4991
     - 22.4952
     - 0.017
   * - ff_1v08
     - 0.4231
     - 1.97845
     - 0.378
     - 0.5765
     - 0.426
     - 0.0326
     - 22.4824
     - 22.4754
     - 0.031
   * - ff_1v32
     - 0.3815
     - 1.97734
     - 0.428
     - 0.60
     - 0.464
     - 0.0379
     - 22.4697
     - 22.4108
     - 0.263

Every row is met at every corner: the worst \|DNL\| is 0.4295 LSB (tt_1v32) against 0.6 LSB, the
worst \|INL\| 0.6365 LSB (ss_1v32) against 1.5 LSB, dnl_sys 0.033 LSB at tt against 0.1 LSB, and
the worst agreement 0.263 % (ff_1v32) against 1 %. dnl_sys is printed at every corner and judged
at tt. The DNL is mostly the spread of the four bins within a stage (about 30.0, 26.3, 19.5 and
14.2 ps at tt in the study of the ring's layout), which the equal string segments leave, and INL
follows from it. The frequency bin lies at or below the code bin at every corner, by up to 0.26 %
at ff_1v32. Transient B starts from another kick and is measured over one period, transient A over
two. The cause of the difference was not studied.

4 Monte Carlo at ss_1v08
========================

lin_yield runs the testbench on 40 mismatch samples at ss_1v08 (signoff's seeds 1 to 40) on the
same extraction, in the same CI run. Each sample searched from the corner's 0.7100 V and ended on
its first transient, with periods from 1.946 to 2.025 ns. All 40 samples pass, so lin_yield is 1
against the 0.95 limit. The worst \|DNL\| of any sample is 0.435 LSB and the worst \|INL\|
0.691 LSB. The half-period difference from the crossing times has a mean of 0.031 LSB and a
standard deviation of 0.171 LSB, against the budget of 1.0 LSB (aim 0.4 LSB), close to the
0.174 LSB of the mismatch probe on the same extraction (study of the ring's layout, section 4).

``maple mc ring --runs 40 --vdd 1.08 --seed 7 --extracted build/extracted --wiring drawn`` runs
the same samples outside signoff with other seeds and prints the yield and histograms of the
worst \|DNL\| and \|INL\|.

5 Faults
========

The four faults of the density testbench are patches on benches/density.sp, each starting with
the words "deliberate test bug". half_resistor places a second segment of two rppd units, equal to
the drawn ones, across the segment from TP13 to TP14 of stage 3's P string, which halves that
segment. no_cnt_buffer hangs the counters' 20 fF on TP0 in place of CNT_CLK. The block's layout is
left as drawn in both, so the faults need no new extraction. The results of the same CI run are
listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Figure
     - Result
   * - half_resistor
     - spec:dnl_sys
     - dnl_sys 0.255 LSB at tt
     - caught
   * - half_resistor_dnl
     - spec:dnl
     - \|DNL\| 0.39 to 0.47 LSB over the 7 corners, worst 0.473 LSB at tt_1v32
     - miss, as architecture section 7 expects
   * - no_cnt_buffer
     - spec:dnl
     - \|DNL\| 0.39 to 0.45 LSB over the 7 corners, worst 0.4485 LSB at ff_1v32
     - miss, as architecture section 7 expects
   * - no_cnt_buffer_sys
     - spec:dnl_sys
     - dnl_sys 0.119 LSB at tt
     - caught

The halved segment changes the bins next to it by about a quarter of an LSB, well inside the
0.6 LSB DNL limit but above the 0.1 LSB systematic limit. The 20 fF on TP0 gives 0.119 LSB, caught
by 0.019 LSB. The two misses are rows of signoff/pending with their figures.

6 Second sources
================

doc/studies/density_checks.py compares each figure of the testbench that signoff does not
simulate again with a second source, on the drawn ring's extraction at tt without mismatch, at
the tuning entry's 0.4891 V. Its run on commit 5ba18d3 gave the figures below.

6.1 DNL from code density against crossing times
------------------------------------------------

The DNL of every code from the sampler's histogram was compared with the DNL from the crossing
times of the same transient. The worst \|DNL\| is 0.3960 LSB from code density and 0.3806 LSB from
the crossings. The largest difference of one code is 0.058 LSB (code 33), and the rms difference
is 0.0227 LSB, against 0.0224 LSB of counting noise a code, so the two agree within counting
noise. The same comparison against the crossing bins read in the reverse order, as a decoder that
took the edges the wrong way would count them, gives a largest difference of 0.589 LSB.

6.2 Sampler codes against the transistor-level taps
---------------------------------------------------

At the middle of codes 5, 37 and 66 of the transient's first whole period, the states of the 44
transistor-level tap pairs, read as the sign of TP-TN, decode to codes 5, 37 and 66. The sampler,
given one hit at the same time in the model, returns the same codes.

6.3 Calibration bin against the tune deck's period
--------------------------------------------------

The code-density bin is 22.4946 ps (mean code 1111.378 over 25 ns). The tune deck, run alone at the
same Vctrl, gives a period of 1.97977 ns, 22.4974 ps over 88, so the two differ by 0.012 %.

6.4 Tolerance of the search
---------------------------

The crossing-time figures at the tuning entry and at a Vctrl whose period is 3 % longer by the
tuning slope are listed below.

.. list-table::
   :header-rows: 1

   * - Vctrl (V)
     - Period (ns)
     - \|DNL\| max (LSB)
     - \|INL\| max (LSB)
     - dnl_sys (LSB)
   * - 0.4891
     - 1.97953
     - 0.3806
     - 0.5487
     - 0.03318
   * - 0.4810
     - 2.03733
     - 0.3733
     - 0.5426
     - 0.03288

A period 2.9 % longer moves the worst DNL by 0.007 LSB, the worst INL by 0.006 LSB and dnl_sys by
0.0003 LSB, so a run within 3 % of 1.98 ns stands for the operating point.

7 Run times
===========

The CI run of commit b735250 took 51 min 32 s on 2 cores. In it the density testbench took 52 s
a nominal run (46 to 59 s, transients A and B), 29 s a mismatch sample (23 to 39 s, transient A
alone) and, for the four faults, 16 runs within 436 s of the faults check, two runs or more at a
time. Its lengths and counts were set from these times (doc/run_times.rst, section 13).

8 Open points
=============

The points below stay open.

- The DNL of about 0.4 LSB is mostly the spread of the bins within a stage, which misses the
  0.1 LSB budget of the plan until ``maple size interp`` sizes unequal segments.
- no_cnt_buffer_sys is caught by 0.019 LSB only.
- The frequency bin is taken from one period of transient B, which at ff_1v32 runs 0.26 % short
  of transient A for a reason not studied.
- The tap-delay file of the Verilog model is written in every run's folder but no file of the
  extracted ring is committed beside the model (maple:view:verilog in signoff/pending).
- The faults are planted in the testbench, not in the design file or the layout, because the
  design file holds one string cell for all 11 stages.
