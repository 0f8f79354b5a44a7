The routed block
================

embias_block is a small circuit of every row cell, placed and routed by
OpenROAD on rows of EmbiasSite. It shows that a router can use the library:
the pins are reached on our own track grid, the ring-ends close every row, the
fill closes every gap, and the body tracks of all rows join on two block pins.
``make block`` builds it from the netlist to a GDS merged from the leaf
layouts, and signoff's routed check runs the kit's DRC and an LVS of the whole
GDS against the routed netlist.

Netlist
-------

``embias/block/netlist.py`` writes the structural Verilog netlist
(blocks/embias_block.v, a generated file). It holds a working circuit of 40
cells:

- One completion tree of seven two-input C-elements over eight inputs for each
  symmetric C2 slice (Sutherland, van Berkel and keeper). A new symmetric
  slice gets a tree of its own.
- A chain of resettable C2s over the three tree outputs, with RN on the port
  reset_n. The last one drives done.
- The plus cell, with A on done and B on the port plus_in.
- A self-timed ring of eight keeper C2 stages, one NAND2 and seven inverters,
  started by the port ring_enable.

==============================  =========  ==========================================================
port                            direction  function
==============================  =========  ==========================================================
sutherland_in0 to _in7          input      inputs of the Sutherland tree
vanberkel_in0 to _in7           input      inputs of the van Berkel tree
keeper_in0 to _in7              input      inputs of the keeper tree
reset_n                         input      active-low reset of the chain
plus_in                         input      plus input of the plus cell
ring_enable                     input      EN of the ring, high to run
done                            output     completion: high once all 24 inputs are high, low once all are low
plus_out                        output     Q = done (plus_in + Q)
ring_out                        output     output of the last ring stage
VDD, VSS, VBN, VBP              inout      supplies and body nets, on Metal4 straps at the die edge
==============================  =========  ==========================================================

The reset clears the chain only. The trees are symmetric C2s and return to
zero when their inputs do, so reset_n must be released with every input low.

The netlist tests (tests/test_block_netlist.py) check that every net has one
driver and a load and that every block input drives a cell. They evaluate the
netlist on the cell models over 2,499 input steps: every input left low last
and left high last, raised in both orders, and the reset held. Icarus Verilog
runs the same steps on the cells' behavioural models, and the outputs agree
at every step. ring_enable stays low in these steps, and ring_out stays high.
The behavioural models are simulated without delays, so a running ring would
never let the simulation time advance.

Ring
----

Stage i drives the net c[i] (ring_stage_0 to ring_stage_6, and ring_out for
the last stage). Each stage is a keeper C2 with A as request and B as
acknowledge:

=============  ====================  ================================
stage          request (A)           acknowledge (B)
=============  ====================  ================================
0              NAND2(EN, c[7])       !c[1]
1 to 6         c[i-1]                !c[i+1]
7              c[6]                  c[0], not inverted
=============  ====================  ================================

With EN low the NAND2 holds the request of stage 0 high and the ring comes to
rest. With EN high the NAND2 closes the ring with one inversion and a wave
runs around it. The generator can also build the form with the NAND2 on the
acknowledge of stage 0 and every other acknowledge inverted. That form
deadlocks and is kept only for the logic test.

``python3 -m embias.block.ring`` is the logic test, and ``make ring-check``
runs it on the built block netlist in ``make test``. It builds the ring alone,
or takes the ring_* cells of a written netlist (``--netlist``), and searches
every state that the cells can reach when any excited cell may switch next,
one at a time. This covers every order of gate delays, with no random draw.
The start states are the 256 levels of the eight stage outputs, with the
NAND2 and the inverters at their functions. It fails if any of these hold:

- with EN low, a cycle among the reachable states, or all zeros not settling
  to all ones;
- with EN high, a stable state among the start states (a stable state has
  every gate at its function, so no other state can be one);
- after EN rises on any settled state, a step that disables an excited cell,
  or a stage that some run can stop toggling (a stable state or a cycle of
  states in which that stage is never excited);
- after EN rises on any settled state, a run of 200 events in the order of
  the netlist evaluation in which a stage toggles fewer than 2 times.

The states that the running ring can reach are searched again with EN low,
so the ring must also come to rest when EN falls at any point of a run. We
get these results:

==========================================  ==============================  ==============================
figure                                      ring                            NAND2 on an acknowledge
==========================================  ==============================  ==============================
start states                                256                             256
states reachable with EN low                7,655                           7,272
longest run to rest with EN low             58 events                       58 events
settled states with EN low                  4                               6
all zeros with EN low settles to            all ones                        all zeros
stable states with EN high                  0                               4
states reachable after EN rises             6,562                           6,052
stages that a run can stop                  0 of 8                          8 of 8
least toggles of a stage in 200 events      11                              0
start states that can deadlock (EN high)    0                               4
start states that must deadlock (EN high)   0                               4
==========================================  ==============================  ==============================

The four settled states of the ring (stage 0 first) are 11111111, 11111101,
11110101 and 11010101, so EN low does not always park every stage high. The
four deadlocks of the other form are both uniform states and both
alternating ones, and no other start state can reach them. "Design review of
the EMBIAS architecture" (finding 21) reports 9 of 256 deadlocking start
states for that form in a random-delay model. We do not reproduce that count.

With EN low, 487 steps from arbitrary start states disable an excited cell
(for example stage 0 switching while stage 7 is excited). The ring still comes
to rest in every order, but a real stage can then see a short pulse. Once EN
has risen on a settled state, no step disables a cell.

The tests of the ring are in tests/test_block_ring.py. They also check that
the block holds the same ring cells as the ring alone, and that a netlist with
an open pin, a loop of gates or no ring fails.

Floorplan
---------

