========================================================================
Central cells of maple_ring: rework for the extracted load and matching
========================================================================

1 Design
========

The delay cell, bias and interpolator of doc/studies/extracted_load.rst were reworked so that the
ring of extracted cells would meet the current budget and the half-period budget of the
architecture (section 3.1) together. The ring is still its schematic composed with signoff's
extraction of maple_delay, maple_bias and maple_interp and the wiring estimate of ``maple.wiring``
(doc/studies/extracted_load.rst, section 2.2). Every run below was made on the 8-core machine,
one ngspice thread a run.

The two budgets cannot be met together by this block's architecture. The design file now holds
the sizes of attempt 2 (section 4), which meets the half-period budget, every row of the tune
testbench and the bin target on the extracted cells with the wiring estimate, and needs 3.80 to
4.69 mA at the 1.98 ns point against the 2.35 mA that the current row leaves the ring. The
lowest current reached by any attempt is 3.05 to 3.74 mA (attempt 1), with the half-period
budget missed. The analysis of section 2 and the attempts show the budgets out of reach together,
and section 9 gives the change of architecture that the analysis points to.

The sizes of attempt 2 are listed below against those of the cells before the rework (design
file of commit c9e28c8, kept as tests/cases/central_cells.yaml). Widths are total widths.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Before (W / L um)
     - Attempt 2 (W / L um)
   * - maple_delay
     - pair MINP, MINN
     - 2.5 / 0.13
     - 2.5 / 0.2
   * -
     - diode load MLDP, MLDN
     - 2 / 0.13
     - 1.5 / 0.13
   * -
     - biased load MLBP, MLBN (2 fingers)
     - 8 / 0.13
     - 8 / 0.26
   * -
     - tail MTAIL (4 fingers)
     - 16 / 0.25
     - 16 / 0.25
   * - maple_bias
     - MCTRL
     - 2 / 0.5
     - 3 / 0.5
   * -
     - replica load MRBIAS
     - 1 / 0.13
     - 1 / 0.26
   * -
     - degeneration RDEG (rppd 1 / 5.6)
     - 4 units
     - 1 unit
   * - maple_interp
     - string unit (rppd)
     - 2 / 0.8
     - 1 / 0.5

Every other size is unchanged.

``maple op`` finds the operating point of a corner by a secant search on the logarithm of the
period, running the mismatch probe's transient without mismatch at each VCTRL until the period
lies within 0.2 % of 1.98 ns, and interpolates VCTRL and the current between the two nearest
runs. It also prints the peak-to-peak swing of TP0-TN0 and its mean slope at zero. On the base
design with the wiring estimate it gave 0.7944 V and 3.793 mA at tt, where the tune testbench of
doc/studies/extracted_load.rst interpolates 0.795 V and 3.80 mA, and on attempt 2 0.5844 V and
4.186 mA, against 0.588 V and 4.214 mA from the tune testbench (section 5).

2 The trade
===========

2.1 Current
-----------

A stage steers its tail current I from one output to the other, and moves the load C on each
output through the differential swing V of TP0-TN0 in a time proportional to C V / I. With the
stage delay t = T / 2N at the 1.98 ns period T and N = 11 stages, the ring and its bias draw

    Idd = N C V / (k t) + Ibias.

``maple.size.trade`` holds this arithmetic. The edge factor k was calibrated on two runs of the
design file of commit c9e28c8 at tt with ``maple op`` (section 3): the composed extracted cells
without wiring (2.869 mA, V 1.231 V) and the same with 10 fF more on every stage output
(3.729 mA, 1.304 V). With the bias current from a DC run at each Vctrl (88.6 and 122.2 uA) this
gives k = 2.29 and an effective load of 42.3 fF on each output of the extracted cells. A third
run with 3 fF on every inner tap instead (3.608 mA, 1.295 V) weighs an inner tap's capacitance at
0.91 of the same on a stage output. The wiring estimate then adds 10.2 fF a stage output, against
7.24 + 0.91 x 3 x 1.22 = 10.6 fF from the plan.

