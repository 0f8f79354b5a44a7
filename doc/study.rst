Standby study
=============

The leaves hold their state with the bodies at the rails while a block works,
and with VBN at VRBN and VBP at VRBP while it sleeps. This note gives the
static power of each leaf in both cases, the device stress that the standby
bias puts on it and how the saving moves with the bias, and it compares the
three C2 slices with the reference paper. Later sections will add the
standby, retention, wake and ring figures of the macros.

Leakage at the rails and in standby
-----------------------------------

Bench
~~~~~

The leakage bench (``benches/leakage.sp``, written by ``python3 -m
embias.study.leakage deck`` from the leaf GDS) holds one copy of every leaf in
every legal state, once with VBN at VSS and VBP at VDD and once with VBN at
VRBN and VBP at VRBP. Each copy has sources of its own, so the power of each
supply (VDD, VSS, VBN, VBP) is read apart. Five kit references, extracted
from the kit's layouts, sit beside them at the rails only, because kit cells
tie their bodies to VDD and VSS:

- the C2 reference, sg13g2_o21ai_1, sg13g2_inv_1 and sg13g2_a21o_1;
- the resettable reference, the same gates with sg13g2_and2_1 gating the
  a21o output with RN;
- the plus reference, sg13g2_o21ai_1 (A1 = B, A2 = Q, B1 = A) and
  sg13g2_inv_1;
- sg13g2_inv_1 and sg13g2_nand2_1 alone, beside the inverter and the NAND2.

The cell note (section Kit references) gives their wiring. They carry no
well junction, because the kit's diode models hold none for an NWell on the
substrate.

- Every state is a DC operating point, held by node sets on Q and on every
  inner node of the storage loop. With the resettable reference's a21o
  output left out, the whole deck needed gmin stepping at tt and a keeper
  hold state fell into the other one. A transient average reads high for
  hundreds of nanoseconds, because internal nodes settle slowly.
- gmin is 1e-18 S. The default of 1e-12 S sits across every diode and reads
  more than the isolation junctions themselves.
- Static power is the sum of V times the delivered current over the four
  supplies. Gate current drawn through the input pins is reported beside it
  and is not counted.
- The ratio is the state-averaged standby power over the state-averaged rail
  power. The count of leaves at or under 0.9 takes the ten leaves of the
  specification, and a leaf not built yet counts as a miss.
- The bench's post script (``python3 -m embias.study.leakage post``) reads the
  operating point, prints the figures and runs the device-stress check of
  ``embias/study/stress.py`` over it. A stress limit exceeded fails the bench.

``signoff run`` runs the bench at tt and ss on its own extracted netlists.
``make leakage-check`` runs the same deck body on ours with
``python3 -m embias.study.leakagestudy run``. The two print the same ratios, and
the figures below come from the latter.

Isolation junctions
~~~~~~~~~~~~~~~~~~~

The extracted netlists hold no isolation junctions, so the bench adds the
two halves of the kit's isolbox model to every copy of a leaf: dpwdnw from the
isolated PWell (VBN) to nBuLay (VBP), and ddnwpsub from nBuLay and the NWell
(VBP) to the substrate. ``embias/study/junctions.py`` measures their areas and
perimeters from each leaf's GDS. The isolated PWell is nBuLay not covered by
NWell, and the substrate junction is the union of nBuLay and NWell. An edge on
a side that abuts a neighbour in a row is not counted. The ring-end is the
exception on its outer (left, as drawn) side, which ends the row.

=====================  =========================  =============================  =============================  =================================  ===============================================
leaf                   isolated PWell area (um²)  isolated PWell perimeter (um)  substrate junction area (um²)  substrate junction perimeter (um)  hand calculation (W = width)
=====================  =========================  =============================  =============================  =================================  ===============================================
embias_c2sutherland_1  8.592                      9.60                           24.19                          9.60                               1.79 W, 2 W, 5.04 W, 2 W (W = 4.80 um)
embias_c2vanberkel_1   9.451                      10.56                          26.61                          10.56                              same, W = 5.28 um
embias_c2keeper_1      7.733                      8.64                           21.77                          8.64                               same, W = 4.32 um
embias_c2reset_1       8.592                      9.60                           24.19                          9.60                               same, W = 4.80 um
embias_c2plus_1        6.874                      7.68                           19.35                          7.68                               same, W = 3.84 um
embias_ringend         0                          0                              7.258                          7.92                               no isolated PWell, 1.44 × 5.04, 2 × 1.44 + 5.04
embias_fill_1          0.8592                     0.96                           2.419                          0.96                               as the C2 slices, W = 0.48 um
=====================  =========================  =============================  =============================  =================================  ===============================================

