The row slices: C-elements, gates, the ring-end and the fill
============================================================

The leaves are the three static C2 topologies compared in "Impact of
C-Elements in Asynchronous Circuits" (section IV, Figure 2), a resettable C2,
an asymmetric C-element with one plus input, an inverter and a two-input
NAND, the ring-end slice that closes the isolation ring of a row, and the
fill slice that closes a gap in a row. All nine are drawn on EmbiasSite (see
the slice template note), the C2 slices by ``embias/layout/c2.py``, the
resettable and plus cells by ``embias/layout/c2variants.py``, the inverter
and the NAND2 by ``embias/layout/gates.py``, the ring-end by
``embias/layout/ringend.py`` and the fill by ``embias/layout/fill.py``. Every
NMOS sits in the isolated PWell on VBN and every PMOS in the NWell on VBP, and
each slice with devices carries its own p+ tap on VBN and n+ tap on VBP,
stacked to the Metal3 body tracks.

Cells
-----

The three C2 slices compute Q = AB + Q(A + B). The resettable C2 computes
the same while RN is high, and RN low forces Q low. The plus cell computes
Q = A(B + Q), so B takes part in the rising transition only. Every
C-element ends in an output inverter of sg13g2_inv_1's size, and their stages
are sized for equal drive (see Sizing). The inverter computes Y = !A and the
NAND2 Y = !(A B), each with the widths of the kit's X1 cell.

======================  =========================================  =======  =====  ==========  ==========
cell                    topology                                   devices  sites  area (um²)  wiring (fF)
======================  =========================================  =======  =====  ==========  ==========
embias_c2sutherland_1   pull-up/pull-down: A-B series stack in         12     10      24.19        5.54
                        parallel with (A or B) in series with Q
embias_c2vanberkel_1    two crossed series stacks (A over B, B         12     11      26.61        6.87
                        over A) whose middle nodes a Q-gated
                        device bridges
embias_c2keeper_1       A-B series stacks on nQ held by a weak          8      9      21.77        4.08
                        inverter from Q (long channel)
embias_c2reset_1        the keeper slice with RN in series at the      10     10      24.19        4.90
                        foot of the NMOS stack and an RN PMOS
                        from VDD to nQ
embias_c2plus_1         nQ = !(A(B + Q)) as one complementary           8      8      19.35        4.13
                        gate with Q fed back
embias_inv_1            inverter                                        2      5      12.10        1.90
embias_nand2_1          two NMOS in series, two PMOS in parallel        4      6      14.52        2.51
embias_ringend          closes the ring, ties the ring NWell            0      3       7.26        0.58
embias_fill_1           continues the rails, wells and tracks           0      1       2.42        0.23
======================  =========================================  =======  =====  ==========  ==========

