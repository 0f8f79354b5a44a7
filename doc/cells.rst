The C2 slices and the ring-end
==============================

The first leaves are the three static C2 topologies compared in "Impact of
C-Elements in Asynchronous Circuits" (section IV, Figure 2) and the ring-end
slice that closes the isolation ring of a row. All four are drawn on
EmbiasSite (see the slice template note) by ``embias/leaves.py``. Every NMOS
sits in the isolated PWell on VBN and every PMOS in the NWell on VBP, and each
C2 slice carries its own p+ tap on VBN and n+ tap on VBP, stacked to the
Metal3 body tracks.

Cells
-----

All three C2 slices compute Q = AB + Q(A + B) and end in the same output
inverter, so that their drive is the same to first order.

======================  =========================================  =======  =====  ==========  ==========
cell                    topology                                   devices  sites  area (um²)  wiring (fF)
======================  =========================================  =======  =====  ==========  ==========
embias_c2sutherland_1   pull-up/pull-down: A-B series stack in         12     10      24.19        5.48
                        parallel with (A or B) in series with Q
embias_c2vanberkel_1    two crossed series stacks (A over B, B         12     11      26.61        6.66
                        over A) whose middle nodes a Q-gated
                        device bridges
embias_c2keeper_1       A-B series stacks on nQ held by a weak          8      9      21.77        3.74
                        inverter from Q (long channel)
embias_ringend          closes the ring, ties the ring NWell            0      3       7.26        0.56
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

All lengths are 0.13 um except the keeper's. Widths in um.

======================  ==============  ==============  ===============  ===============
cell                    NMOS core       PMOS core       keeper (W / L)   output inverter
======================  ==============  ==============  ===============  ===============
embias_c2sutherland_1   5 × 0.50        5 × 0.74        none             0.74 / 1.12
embias_c2vanberkel_1    5 × 0.50        5 × 0.74        none             0.74 / 1.12
embias_c2keeper_1       2 × 0.50        2 × 1.12        0.30 / 0.50      0.74 / 1.12
======================  ==============  ==============  ===============  ===============

The keeper row gives the NMOS and the PMOS of the feedback inverter, which
share one gate column.

Sizing
------

We sized the slices by hand for equal drive at 15 fF.

- The output inverter has the widths of sg13g2_inv_1 (NMOS 0.74 um, PMOS
  1.12 um), so drive X1 is the kit's X1. Interpolated in the kit's typical
  Liberty at 50 ps input slew and 15 fF, sg13g2_inv_1 has a delay of 74 ps
  rising and 67 ps falling and a transition of 73 ps and 57 ps.
- The core stacks drive only the gate of the output inverter (0.24 um² of
  gate) and the Q-gated devices, so they are kept small. The NMOS width of
  0.5 um leaves the isolated region room for the stack and its contacts.
- In the keeper slice the stack must overpower the keeper. The NMOS stack of
  two 0.5 um devices in series is 3.2 times the PMOS keeper (0.3/0.5) in W/L
  before the mobility ratio is counted. The PMOS stack of two 1.12 um devices
  is 7.2 times the NMOS keeper in W/L, which after a mobility ratio of 2 to 3
  still leaves the stack 2.4 to 3.6 times stronger. A PMOS stack of 0.74 um
  would leave it only 1.6 to 2.4 times stronger, which we judged too little margin at ss.

A schematic run checks the sizing and our bench at one point: ``make sizing``
runs ``benches/sizing`` on the hand-written schematics and on the kit's
sg13g2_inv_1 netlist, with bodies at the rails, 50 ps ramps (20 to 80
percent) and 15 fF on each output. Delays are from 50 percent of the input to
50 percent of Q, and transitions are 20 to 80 percent.

==========================  ==========  ==========  ==========  ==========
tt, 1.20 V, 25 °C           delay rise  delay fall  slew rise   slew fall
==========================  ==========  ==========  ==========  ==========
embias_c2sutherland_1       175 ps      195 ps      82 ps       73 ps
embias_c2vanberkel_1        124 ps      127 ps      79 ps       64 ps
embias_c2keeper_1           173 ps      223 ps      92 ps       91 ps
sg13g2_inv_1 (kit netlist)  73 ps       64 ps       67 ps       49 ps
==========================  ==========  ==========  ==========  ==========

==========================  ==========  ==========  ==========  ==========
ss, 1.08 V, 125 °C          delay rise  delay fall  slew rise   slew fall
==========================  ==========  ==========  ==========  ==========
embias_c2sutherland_1       272 ps      298 ps      127 ps      118 ps
embias_c2vanberkel_1        185 ps      191 ps      122 ps      104 ps
embias_c2keeper_1           267 ps      312 ps      142 ps      138 ps
sg13g2_inv_1 (kit netlist)  103 ps      92 ps       103 ps      82 ps
==========================  ==========  ==========  ==========  ==========

The kit inverter on our bench is within 3 and 5 percent of its Liberty delays
and 8 and 13 percent under its Liberty transitions, which are characterised on
the kit's layout. That is close enough to show that the bench's edges,
thresholds and ramp are the kit's.

The first sizing does not yet equalise the drive. At tt the output slews of
the three slices spread by 16 percent rising and 42 percent falling, against
the 5 percent that the architecture asks for, and all three are slower than
the kit inverter. The spread comes from what hangs on Q inside each cell (the
keeper's long gates most of all) and from the slope of nQ at the output
inverter's input. The extracted figures below show the same spread, and the
slices are resized for equal drive in the next step of the work. The item
stays open in the pending list until then.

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
``embias/characterise.py`` and writes the libraries with
``embias/liberty.py``.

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
  note found every delay and transition within 0.21 of signoff's allowance (5
  percent or 2 ps), the worst being the A fall transition at 1.263 ns and 1 fF
  (57.75 ps against 58.36 ps).
