Design review
=============

This note records how the EMBIAS architecture answers "Design review of the
EMBIAS architecture". The review found eight failing cases in the plan. For
each one we give the failing case, its severity, the fix that the design now
carries and the test or run that covers it. A finding is high where an
acceptance criterion or sign-off would fail as planned, and medium otherwise.

Where the covering test is not built yet, we name the open row on the pending
list that holds it. A finding with an open row is not closed. Its fix stands in
the design, and nothing runs that would catch a regression.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 1
     - The bias-side devices of the switch need wells of their own on VRBN
       and VRBP. Between N and FS neighbours, NBL.c, nmosi.b and NBL.d add up
       to 8.03 um of height before any PMOS, against a slice height of
       5.04 um.
     - High
     - embias_biasswitch is a block (``row = false``) spanning several rows.
       The tiler places it at a macro edge, and it stays out of the abutment
       set and the routed block (the EMBIAS architecture, section Leaves).
     - DRC and LVS of the switch block alone and inside both macros, and a
       template test that derives its minimum outline from the rule table.
       Not built yet. Open row ``project:cell:embias_biasswitch``.
   * - 2
     - Fill and ring-end have no transistors and cannot gain from bias. A
       switch that keeps every body on VRBN or VRBP in both modes has a
       standby-over-active ratio near 1, so at most 7 of the 10 leaves could
       show a cut.
     - High
     - The switch is designed for a standby cut, with stacked or long-channel
       standby-off paths, small bias-side switches and driver devices on VBN
       or VBP bodies where they may sit. Its ratio is a spec row at tt and ss
       like each leaf's, and a miss stays pending with its figure.
     - ``make switch-leakage`` runs the switch's schematic in both modes at tt
       and ss with VRBN and VRBP at their real values: 0.527 and 0.874 (the
       bias switch note, section Static power). The leakage bench counts it
       once the layout's wells exist. Open row
       ``embias:spec:leak_ratio_biasswitch``.
   * - 3
     - A driver NMOS with its body on VRBN and its drain at VRBP sees VDD plus
       twice the bias, 2.0 V at tt, which is the BVDSS minimum. The first
       bias rule allowed 0.57 V at ss and so 2.22 V on such a device.
     - High
     - The design states device stress limits for every thin-oxide device
       (the EMBIAS architecture, section Operating points). Driver devices
       sit in wells on VSS and VDD, so none sees more than VDD plus the bias.
       The bias is at most 1.65 V less VDD, and VDD plus the bias is at most
       1.80 V.
     - Our own stress check over every transient bench at every corner,
       reporting the worst device and instant, with cases just past each
       limit, thick-oxide devices included (tests/test_stress.py). The switch
       bench runs it on its transient at tt and ss with the FIFO leaves as
       load, and every switch stress row is met on the schematic (the bias
       switch note, section Results). The rows stay open until the switch's
       layout exists (``embias:spec:switch_stress_*``).
   * - 4
     - VDD ramps to 1.2 V while VRBP is still at 0 V, so the p+ at VDD of the
       VBP-to-VDD switch is forward-biased into its NWell. With the drivers
       unpowered, both PMOS switches are on and every leaf PMOS source
       forward-biases into its NWell, the latch-up case that the layout
       rules warn of.
     - High
     - A sequencing rule in the design and the datasheet. While VDD ramps up
       or down, VRBP stays at or above VDD less 0.1 V and VRBN at or below
       VSS plus 0.1 V, with SLEEP at either level. The bias supplies move to
       their standby levels only while VDD is at its working level. This rule
       alone does not meet the limit. The schematic switch still
       forward-biases a junction past 0.30 V while VDD ramps.
     - Power-up bench at tt and ss for the stated sequence and for VDD first,
       printing the worst forward junction voltage and the peak supply
       currents. Not built yet. Open rows ``project:bench:powerup`` and
       ``embias:spec:powerup_forward_junction``.
   * - 5
     - With a 2.2 um margin, sg13g2_inv_1 against the outline sits 1.96 um
       from the macro's nBuLay where NBL.d needs 2.2 um, and the kit DRC deck
       reported the marker. Paired kit rows also form NWell bands whose
       generated nBuLay sits 2.96 um away where NBL.c needs 3.2 um.
     - High
     - The macro keeps at least 2.6 um between its nBuLay and its outline,
       rounded up to 2.88 um in x and 2.94 um in y, with the substrate-tie
       ring inside that margin (the EMBIAS architecture, section Slice
       template).
     - DRC of a test array with sg13g2 cells abutting a macro on all four
       sides, and DRC of the glue block. Not built yet. Open row
       ``project:test:kit-cell-surround``.
   * - 6
     - With nBuLay stopping 1.24 um above the NMOS, two mirrored rows merge
       their PMOS NWells into one band, and the deck's generated nBuLay in it
       leaves a same-net gap of 0.15 um where NBL.b needs 1.5 um. The kit
       deck reported the markers on two stacked rows, and one row alone was
       clean.
     - High
     - nBuLay covers the full slice height. The PMOS NWell band over it is at
       least 2.40 um tall, because Magic reads p+ active in a narrower
       NWell-over-nBuLay band as a pnpMPA.
     - Runs now. The ``embias.layout.arrays`` module builds a two-row (N, FS) array
       of each leaf between ring-end slices, and the kit's KLayout DRC deck
       checks it in ``make test`` (target ``make arrays-drc``).
   * - 7
     - The platform's track definition puts Metal2 at 0.42 um and Metal3 at
       0.48 um, the reverse of the technology LEF. A pin then lands on the
       Metal2 grid in one site position of seven, and the Metal3 body tracks
       fall half a pitch off the grid in every other row.
     - Medium
     - The flows write their own tracks for EmbiasSite (the EMBIAS
       architecture, section Slice template). The leaves put signal pins on
       Metal1 and the body tracks on Metal3 tracks of that grid.
     - Runs now. The routed block (the routed block note) writes this grid
       and reaches every pin of 24 slices at odd and even sites of N and FS
       rows with no detailed-route violation. Its DRC and LVS pass in
       signoff's routed check, and its report fails the build when a
       combination of row orientation and site parity holds no slice.
   * - 8
     - A 1,300-transistor chain at ss took 33 s for 20 ns at a 20 ps step and
       199 s at 2 ps. The standby, retention and wake benches on the
       extracted 4 by 8 FIFO would meet their 5-minute budget only with
       coarse steps and short activity, and ngspice takes two threads by
       default.
     - Medium
     - The benches bound switching activity to about 100 ns at a step of
       10 ps or more, run quiet intervals at a coarse step and set one
       ngspice thread explicitly (the EMBIAS architecture, section Budgets).
     - Bench run times, recorded in each run's log and in the CI summary. Not
       built yet. Open row ``project:bench:standby-fifo``.