The hand calculation from the drawn outline (isolated PWell from 0.85 to
2.64 um, nBuLay over the full 5.04 um height) is held by the tests of the
junction code. For stacked rows, whose nBuLay touches across the shared rail,
the substrate perimeter is lower than counted here, so the figure errs high.
The side walls of the isolated PWell at a row end (1.79 um at each ring-end)
are not counted in any leaf.

Results
~~~~~~~

At tt (1.20 V, 25 °C) the standby bias is VRBN = -0.4 V and VRBP = 1.6 V,
and at ss (1.08 V, 125 °C) it is VRBN = -0.4 V and VRBP = 1.28 V. The
worst state is the one with the greatest standby-over-rails power, given in
brackets. The junction share is the power of the isolation junctions over the
whole standby power. The stress margin is that of the figure closest to its
limit over all states of the leaf at both biases (section Device stress).
The last column is the rail power over that of the cell's own kit reference.

========================  ======  ==========  ============  =====  =================  ================  ==============  =================  ==============
leaf                      corner  rails (pW)  standby (pW)  ratio  without junctions  worst state       junction share  stress margin (V)  rails over kit
========================  ======  ==========  ============  =====  =================  ================  ==============  =================  ==============
c2keeper_1                tt      181.7       108.6         0.598  0.598              a1b1q1 (0.79)     0.0%            0.05 (gate)        0.68
c2sutherland_1            tt      121.5       63.1          0.519  0.519              a0b0q0 (0.64)     0.0%            0.05 (gate)        0.45
c2vanberkel_1             tt      108.6       53.1          0.489  0.489              a0b0q0 (0.60)     0.0%            0.05 (gate)        0.41
fill_1                    tt      0.00102     0.00149       1.463                     static (1.46)     100.0%
ringend                   tt      0.00115     0.00164       1.427                     static (1.43)     100.0%
kit reference             tt      267.4                                                                                                    1
c2reset_1                 tt      200.4       107.1         0.535  0.535              a1b1rn1q1 (0.62)  0.0%            0.05 (gate)        0.51
resettable kit reference  tt      390.4                                                                                                    1
c2plus_1                  tt      114.3       53.9          0.472  0.472              a0b0q0 (0.58)     0.0%            0.05 (gate)        0.78
plus kit reference        tt      147.0                                                                                                    1
inv_1                     tt      45.8        16.5          0.362  0.362              a0y1 (0.62)       0.0%            0.05 (gate)        1.00
sg13g2_inv_1              tt      45.8                                                                                                     1
nand2_1                   tt      55.5        25.8          0.465  0.465              a0b0y1 (0.92)     0.0%            0.05 (gate)        1.00
sg13g2_nand2_1            tt      55.5                                                                                                     1
c2keeper_1                ss      887.3       621.9         0.701  0.672              a1b1q1 (0.94)     9.4%            0.17 (gate)        0.62
c2sutherland_1            ss      708.4       545.7         0.770  0.735              a1b1q1 (0.92)     11.9%           0.17 (gate)        0.50
c2vanberkel_1             ss      654.7       503.6         0.769  0.727              a1b1q1 (0.91)     14.2%           0.17 (gate)        0.46
fill_1                    ss      6.41        7.65          1.193                     static (1.19)     100.0%
ringend                   ss      36.5        43.3          1.186                     static (1.19)     100.0%
kit reference             ss      1423.6                                                                                                   1
c2reset_1                 ss      1054.2      696.3         0.661  0.632              a0b1rn1q1 (0.83)  9.3%            0.17 (gate)        0.51
resettable kit reference  ss      2065.1                                                                                                   1
c2plus_1                  ss      671.4       470.4         0.701  0.666              a0b0q0 (0.75)     11.1%           0.17 (gate)        0.84
plus kit reference        ss      803.6                                                                                                    1
inv_1                     ss      329.2       221.7         0.674  0.626              a1y0 (0.72)       14.9%           0.17 (gate)        1.09
sg13g2_inv_1              ss      301.3                                                                                                    1
nand2_1                   ss      341.9       241.4         0.706  0.654              a0b0y1 (1.02)     16.4%           0.17 (gate)        1.11
sg13g2_nand2_1            ss      308.7                                                                                                    1
========================  ======  ==========  ============  =====  =================  ================  ==============  =================  ==============