Areas and wiring capacitances (signoff's CELL.area_um2 and CELL.wiring_fF) are
the figures of ``signoff run signoff/embias.toml`` on the layouts of this
revision. Every C2 slice is under the 27.216 um² of the kit reference
C-element (sg13g2_o21ai_1, sg13g2_inv_1 and sg13g2_a21o_1). The order of the
wiring capacitances, van Berkel over Sutherland over keeper, is the order of
the reference paper (section V, Table I). The inverter and the NAND2 take
2.2 and 2.0 times the area of sg13g2_inv_1 (1.44 × 3.78 um, 5.44 um²) and
sg13g2_nand2_1 (1.92 × 3.78 um, 7.26 um²). The isolated PWell, the ring strip
and the tap column cost the same height and width in every slice, so the
smallest cells pay the most for them.

Ports are A, B, Q, VDD, VSS, VBN, VBP, with RN after B in the resettable C2.
The inverter has A, Y and the four supplies, and the NAND2 A, B, Y and the
four supplies.
The ring-end has VDD, VSS, VBN and VBP only. It carries the rails and both body tracks through and ties its NWell to
VBP with an n+ tap. The fill has the same four ports and no tap. It relies on
the taps of the slices beside it, and its LEF class is CORE SPACER, so the
placer puts it in every gap of a row (see the routed block note). A row of
ring-ends and fill alone fails NW.b, so every row must hold a slice with
devices.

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
embias_c2reset_1        3 × 0.87      2 × 1.60      0.15, L = 0.6         0.15, L = 0.6         0.78 / 1.12
embias_c2plus_1         2 × 0.58      1.12          0.36                  2 × 0.40              0.74 / 1.12
======================  ============  ============  ====================  ====================  ===============

The resettable C2's reset PMOS is 1.12 um and its reset NMOS is the third
device of the NMOS stack. In the plus cell the PMOS stack is the single A
device, and the hold devices are the Q-gated NMOS beside B and the B and Q
PMOS in series.

The inverter is one 0.74 um NMOS and one 1.12 um PMOS, as in sg13g2_inv_1.
The NAND2 has two 0.74 um NMOS in series, A next to Y as in sg13g2_nand2_1,
and two 1.12 um PMOS in parallel.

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
``embias/layout/c2.py`` and ``embias/layout/c2variants.py``, and the
schematics carry the same numbers.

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
  embias_c2reset_1        0.87 / 3 = 0.29        1.60 / 2 = 0.80        3.89
  embias_c2plus_1         0.58 / 2 = 0.29        1.12                   2.46
  ======================  =====================  =====================  ==================

  The resettable C2's drains include its 1.12 um reset PMOS, and the plus
  cell's PMOS is a single device (see The resettable C2 and the plus cell).
  In the C2 slices the NMOS stacks cannot be wider than 0.58 um, because the three Metal1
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
library and fails when the output transitions of the five C-element slices at the
largest load differ by more than 5 percent at any input transition of the
table, or when max_capacitance on Q differs between cells or libraries. It
also prints the spread at 15 fF and 50 ps.

Result of the ``make lib`` run for this note, at tt and 50 ps (output
transitions in ps, the slowest arc of each cell):

======================  ===================  ===================  ==================
cell                    300 fF, rise / fall  15 fF, rise / fall   max_capacitance
======================  ===================  ===================  ==================
embias_c2sutherland_1   1218 / 907           81 / 65              0.3 pF
embias_c2vanberkel_1    1218 / 906           80 / 63              0.3 pF
embias_c2keeper_1       1231 / 892           87 / 67              0.3 pF
embias_c2reset_1        1231 / 893           88 / 68              0.3 pF
embias_c2plus_1         1218 / 906           81 / 60              0.3 pF
======================  ===================  ===================  ==================

- At 300 fF the five agree within 1.4 percent rising and 1.7 percent falling
  over every input transition from 18.6 ps to 2.51 ns.
- At 15 fF they spread by 10.8 percent rising and 13.5 percent falling, a
  reported figure. There the keeper slice's own load on Q (the keeper gates
  and the wider output NMOS) is a tenth of the load, and it matters nowhere
  else. The resettable C2 has the keeper slice's output stage and keeper,
  and the plus cell falls quickest (60 ps) because its nQ rises through a
  single 1.12 um PMOS. Widening the keeper slice's output PMOS by the 9 percent needed to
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

The resettable C2 and the plus cell
-----------------------------------

**Resettable C2.** embias_c2reset_1 is the keeper slice with an active-low
reset. RN drives a third NMOS at the foot of the A-B stack and a 1.12 um PMOS
from VDD to nQ. With RN low the stack is cut and nQ is pulled high, so Q is
low whatever A and B are. The only device left to pull nQ down is the keeper
NMOS (0.15 um by 0.6 um), which gives way to the reset PMOS as it gives way
to the PMOS stack in normal operation. With RN high the reset PMOS is off and
the series NMOS is on, so the cell switches and holds as the keeper slice
does. RN rising while A and B are both high sets Q, so RN has a rising arc
as well as the falling one.

The standby study (section Ranking) puts the van Berkel slice first in
leakage at the rails, internal energy, delay at 15 fF and both
sensitivities, and the keeper slice first in area and wiring only. The reset
adds a gate column, and the area goal of 27.216 um² (11 sites) decides the
base:

- The van Berkel slice already takes 11 sites, so any column takes it to 12.
- On the Sutherland slice the reset PMOS from VDD to nQ leaves the PMOS
  network with four nodes of odd degree (VDD, nQ, zp and Q), so no single
  unbroken strip holds it. By our count of columns, either a diffusion break
  (1.02 um) or separate reset columns for the NMOS and the PMOS strip take
  the slice past the 0.58 um that it has spare within 11 sites.
- On the keeper slice both strips stay unbroken. The reset NMOS ends the NMOS
  strip at VSS and the reset PMOS ends the PMOS strip at nQ, which a Metal2
  jumper joins back to the nQ drain. The slice grows by one column, from 9
  to 10 sites (24.19 um²).

We therefore build the resettable C2 on the keeper slice, the only base that
fits the goal. With three NMOS in series the stack is 0.87 um, 1.5 times the
keeper slice's, so that its pull-down on nQ is the same. The stack can be
wider than the C2 slices' 0.58 um because only the two upper middle levels
carry poly pads here (B and the output gate on one, RN and the keeper gate
on the other), and both keep Cnt.e from the wider NMOS active.

