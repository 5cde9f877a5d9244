======================================================
Central cells of maple_ring: sizing study
======================================================

1 Design
========

Each stage of the ring (``maple_delay``) is an nMOS differential pair on an nMOS tail with
symmetric pMOS loads. On each output a diode-connected pMOS stands in parallel with a pMOS biased
from VBP. The stage inverts, and the 11 stages are wired straight, so the ring closes without a
crossed pair. The bias (``maple_bias``) sets every tail from VBN and every load from VBP.

VCTRL drives the gate of a source-degenerated nMOS (MCTRL, degeneration RDEG) whose drain current
is mirrored by a pMOS pair into the tail diode MDIODE. An rppd chain RFLR from VDD adds a floor
current into the same diode, so the ring stays live at VCTRL 0.3 V, where MCTRL is off. The tail
is 8 times the diode. VBP comes from a replica of one load (MRDIODE and MRBIAS, both diode
connected) that carries the current of a replica tail 1/8 of a stage tail. At full current an
output then sits at VBP, so the swing follows the load's gate-source voltage at every corner.

The interpolator (``maple_interp``) holds the P and N strings of one stage. Each string has four
segments of two rppd units in series, placed A B C D D C B A, with a dummy unit at each end and its
own ptap guard ring.

2 Sizes
=======

The sizes below are those of the design file after attempt 6 (section 4), as it stood on commit
b850654 and until the rework of doc/studies/rework.rst, which keeps a copy as
tests/cases/central_cells.yaml. Widths are total widths.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Fingers or units
   * - maple_delay
     - pair MINP, MINN
     - 2.5 / 0.13
     - 1
   * -
     - tail MTAIL
     - 16 / 0.25
     - 4
   * -
     - diode load MLDP, MLDN
     - 2 / 0.13
     - 1
   * -
     - biased load MLBP, MLBN
     - 8 / 0.13
     - 2
   * - maple_bias
     - MCTRL
     - 2 / 0.5
     - 1
   * -
     - mirror MMIRA, MMIRB
     - 8 / 0.3
     - 2
   * -
     - tail diode MDIODE, replica tail MRTAIL
     - 2 / 0.25
     - 1
   * -
     - replica loads MRDIODE, MRBIAS
     - 0.25 / 0.13, 1 / 0.13
     - 1
   * -
     - degeneration RDEG (rppd)
     - 1 / 5.6
     - 4 in series
   * -
     - floor RFLR (rppd)
     - 1 / 44
     - 12 in series
   * - maple_interp
     - string unit (rppd)
     - 2 / 0.8
     - 2 a segment, 4 segments, 1 dummy at each end

3 Hand calculation
==================

The 88 codes of a period set a stage delay of 1.98 ns / 22 = 90 ps at the operating point. Each
stage output carries its own tap and half of the three inner taps of each of the two strings that
meet there, so the sampler loads alone put 5 + 2 x 15 / 2 = 20 fF on every output.

A symmetric-load stage moves its output by the single-ended swing Vsw with the tail current I, so
its delay is about 0.69 C Vsw / I. The tune run of the final design at tt (section 5) gives a
differential swing of about 1.15 V near the operating point, so Vsw is about 0.58 V, and a supply
current of 2.07 mA there, of which the bias takes about 0.07 mA, so I is about 182 uA a stage.
With 90 ps this puts the effective load at C = 90 ps x 182 uA / (0.69 x 0.58 V) = 41 fF, so the
samplers are half of the load and the devices and the strings the rest. The current a stage
needs therefore scales with the swing, which the pMOS threshold holds near 0.55 V, and not with
the devices alone.

4 Attempts
==========