- Every C-element slice meets the specification's bound of 0.9 at both
  corners. At tt the junctions are negligible. At ss they are 5 to 9 percent
  of the rail power and 9 to 14 percent of the standby power, which raises
  the ratio by 0.03 to 0.04.
- No state of a C-element slice leaks more in standby than at the rails at
  the locked bias. State 111 is the worst at ss for the three C2 slices. In standby nearly all of
  its power comes from VBP, through the junctions of the PMOS devices to the
  raised NWell, and the keeper slice, with the widest PMOS stack, saves only 6
  percent of it.
- The ring-end and the fill have no transistors, so bias can only raise
  their junction leakage. Their rows are printed and gate nothing.
- The resettable C2 saves a little more than the keeper slice it is built
  on (0.535 against 0.598 at tt, 0.661 against 0.701 at ss). Its worst state
  at ss is A B RN = 011 with Q high (0.83).
- The plus cell saves the most at tt (0.472) and as much as the keeper slice
  at ss (0.701). Its worst state at ss is 00 with Q low (0.75).
- The inverter and the NAND2 save the most at tt (0.362 and 0.465) and meet
  the bound at ss (0.674 and 0.706). At the rails they leak as much as the
  kit cells at tt and 9 and 11 percent more at ss, where their isolation
  junctions are 15 and 16 percent of the standby power.
- The NAND2's state 00 is the one state of a logic slice that leaks more in
  standby than at the rails (1.02 at ss). Its two NMOS in series already
  leak little, so the bias saves less there than the raised VBP adds through
  the PMOS junctions and the isolation junctions.
- Input gate power is at most 52 pW per C2 at tt and 9 pW at ss, in state
  111 with both inputs high, against 115 pW and 20 pW for the kit reference.
  The resettable C2 draws at most 89 pW and 15 pW (A, B and RN high, against
  135 pW and 24 pW for its reference), and the plus cell 35 pW and 6 pW
  (against 75 pW and 14 pW).
  The bench prints it as CELL_BIAS_STATE_input_pw.

Device stress
~~~~~~~~~~~~~

The stress check takes every MOS device of every copy, with the limits of the
architecture (section "Operating points").

======  ========================  =========  =========  ==========  ========================================================
corner  quantity                  worst (V)  limit (V)  margin (V)  where
======  ========================  =========  =========  ==========  ========================================================
tt      abs VGS, VGD, VGB         1.60       1.65       0.05        VGB of xc2keeper_1_standby_a0b0q0.x3
tt      abs VDB, VSB, NMOS        1.60       1.80       0.20        VSB of xnand2_1_standby_a0b0y1.x2
tt      abs VDB, VSB, PMOS        1.60       2.00       0.40        VSB of xinv_1_standby_a1y0.x0
tt      forward junction          0.00       0.30       0.30        drain to body of xc2keeper_1_rail_a0b0q0.x0
tt      isolated PWell to nBuLay  2.00       8.70       6.70        NWell to isolated PWell of xjw_c2keeper_1_standby_a0b0q0
ss      abs VGS, VGD, VGB         1.48       1.65       0.17        VGB of xc2reset_1_standby_a0b1rn1q0.x1
ss      abs VDB, VSB, NMOS        1.48       1.80       0.32        VDB of xc2reset_1_standby_a0b1rn1q0.x4
ss      abs VDB, VSB, PMOS        1.28       2.00       0.72        VSB of xc2keeper_1_standby_a0b0q0.x0
ss      forward junction          0.00       0.30       0.30        drain to body of xc2keeper_1_rail_a0b0q0.x0
ss      isolated PWell to nBuLay  1.68       8.70       7.02        NWell to isolated PWell of xjw_c2keeper_1_standby_a0b0q0
======  ========================  =========  =========  ==========  ========================================================