- Two workers run the 114 ngspice runs of the three C2 slices at four corners
  and the kit reference at two (one leakage run and one run per input
  transition for each, and two for the added points). ``make lib`` took 2 min
  50 s on 2 cores in the run for this note, with at most 110 MB resident.

signoff's liberty, logic and arcs checks pass for the three C2 slices at all
four corners. The ring-end has no output, so its Liberty cell has area and
supply pins only, and signoff notes it as a cell with no logic.

Results
~~~~~~~

The tables below were printed by ``python3 -m embias.celltables`` from the
libraries and the kit reference figures of one ``make lib`` run. Delays are
interpolated in the Liberty tables at 15 fF, between the 1 fF and 23.4 fF
points. The pin capacitances are the rise and fall figures, and the delays
and transitions are those of Q.

=====================  ================  ================  =================  =================  ======================  ===================
cell                   A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
=====================  ================  ================  =================  =================  ======================  ===================
embias_c2keeper_1      2.22 / 2.12       2.15 / 2.18       160 / 205          155 / 203          95 / 92                 1.00
embias_c2sutherland_1  3.98 / 3.99       3.58 / 3.59       150 / 166          151 / 167          84 / 71                 0.87
embias_c2vanberkel_1   3.54 / 3.54       3.77 / 3.73       113 / 116          113 / 115          79 / 64                 0.63
kit reference                                              137 / 228          139 / 223                                  1.00
=====================  ================  ================  =================  =================  ======================  ===================

=====================  ================  ================  =================  =================  ======================  ===================
cell                   A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
=====================  ================  ================  =================  =================  ======================  ===================
embias_c2keeper_1      2.15 / 2.05       2.06 / 2.09       247 / 288          241 / 288          147 / 141               0.95
embias_c2sutherland_1  3.85 / 3.85       3.46 / 3.46       234 / 257          233 / 257          131 / 116               0.88
embias_c2vanberkel_1   3.40 / 3.40       3.64 / 3.59       172 / 177          170 / 176          123 / 105               0.62
kit reference                                              209 / 352          213 / 344                                  1.00
=====================  ================  ================  =================  =================  ======================  ===================

The van Berkel slice is the fastest of the three and is 0.63 of the kit
reference in average delay at tt. The Sutherland slice is 0.87 of it and the
keeper slice is level with it, because the keeper's PMOS stack fights the
NMOS keeper on every falling Q. The kit reference is slow to fall (about 225
ps at tt) because that edge goes through all three kit gates, while its rising
edge takes only the a21o.

embias_c2sutherland_1, A to Q at tt against input transition at 15 fF (ps):

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          139         156         84               71               125             217
97          167         181         84               71               155             242
174         193         204         84               72               183             265
329         236         243         87               75               225             304
641         299         299         92               81               285             361
1263        387         375         101              91               367             443
2507        507         472         116              105              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2sutherland_1, A to Q at tt against load at 50 ps (ps):

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          107         127         31               33               95              193
23.4       176         189         116              95               162             248
39         219         225         177              139              205             284
64.8       291         283         280              214              277             341
108        410         378         453              342              396             437
180        609         536         741              555              595             595
300        940         800         1220             911              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2vanberkel_1, A to Q at tt against input transition at 15 fF (ps):

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          102         105         79               64               125             217
97          131         132         80               64               155             242
174         151         152         81               66               183             265
329         179         178         84               70               225             304
641         211         206         91               78               285             361
1263        237         224         106              95               367             443
2507        234         203         135              124              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2vanberkel_1, A to Q at tt against load at 50 ps (ps):

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          73          81          25               24               95              193
23.4       138         137         112              88               162             248
39         181         171         174              133              205             284
64.8       252         228         278              210              277             341
108        371         323         450              338              396             437
180        569         481         738              551              595             595
300        900         744         1218             908              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2keeper_1, A to Q at tt against input transition at 15 fF (ps):

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          147         191         95               92               125             217
97          179         226         95               92               155             242
174         212         269         95               92               183             265
329         271         360         99               92               225             304
641         366         539         106              95               285             361
1263        522         872         118              101              367             443
2507        783         1497        135              108              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2keeper_1, A to Q at tt against load at 50 ps (ps):

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          114         149         41               46               95              193
23.4       187         238         128              119              162             248
39         234         291         190              171              205             284
64.8       310         376         295              256              277             341
108        436         516         470              399              396             437
180        647         748         762              638              595             595
300        997         1134        1249             1037             926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

Kit reference
~~~~~~~~~~~~~

The kit reference C-element is sg13g2_o21ai_1 (A1 = A, A2 = B, B1 = Q),
sg13g2_inv_1 and sg13g2_a21o_1 (A1 = A, A2 = B, B1 = the inverter's output).
It is extracted from the kit's own layouts with ``signoff extract``, wired with
no wiring capacitance between the three gates, and characterised by the same
code at tt and ss. Its figures go into no library of ours.

Signoff does not simulate it, so ``make test`` compares its delay at 50 ps and
15 fF with a hand calculation from the kit's Liberty tables along each path
(``embias/kitreference.py``). The rising Q is one a21o stage, and the falling Q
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