**Plus cell.** embias_c2plus_1 computes nQ = !(A(B + Q)) in one
complementary gate, an NMOS for A in series with the B and Q NMOS in parallel
and a PMOS for A in parallel with the B and Q PMOS in series, followed by the
output inverter. This is the Sutherland slice's network with B taken out of
the hold branch: the Sutherland pull-down AB + Q(A + B) becomes AB + QA,
which factors to A(B + Q). The networks stay complementary, so no device
fights another on any edge, and the cell holds with full-strength devices in
both states. The van Berkel slice's crossed stacks and bridge serve a
function that is symmetric in A and B. A keeper form would save a device but
fight on every edge, and the study ranks the keeper slice last in internal
energy, leakage at the rails and slope sensitivity. The plus cell therefore
takes the Sutherland form. It needs
8 devices and 8 sites (19.35 um²). The NMOS stack (A and B) is 0.58 um as in
the Sutherland slice. The A PMOS is 1.12 um, the width of sg13g2_o21ai_1's B1
PMOS, twice the effective width of the Sutherland PMOS stack. At 0.56 um a
schematic run at tt, 50 ps and 15 fF gave a falling Q of 135 ps, against
107 ps for the plus kit reference, which is the same network built from
sg13g2_o21ai_1 and sg13g2_inv_1.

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

The inverter and the NAND2 follow the same plan with Y at the left end of both
strips, joined by a straight Metal1 wire, and the tap column at the right end.
The NAND2's PMOS strip runs Y, A, VDD, B and Y, and a Metal2 jumper joins the
right Y drain back to the left one. Its NMOS strip runs Y, A, the series node
and B to VSS, and the series node has no contact. The input pads sit on the
two lower middle levels, the NAND2's A under its B.

Every signal pin is a Metal1 shape that holds a Via1 on two Metal2 tracks of
the EmbiasSite grid with Metal2 clear around it. Where a Metal4 strap of a
block crosses a rail of its own net, pdngen stacks vias down to the rail and
pads their Metal2 to the Metal2 minimum area, which leaves a block 0.20 um wide
and 0.72 um tall centred on the row edge. A strap can cross any track of a
placed slice, so every via point keeps M2.b (0.21 um) from such a block on
either rail, and its centre lies at least 0.715 um from both row edges.
``make pins`` checks the built LEF with this block on every track of both
rails. It fails a pin with no clear via point, and a pin whose clear points
lie on one track only.

Each slice is drawn with one landing per pin. The generator then adds a Metal1
bar, one via high, from the landing to the neighbouring track, at the height
nearest the pin that keeps every Metal1 space and half a space from the slice
edge, and takes the right-hand track where both fit. Three pins are drawn
differently:

- The van Berkel slice's A pad sits on the poly strap under the NMOS strip,
  0.625 um above the VSS edge, and its B pad on the strap over the PMOS strip,
  0.48 um below the VDD edge. Both landings run from the pad past the via
  floor, A up to a Metal1 space under the NMOS contacts and B down to 0.715 um
  below the VDD edge.
- The NAND2's A pad sits under the NMOS strip on a bar that reaches tracks 1
  and 2, because on the middle level the VSS drop and B's landing leave no
  room for a second track.

.. list-table:: Via1 points of the signal pins (``make pins`` on the built LEF)
   :header-rows: 1

   * - Cell
     - Pin: tracks (um), via centre height (um)
   * - embias_c2sutherland_1
     - A: 2.64 and 3.12 at 2.745. B: 1.68 and 2.16 at 0.995.
       Q: 3.60 and 4.08 at 2.745
   * - embias_c2vanberkel_1
     - A: 0.72 at 0.77, 1.20 at 0.715 to 0.935. B: 0.72 at 4.195,
       1.20 at 4.195 to 4.325. Q: 4.08 at 1.895, 4.56 at 3.105
   * - embias_c2keeper_1
     - A: 2.16 and 2.64 at 0.975. B: 3.12 and 3.60 at 2.405.
       Q: 0.24 and 0.72 at 2.015
   * - embias_c2reset_1
     - A: 2.16 and 2.64 at 0.975. B: 3.12 and 3.60 at 2.355.
       RN: 3.60 and 4.08 at 2.745. Q: 0.24 and 0.72 at 2.015
   * - embias_c2plus_1
     - A: 1.20 and 1.68 at 2.015. B: 2.64 and 3.12 at 2.695.
       Q: 0.24 and 0.72 at 2.015
   * - embias_inv_1
     - A: 1.20 and 1.68 at 2.515. Y: 0.24 and 0.72 at 2.175
   * - embias_nand2_1
     - A: 0.72 and 1.20 at 1.02. B: 1.68 and 2.16 at 2.515.
       Y: 0.24 and 0.72 at 2.54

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
  beside it are added, at most two per axis. Of the C-element tables only the
  van Berkel slice at tt gained input transitions (0.952 and 1.885 ns). The
  gates and their kit cells bend at the short end of both axes and gained
  57.6 and 135.3 ps and 12.2 and 31.2 fF at every corner (the inverter at
  ss_standby the loads only).