The gate limit is the tight one. At tt a PMOS with its gate at VSS and its
body at VRBP sees 1.60 V against 1.65 V, so VRBP cannot rise past 1.65 V.

Bias sweep
~~~~~~~~~~

``make leakage-sweep`` (``python3 -m embias.study.leakagestudy sweep``) runs the
seven logic slices at tt and ss with VRBN from 0 to -0.6 V and VRBP from VDD to
VDD + 0.6 V in steps of 0.1 V, and runs the stress check at every point. A
point past a stress limit reads "stress". A star marks a point where at least
one state leaks more in standby than at the rails. The entries are the
ratios, standby over rails.

embias_c2sutherland_1 at tt (1.20 V, 25 °C). Lowest ratio 0.519 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.83    0.73    0.67    0.63    stress  stress
-0.1                 0.95    0.78    0.68    0.62    0.58    stress  stress
-0.2                 0.92    0.75    0.65    0.59    0.55    stress  stress
-0.3                 0.90    0.73    0.63    0.57    0.53    stress  stress
-0.4                 0.89    0.72    0.62    0.56    0.52    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2vanberkel_1 at tt (1.20 V, 25 °C). Lowest ratio 0.489 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.82    0.71    0.64    0.60    stress  stress
-0.1                 0.95    0.77    0.66    0.59    0.55    stress  stress
-0.2                 0.92    0.74    0.63    0.56    0.52    stress  stress
-0.3                 0.90    0.72    0.61    0.54    0.50    stress  stress
-0.4                 0.89    0.71    0.60    0.53    0.49    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2keeper_1 at tt (1.20 V, 25 °C). Lowest ratio 0.598 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.89    0.83    0.79    0.76    stress  stress
-0.1                 0.93    0.82    0.75    0.71    0.69    stress  stress
-0.2                 0.88    0.77    0.71    0.67    0.64    stress  stress
-0.3                 0.85    0.74    0.68    0.64    0.62    stress  stress
-0.4                 0.84    0.73    0.66    0.62    0.60    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2sutherland_1 at ss (1.08 V, 125 °C). Lowest ratio 0.761 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.90*   0.89*   0.94*   1.04*   1.17*   stress
-0.1                 0.95    0.85    0.84*   0.89*   0.98*   1.12*   stress
-0.2                 0.92    0.82    0.81    0.86*   0.95*   1.08*   stress
-0.3                 0.90    0.79    0.78    0.83*   0.93*   1.06*   stress
-0.4                 0.88    0.78    0.77    0.82*   0.92*   1.05*   stress
-0.5                 0.87    0.77    0.76    0.81*   0.91*   1.04*   stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2vanberkel_1 at ss (1.08 V, 125 °C). Lowest ratio 0.760 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.90*   0.88*   0.93*   1.01*   1.13*   stress
-0.1                 0.95    0.85    0.83*   0.88*   0.96*   1.08*   stress
-0.2                 0.92    0.82    0.80    0.85*   0.93*   1.05*   stress
-0.3                 0.90    0.80    0.78    0.83*   0.91*   1.03*   stress
-0.4                 0.89    0.78    0.77    0.81*   0.90*   1.01*   stress
-0.5                 0.88    0.78    0.76    0.80*   0.89*   1.01*   stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2keeper_1 at ss (1.08 V, 125 °C). Lowest ratio 0.683 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.92*   0.92*   0.96*   1.04*   1.15*   stress
-0.1                 0.91    0.83    0.82*   0.87*   0.95*   1.06*   stress
-0.2                 0.85    0.77    0.77    0.81*   0.89*   1.00*   stress
-0.3                 0.81    0.73    0.73    0.77*   0.85*   0.96*   stress
-0.4                 0.79    0.71    0.70    0.74*   0.82*   0.93*   stress
-0.5                 0.77    0.69    0.68    0.73*   0.81*   0.92*   stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2reset_1 at tt (1.20 V, 25 °C). Lowest ratio 0.535 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.87    0.79    0.75    0.72    stress  stress
-0.1                 0.92    0.79    0.71    0.66    0.63    stress  stress
-0.2                 0.87    0.74    0.66    0.61    0.59    stress  stress
-0.3                 0.84    0.71    0.63    0.58    0.55    stress  stress
-0.4                 0.82    0.69    0.61    0.56    0.53    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2plus_1 at tt (1.20 V, 25 °C). Lowest ratio 0.472 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.80    0.69    0.62    0.57    stress  stress
-0.1                 0.96    0.76    0.64    0.57    0.53    stress  stress
-0.2                 0.93    0.73    0.62    0.55    0.50    stress  stress
-0.3                 0.91    0.72    0.60    0.53    0.48    stress  stress
-0.4                 0.90    0.70    0.59    0.52    0.47    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2reset_1 at ss (1.08 V, 125 °C). Lowest ratio 0.642 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.90    0.88    0.92    0.99*   1.09*   stress
-0.1                 0.90    0.81    0.79    0.82    0.89*   1.00*   stress
-0.2                 0.84    0.75    0.73    0.76    0.83*   0.94*   stress
-0.3                 0.80    0.71    0.69    0.72    0.79*   0.90*   stress
-0.4                 0.78    0.68    0.66    0.69    0.77    0.87*   stress
-0.5                 0.76    0.66    0.64    0.68    0.75    0.85*   stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_c2plus_1 at ss (1.08 V, 125 °C). Lowest ratio 0.692 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.86    0.81    0.82    0.87    0.96*   stress
-0.1                 0.95    0.81    0.76    0.77    0.82    0.91    stress
-0.2                 0.92    0.78    0.73    0.74    0.80    0.88    stress
-0.3                 0.90    0.76    0.71    0.72    0.78    0.86    stress
-0.4                 0.89    0.75    0.70    0.71    0.76    0.85    stress
-0.5                 0.88    0.74    0.69    0.70    0.75    0.84    stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_inv_1 at tt (1.20 V, 25 °C). Lowest ratio 0.362 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.78    0.65    0.57    0.52    stress  stress
-0.1                 0.93    0.71    0.58    0.50    0.45    stress  stress
-0.2                 0.89*   0.67    0.54    0.46    0.41    stress  stress
-0.3                 0.86*   0.64    0.51    0.43    0.38    stress  stress
-0.4                 0.84*   0.62    0.49    0.41    0.36    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_nand2_1 at tt (1.20 V, 25 °C). Lowest ratio 0.465 at VRBN -0.4 V and VRBP 1.6 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.2     1.3     1.4     1.5     1.6     1.7     1.8
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.82    0.71    0.64    0.60    stress  stress
-0.1                 0.94    0.76    0.65    0.58    0.54    stress  stress
-0.2                 0.90*   0.72    0.61    0.55    0.50    stress  stress
-0.3                 0.88*   0.70    0.59    0.52    0.48    stress  stress
-0.4                 0.86*   0.68    0.57    0.51    0.46    stress  stress
-0.5                 stress  stress  stress  stress  stress  stress  stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_inv_1 at ss (1.08 V, 125 °C). Lowest ratio 0.662 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.86*   0.81*   0.81*   0.85*   0.92*   stress
-0.1                 0.94*   0.81    0.75    0.76    0.79*   0.86*   stress
-0.2                 0.90*   0.77    0.72    0.72    0.76    0.82*   stress
-0.3                 0.88*   0.74    0.69    0.69    0.73    0.80    stress
-0.4                 0.86*   0.73    0.67    0.68    0.71    0.78    stress
-0.5                 0.85*   0.71    0.66    0.66    0.70    0.77    stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

