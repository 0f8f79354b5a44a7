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
(blocks/embias_block.v, a generated file). It holds a working circuit:

- One completion tree of seven two-input C-elements over eight inputs for each
  symmetric C2 slice (Sutherland, van Berkel and keeper). A new symmetric
  slice gets a tree of its own.
- A chain of resettable C2s over the three tree outputs, with RN on the port
  reset_n. The last one drives done.
- The plus cell, with A on done and B on the port plus_in.

==============================  =========  ==========================================================
port                            direction  function
==============================  =========  ==========================================================
sutherland_in0 to _in7          input      inputs of the Sutherland tree
vanberkel_in0 to _in7           input      inputs of the van Berkel tree
keeper_in0 to _in7              input      inputs of the keeper tree
reset_n                         input      active-low reset of the chain
plus_in                         input      plus input of the plus cell
done                            output     completion: high once all 24 inputs are high, low once all are low
plus_out                        output     Q = done (plus_in + Q)
VDD, VSS, VBN, VBP              inout      supplies and body nets, on Metal4 straps at the die edge
==============================  =========  ==========================================================

The reset clears the chain only. The trees are symmetric C2s and return to
zero when their inputs do, so reset_n must be released with every input low.

The netlist tests (tests/test_block_netlist.py) check that every net has one
driver and a load and that every block input drives a cell. They evaluate the
netlist on the cell models over 2,499 input steps: every input left low last
and left high last, raised in both orders, and the reset held. Icarus Verilog
runs the same steps on the cells' behavioural models, and the outputs agree
at every step.

Floorplan
---------

``flow/block.tcl`` reads the kit's technology LEF, our LEF and the tt
Liberty. The core width follows from the cell area at a target utilisation
of 0.5, and the core corner lies on both track grids, so that tracks counted
from the die origin are also counted from every row and site edge.

=====================  ==========================================================================
item                   value
=====================  ==========================================================================
die                    69.60 × 30.24 um
core                   60.00 × 20.16 um, from (4.80, 5.04) um
rows                   4 of 125 EmbiasSite sites, N, FS, N, FS from the bottom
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
``taskset -c 0,1`` (two cores) on the layouts of this revision, with OpenROAD
26Q2 on two threads. Its report is committed as
blocks/embias_block_report.txt.

=================================  ===================================================================
figure                             value
=================================  ===================================================================
cells                              24 slices (7 each of the three C2 slices, 2 resettable, 1 plus),
                                   8 ring-ends, 238 fill
slices by row and first site       N rows 4 even, 9 odd; FS rows 3 even, 8 odd
cell area without fill             633.83 um² (OpenROAD 634 um²)
core utilisation                   52.4 %
signal wire length                 638.7 um in 50 nets, 145 vias
detailed-route violations          0
run time of the flow's steps       13.4 s in all, 12.6 s of it detailed routing
=================================  ===================================================================

The benchmark ran ``make block`` three times, from the netlist to the report.
It took 15.1, 13.9 and 14.1 s of wall time, against a budget of 5 minutes,
and OpenROAD peaked at 580 MB. The routed DEF is the same from run to run.

``signoff run`` passes its routed check on this block: each of the seven row
cells is used as now drawn, the kit's KLayout deck finds no violation, and
the LVS matches 252 devices.

What the block does not show yet
--------------------------------

- The inverter, the NAND2 and the self-timed ring are not built. They will
  join the netlist as the next slices do.
- No timing is run on the block. It has no clock and no constraints, and
  signoff's routed check does not judge timing, antennas or density.
- Nothing of the block is simulated after extraction, and its supply straps
  are at the minimum width, with no IR-drop analysis.
- The bias switch is not in the block, so VBN and VBP stay on block pins.
