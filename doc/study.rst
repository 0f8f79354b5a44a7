Standby study
=============

The leaves hold their state with the bodies at the rails while a block works,
and with VBN at VRBN and VBP at VRBP while it sleeps. This note gives the
static power of each leaf in both cases, the device stress that the standby
bias puts on it, and how the saving moves with the bias. Later sections will
add the standby, retention, wake and ring figures of the macros.

Leakage at the rails and in standby
-----------------------------------

Bench
~~~~~

The leakage bench (``benches/leakage.sp``, written by ``python3 -m
embias.leakage deck`` from the leaf GDS) holds one copy of every leaf in
every legal state, once with VBN at VSS and VBP at VDD and once with VBN at
VRBN and VBP at VRBP. Each copy has sources of its own, so the power of each
supply (VDD, VSS, VBN, VBP) is read apart. The kit reference C-element
(sg13g2_o21ai_1, sg13g2_inv_1 and sg13g2_a21o_1, extracted from the kit's
layouts) sits beside them at the rails only, because kit cells tie their
bodies to VDD and VSS. It carries no well junction, because the kit's diode
models hold none for an NWell on the substrate.

- Every state is a DC operating point, held by node sets on Q and on the
  inner nodes of the storage loop. A transient average reads high for
  hundreds of nanoseconds, because internal nodes settle slowly.
- gmin is 1e-18 S. The default of 1e-12 S sits across every diode and reads
  more than the isolation junctions themselves.
- Static power is the sum of V times the delivered current over the four
  supplies. Gate current drawn through the input pins is reported beside it
  and is not counted.
- The ratio is the state-averaged standby power over the state-averaged rail
  power. The count of leaves at or under 0.9 takes the ten leaves of the
  specification, and a leaf not built yet counts as a miss.
- The bench's post script (``python3 -m embias.leakage post``) reads the
  operating point, prints the figures and runs the device-stress check of
  ``embias/stress.py`` over it. A stress limit exceeded fails the bench.

``signoff run`` runs the bench at tt and ss on its own extracted netlists.
``make leakage-check`` runs the same deck body on ours with
``python3 -m embias.leakagestudy run``. The two print the same ratios, and
the figures below come from the latter.

Isolation junctions
~~~~~~~~~~~~~~~~~~~

The extracted netlists hold no isolation junctions, so the bench adds the
two halves of the kit's isolbox model to every copy of a leaf: dpwdnw from the
isolated PWell (VBN) to nBuLay (VBP), and ddnwpsub from nBuLay and the NWell
(VBP) to the substrate. ``embias/junctions.py`` measures their areas and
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
embias_ringend         0                          0                              7.258                          7.92                               no isolated PWell, 1.44 × 5.04, 2 × 1.44 + 5.04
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
The last column is the rail power over that of the kit reference.

==============  ======  ==========  ============  =====  =================  =============  ==============  =================  ==============
leaf            corner  rails (pW)  standby (pW)  ratio  without junctions  worst state    junction share  stress margin (V)  rails over kit
==============  ======  ==========  ============  =====  =================  =============  ==============  =================  ==============
c2keeper_1      tt      181.7       108.6         0.598  0.598              a1b1q1 (0.79)  0.0%            0.05 (gate)        0.68
c2sutherland_1  tt      121.5       63.1          0.519  0.519              a0b0q0 (0.64)  0.0%            0.05 (gate)        0.45
c2vanberkel_1   tt      108.6       53.1          0.489  0.489              a0b0q0 (0.60)  0.0%            0.05 (gate)        0.41
ringend         tt      0.00115     0.00164       1.427                     static (1.43)  100.0%
kit reference   tt      267.4                                                                                                 1
c2keeper_1      ss      887.3       621.9         0.701  0.672              a1b1q1 (0.94)  9.4%            0.17 (gate)        0.62
c2sutherland_1  ss      708.4       545.7         0.770  0.735              a1b1q1 (0.92)  11.9%           0.17 (gate)        0.50
c2vanberkel_1   ss      654.7       503.6         0.769  0.727              a1b1q1 (0.91)  14.2%           0.17 (gate)        0.46
ringend         ss      36.5        43.3          1.186                     static (1.19)  100.0%
kit reference   ss      1423.6                                                                                                1
==============  ======  ==========  ============  =====  =================  =============  ==============  =================  ==============

