=======================================================================
maple_ring layout
=======================================================================

1 Floorplan
===========

The whole ring is drawn by src/maple/layout/ring.py from the design file, with the four cells of
the study of the complementary cells placed as they are. The 11 stages stand in one row in the
interleaved order 1 11 2 10 3 9 4 8 5 7 6 at a pitch of 16 um. Stages 1 to 6 run left to right on
the even slots, and stages 7 to 11 run right to left on the odd slots, mirrored. One row of string
pairs (maple_interp) lies above the stage row and one below it. The upper row holds the strings of
the connections 1-2 to 5-6, each centred over the two pitches that its wire spans. The lower row
holds those of 6-7 to 10-11 and 11-1. Each pair is turned so that its tap pins face the nearer edge
of the block, and mirrored so that its source end faces the stage that drives it. maple_bias sits at
the left end of the stage row, and maple_cntbuf, turned a quarter, sits left of the first upper
string.

The block measures 228.2 x 49.3 um, 11,246 um2 (``signoff run`` at commit e8e2a43), against the
area target of 12,000 um2 and the limit of 20,000 um2. Its rows from the bottom edge are listed
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Height (um)
     - Contents
   * - lower tap channel
     - 3.0
     - tap pins on Metal4, three Metal5 tracks of the string ends, the Metal2 VSS rail
   * - lower strings
     - 6.71
     - six maple_interp, each string in its own ptap ring
   * - gap
     - 1.4
     - Metal1 straps from the string rings to the stage row's VSS rail
   * - stage row
     - 27.06
     - eleven maple_delay and maple_bias, four Metal5 lanes of the stage outputs
   * - gap
     - 1.4
     -
   * - upper strings
     - 6.71
     - five maple_interp and maple_cntbuf
   * - upper tap channel
     - 3.0
     - as the lower one

Every nMOS group of maple_delay, maple_cntbuf and maple_bias stands in a closed ptap ring and every
pMOS group in a closed ntap ring (the study of the complementary cells, section 10), and every
string in its own closed ptap ring, so each device group of the block has a guard ring.

2 Routing
=========

Each stage output joins the next stage's input, the source end of one string pair and the
destination end of another. The string ends are pins on the tap edge of maple_interp, so each end
runs outwards on Metal4 to a Metal5 track in the tap channel, along it to a side edge of the string
pair, and back across the string row on a Metal4 riser to a Metal5 lane over the stage row. The
stage pins reach the lanes through Metal3 stubs into the gaps between the stages and Metal4 stacks.
The P riser stands 0.15 um inside the side edge and the N riser 2.1 um inside it, and the P and N
lanes of one direction lie 2 um apart, because a stage's two outputs swing in opposite directions
and their coupling counts twice. A net whose two risers come from the same string row runs them on
to the centre line of the stage row, so that every output carries the riser length of a net fed
from both rows. The inner taps run straight out on Metal4 to their pins at the block edge, next to
their string, in floorplan order.

The counter-clock buffer's inputs reach the two source risers of the first upper string with Metal3
stubs over that string's edge. The P stub runs on to match the N stub's length. VBN and VBP run from
maple_bias along the stage row's Metal2 lines, VCTRL leaves on Metal3 at the bottom edge and
CNT_CLK at the top edge. VSS is a Metal2 rail along both edges, joined by a spine at the left edge,
with drops to the outer ring of every string pair, and VDD is the stage row's Metal1 rail.

``signoff run`` passes drc, lvs and pex on maple_ring at commit e8e2a43, and ``make check-guard``
finds the 22 strings of the ring each in its own closed ptap ring tied to VSS. The guard-ring check
now reads the layout flattened, so that the nets of two placed string pairs stay apart.

3 Tap-net capacitance
=====================

``maple wirecap`` sums the capacitance on every tap net of the flat extraction of the ring
(``signoff extract``), less what the separately extracted cells put on the ports joined to it, and
groups the 88 nets by tap position and polarity. The routing trial was the first drawing (commit
1488bbf). Its stage outputs ran their P and N risers 0.5 um apart and their lanes 0.8 um apart,
and the buffer's stubs ran under the first upper string from a buffer placed upright. The finished
ring is commit e8e2a43, with the MOS guard rings. The table gives the mean of each group and its
largest deviation.

