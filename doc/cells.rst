The C2 slices and the ring-end
==============================

The first leaves are the three static C2 topologies compared in "Impact of
C-Elements in Asynchronous Circuits" (section IV, Figure 2) and the ring-end
slice that closes the isolation ring of a row. All four are drawn on
EmbiasSite (see the slice template note), the C2 slices by
``embias/layout/c2.py`` and the ring-end by ``embias/layout/ringend.py``. Every
NMOS sits in the isolated PWell on VBN and every PMOS in the NWell on VBP, and each
C2 slice carries its own p+ tap on VBN and n+ tap on VBP, stacked to the
Metal3 body tracks.

Cells
-----

All three C2 slices compute Q = AB + Q(A + B) and end in an output inverter
of sg13g2_inv_1's size, and their stages are sized for equal drive (see
Sizing).

======================  =========================================  =======  =====  ==========  ==========
cell                    topology                                   devices  sites  area (um²)  wiring (fF)
======================  =========================================  =======  =====  ==========  ==========
embias_c2sutherland_1   pull-up/pull-down: A-B series stack in         12     10      24.19        5.45
                        parallel with (A or B) in series with Q
embias_c2vanberkel_1    two crossed series stacks (A over B, B         12     11      26.61        6.67
                        over A) whose middle nodes a Q-gated
                        device bridges
embias_c2keeper_1       A-B series stacks on nQ held by a weak          8      9      21.77        4.00
                        inverter from Q (long channel)
embias_ringend          closes the ring, ties the ring NWell            0      3       7.26        0.58
======================  =========================================  =======  =====  ==========  ==========

Areas and wiring capacitances (signoff's CELL.area_um2 and CELL.wiring_fF) are
the figures of ``signoff run signoff/embias.toml`` on the layouts of this
revision. Every C2 slice is under the 27.216 um² of the kit reference
C-element (sg13g2_o21ai_1, sg13g2_inv_1 and sg13g2_a21o_1). The order of the
wiring capacitances, van Berkel over Sutherland over keeper, is the order of
the reference paper (section V, Table I).

Ports are A, B, Q, VDD, VSS, VBN, VBP. The ring-end has VDD, VSS, VBN and VBP
only. It carries the rails and both body tracks through and ties its NWell to
VBP with an n+ tap.

Transistor sizes
----------------

Widths in um. All lengths are 0.13 um except the keeper's. The stacks are the
devices that switch nQ, and the hold devices are those gated by Q and the ones
in series with them (the van Berkel slice's bridge, the keeper's feedback
inverter).

======================  ============  ============  ====================  ====================  ===============
cell                    NMOS stack    PMOS stack    hold NMOS             hold PMOS             output inverter
======================  ============  ============  ====================  ====================  ===============
embias_c2sutherland_1   2 × 0.58      2 × 1.12      3 × 0.36              3 × 0.40              0.74 / 1.12
embias_c2vanberkel_1    4 × 0.30      4 × 0.56      0.30                  0.30                  0.74 / 1.12
embias_c2keeper_1       2 × 0.58      2 × 1.60      0.15, L = 0.6         0.15, L = 0.6         0.78 / 1.12
======================  ============  ============  ====================  ====================  ===============

Sizing
------

The slices are sized stage by stage for equal drive in the reference paper's
sense (section V there: every cell drives the same largest load in the same
time). The architecture (section Leaves) binds three things:

- at tt the output transitions, rise and fall, at the largest load of the
  tables agree within 5 percent at every input transition;
- every library gives Q the same max_capacitance;
- each output inverter is within 10 percent of sg13g2_inv_1's widths.

The spread at 15 fF is reported, not bound, because there the topologies
differ in their own load on Q. The sizes are the ``Sizes`` entries of
``embias/layout/c2.py``, and the schematics carry the same numbers.

- **Output stage.** Each slice ends in an inverter with the widths of
  sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um), so drive X1 is the kit's X1.
  The keeper slice's output NMOS is the one exception (see Keeper below). At
  300 fF the output transition is set by this stage alone, as long as nQ sits
  at its rail while Q moves.