- Inputs are straight ramps, and the thresholds are the kit's (delay at 50
  percent, transition from 20 to 80 percent).
- Each run holds one input transition and all seven loads, each load on its
  own copy of the cell with its own sources. The inputs walk the cell through
  every edge that switches Q from every side state that allows it, and
  through a rising and a falling edge of every pin that only holds Q. The
  arcs are derived from each cell's function, and the characteriser refuses a
  walk that misses one and a table set that differs from them. Where an arc
  can start from more than one side state, each side state keeps its own
  tables. In the plus cell the falling A starts from A B = 11 and 10, and in
  the resettable C2 the falling RN from A B = 11, 10 and 01.
- A pin with more than one side state for an output edge gets one timing
  group per level of the other inputs, with ``when`` and ``sdf_cond`` written
  as the kit writes them for sg13g2_a21o_1, and then a default group without
  ``when``. The default holds the greatest delay and, separately, the
  greatest transition over the side states at each point, because a faster
  side state can have the slower edge. At tt the falling RN from A B = 11 is
  the slowest (281 ps at 0.64 ns and 1 fF) but its transition is 41.1 ps,
  against 49.8 ps from A B = 01. Over the grid the default transition of RN
  falling lies up to 18 percent (tt) and 19 percent (ss) above that of the
  slowest side state, at 23 to 30 of the 49 points. In the plus cell the
  slowest side state of the falling A also has the slowest edge everywhere.
  The Verilog specify delays, the drive check and the cell tables read the
  default groups. Internal power stays one group per pin with the greatest
  energy over the side states.
- signoff's arcs check simulates every ``when`` group at its own side state.
  For a default group it reports the range over the side states. In the run
  for this library it judged the default transitions at points where the side
  states lie within 1 percent of each other (RN falling at 18.6 ps and
  300 fF gives 881.1 to 881.3 ps), so that run does not show which side state
  it takes for a default transition.
- Pin capacitance is the charge drawn from the input's source over its edge,
  divided by VDD, averaged over the edges at 1 fF and every input transition,
  with the range in ``rise_capacitance_range`` and ``fall_capacitance_range``.
- Internal energy is the energy from VDD, VBN and VBP over the edge's window,
  less the leakage of the final state over the window and, for a rising Q, the
  load's C·VDD². Edges that do not switch Q go into the input pin's
  ``internal_power``. A rising input that does not switch Q returns charge to
  VDD through the gate and wiring capacitance, so those values are negative
  (−1.3 to −2.6 fJ at tt), while such falling edges draw 0.6 to 3.0 fJ.
- Leakage of each legal state is a DC operating point with node sets on Q
  and every inner node of the storage loop, from VDD, VBN and VBP. The C2
  slices have six legal states (A B Q of 000, 010, 011, 100, 101 and 111),
  the resettable C2 ten and the plus cell five. The gates have one state per
  input vector, two for the inverter and four for the NAND2. Input gate
  current is not included.
- The gates are written as the kit writes its own, with a ``function`` on Y
  (``!A`` and ``!(A&B)``) and no statetable, and their leakage ``when``
  conditions name the inputs only. The inverter's A has no passive power,
  because every edge of A moves Y.
- Runs use one ngspice thread, a fixed seed, a step ceiling of 0.1 ns and the
  options ``trtol=1 reltol=1e-5``. A plain 20 ps ceiling put 1 fF transitions
  up to 3 ps high, past signoff's 2 ps. ``make step-check`` compares our
  settings with a 1 ps ceiling on the keeper slice at tt. Its run for this
  note found every delay and transition within 0.19 of signoff's allowance (5
  percent or 2 ps), the worst being the B fall transition at 1.263 ns and 1 fF
  (54.55 ps against 55.06 ps).
- Two workers run the 412 ngspice runs of the seven logic slices at four
  corners and the five kit references at two (one leakage run and one run
  per input transition for each, 108 of them at added points). The
  benchmark run for this note, ``taskset -c 0,1 make lib``, took 10 min 22 s
  of wall time on 2 cores with extraction, against the budget of 12 minutes
  in the architecture (section Budgets), and no process of it passed 110 MB.
  The libraries it wrote are the committed ones byte for byte.