embias_nand2_1 at ss (1.08 V, 125 °C). Lowest ratio 0.694 at VRBN -0.5 V and VRBP 1.28 V.

===================  ======  ======  ======  ======  ======  ======  ======
VRBN (V) / VRBP (V)  1.08    1.18    1.28    1.38    1.48    1.58    1.68
===================  ======  ======  ======  ======  ======  ======  ======
0                    1.00    0.88*   0.85*   0.88*   0.97*   1.09*   stress
-0.1                 0.94*   0.82    0.79*   0.82*   0.90*   1.02*   stress
-0.2                 0.90*   0.78    0.75*   0.78*   0.87*   0.99*   stress
-0.3                 0.87*   0.75    0.72*   0.76*   0.84*   0.96*   stress
-0.4                 0.86*   0.73    0.71*   0.74*   0.82*   0.94*   stress
-0.5                 0.84*   0.72    0.69*   0.73*   0.81*   0.93*   stress
-0.6                 stress  stress  stress  stress  stress  stress  stress
===================  ======  ======  ======  ======  ======  ======  ======

- At tt the ratio falls steadily with both biases, and the lowest point is
  the corner that the gate limit allows, which is the locked bias.
- At ss VRBP past VDD + 0.2 V raises the ratio again and marks states, because
  the source and drain junctions of the PMOS devices to a raised VBP leak
  more than the bias saves. VRBP = VDD + 0.2 V, the locked value, is the
  lowest column for all seven slices (the inverter ties with VDD + 0.3 V at
  VRBN -0.5 V).