- **nQ stage, equal effort.** The network that switches nQ has the same
  effective width in every topology, counting W/n for n devices in series and
  adding parallel paths. nQ is loaded by the output inverter's gate (1.86 um of
  gate width) and by the drains on it, so equal width gives nearly equal effort.

  ======================  =====================  =====================  ==================
  cell                    NMOS effective (um)    PMOS effective (um)    drains on nQ (um)
  ======================  =====================  =====================  ==================
  embias_c2sutherland_1   0.58 / 2 = 0.29        1.12 / 2 = 0.56        2.46
  embias_c2vanberkel_1    2 × 0.30 / 2 = 0.30    2 × 0.56 / 2 = 0.56    1.72
  embias_c2keeper_1       0.58 / 2 = 0.29        1.60 / 2 = 0.80        2.48
  ======================  =====================  =====================  ==================

  The NMOS stacks cannot be wider than 0.58 um, because the three Metal1
  levels and their poly pads lie between the strips and the middle levels
  move up with the NMOS. At 0.58 um a pad on the top level is 0.15 um from
  the PMOS active (Cnt.e asks 0.14 um). Two parallel stacks let the van Berkel
  slice reach the same width with 0.30 um devices, which also cuts its pin
  capacitance by a quarter.
- **Hold devices** only hold the state, so they are as narrow as their
  contacts allow (0.30 um). In the Sutherland slice a 0.30 um NMOS would bring
  its contacts within a Metal1 space of the B wire under the strip, and a 0.30
  um PMOS its contacts within a Metal1 space of the top middle level, so
  these are 0.36 um and 0.40 um.
- **Keeper.** The keeper devices are 0.15 um, the kit's narrowest active,
  contacted on the wider active beside them. While a heavily loaded Q falls,
  the NMOS keeper is still on and pulls on nQ against the PMOS stack, which
  slows the output NMOS. We widened the PMOS stack to 1.60 um (the PMOS band
  holds 1.63 um) and lengthened the keeper to 0.6 um. Longer keepers gained
  little in schematic trials at 2.5 ns, and their gates add to Q's own load.
  With a 0.74 um output NMOS the keeper slice still fell 4.2 to 5.3 percent
  slower than the others at 300 fF, the most at the longest input transition,
  so its output NMOS is 0.78 um, 5 percent over sg13g2_inv_1's and the only
  departure from its widths.

The drive check (``python3 -m embias.models.drive``, in ``make test``) reads the tt
library and fails when the output transitions of the three slices at the
largest load differ by more than 5 percent at any input transition of the
table, or when max_capacitance on Q differs between cells or libraries. It
also prints the spread at 15 fF and 50 ps.

Result of the ``make lib`` run for this note, at tt (output transitions in ps,
the slower of the A and B arcs):

======================  ===================  ===================  ==================
cell                    300 fF, rise / fall  15 fF, rise / fall   max_capacitance
======================  ===================  ===================  ==================
embias_c2sutherland_1   1218 / 907           80 / 64              0.3 pF
embias_c2vanberkel_1    1217 / 906           79 / 63              0.3 pF
embias_c2keeper_1       1231 / 892           87 / 67              0.3 pF
======================  ===================  ===================  ==================

- At 300 fF the three agree within 1.4 percent rising and 1.7 percent falling
  over every input transition from 18.6 ps to 2.51 ns.
- At 15 fF they spread by 9.7 percent rising and 5.9 percent falling, a
  reported figure. There the keeper slice's own load on Q (the keeper gates
  and the wider output NMOS) is a tenth of the load, and it matters nowhere
  else. Widening the keeper slice's output PMOS by the 9 percent needed to
  close it would, to first order, make it 8 percent faster than the others at
  300 fF, so the two loads cannot both be met with this keeper.

A schematic run checks the sizing and our bench at one point: ``make sizing``
runs ``benches/sizing`` on the hand-written schematics and on the kit's
sg13g2_inv_1 netlist, with bodies at the rails, 50 ps ramps (20 to 80
percent) on A and B together and 15 fF on each output. Delays are from 50
percent of the input to 50 percent of Q, and transitions are 20 to 80
percent.