signoff's liberty, logic and arcs checks pass for the five C-element slices
and the two gates at all four corners. The ring-end has no output, so its Liberty cell has area and
supply pins only, and signoff notes it as a cell with no logic.

Results
~~~~~~~

The tables below were printed by ``python3 -m embias.models.celltables`` from the
libraries and the kit reference figures of the ``make lib`` run for this note.
Delays are interpolated in the Liberty tables at 15 fF, between the 1 fF and
23.4 fF points. The pin capacitances are the rise and fall figures, and the
delays and transitions are those of Q. The kit rows take their capacitances
and transitions from our characterisation of the kit reference.

tt, 50 ps input transition, 15 fF, delays and transitions in ps:

=====================  ================  ================  =================  =================  ======================  ===================
cell                   A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
=====================  ================  ================  =================  =================  ======================  ===================
embias_c2keeper_1      2.84 / 2.65       2.76 / 2.83       146 / 126          139 / 125          87 / 67                 0.74
embias_c2sutherland_1  4.00 / 4.04       3.60 / 3.54       134 / 132          136 / 133          81 / 65                 0.74
embias_c2vanberkel_1   2.84 / 2.82       3.05 / 3.01       127 / 121          126 / 120          80 / 63                 0.68
kit reference          4.96 / 5.28       5.41 / 5.03       137 / 228          139 / 223          88 / 64                 1.00
=====================  ================  ================  =================  =================  ======================  ===================

ss, 50 ps input transition, 15 fF, delays and transitions in ps:

=====================  ================  ================  =================  =================  ======================  ===================
cell                   A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
=====================  ================  ================  =================  =================  ======================  ===================
embias_c2keeper_1      2.74 / 2.56       2.65 / 2.71       223 / 189          213 / 189          135 / 108               0.73
embias_c2sutherland_1  3.87 / 3.90       3.48 / 3.42       207 / 204          209 / 203          126 / 106               0.74
embias_c2vanberkel_1   2.74 / 2.73       2.96 / 2.92       196 / 185          194 / 183          124 / 104               0.68
kit reference          4.77 / 5.06       5.19 / 4.84       209 / 352          213 / 344          135 / 105               1.00
=====================  ================  ================  =================  =================  ======================  ===================

embias_c2keeper_1, A to Q at tt, 15 fF:

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          133         114         87               67               125             217
97          165         145         87               67               155             242
174         195         173         88               69               183             265
329         242         217         92               73               225             304
641         306         287         100              80               285             361
1263        391         397         114              91               367             443
2507        494         574         140              106              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2keeper_1, A to Q at tt, 50 ps input transition:

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          102         90          33               28               95              193
23.4       172         148         120              91               162             248
39         217         185         182              136              205             284
64.8       290         244         286              210              277             341
108        412         343         459              335              396             437
180        615         508         749              544              595             595
300        953         782         1231             892              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2sutherland_1, A to Q at tt, 15 fF:

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          123         123         81               64               125             217
97          151         147         81               65               155             242
174         175         168         81               66               183             265
329         213         198         84               69               225             304
641         263         235         90               74               285             361
1263        323         273         100              84               367             443
2507        382         296         119              101              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2sutherland_1, A to Q at tt, 50 ps input transition:

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          92          97          27               25               95              193
23.4       159         154         113              88               162             248
39         203         189         175              133              205             284
64.8       274         246         278              209              277             341
108        393         341         450              337              396             437
180        591         499         738              551              595             595
300        922         762         1218             907              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2vanberkel_1, A to Q at tt, 15 fF:

==========  ==========  ==========  ===============  ===============  ==============  ==============
input (ps)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
==========  ==========  ==========  ===============  ===============  ==============  ==============
19          114         109         80               63               125             217
97          145         138         80               63               155             242
174         170         160         81               65               183             265
329         206         189         85               69               225             304
641         250         221         92               78               285             361
1263        297         244         108              95               367             443
2507        326         225         139              127              481             559
==========  ==========  ==========  ===============  ===============  ==============  ==============

embias_c2vanberkel_1, A to Q at tt, 50 ps input transition:

=========  ==========  ==========  ===============  ===============  ==============  ==============
load (fF)  delay rise  delay fall  transition rise  transition fall  kit delay rise  kit delay fall
=========  ==========  ==========  ===============  ===============  ==============  ==============
1          85          85          26               24               95              193
23.4       152         142         112              87               162             248
39         195         177         174              133              205             284
64.8       267         234         277              209              277             341
108        386         329         449              337              396             437
180        584         487         738              550              595             595
300        914         750         1218             906              926             859
=========  ==========  ==========  ===============  ===============  ==============  ==============