- At ss the gate limit allows VRBN down to -0.5 V, which lowers the ratios
  by 0.01 to 0.02 against the locked -0.4 V. The rows are met at the locked
  bias, so the specification's bias stands.

Second simulations
~~~~~~~~~~~~~~~~~~

signoff does not simulate these figures, so two of them are compared with
runs that share no deck with the bench. ``make leakage-check`` fails when
either differs by more than 5 percent.

=============================================  ==========  ==================================  ================
figure                                         bench (pW)  second simulation (pW)              difference
=============================================  ==========  ==================================  ================
embias_c2keeper_1, state 111, tt, junctions    146.37      146.37, Liberty at tt               0.00 percent
taken out
embias_c2keeper_1, state 111, tt standby,      114.91      114.91, Liberty at tt_standby       0.00 percent
junctions taken out
embias_c2keeper_1 junctions, ss standby        58.58       58.58, the kit's isolbox model      0.00 percent
=============================================  ==========  ==================================  ================

The Liberty leakage comes from the characteriser's own leakage deck, with the
default gmin and no isolation junctions. The two agree to the last digit
printed, so the default gmin does not reach the transistors' own junctions in
these models. The isolbox run takes the kit's whole model with the same areas
and perimeters at VRBN and VRBP. Exchanging the rail and standby figures of
the state would differ by over 20 percent, and a factor of 2 in a junction by 50
percent, so both are caught.

Comparison with the reference paper
-----------------------------------

"Impact of C-Elements in Asynchronous Circuits" (section V) compares the same
three topologies, drawn as standard cells of equal drive in a 65 nm process at
1 V. We repeat its Tables I and II and its Figure 4 on our slices, beside the
kit reference C-element and the paper's own figures. Absolute values cannot
be compared across the two processes, so we compare the order of the three
topologies on each figure.

``make study`` prints the tables below with ``python3 -m embias.study.paperstudy
tables`` and draws Figure 4 as ``build/study/figure4a.png`` and
``figure4b.png`` (not committed). Every figure is at tt (1.20 V, 25 °C) with
the bodies at the rails. It comes from the characterised tables of the
``make lib`` run for the cell note and from the report of the
``signoff run signoff/embias.toml`` that followed it.

Area and wiring
~~~~~~~~~~~~~~~

Areas and wiring capacitances of our slices are signoff's (CELL.area_um2 and
CELL.wiring_fF). For the kit reference the area is the sum of the three kit
cells' LEF sizes, and the wiring is the sum of every capacitor in their
extracted netlists, with none added between them. The same sum on our
extracted netlists gives signoff's figure to 0.00 percent for all three
slices, so the two columns are measured alike. ``python3 -m embias.study.paperstudy
tables`` fails when the sum and signoff's figure differ by more than 1
percent.