==========================  ==========  ==========  ==========  ==========
tt, 1.20 V, 25 °C           delay rise  delay fall  slew rise   slew fall
==========================  ==========  ==========  ==========  ==========
embias_c2sutherland_1       154 ps      153 ps      77 ps       63 ps
embias_c2vanberkel_1        135 ps      131 ps      77 ps       62 ps
embias_c2keeper_1           154 ps      137 ps      83 ps       64 ps
sg13g2_inv_1 (kit netlist)  73 ps       64 ps       67 ps       49 ps
==========================  ==========  ==========  ==========  ==========

==========================  ==========  ==========  ==========  ==========
ss, 1.08 V, 125 °C          delay rise  delay fall  slew rise   slew fall
==========================  ==========  ==========  ==========  ==========
embias_c2sutherland_1       236 ps      231 ps      120 ps      103 ps
embias_c2vanberkel_1        207 ps      196 ps      119 ps      101 ps
embias_c2keeper_1           235 ps      202 ps      127 ps      102 ps
sg13g2_inv_1 (kit netlist)  103 ps      92 ps       103 ps      82 ps
==========================  ==========  ==========  ==========  ==========

The kit inverter on our bench is within 3 and 5 percent of its Liberty delays
and 8 and 13 percent under its Liberty transitions, which are characterised on
the kit's layout. That is close enough to show that the bench's edges,
thresholds and ramp are the kit's.

Layout
------

Each C2 slice is one NMOS strip and one PMOS strip on shared gate columns,
with the output inverter at one end and the tap column at the other. Wiring
runs on Metal1 in three levels between the strips, one level under the NMOS
strip and one over the PMOS strip. Poly straps under and over the strips join
the two columns of an input where Metal1 would cross a rail connection. Metal2
is used only for short jumpers (Q back to its feedback gate in the Sutherland
slice, nQ to the output inverter and the two outer series nodes in the van
Berkel slice) and for the via stacks of the taps; the LEF obstructs it there.

Every signal pin is a Metal1 shape that holds a Via1 on a Metal2 track of the
EmbiasSite grid with Metal2 clear around it; ``make pins`` checks this on the
built LEF.

Characterisation
----------------

The Liberty files (``lib/embias_tt.lib``, ``embias_ss.lib``,
``embias_tt_standby.lib`` and ``embias_ss_standby.lib``) come from our own
ngspice runs on the netlists that ``signoff extract`` writes, with the kit's
sg13_lv models of each corner of the specification. The standby corners run
with VBN and VBP at VRBN and VRBP, and each library's voltage_map gives the
bias it was run at. ``make lib`` extracts the cells, runs
``embias/models/characterise.py`` and writes the libraries with
``embias/models/liberty.py``.

- The grid is the kit's: 7 input transitions from 18.6 ps to 2.51 ns by 7 loads
  from 1 fF to 300 fF. Where a delay or transition table bends so that a point
  misses the line through its neighbours by more than 10 percent, the midpoints
  beside it are added, at most two per axis. Of the present tables only the
  van Berkel slice at tt gained input transitions (0.952 and 1.885 ns).
- Inputs are straight ramps, and the thresholds are the kit's (delay at 50
  percent, transition from 20 to 80 percent).
- Each run holds one input transition and all seven loads, each load on its
  own copy of the cell with its own sources. The inputs walk the C-element
  through every switching edge of A and B from the state in which it switches
  (the other input at the new level) and through every edge that only holds
  Q. Where an arc can start from more than one side state the table keeps the
  slowest per point, which the plus C-element will need.
- Pin capacitance is the charge drawn from the input's source over its edge,
  divided by VDD, averaged over the edges at 1 fF and every input transition,
  with the range in ``rise_capacitance_range`` and ``fall_capacitance_range``.