Findings 1 to 4 concern the bias switch and power-up. Their open rows stay
open until the switch block and its benches exist. The points that
the review checked and found to hold are listed in its section "Checked and
held" and are not repeated here.

Second review of the plan
-------------------------

A second review of the plan came as an issue. It raised four cases, worked out
by reasoning, and nothing was simulated for it. All four hold
for the plan. None of the parts concerned is built yet, so for each case we
state the rule that the design carries and the open row that holds it until
its bench or macro runs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 14 30 20

   * - No.
     - Case
     - Held for the plan
     - What the design does
     - Tested in or open row
   * - 1
     - The retention row asks for retention.tokens_ok of at least 1. A bench
       that counts surviving tokens prints 1 when three of four tokens are
       lost, and the row passes.
     - Yes.
     - tokens_ok is a pass flag, not a count. It is 1 only when the FIFO was
       filled and every token returns once, in order, with its exact value
       and with no extra token, and 0 otherwise. The bound of at least 1 then
       asks for every token.
     - The retention bench is not built. Open row
       ``project:bench:retention``.
   * - 2
     - As root of the completion tree, with A on bits 0 and 1 and B on bits
       2 and 3, the plus C-element lets stage 2's completion fall while bits
       2 and 3 are still valid. A later token can then drive both rails high,
       and a bench that lowers all rails together passes.
     - Yes, by reasoning. Under four-phase signalling a sender may release
       bits 0 and 1 before bits 2 and 3.
     - Completion trees are built only from symmetric C2s. The plus cell is
       exercised in the routed block and in its own bench instead.
     - The FIFO is not built. Open row ``project:macro:standby_fifo``.
   * - 3
     - The wake bench leaves out the isolation junctions that the bias switch
       must move, roughly 3,000 um² under the 4 by 8 FIFO, so a 45 ns reading
       could be over 50 ns in silicon. The stress bench also misses the
       coupling from VBN to VBP.
     - Yes.
     - Every macro bench in which VBN or VBP moves (wake, retention, stress,
       power-up and standby) adds the isolation junctions, with their
       capacitance from drawn area and perimeter. The junction from the
       isolated PWell to nBuLay joins VBN to VBP, so the stress bench then
       carries that coupling.
     - The wake bench is not built. Open row ``project:bench:wake``.
   * - 4
     - One fixed bias switch serves a FIFO of any size. An 8 by 16 FIFO puts
       four times the body capacitance on the same switch, so wake takes
       about four times longer, and no row runs another size.
     - Yes.
     - A maximum leaf area per bias switch, set from the 4 by 8 wake result.
       The tiler places as many switches in parallel as the macro needs, and
       the wake bench also runs on one larger size.
     - The tiler is not built. Open row ``project:macro:tiler``.