Of the 52.5 fF that the base design carries with the wiring estimate, the samplers take
5 + 0.91 x 15 = 18.7 fF and the wiring estimate 10.2 fF, neither of which the cells can change.
The 2.35 mA that the current row leaves the ring beside the counter-clock buffer's 0.15 mA allows
32.2 fF at tt at the 1.308 V swing of the base, so the devices, the strings and the cells' own
wiring would have to fall from 23.6 fF to 3.3 fF.

2.2 Half-period spread
----------------------

A stage whose crossing sees an offset s moves its crossing by s / S, where S is the slope of the
differential voltage at zero, later in one direction and earlier in the other. The stages add with
alternating sign round the ring, so the half periods differ by a standard deviation of

    sd = 2 sqrt(N) s / S,   in LSB of T / 88.

``maple.size.offset`` finds the offset that the kit's mismatch gives each device group. It moves
one device of one stage at a time by one step of each mismatch parameter (threshold, length and
width, as the kit's mismatch library draws them) at the crossing's common mode, refers the
output change to the input through the stage's gain at balance, and scales it with the kit's
standard deviations. Each finger is drawn on its own, as in signoff's extraction. For the base at
ss_1v08 and VCTRL 0.887 V it gives 10.09 mV for the pair, 2.91 mV for the biased load and nothing
for the diode load, which is off at the crossing, or for the tail.

With the slope of 3.03 V/ns measured there, the model gives 0.98 LSB for the pair and 0.28 LSB
for the biased load, against 1.08 and 0.69 LSB from the 40-sample group probes of
doc/studies/extracted_load.rst (section 5.2). The pair agrees within 10 %. The biased load acts
2.44 times more strongly in the transient than at balance, because its mismatch also moves each
output's low level, which a DC offset at the crossing does not see. The all-device probe
(1.47 LSB) lies 1.15 times above the root sum of squares of the groups. These three factors are
the calibration that the variants and attempts below use.

2.3 The product
---------------

The current grows with the swing and the spread falls with the slope, so their product is

    Idd sd  =  (C / k) (s / shape) x constant,   shape = S T / (pi V),

which the swing enters only through the shape of the crossing (1 for a sine). The load, the
offsets and the shape therefore decide the trade. Meeting both budgets at once needs the product
to fall to (2.35 - 0.1) mA x 1.0 LSB, 0.45 of the base design's 5.04 mA LSB at tt.

3 Single changes
================

Each variant below is one change (or one group of changes) of the design file of commit c9e28c8,
drawn, extracted by signoff and run with ``maple op --extracted build/extracted --wiring estimate
--corners tt,ss_1v08,ss_1v32`` as committed in a664a3c (the runs of the base and of v1 to v4 used
its first form, which stepped on the period rather than on its logarithm). ``python3 doc/studies/trade.py`` holds the
changes and the tt figures, and runs the bias and offset testbenches again. The half-period
spread is the model's, at the tt slope with the calibration of section 2.2, and the product is
relative to the base.

The table gives, for each variant, the current, the swing and slope of TP0-TN0 at tt, the
shape, the effective load on each output from the edge factor, the model's offsets at ss_1v08
and VCTRL 0.88 V, the calibrated offset, the half-period spread at the tt slope, and the product.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
     - Idd (mA)
     - V (V)
     - S (V/ns)
     - Shape
     - C (fF)
     - Pair (mV)
     - Load (mV)
     - Offset (mV)
     - sd (LSB)
     - Product
   * - base
     - design file of commit c9e28c8
     - 3.793
     - 1.308
     - 3.241
     - 1.56
     - 52.5
     - 10.08
     - 2.91
     - 15.10
     - 1.373
     - 1.000
   * - v1
     - string unit 1 / 0.5 um
     - 3.256
     - 1.301
     - 3.484
     - 1.69
     - 45.4
     - 10.08
     - 2.91
     - 15.10
     - 1.278
     - 0.800
   * - v2
     - string unit 2 / 0.5 um
     - 3.614
     - 1.249
     - 2.836
     - 1.43
     - 52.4
     - 10.08
     - 2.91
     - 15.10
     - 1.570
     - 1.089
   * - a2
     - v1, biased load and replica L 0.26 um
     - 3.832
     - 1.599
     - 4.584
     - 1.81
     - 43.3
     - 10.09
     - 1.42
     - 13.33
     - 0.858
     - 0.630
   * - a3
     - v1, pair L 0.2 um
     - 3.608
     - 1.329
     - 3.582
     - 1.70
     - 49.2
     - 8.06
     - 3.37
     - 13.85
     - 1.140
     - 0.790
   * - a4
     - v1, biased load 6 um, diode load 1.5 um, replica 0.75 um
     - 3.326
     - 1.448
     - 3.921
     - 1.71
     - 41.6
     - 10.09
     - 3.05
     - 15.32
     - 1.152
     - 0.736
   * - b1
     - a4, biased load and replica L 0.26 um
     - 3.941
     - 1.775
     - 5.142
     - 1.83
     - 40.3
     - 10.09
     - 1.49
     - 13.39
     - 0.768
     - 0.581
   * - b2
     - b1, pair L 0.2 um
     - 4.134
     - 1.761
     - 5.229
     - 1.87
     - 42.5
     - 8.03
     - 1.74
     - 11.24
     - 0.633
     - 0.503
   * - e1
     - v1, biased load 12 um (3 fingers), replica 1.5 um
     - 3.455
     - 1.189
     - 3.010
     - 1.60
     - 52.9
     - 10.08
     - 2.61
     - 14.67
     - 1.437
     - 0.958
   * - e2
     - v1, pair 4 um, replica 0.7 um
     - 2.703
     - 0.924
     - 2.082
     - 1.42
     - 53.4
     - 8.08
     - 2.27
     - 12.01
     - 1.701
     - 0.890
   * - f1
     - v1, pair L 0.2 um, biased load and replica L 0.26 um, diode load 1.5 um
     - 4.186
     - 1.684
     - 4.934
     - 1.85
     - 45.4
     - 8.04
     - 1.65
     - 11.15
     - 0.667
     - 0.540
   * - h1
     - f1 with the bias of attempt 2, replica 0.8 um
     - 4.017
     - 1.485
     - 3.824
     - 1.62
     - 49.0
     - 8.13
     - 1.68
     - 11.28
     - 0.869
     - 0.670

The narrower string units (v1) take 14 % of the current at the same swing, from less capacitance
to VSS on the heads and bodies and from the shorter wires of the smaller floorplan. Longer
biased loads (a2, b1) raise the swing, and the slope more than the swing, so the shape improves
from 1.69 to 1.81 or more, and the load's offset halves. A longer pair (a3) lowers the pair's
offset by 20 % for 11 % more current. A lower swing (e2, a wider pair with a weaker replica)
takes 17 % of the current of v1 but flattens the crossing (shape 1.42), so its product is worse
than v1's. Every variant keeps the samplers' and the wiring's 29 fF. The best product reached is
0.50 (b2), at 4.13 mA, and it rises as the swing, and the current with it, are lowered. None
reaches the 0.45 that both budgets need.

Higher string resistance (unit l 0.7 and 1.0 um on v1 with the loads of a4) raised the slope but
also the current (3.39 and 3.47 mA against 3.33 mA) and steepened the bins within a stage to
30.8 to 13.9 ps and 33.2 to 11.8 ps. A replica half as wide (a1) stopped the ring at VCTRL 0.7 V. A narrower replica on f1 (h1) cut
the swing by 12 % but the current by only 4 %, because the crossing flattened with the stage gain
(shape 1.62 against 1.85).

4 Attempts
==========

Each attempt was drawn, extracted by signoff and run with the tune testbench at the 7 corners on
the composed extracted cells with the wiring estimate (``maple tune --extracted build/extracted
--wiring estimate``, which ``make extracted-tune`` runs), then with the 40-sample probe at
ss_1v08 at the operating point that the tune testbench found (``maple probe --extracted
build/extracted --wiring estimate --vctrl V``, seeds 1 to 40), on commit a664a3c with the design
file of the attempt. The table gives the worst figure of each row over the corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Changes from commit c9e28c8
     - period_min_ns, ss_1v08
     - period_max_ns, ff_1v32
     - dead_points
     - bin_nom_ps, tt
     - idd_op_ma
     - Probe at ss_1v08
   * - 1
     - string unit 1 / 0.5 um, biased load 6 um, diode load 1.5 um, replica 0.75 um, RDEG 2 units
     - 1.781
     - 3.172
     - 0
     - 23.23
     - 3.05 to 3.74 (ss_1v32)
     - 34 of 40, sd 1.34 LSB, worst |INL| 2.25 LSB, worst |DNL| 0.48 LSB (VCTRL 0.8139 V)
   * - 2
     - string unit 1 / 0.5 um, pair L 0.2 um, biased load and replica L 0.26 um, diode load
       1.5 um, RDEG 1 unit, MCTRL 3 um
     - 1.875
     - 3.304
     - 0
     - 21.77
     - 3.80 to 4.69 (ss_1v32)
     - 39 of 40, sd 0.82 LSB, worst |INL| 1.61 LSB, worst |DNL| 0.40 LSB (VCTRL 0.7963 V)
   * - 3
     - attempt 2 with biased load 6 um, replica 0.75 um, MCTRL 5 um
     - 1.982, 1.98 ns not reached
     - 2.850
     - 0
     - 19.73
     - 3.78 to 4.59 (ss_1v32), none at ss_1v08
     - 40 of 40, sd 0.70 LSB, worst |INL| 1.46 LSB, worst |DNL| 0.38 LSB (VCTRL 0.9 V, mean
       period 1.983 ns)

Attempt 1 cut the capacitance at the base's swing: the narrower string units and loads took 12 %
of the current at tt (3.35 against 3.80 mA) and two degeneration units fewer brought ss_1v08 back
into range. Its half periods still differ by 1.34 LSB, and 6 samples fail INL. Attempt 2 spent
that saving and more on matching, as the variants of section 3 chose: the longer pair lowers its
offset by 20 % and the longer biased load halves its own, and the larger swing sharpens the
crossing. It meets the half-period budget with 39 of 40 samples passing, at 26 % more current
than attempt 1. Attempt 3 took the product's best variant (b2) with attempt 2's bias: the
spread fell to 0.70 LSB and the worst current by 2 %, but ss_1v08 ends 2 ps short of 1.98 ns at
VCTRL 0.9 V, so the design file keeps attempt 2.

The model of section 2.2, with its calibration on the base, was checked against the first two
probes at their ss_1v08 operating points (``python3 doc/studies/trade.py``). It gave 1.25 LSB for
attempt 1 against the 1.34 LSB measured, and 0.89 LSB for attempt 2 against 0.82 LSB, both within
the 11 % spread of a 40-sample estimate. At ss_1v08 the swing of attempt 2 is held to 1.50 V by
the pair's headroom (1.68 V at tt, 1.87 V at ss_1v32), so its crossing slope there (3.74 V/ns) is
no higher than attempt 1's (3.64 V/ns), and its lower spread comes from the device shapes alone.

5 Tune figures of the chosen design
===================================

The figures below are attempt 2's tune run of section 4 at each corner, on the composed
extracted cells with the wiring estimate (stage output 5.99 fF, inner tap 1.16 fF).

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
     - 1.370
     - 5.120
     - 0
     - 21.77
     - 0.5880
     - 4.21
   * - tt_1v08
     - 1.579
     - 5.814
     - 0
     - 23.61
     - 0.6335
     - 3.91
   * - tt_1v32
     - 1.247
     - 4.583
     - 0
     - 20.50
     - 0.5634
     - 4.46
   * - ss_1v08
     - 1.875
     - 8.220
     - 0
     - 30.22
     - 0.7963
     - 4.00
   * - ss_1v32
     - 1.468
     - 6.370
     - 0
     - 25.88
     - 0.6703
     - 4.69
   * - ff_1v08
     - 1.344
     - 4.028
     - 0
     - 19.01
     - 0.5159
     - 3.80
   * - ff_1v32
     - 1.078
     - 3.304
     - 0
     - 16.63
     - 0.4657
     - 4.19

Every point is live at every corner, ss_1v08 reaches 1.98 ns 104 mV below the top of the control
range, and the slow end at ff_1v32 lies 67 % above 1.98 ns. The stage delay reaches 85 ps at
ss_1v08 and 150 ps at ff_1v32, against the budgets of 80 ps and 100 ps, so the fast edge misses its
budget by 5 ps while meeting the issue's 1.88 ns. The mean bin at tt and VCTRL 0.6 V is 21.77 ps,
under the 23.75 ps target. The current exceeds the 2.35 mA that the ring may take at every
corner.

The small-signal gain of one stage at balance (``python3 doc/studies/stage_gain.py`` on the design
file of attempt 2) is 3.54 at ff_1v32 and VCTRL 0.3 V, over the 1.3 of the budget, and lowest at
ss_1v08 and VCTRL 0.9 V, with 1.49.

6 Matching
==========

The 40 samples of attempt 2 at ss_1v08 and VCTRL 0.7963 V (section 4) have a mean period of
1.981 ns and a mean current of 4.00 mA. Seed 2 alone fails, on INL (1.61 LSB, half-period
difference +2.30 LSB). Its worst |DNL| is 0.40 LSB.

.. list-table::
   :header-rows: 1

   * - Design
     - Passing
     - Half-period sd (LSB)
     - Half-period mean (LSB)
     - Worst |DNL| (LSB)
     - Worst |INL| (LSB)
   * - before the rework, extracted cells without wiring (doc/studies/extracted_load.rst)
     - 38 of 40
     - 1.47
     - not given
     - 0.41
     - 3.03
   * - attempt 2, extracted cells with the wiring estimate
     - 39 of 40
     - 0.82
     - +0.24
     - 0.40
     - 1.61

The spread meets the budget of 1.0 LSB, and the yield (0.975) the lin_yield row's 0.95, on this
composition. The density testbench and signoff's Monte Carlo on the drawn ring remain to judge
the row itself.

7 Bins within a stage
=====================

The bins of each tap position were read with the probe at tt without mismatch (``maple probe
--corner tt --mismatch none --samples 1``) at each attempt's operating point. Every half stage has
the same bins, since the composition has no wiring that differs from stage to stage.

.. list-table::
   :header-rows: 1

   * - Design
     - VCTRL (V)
     - Bins (ps)
     - DNL of the bins (LSB)
   * - before the rework, extracted cells without wiring
     - 0.6566
     - 27.29, 24.49, 20.71, 17.01
     - +0.22, +0.09, -0.07, -0.24
   * - attempt 1
     - 0.6184
     - 29.17, 25.16, 20.00, 15.25
     - +0.30, +0.12, -0.11, -0.32
   * - attempt 2
     - 0.5880
     - 28.57, 25.26, 20.24, 15.34
     - +0.28, +0.13, -0.09, -0.31
   * - attempt 3
     - 0.5364
     - 28.23, 25.01, 20.13, 15.29
     - +0.28, +0.13, -0.10, -0.32

The aim of every bin within 0.1 LSB of its stage's mean is missed, and by more than before: the
first and last bins of attempt 2 lie +0.28 and -0.31 LSB from the mean. The wiring estimate
steepens the fall along the string (the base gave +0.24 to -0.27 LSB with it), and the narrower
units add 25 % to the string's resistance. A lower string resistance flattens the bins (v2 of
section 3: 26.40 to 18.08 ps) but also flattens the crossing (shape 1.43 against 1.69), which
costs INL, and a higher one does the reverse. Equal bins need unequal segments, the first shorter
than the last, which the interpolator's generator cannot draw yet (section 10).