- Internal energy is the energy from VDD, VBN and VBP over the edge's window,
  less the leakage of the final state over the window and, for a rising Q, the
  load's C·VDD². Edges that do not switch Q go into the input pin's
  ``internal_power``. A rising input that does not switch Q returns charge to
  VDD through the gate and wiring capacitance, so those values are negative
  (−1.3 to −2.6 fJ at tt), while such falling edges draw 0.6 to 3.0 fJ.
- Leakage of each of the six legal states (A B Q of 000, 010, 011, 100, 101 and
  111) is a DC operating point with node sets on Q and nQ, from VDD, VBN and
  VBP. Input gate current is not included.
- Runs use one ngspice thread, a fixed seed, a step ceiling of 0.1 ns and the
  options ``trtol=1 reltol=1e-5``. A plain 20 ps ceiling put 1 fF transitions
  up to 3 ps high, past signoff's 2 ps. ``make step-check`` compares our
  settings with a 1 ps ceiling on the keeper slice at tt. Its run for this
  note found every delay and transition within 0.19 of signoff's allowance (5
  percent or 2 ps), the worst being the B fall transition at 1.263 ns and 1 fF
  (54.55 ps against 55.06 ps).
- Two workers run the 114 ngspice runs of the three C2 slices at four corners
  and the kit reference at two (one leakage run and one run per input
  transition for each, and two for the added points). ``make lib`` took 2 min
  50 s on 2 cores, with at most 110 MB resident, in the run of the previous
  sizing. The run for this note shared its cores with other jobs and was not
  timed.

signoff's liberty, logic and arcs checks pass for the three C2 slices at all
four corners. The ring-end has no output, so its Liberty cell has area and
supply pins only, and signoff notes it as a cell with no logic.

Results
~~~~~~~

The tables below were printed by ``python3 -m embias.models.celltables`` from the
libraries and the kit reference figures of the ``make lib`` run for this note.
Delays are interpolated in the Liberty tables at 15 fF, between the 1 fF and
23.4 fF points. The pin capacitances are the rise and fall figures, and the
delays and transitions are those of Q.

tt, 50 ps input transition, 15 fF, delays and transitions in ps:

=====================  ================  ================  =================  =================  ======================  ===================
cell                   A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
=====================  ================  ================  =================  =================  ======================  ===================
embias_c2keeper_1      2.82 / 2.63       2.71 / 2.78       146 / 126          138 / 125          87 / 67                 0.74
embias_c2sutherland_1  3.95 / 3.98       3.60 / 3.53       133 / 132          136 / 133          80 / 64                 0.74
embias_c2vanberkel_1   2.71 / 2.70       2.95 / 2.92       126 / 120          125 / 119          79 / 63                 0.68
kit reference                                              137 / 228          139 / 223                                  1.00
=====================  ================  ================  =================  =================  ======================  ===================

ss, 50 ps input transition, 15 fF, delays and transitions in ps:

=====================  ================  ================  =================  =================  ======================  ===================
cell                   A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
=====================  ================  ================  =================  =================  ======================  ===================
embias_c2keeper_1      2.72 / 2.55       2.60 / 2.67       223 / 188          212 / 188          135 / 107               0.73
embias_c2sutherland_1  3.81 / 3.85       3.48 / 3.42       206 / 203          208 / 203          125 / 105               0.73
embias_c2vanberkel_1   2.62 / 2.60       2.86 / 2.82       195 / 184          193 / 182          124 / 103               0.67
kit reference                                              209 / 352          213 / 344                                  1.00
=====================  ================  ================  =================  =================  ======================  ===================