Changes to the locked specification
-----------------------------------

Sections 13 to 18 of "Design review of the EMBIAS architecture" changed the
locked specification, which the project now holds in an equal copy. Each
change and where it stands:

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Where it stands
   * - 13
     - The leakage rows of fill and ring-end are printed only (stretch), and
       a count row asks for at least 8 of the 10 leaves at or under 0.9.
     - The two printed rows left the pending list. The count row
       ``embias:spec:leak_cut_leaves`` is open until the leakage bench and
       all ten leaves exist.
   * - 14
     - VRBP is VDD + 0.2 V at 125 °C (1.28 V at ss) and VDD + 0.4 V at 25 °C.
     - The ss_standby Liberty is characterised with VBP at 1.28 V, and its
       voltage_map says so. The leakage rows stay open
       (``project:bench:leakage``).
   * - 15
     - The ring-end has no function and no bench key.
     - Its Liberty cell has area and supply pins only. signoff's liberty and
       logic checks pass and note it as a cell with no output.
   * - 16
     - Standby power, retention, wake and stress share one standby bench per
       corner, and the 8 by 16 FIFO has its own wake row.
     - The rows now name the standby bench. ``embias:spec:wake_time_large``
       is open.
   * - 17
     - The resettable C2 must fit the area goal, so its base must leave a
       site free within 11 sites.
     - embias_c2reset_1 is built on the keeper slice, which a reset takes
       from 9 to 10 sites (24.19 um²). The area goal passes in signoff's
       goals check.
   * - 18
     - The isolation junction has a limit of 8.7 V.
     - Open as ``embias:spec:stress_isolation_junction`` until the stress
       check runs on the standby bench.

Review of the routed block and the slice set
--------------------------------------------

A third review tried the routed block in OpenROAD on the built LEF and GDS
and raised three cases.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix in the design
     - Test or run
   * - 19
     - A routed block without fill fails NBL.b, NBL.c, NBL.d and NW.b1 at
       every gap in a row, because a gap opens the isolated PWell and cuts
       the body tracks.
     - embias_fill_1, one site with the template's rails, wells, nBuLay and
       body tracks and no device, LEF CLASS CORE SPACER. The flow places it
       in every gap. A row of ring-ends and fill alone fails NW.b, so the
       block's report fails the build on a row with no slice that has
       devices.
     - Runs now. The routed block (the routed block note) places 238 fill
       sites and passes the kit's DRC in signoff's routed check. The arrays
       DRC (``make arrays-drc``) adds fill beside the ring-ends and in gaps
       of one and three sites, in N/FS pairs, for every slice.
   * - 20
     - pdngen cannot strap the Metal3 body-track pins of the cells, because
       it connects only to its own grid, and the tracks change sides between
       N and FS rows.
     - Metal3 stripes over the body tracks, one set per net and row
       orientation at a pitch of two rows, under Metal4 straps on Metal4
       tracks that end in block pins.
     - Runs now. The routed block's LVS in signoff's routed check matches
       all 334 devices (the transistors of the 40 slices) with VBN and VBP
       each one net on its block pins. The
       fault ``block_body_stripes_unflipped`` (the N-row offsets used for FS
       rows) routes cleanly and fails that LVS.
   * - 21
     - A self-timed ring of C2 stages with the NAND2 on an acknowledge
       deadlocks from uniform start states.
     - Stage 0 takes NAND2(EN, c[N-1]) as request, the last stage takes c[0]
       uninverted as acknowledge, and every other acknowledge is inverted.
     - Runs now. The routed block holds an eight-stage ring, and
       ``make ring-check`` searches every order of gate delays from all 256
       start states. The ring settles with EN low and never stops with EN
       high. The form with the NAND2 on an acknowledge deadlocks from 4 of
       the 256 start states (both uniform and both alternating), not the 9
       that the review reports (see the routed block note, section Ring).


Faults found in the landed library
----------------------------------