Each attempt was run with the tune testbench on the ring's schematic at all 7 corners
(``signoff sim signoff/maple_ring.toml tune --schematic``, whose configuration then differed only
in name). The table gives the worst figure of each row and what the next attempt changed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes
     - period_min_ns, worst
     - period_max_ns, worst
     - dead_points
     - Outcome
   * - 1
     - pair 2 um, RDEG 10 x 6 um, RFLR 8 x 25 um, MCTRL 4/0.5, string unit 2/1.7, kick 1.2 V
     - 2.013 at ss_1v08
     - 1.616 at ff_1v32
     - 1 at ff_1v08 and ff_1v32
     - Both range rows missed. The floor and the leakage of MCTRL at 0.3 V were too large at
       ff_1v32 and the V-to-I too weak at ss_1v08. The full-rail kick inflated the first periods,
       so the 0.3 V points at ff failed the 5 % steady-swing test although they oscillated.
   * - 2
     - MCTRL 2/0.5, mirror 8/0.3, RDEG 4 x 8.4 um, RFLR 10 x 29 um, kick 0.3 V
     - 1.790 at ss_1v08
     - 2.057 at ff_1v32
     - 0
     - All four rows met, without the margins of the design budgets (80 ps and 100 ps a stage).
   * - 3
     - pair 3 um, RDEG 4 x 5.6 um, RFLR 10 x 44 um
     - 1.611 at ss_1v08
     - 2.390 at ff_1v32
     - 0
     - Met with margin, but the supply current at the operating point was 2.36 mA at tt and
       2.60 mA at ss_1v32.
   * - 4
     - pair 2 um, tail L 0.25 um, string unit 2/0.8
     - 1.518 at ss_1v08
     - 2.158 at ff_1v32
     - 0
     - Current 2.00 mA at tt. The slow end at ff_1v32 was 98 ps a stage, under the 100 ps budget.
   * - 5
     - RFLR 12 x 44 um
     - 1.533 at ss_1v08
     - 2.287 at ff_1v32
     - 0
     - Met with the budget margins and 2.01 mA at tt, but the ring stopped at VCTRL 0.8 and 0.9 V
       at ff, 1.08 V and 85 C, one of the crossings of section 6.
   * - 6
     - pair 2.5 um
     - see section 5
     - see section 5
     - 0
     - Final sizes. Live at every crossing, for 3 % more current at tt.

The changes of attempt 4 were chosen from single changes of the attempt-3 design file at tt, run
with doc/studies/variants.py (section 8 gives the same sweep around the final sizes). A lower string
resistance speeds the ring at equal current, because each string couples the later of its two ends
to the earlier one, and it also evens out the bins within a stage.

5 Tune figures of the final design
==================================

The figures below come from ``signoff sim signoff/maple_ring.toml tune --schematic`` on commit
b850654, on the ring's schematic at the 7 corners of the specification. idd_op_ma is the supply
current of the ring and its bias at the operating point, which the tune post-processing
interpolates between the two sweep points around it.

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
     - 3.755
     - 0
     - 0.571
     - 2.05
   * - tt_1v32
     - 1.086
     - 3.028
     - 0
     - 0.487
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

At tt the mean bin at VCTRL 0.6 V (bin_nom_ps) is 19.42 ps against the 25 ps limit. The stage
delay reaches 70 ps at ss_1v08 and 105 ps at ff_1v32, inside the budgets of 80 ps and 100 ps.

The supply current at the operating point is 2.07 mA at tt, under the 2.2 mA aim. The supply
bench and the counter-clock buffer, which may take up to 150 uA, are not built yet, so the current
row stays open in signoff/pending.

6 Corner crossings
==================

The tune testbench was run once outside CI at the crossings that the specification's ranges allow,
with ``signoff sim doc/studies/crossings.toml tune --schematic``. On the sizes of attempt 5 the
ring stopped at VCTRL 0.8 and 0.9 V at ff, 1.08 V and 85 C: the largest tail current at the lowest
supply left the pair too little headroom, the swing fell from 0.93 V to 0.78 V and decayed. A pair
of 2.5 um (attempt 6) keeps it live there with a 1.0 V swing. The figures below are those of
attempt 6, on commit b850654.

.. list-table::
   :header-rows: 1

   * - Crossing
     - period_min_ns
     - period_max_ns
     - dead_points
     - idd_op_ma
   * - ss, 1.08 V, -20 C, wcs
     - 1.552
     - 5.557
     - 0
     - 2.26
   * - ff, 1.08 V, 85 C, bcs
     - 1.031
     - 2.448
     - 0
     - 1.81
   * - ss, 1.08 V, 27 C, bcs resistors and capacitors
     - 1.421
     - 4.407
     - 0
     - 2.21
   * - ff, 1.32 V, 27 C, wcs resistors and capacitors
     - 0.980
     - 2.523
     - 0
     - 1.90