``flow/block.tcl`` reads the kit's technology LEF, our LEF and the tt
Liberty. The core width follows from the cell area at a target utilisation
of 0.5, and the core corner lies on both track grids, so that tracks counted
from the die origin are also counted from every row and site edge.

=====================  ==========================================================================
item                   value
=====================  ==========================================================================
die                    96.96 × 30.24 um
core                   87.36 × 20.16 um, from (4.80, 5.04) um
rows                   4 of 182 EmbiasSite sites, N, FS, N, FS from the bottom
row ends               embias_ringend at both ends of every row (``tapcell -endcap_master``)
gaps                   embias_fill_1 in every site left after detailed placement
signal pins            on the die edge, Metal3 on the left and right, Metal2 at the top and bottom
signal routing         Metal2 to Metal4, with Via1 to the cells' Metal1 pins
=====================  ==========================================================================

The platform's make_tracks.tcl puts Metal2 at a 0.42 um pitch and Metal3 at
0.48 um, which misses the site, so the script writes its own grid:

======  ==========  =========  ===========================
layer   direction   pitch      first track
======  ==========  =========  ===========================
Metal1  horizontal  0.42 um    on the row edge
Metal2  vertical    0.48 um    0.24 um from the site edge
Metal3  horizontal  0.42 um    on the row edge
Metal4  vertical    0.48 um    0.24 um from the site edge
======  ==========  =========  ===========================

Supplies
--------

VDD and VSS run on Metal1 follow-pins over the cells' rails, 0.44 um wide.
pdngen connects only to shapes of its own grid, not to the cells' Metal3 body
track pins, so the script lays Metal3 stripes of its own over the body tracks
and straps them on Metal4.

==========================  =========  ========  ==============================================  ==========
shapes                      net        layer     position                                        width
==========================  =========  ========  ==============================================  ==========
follow-pins                 VDD, VSS   Metal1    every row edge                                  0.44 um
body stripes of N rows      VBN        Metal3    1.68 um above the core edge, every 10.08 um     0.20 um
body stripes of FS rows     VBN        Metal3    8.40 um, every 10.08 um                         0.20 um
body stripes of N rows      VBP        Metal3    4.20 um, every 10.08 um                         0.20 um
body stripes of FS rows     VBP        Metal3    5.88 um, every 10.08 um                         0.20 um
straps                      all four   Metal4    sets of four 0.96 um apart, every 11.52 um,     0.20 um
                                                 the first 2.64 um from the core edge
==========================  =========  ========  ==============================================  ==========

The body tracks sit 1.68 um (VBN) and 4.20 um (VBP) above the edge of an N row
and swap sides in an FS row, so each net needs one stripe set per row
orientation, at a pitch of two rows. Every strap lies on a Metal4 track and
reaches the die edge, where pdngen makes it a block pin. VDD and VSS reach
their straps through via stacks from Metal1, and VBN and VBP through Via3.

Checks
------

``embias/block/report.py`` reads the routed DEF and OpenROAD's log and fails
the build on any of these:

- a row with no slice that has devices, since ring-ends with fill alone fail
  NW.b;
- no slice at odd or at even sites of N or of FS rows, since the track grid
  would then be tried at fewer positions;
- a signal net with two or more connections and no routing;
- a detailed-route violation in the log or in the router's report;
- a cell area, utilisation or signal wire length from the DEF more than 2
  percent from OpenROAD's own figure.

OpenROAD's detailed router skips the technology LEF's LEF58_ENCLOSURE rules
of the via layers (warning DRT-0349). The kit's DRC of the merged GDS in
signoff's routed check covers them.

``embias/block/merge.py`` merges the DEF with the leaf GDS through KLayout's
LEF/DEF reader and the kit's layer map. Every placed cell is taken from its
own GDS, and a cell with no GDS fails the merge.

The fault ``tests/faults/block_body_stripes_unflipped.patch`` gives the FS
rows the N-row stripe offsets moved up one row. The flow still routes with
no violation, and signoff's routed LVS fails on it.

Results
-------

The figures are from the benchmark run of ``make block`` under
``taskset -c 0,1`` (two cores), with OpenROAD 26Q2 on two threads. Its report
is committed as blocks/embias_block_report.txt.

=================================  ===================================================================
figure                             value
=================================  ===================================================================
cells                              40 slices (7 Sutherland, 7 van Berkel, 15 keeper, 2 resettable,
                                   1 plus, 7 inverters, 1 NAND2), 8 ring-ends, 353 fill
slices by row and first site       N rows 13 even, 9 odd; FS rows 5 even, 13 odd
cell area without fill             907.20 um² (OpenROAD 907 um²)
core utilisation                   51.5 %
signal wire length                 907.9 um in 67 nets, 211 vias
detailed-route violations          0
run time of the flow's steps       16.4 s in all, 15.5 s of it detailed routing
=================================  ===================================================================

The benchmark ran ``make block`` three times, from the netlist to the report.
It took 21.3, 17.4 and 17.0 s of wall time, against a budget of 5 minutes,
and OpenROAD peaked at 583 MB. The routed DEF is the same from run to run.

``signoff run`` passes its routed check on this block: each of the nine row
cells is used as now drawn, the kit's KLayout deck finds no violation, and
the LVS matches 368 devices.

What the block does not show yet
--------------------------------

- The ring's logic is tested on the cell models only. It is not simulated
  after extraction, and the ring bench of the specification runs on the
  bench_ring macros, which are not built yet.
- No timing is run on the block. It has no clock and no constraints, and
  signoff's routed check does not judge timing, antennas or density.
- Nothing of the block is simulated after extraction, and its supply straps
  are at the minimum width, with no IR-drop analysis.
- The bias switch is not in the block, so VBN and VBP stay on block pins.
