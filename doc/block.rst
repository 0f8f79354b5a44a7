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
Liberty. The slices' area at a target utilisation of 0.70 gives the area
between the ring-ends. The script takes the row count whose core, ring-ends
included, comes nearest to a square, and the row length follows from it. The
ring-ends add their own area, so OpenROAD reports 72 % of the core. The core
corner lies on both track grids, so that tracks counted from the die origin
are also counted from every row and site edge.

=====================  ==========================================================================
item                   value
=====================  ==========================================================================
die                    47.04 × 45.36 um
core                   37.44 × 35.28 um, from (4.80, 5.04) um
rows                   7 of 78 EmbiasSite sites, N at the bottom, then FS and N in turn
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
``taskset -c 0,1`` (two cores), with OpenROAD 26Q2 on two threads, on the
views of the ``make lib`` run of the row slices note. The report of its third
run is committed as blocks/embias_block_report.txt.

=================================  ===================================================================
figure                             value
=================================  ===================================================================
cells                              40 slices (7 Sutherland, 7 van Berkel, 15 keeper, 2 resettable,
                                   1 plus, 7 inverters, 1 NAND2), 14 ring-ends, 153 fill
slices by row and first site       N rows 9 even, 12 odd; FS rows 8 even, 11 odd
cell area without fill             950.75 um² (OpenROAD 951 um²)
core utilisation                   72.0 %
signal wire length                 949.7 um in 67 nets, 233 vias
detailed-route violations          0
run time of the flow's steps       11.4 s in all, 10.7 s of it detailed routing
=================================  ===================================================================

The benchmark ran ``make block`` three times, from the netlist to the report.
It took 14.3, 11.0 and 11.9 s of wall time, against a budget of 5 minutes,
OpenROAD peaked at 584 MB, and the three runs gave the same wire length and
vias.

``signoff run`` passes its routed check on this block: each of the nine row
cells is used as now drawn, the kit's KLayout deck finds no violation, and
the LVS matches 334 devices, the transistors of the 40 slices.

No pin of the row cells has a column at risk (see below) since the van
Berkel pins were moved, so the clean route no longer rests on where the
placer puts the slices. The strap run below puts every row cell under both
kinds of strap on purpose.

Strap run
---------

Where a Metal4 strap of VDD or VSS crosses a Metal1 follow-pin of its own
net, pdngen drops a via stack from Metal1 to Metal4. Its Metal2 is 0.20 um
wide on the strap's track and 0.72 um tall, centred on the rail. A Via1 pad
on the next track is 0.28 um from it, clear of M2.b (0.21 um), so a strap can
only trouble a Via1 column on its own track. We call a column at risk under
VDD or VSS when the best landing of its pin there still leaves the Metal2 pad
(0.29 um along the track) less than 0.21 um from that net's stack. What
matters is therefore the x offset of a slice against the strap pair, through
its Via1 columns. The row orientation does not matter, because the stack is
symmetric about the rail.

``make strap-check`` routes the block on the same floorplan with some slices
fixed. With ``BLOCK_STRAPS=1``, ``flow/block.tcl`` writes the DEF after
pdngen, and ``python3 -m embias.block.straps pick`` reads it with our LEF and
fixes instances with ``place_inst`` before global placement:

- every row cell (class CORE with a signal pin) gets a slice with a VDD strap
  wholly over it and a slice with a VSS strap wholly over it;
- every Via1 column of every signal pin goes under a VDD strap and under a
  VSS strap, the columns nearest to a stack first, as far as the block's
  instances of that cell and the free sites allow;
- the picker fails if a cell has no instance in the block, or if a supply or
  a column at risk is left uncovered.

Each pick first covers the supplies, then the column nearest to its stack,
then the most columns, in the row with the fewest picks so far. The
remaining ties go to the lowest row and site, so the run is the same every
time. The strap positions and the height of the stacks are read from the DEF.

``python3 -m embias.block.straps check`` then reads the routed DEF and fails
if a row cell has no slice under a VDD or under a VSS strap, or if a column at
risk lies under no strap of its net. ``python3 -m embias.block.straps drc``
runs the kit's KLayout deck on the merged GDS (``run_deck`` and
``read_report`` of embias/layout/arraycheck.py, with embias_block as the top
cell). The target runs the check, the block report and the DRC, and fails if
any of them fails.

The strap run of this note (``make strap-check``, on the views of the
``make lib`` run of the row slices note) and a run of the same flow on the
views before the van Berkel pins were moved give these figures:

=================================  ===================================  ===================================
figure                             as drawn now                         van Berkel pins as drawn before
=================================  ===================================  ===================================
fixed slices                       23 of 40                             21 of 40
Via1 column and net pairs under    32 of 84                             25 of 42
a strap
nearest column to its stack        van Berkel A (0.72 um) under VSS,    van Berkel A (1.20 um) under VSS,
                                   0.265 um                             0.175 um, and B (1.20 um) under
                                                                        VDD, touching
detailed-route violations          0                                    2, Metal2 spacing of A to the VSS
                                                                        stack and a short of B to the VDD
                                                                        stack
kit DRC                            no marker                            1 marker, M2.b, at A
signal wire length                 997.2 um in 67 nets, 226 vias        1003.4 um in 67 nets, 259 vias
run time                           14.1 s for the flow's steps, 2 min   10 min 46 s for OpenROAD and
                                   6 s for the target with the DRC      1 min 36 s for the DRC
=================================  ===================================  ===================================

Every pin now offers two columns, so the picker has twice the pairs to cover.
Before the move, the router spent its iterations on the two violations it
could not clear, and the kit's DRC merged the short into the stack, so only
the router reported it. The plus cell and the NAND2 have one instance each,
and an instance covers at most one column under each net, so their other
columns stay uncovered. Every column lies at least 0.715 um from the row
edges, which ``make pins`` checks on every track (the row slices note,
section Layout), so an uncovered column is no column at risk.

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