- Every C2 meets the specification's bound of 0.9 at both corners. At tt
  the junctions are negligible. At ss they are 6 to 9 percent of the rail
  power and 9 to 14 percent of the standby power, which raises the ratio by
  0.03 to 0.04.
- No state of a C2 leaks more in standby than at the rails at the locked
  bias. State 111 is the worst at ss for all three. In standby nearly all of
  its power comes from VBP, through the junctions of the PMOS devices to the
  raised NWell, and the keeper slice, with the widest PMOS stack, saves only 6
  percent of it.
- The ring-end has no transistors, so bias can only raise its junction
  leakage. Its row is printed and gates nothing.
- Input gate power is at most 52 pW per C2 at tt and 9 pW at ss, in state
  111 with both inputs high, against 115 pW and 20 pW for the kit reference.
  The bench prints it as CELL_BIAS_STATE_input_pw.

Device stress
~~~~~~~~~~~~~

The stress check takes every MOS device of every copy, with the limits of the
architecture (section "Operating points").

======  ========================  =========  =========  ==========  ========================================================
corner  quantity                  worst (V)  limit (V)  margin (V)  where
======  ========================  =========  =========  ==========  ========================================================
tt      abs VGS, VGD, VGB         1.60       1.65       0.05        VGB of xc2keeper_1_standby_a0b0q0.x3
tt      abs VDB, VSB, NMOS        1.60       1.80       0.20        VDB of xc2vanberkel_1_standby_a1b1q1.x11
tt      abs VDB, VSB, PMOS        1.60       2.00       0.40        VDB of xc2vanberkel_1_standby_a0b0q0.x8
tt      forward junction          0.00       0.30       0.30        drain to body of xc2keeper_1_rail_a0b0q0.x0
tt      isolated PWell to nBuLay  2.00       8.70       6.70        NWell to isolated PWell of xjw_c2keeper_1_standby_a0b0q0
ss      abs VGS, VGD, VGB         1.48       1.65       0.17        VGB of xc2sutherland_1_standby_a1b0q0.x11
ss      abs VDB, VSB, NMOS        1.48       1.80       0.32        VDB of xc2sutherland_1_standby_a1b0q0.x8
ss      abs VDB, VSB, PMOS        1.28       2.00       0.72        VSB of xc2keeper_1_standby_a0b0q0.x0
ss      forward junction          0.00       0.30       0.30        drain to body of xc2keeper_1_rail_a0b0q0.x0
ss      isolated PWell to nBuLay  1.68       8.70       7.02        NWell to isolated PWell of xjw_c2keeper_1_standby_a0b0q0
======  ========================  =========  =========  ==========  ========================================================

The gate limit is the tight one. At tt a PMOS with its gate at VSS and its
body at VRBP sees 1.60 V against 1.65 V, so VRBP cannot rise past 1.65 V.

Bias sweep
~~~~~~~~~~

``make leakage-sweep`` (``python3 -m embias.leakagestudy sweep``) runs the
three C2 slices at tt and ss with VRBN from 0 to -0.6 V and VRBP from VDD to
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

- At tt the ratio falls steadily with both biases, and the lowest point is
  the corner that the gate limit allows, which is the locked bias.
- At ss VRBP past VDD + 0.2 V raises the ratio again and marks states, because
  the source and drain junctions of the PMOS devices to a raised VBP leak
  more than the bias saves. VRBP = VDD + 0.2 V, the locked value, is the
  lowest column for all three slices.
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