=====================  ==========  ===========
cell                   area (um²)  wiring (fF)
=====================  ==========  ===========
embias_c2sutherland_1  24.19       5.53
embias_c2vanberkel_1   26.61       6.87
embias_c2keeper_1      21.77       4.08
kit reference          27.22       6.26
paper, Sutherland      6.24        6.066
paper, van Berkel      7.28        9.383
paper, weak feedback   5.72        4.469
=====================  ==========  ===========

Pins, energy and leakage
~~~~~~~~~~~~~~~~~~~~~~~~

Pin capacitance is the mean of the rise and fall figures of each pin.
Internal energy is the mean over the A and B arcs of the switching edge, at
the shortest input transition of the tables (18.6 ps) and 15 fF, where the
paper took 1.2 ps and 15 fF. Leakage is the mean over the six legal states at
the rails.

=====================  ======  ======  ==================  ==================  ============
cell                   A (fF)  B (fF)  energy Q rise (fJ)  energy Q fall (fJ)  leakage (pW)
=====================  ======  ======  ==================  ==================  ============
embias_c2sutherland_1  4.02    3.57    5.63                12.61               121.5
embias_c2vanberkel_1   2.83    3.03    5.34                10.46               108.6
embias_c2keeper_1      2.74    2.80    7.81                14.96               181.7
kit reference          5.12    5.22    14.10               23.06               267.4
=====================  ======  ======  ==================  ==================  ============

The paper's Table II, in its own units as printed (its internal power column
is headed fW):

=============  ======  ======  ========================  ========================  ============
paper          A (fF)  B (fF)  internal power rise (fW)  internal power fall (fW)  leakage (nW)
=============  ======  ======  ========================  ========================  ============
Sutherland     4.565   4.410   12.454                    20.447                    1.316
van Berkel     3.113   3.081   12.871                    17.628                    1.190
weak feedback  5.633   5.849   21.930                    30.591                    4.889
=============  ======  ======  ========================  ========================  ============

Delay against load and input transition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Delay is the mean of the rise and fall delays of the A and B arcs. Figure
4(a) holds the input transition at 18.6 ps, the shortest of the tables (the
paper used 1.2 ps), and Figure 4(b) holds the load at 1 fF. The tables give
the plotted curves at the grid points. Between them the curves are the
bilinear interpolation of the characterised tables.

Figure 4(a), average delay (ps) against load at 18.6 ps:

=========  ==========  ==========  ======  =============
load (fF)  Sutherland  van Berkel  keeper  kit reference
=========  ==========  ==========  ======  =============
1          84          73          82      132
23.4       146         135         146     193
39         185         174         187     233
64.8       250         238         253     297
108        357         345         363     405
150        461         448         471     509
=========  ==========  ==========  ======  =============

Figure 4(b), average delay (ps) against input transition at 1 fF:

=====================  ==========  ==========  ======  =============
input transition (ps)  Sutherland  van Berkel  keeper  kit reference
=====================  ==========  ==========  ======  =============
18.6                   84          73          82      132
96.6                   112         102         112     160
174                    135         125         138     186
180                    136         126         140     188
=====================  ==========  ==========  ======  =============

The sensitivities are chords over the whole table, from 1 fF to 300 fF at
18.6 ps and from 18.6 ps to 2.51 ns at 1 fF.

=====================  ===================  ========================  =========================
cell                   delay at 15 fF (ps)  load sensitivity (ps/fF)  slope sensitivity (ps/ps)
=====================  ===================  ========================  =========================
embias_c2sutherland_1  123                  2.50                      0.080
embias_c2vanberkel_1   111                  2.50                      0.054
embias_c2keeper_1      122                  2.58                      0.142
kit reference          170                  2.50                      0.141
=====================  ===================  ========================  =========================

Ranking
~~~~~~~

Least first. Where the paper shows two topologies level, ours count as level
when they differ by at most 5 percent.