At 15 fF and 50 ps every C2 slice is well under the kit reference in average
delay: 0.68 of it for the van Berkel slice and 0.74 for the other two at tt,
and 0.68 and 0.73 to 0.74 at ss. The kit reference is slow to fall (about
225 ps at tt) because that edge goes through all three kit gates, while its
rising edge takes only the a21o.

Before this sizing the keeper slice was level with the kit reference (1.00 at
tt) and the Sutherland slice was at 0.87. The runs showed why:

- The keeper slice's falling Q took 205 ps, 45 ps more than its rising Q,
  because its 0.3 um NMOS keeper fought the PMOS stack on every rising nQ.
  With a 0.15 um keeper and a 1.6 um stack the falling delay is 126 ps.
- The Sutherland slice drove nQ through one stack of 0.5 um devices, against
  two stacks in the van Berkel slice. Its stack is now 0.58 um and its hold
  devices are narrower, so nQ carries less drain.

At the longest input transition (2.51 ns) the keeper slice is still 3 percent
slower than the kit reference on average (534 against 520 ps at 15 fF),
because the PMOS stack turns on as slowly as its input moves while the keeper
still holds nQ down. The other two stay under the kit reference over the
whole table.

Resettable C2 and plus cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each is compared with a kit reference of its own function (see Kit
references), from the same ``celltables`` run.

tt, 50 ps input transition, 15 fF, delays and transitions in ps:

========================  ================  ================  =================  =================  =================  ==================  ======================  ===================
cell                      A rise/fall (fF)  B rise/fall (fF)  RN rise/fall (fF)  delay A rise/fall  delay B rise/fall  delay RN rise/fall  transition A rise/fall  average delay / kit
========================  ================  ================  =================  =================  =================  ==================  ======================  ===================
embias_c2reset_1          3.14 / 2.78       3.33 / 3.25       2.88 / 3.03        154 / 139          150 / 136          155 / 124           88 / 68                 0.71
resettable kit reference  4.97 / 5.22       5.54 / 4.92       2.32 / 2.46        205 / 283          207 / 278          127 / 110           86 / 62                 1.00
========================  ================  ================  =================  =================  =================  ==================  ======================  ===================

==================  ================  ================  =================  =================  ======================  ===================
cell                A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
==================  ================  ================  =================  =================  ======================  ===================
embias_c2plus_1     2.66 / 2.83       1.40 / 1.49       136 / 102          127 / -            81 / 60                 0.98
plus kit reference  2.64 / 3.13       2.98 / 2.86       131 / 107          136 / -            83 / 66                 1.00
==================  ================  ================  =================  =================  ======================  ===================

ss, 50 ps input transition, 15 fF, delays and transitions in ps:

========================  ================  ================  =================  =================  =================  ==================  ======================  ===================
cell                      A rise/fall (fF)  B rise/fall (fF)  RN rise/fall (fF)  delay A rise/fall  delay B rise/fall  delay RN rise/fall  transition A rise/fall  average delay / kit
========================  ================  ================  =================  =================  =================  ==================  ======================  ===================
embias_c2reset_1          3.03 / 2.69       3.19 / 3.12       2.76 / 2.91        237 / 208          231 / 206          241 / 185           136 / 109               0.70
resettable kit reference  4.78 / 5.00       5.32 / 4.74       2.24 / 2.37        321 / 441          325 / 433          195 / 165           132 / 102               1.00
========================  ================  ================  =================  =================  =================  ==================  ======================  ===================

==================  ================  ================  =================  =================  ======================  ===================
cell                A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
==================  ================  ================  =================  =================  ======================  ===================
embias_c2plus_1     2.57 / 2.73       1.36 / 1.43       211 / 154          194 / -            125 / 99                0.98
plus kit reference  2.55 / 3.00       2.85 / 2.73       200 / 160          210 / -            128 / 108               1.00
==================  ================  ================  =================  =================  ======================  ===================

- The resettable C2 switches on A and B 5 to 10 percent slower than the
  keeper slice (154 / 139 ps against 146 / 126 ps for A at tt), because the
  reset PMOS adds its drain to nQ and the stack is three high. At 0.71 of
  its reference it is faster than the kit's gates by about as much as the C2
  slices are. Its reference pays an and2 stage on every edge of A and B.
- RN is the one arc on which the reference is faster (127 / 110 ps against
  155 / 124 ps at tt), because the reference resets through its last stage
  alone, while our reset PMOS must first raise nQ through the output
  inverter.
- The plus cell is the same network as its reference, one complementary gate
  and an inverter, so the two are close (0.98 of it at both corners). Our B
  input is a 0.58 um NMOS and a 0.40 um PMOS, so it loads its driver with
  1.40 fF against 2.7 fF on A.