.. list-table::
   :header-rows: 1

   * - Group
     - Trial mean (fF)
     - Trial deviation (fF)
     - Finished mean (fF)
     - Finished deviation (fF)
     - Estimate (fF)
   * - P0, stage outputs
     - 14.18
     - +2.13 (TP0)
     - 7.27
     - +1.02 (TP40)
     - 8.15
   * - N0, stage outputs
     - 19.59
     - -1.35 (TN20)
     - 11.08
     - -1.15 (TN20)
     - 8.15
   * - P1 to P3, inner taps
     - 0.31 to 0.32
     - 0.001
     - 0.32
     - 0.002
     - 1.16
   * - N1 to N3, inner taps
     - 0.29 to 0.32
     - 0.005
     - 0.30 to 0.33
     - 0.005
     - 1.16

The aim of every tap net within 0.3 fF of its position's mean is met on all 66 inner taps in both
drawings. It is missed on 13 stage outputs in the trial and on 7 in the finished ring: TP0
(+1.02), TP40 (+1.02), TN20 (-1.15) and the four forward outputs TP4 to TP16 at -0.33 to -0.35 fF.
TP0 carries the buffer's stubs, and TP0, TP20 and TP40 are the outputs of the stages at the turns
of the interleaved order (1, 6 and 11), whose wires differ from the others in shape: the outputs of
stages 1 and 6 feed one string from each row, and that of stage 11 runs a lane 4.8 um longer than
the rest. Matching them needs stubs sized from the extraction, which are not drawn.

In the trial each stage output coupled 12.7 fF to its own complement (TP8 to TN8), of which 1.7 fF
lay inside the delay cells. Moving the P and N risers 2 um apart and the lanes 2 um apart brought
it to 5.1 fF. In the finished ring it is 5.5 fF, of which the ring's own wiring is 3.7 fF. The N
outputs carry more wiring than the P outputs because the pins of the string pair's N ends lie 15
to 20 um from the side edge that they leave by.

The wiring estimate of the composition (src/maple/wiring.py, 8.15 fF on the finished cells) put
the same wiring on every stage output and 1.16 fF on each inner tap, all to VSS. The drawn ring's
own wiring is 0.89 and 1.36 times the estimate on the P and N outputs and 0.27 times on the inner
taps, whose pins sit at the string's edge. The estimate took no coupling between the outputs,
which the drawn ring has. Section 4 replaces the composition with its estimate by the flat
extraction of the drawn ring.

4 Figures after extraction
==========================

``signoff run signoff/maple_ring.toml`` on commit e8e2a43 judged the tune and supply rows on
signoff's own extraction of the drawn ring at the 7 corners and met every one of them, with
SIGNOFF OPEN as its verdict. The table gives each figure beside the same figure on the composed
extracted cells with the wiring estimate (``make extracted-tune`` and ``make extracted-supply`` at
commit a3a8cef, in the study of the complementary cells, section 3) and on the drawn ring before
the MOS guard rings (``signoff run`` at commit 098d1dd).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit and budget
     - Composed, estimate
     - Drawn, no MOS rings
     - Drawn ring
   * - period_min_ns, ss_1v08
     - at most 1.98 (budget 1.88, aim 1.76)
     - 1.687
     - 1.738
     - 1.773
   * - period_max_ns, ff_1v32
     - at least 1.98 (budget 2.08, aim 2.2)
     - 2.779
     - 2.871
     - 2.933
   * - period at 0.3 V, ss_1v08 (ns)
     - budget under 8
     - 5.051
     - 5.203
     - 5.311
   * - bin_nom_ps, tt
     - at most 25 (budget 23.75)
     - 15.79
     - 16.29
     - 16.64
   * - dead_points, cnt_clk_fails
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - supply current at 1.98 ns (mA)
     - at most 2.5 (budget 2.35, aim 1.6)
     - 1.485 to 1.892
     - 1.525 to 1.932
     - 1.558 to 1.963
   * - area (um2)
     - at most 20,000 (target 12,000)
     -
     - 10,823
     - 11,246