========================  ================================  ================================  ===========  ==========
figure                    ours, least first                 paper, least first                paper        same order
========================  ================================  ================================  ===========  ==========
area                      keeper < Sutherland < van Berkel  keeper < Sutherland < van Berkel  Table I      yes
wiring capacitance        keeper < Sutherland < van Berkel  keeper < Sutherland < van Berkel  Table I      yes
pin capacitance, A and B  keeper < van Berkel < Sutherland  van Berkel < Sutherland < keeper  Table II     no
internal energy, Q rise   van Berkel < Sutherland < keeper  Sutherland < van Berkel < keeper  Table II     no
internal energy, Q fall   van Berkel < Sutherland < keeper  van Berkel < Sutherland < keeper  Table II     yes
leakage at the rails      van Berkel < Sutherland < keeper  van Berkel < Sutherland < keeper  Table II     yes
delay at 15 fF            van Berkel < keeper < Sutherland  Sutherland = van Berkel = keeper  Figure 4(a)  no
load sensitivity          van Berkel < Sutherland < keeper  Sutherland = van Berkel < keeper  Figure 4(a)  yes
slope sensitivity         van Berkel < Sutherland < keeper  van Berkel < Sutherland < keeper  Figure 4(b)  yes
========================  ================================  ================================  ===========  ==========

- **Area and wiring** follow the paper. The van Berkel slice needs the most
  area and wire for its two crossed stacks and bridge, and the keeper slice
  the least.
- **Pin capacitance** is the main difference. The paper's weak-feedback cell
  had the largest inputs, because it used the largest transistors (section
  V). Our keeper is 0.15 um wide and 0.6 um long, so each input drives
  one NMOS of 0.58 um and one PMOS of 1.60 um, and the keeper slice and the
  van Berkel slice (two 0.30 um NMOS and two 0.56 um PMOS per input) are
  within 6 percent of each other. The Sutherland slice carries a stack
  device and a hold device on each input and has the most.
- **Internal energy on a rising Q** puts Sutherland and van Berkel the other
  way round. They are within 6 percent of each other, and the paper's within
  about 3 percent, so the two are close to level in both studies.
- **Delay at 15 fF** is level in the paper and not in ours, where the van
  Berkel slice is 9 percent faster than the other two. At equal effective
  stack width its nQ carries 1.72 um of drain against 2.46 um and 2.48 um in
  the other two (The C-element slices, the ring-end and the fill, section Sizing).
- **Sensitivities** follow the paper. All three slices grow with load at the
  same rate as the kit reference, because the X1 output stage sets the slope.
  The keeper slice is the most sensitive to input transition, as in the
  paper, because its stack turns on as slowly as its input moves while the
  keeper still holds nQ.

Second simulation
~~~~~~~~~~~~~~~~~

signoff re-simulates the Liberty arcs at their grid points, but not the
averaged figures, the internal energies or the curves between grid points.
``make study-check`` (``python3 -m embias.study.paperstudy check``, in ``make
test``) runs embias_c2sutherland_1 from its extracted netlist on a bench of
its own, which shares no deck with the characteriser. The bench switches Q on
every edge of A and B with 15 fF on Q, once at 50 ps and once at 18.6 ps input
transition, and compares the results with the tables at the same points. Both
points lie between grid points in load, and the first also in input
transition. The check fails past 5 percent in delay and 10 percent in energy.

=======================================  ======  =================  ==========  =====
figure at 15 fF                          tables  second simulation  difference  limit
=======================================  ======  =================  ==========  =====
average delay, 50 ps (ps)                133.98  135.83             +1.38%      5%
delay Q rise, 50 ps (ps)                 135.24  136.75             +1.12%      5%
delay Q fall, 50 ps (ps)                 132.72  134.90             +1.64%      5%
internal energy Q rise, 50 ps (fJ)       5.50    5.59               +1.52%      10%
internal energy Q fall, 50 ps (fJ)       12.48   12.55              +0.57%      10%
average delay on the plot, 18.6 ps (ps)  122.98  124.79             +1.48%      5%
=======================================  ======  =================  ==========  =====

The energies of a rising and a falling Q differ by a factor of 2.3, so an
exchanged edge or a factor of 2 in energy fails the check. The tests of the
check show both.