8 Corner crossings
==================

The tune testbench was run once outside CI at the crossings of the specification's ranges, on
the composed extracted cells of attempt 2 with the wiring estimate, with ``maple tune --extracted
build/extracted --wiring estimate --corner-file doc/studies/crossings.toml --corners
ss_1v08_m20,ff_1v08_85,ss_1v08_bcs,ff_1v32_wcs`` on commit a3e48e5, whose design file is that of
attempt 2. Every point is live at every crossing, and each reaches 1.98 ns inside the control
range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - period_min_ns
     - period_max_ns
     - dead_points
     - vctrl_op_v
     - idd_op_ma
   * - ss, 1.08 V, -20 C, wcs
     - 1.766
     - 9.118
     - 0
     - 0.7603
     - 3.99
   * - ff, 1.08 V, 85 C, bcs
     - 1.466
     - 3.505
     - 0
     - 0.5242
     - 3.87
   * - ss, 1.08 V, 27 C, bcs resistors and capacitors
     - 1.835
     - 7.428
     - 0
     - 0.7686
     - 4.01
   * - ff, 1.32 V, 27 C, wcs resistors and capacitors
     - 1.114
     - 3.506
     - 0
     - 0.4826
     - 4.16

The cold slow crossing is the slowest at the bottom of the range (9.1 ns at VCTRL 0.3 V), and
the slow crossing with fast passives the tightest at the top (1.835 ns at 0.9 V).