Inverter and NAND2
~~~~~~~~~~~~~~~~~~

Each gate is compared with the kit's own X1 cell, extracted from the kit's
layout by ``signoff extract`` and characterised by the same code (see Kit
references). The kit rows are that characterisation, not the kit's Liberty.
In these tables the point of 15 fF lies between the added 12.2 fF and the
23.4 fF loads.

tt, 50 ps input transition, 15 fF, delays and transitions in ps:

============  ================  =================  ======================  ===================
cell          A rise/fall (fF)  delay A rise/fall  transition A rise/fall  average delay / kit
============  ================  =================  ======================  ===================
embias_inv_1  3.15 / 3.15       73 / 64            68 / 51                 1.01
sg13g2_inv_1  3.09 / 3.09       72 / 63            68 / 51                 1.00
============  ================  =================  ======================  ===================

==============  ================  ================  =================  =================  ======================  ===================
cell            A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
==============  ================  ================  =================  =================  ======================  ===================
embias_nand2_1  2.50 / 2.55       2.73 / 2.66       76 / 100           78 / 102           72 / 98                 1.01
sg13g2_nand2_1  2.65 / 2.70       2.82 / 2.74       75 / 99            77 / 101           71 / 96                 1.00
==============  ================  ================  =================  =================  ======================  ===================

ss, 50 ps input transition, 15 fF, delays and transitions in ps:

============  ================  =================  ======================  ===================
cell          A rise/fall (fF)  delay A rise/fall  transition A rise/fall  average delay / kit
============  ================  =================  ======================  ===================
embias_inv_1  3.03 / 3.02       103 / 92           106 / 84                1.01
sg13g2_inv_1  2.98 / 2.98       102 / 91           105 / 83                1.00
============  ================  =================  ======================  ===================

==============  ================  ================  =================  =================  ======================  ===================
cell            A rise/fall (fF)  B rise/fall (fF)  delay A rise/fall  delay B rise/fall  transition A rise/fall  average delay / kit
==============  ================  ================  =================  =================  ======================  ===================
embias_nand2_1  2.42 / 2.46       2.62 / 2.54       108 / 154          112 / 159          112 / 163               1.02
sg13g2_nand2_1  2.56 / 2.61       2.71 / 2.63       106 / 152          110 / 156          109 / 158               1.00
==============  ================  ================  =================  =================  ======================  ===================

==============  ============  ==========  ==============  ============  ==========
cell            size (um)     area (um²)  kit cell        size (um)     area (um²)
==============  ============  ==========  ==============  ============  ==========
embias_inv_1    2.40 × 5.04   12.10       sg13g2_inv_1    1.44 × 3.78   5.44
embias_nand2_1  2.88 × 5.04   14.52       sg13g2_nand2_1  1.92 × 3.78   7.26
==============  ============  ==========  ==============  ============  ==========

- The devices are the kit's, so the gates are level with the kit cells in
  delay and transition: within 2 ps at tt and 5 ps (3 percent) at ss.
- The NAND2's inputs load their drivers 3 to 6 percent less than the kit
  cell's (2.50 against 2.65 fF on A rising at tt), and the inverter's input is
  1 to 2 percent over the kit's. The kit's own typ Liberty gives 2.92 / 2.82
  fF for sg13g2_inv_1's A, 5 and 9 percent under our figure for the extracted
  cell, and 2.93 / 2.84 fF for sg13g2_nand2_1's A, 11 and 5 percent over ours.
- The cost is area. The isolated PWell and its ring strip, the taller row
  and the tap column take each gate to about twice the kit cell's area.

Kit references
~~~~~~~~~~~~~~

Each cell is compared with a reference of the same function built from
sg13g2_stdcell gates:

==============================  ======================================================================
reference                       gates
==============================  ======================================================================
C2 (embias_kitref_c2)           sg13g2_o21ai_1 (A1 = A, A2 = B, B1 = Q), sg13g2_inv_1 and
                                sg13g2_a21o_1 (A1 = A, A2 = B, B1 = the inverter's output)
resettable C2                   the C2 reference with sg13g2_and2_1 after the a21o (A = the a21o
(embias_kitref_c2reset)         output, B = RN)
plus (embias_kitref_c2plus)     sg13g2_o21ai_1 (A1 = B, A2 = Q, B1 = A) and sg13g2_inv_1
inverter (embias_kitref_inv)    sg13g2_inv_1
NAND2 (embias_kitref_nand2)     sg13g2_nand2_1
==============================  ======================================================================

They are extracted from the kit's own layouts with ``signoff extract``,
wired with no wiring capacitance between the gates, and characterised by the
same code at tt and ss. Their figures go into no library of ours.

Signoff does not simulate them, so ``make test`` compares each delay at 50 ps
and 15 fF with a hand calculation from the kit's Liberty tables along each
path (``embias/models/kitreference.py``), each stage loaded by the next one's
pin capacitance and driven by the previous one's transition.

- In the C2 reference the rising Q is one a21o stage, and the falling Q is
  the o21ai, the inverter and the a21o's B1 arc.
- The resettable reference adds the and2's A arc to every C2 path, and RN
  takes the and2's B arc alone.
- In the plus reference A takes the o21ai's B1 arc and B its A1 arc, each
  followed by the inverter.
- The inverter and NAND2 references are one kit cell each, so each path is
  that cell's arc with the load alone.

The check fails past 25 percent. In the C2 reference the fall paths are 1.54
to 1.65 times the rise paths, so an exchanged edge is at least 35 percent
off. The plus reference's A and the resettable reference's RN are closer
(1.15 times), so where a pin's hand rise and fall differ by more than 10
percent the check also asks that the simulated edges come in the same order.
The inverter's hand edges at ss are only 1.09 times apart, so an exchange of
them there would pass at most 9 percent off. At tt they are 1.11 times apart
and the order is asked, so the same exchange fails there. The test of the ss
case stays in ``tests/test_kitreference.py`` as an expected failure.

=====================  ======  =======  =======  ============  =====
reference              corner  arc      hand ps  simulated ps  ratio
=====================  ======  =======  =======  ============  =====
embias_kitref_c2       tt      A rise   149.8    136.8         0.913
embias_kitref_c2       tt      A fall   242.7    227.5         0.937
embias_kitref_c2       tt      B rise   152.7    138.6         0.907
embias_kitref_c2       tt      B fall   235.6    222.8         0.946
embias_kitref_c2       ss      A rise   226.3    209.5         0.925
embias_kitref_c2       ss      A fall   372.9    352.4         0.945
embias_kitref_c2       ss      B rise   231.9    213.3         0.920
embias_kitref_c2       ss      B fall   361.6    344.1         0.952
embias_kitref_c2reset  tt      A rise   223.2    205.2         0.920
embias_kitref_c2reset  tt      A fall   302.1    282.6         0.936
embias_kitref_c2reset  tt      B rise   225.9    207.0         0.916
embias_kitref_c2reset  tt      B fall   295.0    278.0         0.942
embias_kitref_c2reset  tt      RN rise  136.7    127.3         0.931
embias_kitref_c2reset  tt      RN fall  119.4    109.5         0.917
embias_kitref_c2reset  ss      A rise   344.6    320.9         0.931
embias_kitref_c2reset  ss      A fall   467.3    441.3         0.944
embias_kitref_c2reset  ss      B rise   350.2    324.8         0.927
embias_kitref_c2reset  ss      B fall   456.1    433.0         0.949
embias_kitref_c2reset  ss      RN rise  206.9    195.1         0.943
embias_kitref_c2reset  ss      RN fall  177.8    164.9         0.927
embias_kitref_c2plus   tt      A rise   126.1    130.8         1.038
embias_kitref_c2plus   tt      A fall   109.9    106.6         0.969
embias_kitref_c2plus   tt      B rise   146.4    136.2         0.931
embias_kitref_c2plus   ss      A rise   191.0    200.4         1.049
embias_kitref_c2plus   ss      A fall   164.3    159.9         0.973
embias_kitref_c2plus   ss      B rise   223.4    210.2         0.941
embias_kitref_inv      tt      A rise   74.4     72.0          0.969
embias_kitref_inv      tt      A fall   67.0     63.3          0.944
embias_kitref_inv      ss      A rise   105.9    102.0         0.963
embias_kitref_inv      ss      A fall   97.4     91.2          0.937
embias_kitref_nand2    tt      A rise   76.7     74.9          0.976
embias_kitref_nand2    tt      A fall   102.8    98.7          0.960
embias_kitref_nand2    tt      B rise   81.1     77.3          0.954
embias_kitref_nand2    tt      B fall   106.3    100.7         0.948
embias_kitref_nand2    ss      A rise   109.2    106.4         0.975
embias_kitref_nand2    ss      A fall   156.1    151.6         0.971
embias_kitref_nand2    ss      B rise   115.1    110.1         0.956
embias_kitref_nand2    ss      B fall   163.1    155.9         0.956
=====================  ======  =======  =======  ============  =====

Our simulated delays are 2 to 9 percent under the kit's tables, the same
direction as the inverter's on the sizing bench, except the plus reference's
rising A, which is 4 and 5 percent over.