7 Stage gain
============

The small-signal gain of one stage at balance was run with doc/studies/stage_gain.py on the final
sizes (commit b850654). An 11-stage ring needs about 1.05, and the budget asks for more than 1.3 at
ff_1v32 with VCTRL 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - |gain| at VCTRL 0.3 V
     - |gain| at VCTRL 0.9 V
   * - tt
     - 2.33
     - 1.68
   * - tt_1v08
     - 2.38
     - 1.57
   * - tt_1v32
     - 2.29
     - 1.73
   * - ss_1v08
     - 3.34
     - 1.78
   * - ss_1v32
     - 3.08
     - 1.97
   * - ff_1v08
     - 2.12
     - 1.46
   * - ff_1v32
     - 2.06
     - 1.59

The gain is lowest where the tail current is largest (VCTRL 0.9 V at ff_1v08). Note that this
static figure at 27 C did not flag the stop at 85 C of section 6, which only the tune run found.

8 Bins within a stage
=====================

The four bins of stage 1 at tt and VCTRL 0.6 V were read from the differential crossings of its
tap pairs with doc/studies/variants.py (``variants.py tt 0.5 0.6``, commit b850654), on the final
sizes and on single changes of them.

.. list-table::
   :header-rows: 1

   * - Variant
     - vctrl_op_v
     - idd_op_ma
     - Bins (ps)
   * - design file
     - 0.527
     - 2.07
     - 23.0, 21.0, 18.3, 15.4
   * - string unit l 0.5 um
     - below 0.5
     - not bracketed
     - 21.1, 19.9, 17.9, 15.7
   * - string unit l 1.7 um
     - 0.562
     - 2.30
     - 27.4, 23.4, 18.4, 13.7
   * - biased load w 6 um
     - 0.569
     - 2.26
     - 24.6, 22.7, 19.9, 16.9
   * - diode load w 1.5 um
     - 0.529
     - 2.09
     - 23.1, 21.2, 18.4, 15.5
   * - pair w 3 um
     - 0.533
     - 2.15
     - 23.3, 21.3, 18.4, 15.5
   * - tail l 0.3 um
     - 0.514
     - 2.14
     - 22.6, 20.7, 17.9, 15.0

The bins fall along each string from 23.0 ps to 15.4 ps, about +0.18 to -0.21 LSB of DNL. The
pattern is the same in every stage, so it does not enter the systematic DNL row, which compares a
bin with the mean of its own tap position, but it does enter DNL and INL. A lower string resistance
flattens it. The density testbench of the next step will measure it over the whole ring, and
``maple size interp`` is expected to trade string resistance, or unequal segments, against the
current.

9 Open points
=============

The tune rows are met on the schematic only. The ring's layout, and with it the extracted figures,
the area and the ring's own wiring, belong to a later step. The extracted delay, bias and
interpolator cells were run with the tune deck at tt (doc/run_times.rst). There the ring still
tunes through 1.98 ns with every point live, but the operating point moves to 0.66 V and the supply
current to 2.90 mA, over the 2.5 mA limit, almost all of it from the capacitance to VSS of
maple_interp, whose rppd heads alone cost more than half of the slowdown. On the schematic the
margin of the current row at ss_1v32 (2.30 mA before the counter-clock buffer, against 2.5 mA) is
already the tightest figure. The next attempt therefore cuts the strings' capacitance to VSS first
(a narrower unit or fewer heads a string), and then sizes for the extracted load rather than the
schematic one. A lower swing would cut the current in proportion, and is the other lever.

10 Later changes
================

The source-coupled cells of this study were replaced by the complementary cells of
doc/studies/complementary.rst. Its scripts last ran on the source-coupled design at commit 4a39982 or
earlier. doc/studies/stage_gain.py now measures the design file's complementary stage, and
doc/studies/variants.py names devices that only tests/cases/source_coupled.yaml still holds, so it
stops on the design file and runs when that file is given as its last argument.