9 What the analysis points to
=============================

Both budgets need the product of section 2.3 at 0.45 of the base design's, and no change of the
cells reached it: the best variant gave 0.50 (b2), the best attempt that meets every tune row
0.54 (attempt 2), and every step that lowers the swing to save current flattens the crossing and
raises the product. The samplers (18.7 fF of a stage output's effective load) and the wiring
(9 to 10 fF) are fixed by the specification and the floorplan, and the cells' own 17 to 24 fF can
shrink only a little, so the current at the 1.98 ns point cannot fall under about 3 mA at the
swing that the INL needs. A per-chip correction of the half-period difference would relieve the
matching, but not the current: attempt 1, with no margin spent on matching, still needs 3.74 mA.

The analysis points to the number of stages. At a fixed period the ring's current grows as N^2
times the load on a stage output, because each of the N stages must move its load in T / 2N, and
the half-period spread grows as sqrt(N) times the codes a period. With the 88 codes kept about
equal by more taps a string, the samplers move to fewer, longer strings. On attempt 2's
calibration (17.2 fF of cells, 9.0 fF of wiring, 0.91 per inner tap) the model gives the figures
below, with the swing, the edge factor and the stage offset unchanged.

.. list-table::
   :header-rows: 1

   * - Stages x taps
     - Codes
     - Load a stage output (fF)
     - Current, relative
     - Spread, relative
     - Product, relative
   * - 11 x 4
     - 88
     - 44.9
     - 1.00
     - 1.00
     - 1.00
   * - 9 x 5
     - 90
     - 49.4
     - 0.74
     - 0.93
     - 0.68
   * - 7 x 6
     - 84
     - 54.0
     - 0.49
     - 0.76
     - 0.37

Seven stages with a 6-way interpolator, the reference design's interpolator width, would put
attempt 2 at about 2.35 mA at ss_1v32 and 0.62 LSB of spread, both within their budgets, with
84 codes (a 23.6 ps bin at 1.98 ns, or 1.89 ns for 22.5 ps). The requirements fix 11 stages and 4
taps, so this is a change of the requirements and of the architecture's sections 1 and 3, and it
needs the design review of any such change. Its risk is the interpolation over a 141 ps stage
delay: the bins already fall by 0.6 LSB along a 4-way string (section 7).

10 Open points
==============

The budgets stay in signoff/pending with the figures of this study. The half-period budget is
met on the composed extracted cells (0.82 LSB), and its pending row is dropped. The current budget
and the current row stay unmet, out of reach together with the half-period budget after the three
attempts of section 4, with 3.74 mA (attempt 1) as the lowest and 4.69 mA (attempt 2, in the
design file) as the current figure.

- The wiring estimate stands in for the ring's layout, which will replace it.
- The bins within a stage miss the 0.1 LSB aim. Unequal segments need the interpolator's
  generator to draw units of more than one length.
- Attempt 3's shapes with a bias strong enough for ss_1v08 would lower the spread to about
  0.70 LSB and the current by about 2 %. It was not run again with such a bias.
- The stage delay at ss_1v08 (85 ps) misses the 80 ps budget of the architecture while meeting
  the 1.88 ns period of the issue.
- The model's dynamic factors (1.10 for the pair, 2.44 for the biased load, 1.15 for all devices)
  were calibrated on the base and checked on two attempts. A load of another kind would need them
  measured again.

11 Later changes
================

The source-coupled cells of this study were replaced by the complementary cells of
doc/studies/complementary.rst. doc/studies/trade.py still runs and prints the figures of sections 3
and 4 (checked on commit bb36d8b). doc/studies/stage_gain.py now measures the design file's
complementary stage, so the stage gain of section 8 was last produced at commit 4a39982.