A trial of the landed flow at higher utilisation, a read of the resettable
C2's tables, a random fault draw on our measurement code and the logs of a CI
run found four faults that no check of ours caught. The first is finding 26
of the review.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failing case
     - Fix in the design
     - Test or run
   * - The routed block passed by placement luck. At 0.65 and 0.75
       utilisation pins A and B of the van Berkel slice had their only via
       column under the Metal2 of a strap's via stack on the rails, which
       gave M2.b in the kit's DRC and, at 0.75, a tree net merged with VDD.
       At 0.85 four fixed rows left no gap wide enough for the last slices.
     - Every signal pin offers via points on two tracks, each at least
       0.715 um from both row edges. The block's rows follow from the cell
       area for a near-square core at 0.70 utilisation, and a second
       placement puts a slice of every row cell under a VDD and a VSS strap
       (the routed block note, sections Floorplan and Strap run).
     - ``make pins`` models the via stack on every track and fails on the
       van Berkel pins as they were drawn (tests/test_pincheck.py). The
       block at 0.70 in signoff's routed check, and ``make strap-check``
       with the kit's DRC in ``make test``.
   * - The resettable C2's table for RN falling held the transition of the
       slowest side state, 20 percent under that of a faster side state at
       0.64 ns and 1 fF.
     - A pin with several side states gets a ``when`` arc per level of the
       other inputs with its own tables, and a default arc with the greatest
       delay and the greatest transition over them (the row slices note,
       section Characterisation).
     - signoff's liberty and arcs checks at every corner, and the tests of
       ``worst_over_sides`` and of the written groups with the faster side
       state holding the slower edge in both orders.
   * - Three single changes to our measurement code survived a random fault
       draw: the settle limit of the logic evaluation doubled, ``>`` made
       ``>=`` on the simulated edges of the kit-reference order test, and
       the tolerance on the kit's nominal voltage doubled. A doubled last
       kit slew point was caught only by signoff's rebuilt check.
     - Equal simulated edges now count as out of order, since they show
       neither order. That makes the second change equivalent.
     - Tests with a netlist of exactly 1,000 and 1,001 events, with equal
       simulated edges in both hand orders, with a corner 0.9 and 1.1
       millionths off the kit's voltage and temperature either way, and of
       the characteriser's grids against the kit's index grids typed in the
       test. Each fails with its change applied to a copy.

   * - The kit's DRC runner logs a table whose KLayout run died and reports
       the other tables as a pass. Its extra-rule table (sg13g2_maximal, which
       holds the thick-oxide and several gate rules) died with exit status 11
       at eight threads in the strap run of one CI run and in one arrays run,
       and ran for over 20 minutes in another, while ``make arrays-drc`` and
       ``make strap-check`` passed on the rest.
     - A table that did not finish fails the check, and each table runs on
       one thread, with which the extra-rule table takes about 26 s on the
       arrays.
     - tests/test_arraycheck.py, with the runner's own log line of the crash,
       which must fail the run.

Review of the bias switch
-------------------------

A fourth review read the plan for the bias switch and the ring macros and
tried switch schematics on the kit's models. Findings 22 and 23 concern the
switch and are answered here. Finding 26 is answered above, and findings 24
and 25 belong to the ring macros.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 22
     - With legal bodies, a switch whose shifters keep their off devices on
       fixed bodies measured 1.08 at ss, because those devices hold VDD plus
       the bias in both modes and leak alike.
     - High
     - Only the two rail switches take VBN and VBP bodies. Every device that
       holds more than VDD in standby is thick oxide, and the two shifter
       inputs that are off only while active stay thin. The SLEEP logic sits
       in the shifters' wells rather than the leaves', because its gate
       nodes there held 1.6 V and a SLEEP edge kicked them past the limit
       (the bias switch note, sections Circuit and Designs tried).
     - ``make body-check`` on the schematic at tt and ss, with two cases that
       must fail (a shifter input on VBN and one on VBP,
       tests/test_bodies.py). ``make switch-leakage`` for the ratio of each
       design tried: 0.527 at tt and 0.874 at ss as built. The switch bench's
       stress rows in ``signoff run``.
   * - 23
     - A bench with the isolation junctions alone leaves out the leaves' own
       charge on VBN and VBP.
     - Medium
     - The bench instances each extracted leaf with ``m`` equal to its count
       in the 4 by 8 FIFO and adds the isolation diodes once per contiguous
       well (the bias switch note, section Body load).
     - tests/test_bodyload.py works the wells out by hand from the leaf
       widths. ``python3 -m embias.study.bodycharge`` and
       tests/test_bodycharge.py set one leaf's charge against a hand
       calculation from the kit's diode models. The kit's models give 3.11 fC
       of isolation charge on the resettable C2 at tt where the review had
       6.04 fC, so the leaf's own share is 42 percent, not 22.