embias_c2keeper_1, A to Q at tt, 15 fF:

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          133         114         87               67               125             217
97          165         144         87               67               155             242
174         195         172         88               69               183             265
329         241         217         92               73               225             304
641         306         286         99               80               285             361
1263        390         396         114              91               367             443
2507        493         574         140              106              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2keeper_1, A to Q at tt, 50 ps input transition:

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          102         89          33               27               95              193
23.4       172         148         120              91               162             248
39         217         185         182              135              205             284
64.8       290         244         285              210              277             341
108        412         343         459              335              396             437
180        615         508         748              544              595             595
300        952         782         1231             892              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2sutherland_1, A to Q at tt, 15 fF:

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          122         122         80               64               125             217
97          150         146         80               64               155             242
174         175         167         81               65               183             265
329         212         197         84               68               225             304
641         262         234         89               74               285             361
1263        322         271         100              84               367             443
2507        381         294         118              100              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2sutherland_1, A to Q at tt, 50 ps input transition:

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          91          96          27               25               95              193
23.4       158         153         113              88               162             248
39         202         188         174              133              205             284
64.8       273         245         278              209              277             341
108        392         340         450              337              396             437
180        591         498         738              551              595             595
300        921         761         1218             907              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2vanberkel_1, A to Q at tt, 15 fF:

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          114         109         79               63               125             217
97          144         137         79               63               155             242
174         169         159         81               65               183             265
329         205         188         84               69               225             304
641         249         220         92               77               285             361
1263        296         243         108              95               367             443
2507        325         224         139              127              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2vanberkel_1, A to Q at tt, 50 ps input transition:

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          84          85          25               23               95              193
23.4       151         142         112              87               162             248
39         195         176         174              132              205             284
64.8       266         233         277              208              277             341
108        385         328         449              336              396             437
180        583         486         737              550              595             595
300        914         749         1217             906              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

At 15 fF and 50 ps every C2 slice is well under the kit reference in average
delay: 0.68 of it for the van Berkel slice and 0.74 for the other two at tt,
and 0.67 and 0.73 at ss. The kit reference is slow to fall (about 225 ps at
tt) because that edge goes through all three kit gates, while its rising edge
takes only the a21o.

Before this sizing the keeper slice was level with the kit reference (1.00 at
tt) and the Sutherland slice was at 0.87. The runs showed why:

- The keeper slice's falling Q took 205 ps, 45 ps more than its rising Q,
  because its 0.3 um NMOS keeper fought the PMOS stack on every rising nQ.
  With a 0.15 um keeper and a 1.6 um stack the falling delay is 126 ps.
- The Sutherland slice drove nQ through one stack of 0.5 um devices, against
  two stacks in the van Berkel slice. Its stack is now 0.58 um and its hold
  devices are narrower, so nQ carries less drain.

At the longest input transition (2.51 ns) the keeper slice is still 3 percent
slower than the kit reference on average (533 against 520 ps at 15 fF),
because the PMOS stack turns on as slowly as its input moves while the keeper
still holds nQ down. The other two stay under the kit reference over the
whole table.

Kit reference
~~~~~~~~~~~~~

The kit reference C-element is sg13g2_o21ai_1 (A1 = A, A2 = B, B1 = Q),
sg13g2_inv_1 and sg13g2_a21o_1 (A1 = A, A2 = B, B1 = the inverter's output).
It is extracted from the kit's own layouts with ``signoff extract``, wired with
no wiring capacitance between the three gates, and characterised by the same
code at tt and ss. Its figures go into no library of ours.

Signoff does not simulate it, so ``make test`` compares its delay at 50 ps and
15 fF with a hand calculation from the kit's Liberty tables along each path
(``embias/models/kitreference.py``). The rising Q is one a21o stage, and the falling Q
is the o21ai, the inverter and the a21o's B1 arc, each stage loaded by the
next one's pin capacitance and driven by the previous one's transition. The
check fails past 25 percent. The fall paths are 1.54 to 1.65 times the rise
paths, so an exchanged edge is at least 35 percent off.

======  ======  =======  ============  =====
corner  arc     hand ps  simulated ps  ratio
======  ======  =======  ============  =====
tt      A rise  149.8    136.8         0.913
tt      A fall  242.7    227.5         0.937
tt      B rise  152.7    138.6         0.907
tt      B fall  235.6    222.8         0.946
ss      A rise  226.3    209.5         0.925
ss      A fall  372.9    352.4         0.945
ss      B rise  231.9    213.3         0.920
ss      B fall  361.6    344.1         0.952
======  ======  =======  ============  =====

Our simulated delays are 5 to 9 percent under the kit's tables, the same
direction as the inverter's on the sizing bench.