The drawn ring is 5 % slower than the composition at the three figures of the period, 3 % from its
own wiring and 2 % from the MOS guard rings, which add about 1.2 fF to each delay cell output. The
aim of 1.76 ns for period_min_ns at ss_1v08 is missed by 13 ps, and the budget of 1.88 ns is met.
The supply current at the 1.98 ns point is 1.712 mA at tt, 1.558 and 1.897 mA at tt_1v08 and
tt_1v32, 1.642 and 1.848 mA at ss_1v08 and ss_1v32, and 1.575 and 1.963 mA at ff_1v08 and
ff_1v32. The aim of 1.6 mA is met at two corners.

``maple op --extracted build/extracted --wiring drawn`` on the same extraction finds the 1.98 ns
point of the drawn ring at 0.4891 V at tt, 0.7101 V at ss_1v08 and 0.3816 V at ff_1v32, against
0.4743, 0.6672 and 0.3699 V on the composition. The design file's tuning entry now holds 0.489 V,
from which the tune testbench sizes its first run (66 ns) and the supply testbench starts. The bins
of a stage at tt are 30.04, 26.25, 19.50 and 14.22 ps, against 31.07, 26.23, 19.04 and 13.66 ps on
the composition. They stay outside the 0.1 LSB budget until ``maple size interp`` sizes unequal
segments.

``maple probe --corner ss_1v08 --vctrl 0.7101 --extracted build/extracted --wiring drawn`` runs the
40 mismatch samples (seeds 1 to 40) on the drawn ring. It passes 40 of 40, with a half-period
standard deviation of 0.174 LSB against the 1.0 LSB budget (aim 0.4 LSB), a worst |DNL| of
0.420 LSB and a worst |INL| of 0.682 LSB. The composition gave 0.158, 0.443 and 0.734 LSB.

5 Attempts
==========

The stage outputs were matched in the steps below, each drawn, checked with ``signoff run --only
drc,lvs`` and extracted with ``signoff extract``. Steps 2, 3 and 5 were working-tree states between
the commits named and were not committed. Their figures come from ``maple wirecap`` on their
extractions.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - P0 mean, worst (fF)
     - N0 mean, worst (fF)
   * - 1, commit 1488bbf
     - routing trial
     - 14.18, +2.13 (TP0)
     - 19.59, -1.35 (TN20)
   * - 2
     - P and N risers and lanes 2 um apart, the N ends' tracks farthest apart
     - 6.87, +2.25 (TP0)
     - 10.62, -1.01 (TN20)
   * - 3
     - buffer turned a quarter beside the first upper string, stubs of 2.6 um
     - 6.78, +1.34 (TP0)
     - 10.55, -0.93 (TN20)
   * - 4, commit 1cc9cbe
     - risers of a net fed from one row run on to the centre line
     - 7.10, +1.06 (TP0)
     - 10.78, -1.14 (TN20)
   * - 5
     - lanes lengthened towards the longest of their polarity where their neighbours allow
     - 7.41, +1.32 (TP0)
     - 11.23, -1.36 (TN20)
   * - 6, commit e8e2a43
     - step 4 with the MOS guard rings in the cells
     - 7.27, +1.02 (TP40)
     - 11.08, -1.15 (TN20)

Step 5 added load to every output and left the spread as it was, because the lanes that needed
length had the least room, so it was dropped. Step 6 is the drawn ring.

6 Open points
=============

- The 0.3 fF aim of the tap-net table is missed on 7 stage outputs (section 3). Their effect on the
  bins is judged by dnl_sys from the sorted tap crossing times of the density testbench, 0.033 LSB
  at tt against the 0.1 LSB limit on the CI run of commit b735250 (the study of the code-density
  testbench, section 3).
- The counter-clock buffer's shift of the bins next to tap pair 0 was measured again on the cells
  with the MOS guard rings, +0.013 to +0.032 LSB at tt, ss_1v08 and ff_1v32 against 0.05 LSB (the
  study of the complementary cells, section 3.3), on the composed cells, not on the drawn ring.
- The aim of 1.76 ns for period_min_ns at ss_1v08 is missed by 13 ps and the current aim of 1.6 mA
  at five corners. The limits and budgets are met.
- The tune and supply testbenches on the drawn ring take more than the architecture's budget of
  90 s and 15 s a run. With the paused tune runs, the supply search from each corner's entry and
  the density testbench, CI took 51.5 minutes (the testbench run times, sections 12 and 13), and
  the noise and jitter benches at the architecture's budget would leave about 2 minutes of the hour.
