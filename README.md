# EMBIAS

EMBIAS generates body-biased asynchronous cells for the IHP SG13G2 kit, and will tile them into handshake macros. Every layout is drawn by Python scripts on klayout.db from one rule table, with no PCells and no kit cell copied. Every NMOS sits in the kit's isolated-NMOS construction, so the NMOS bodies (VBN) and the PMOS NWells (VBP) can sit at the rails while a block works and be driven into reverse bias while it sleeps.

## Cells

| cell | function | sites | area |
|---|---|---|---|
| embias_c2sutherland_1 | Q = AB + Q(A + B), Sutherland pull-up/pull-down | 10 | 24.19 um² |
| embias_c2vanberkel_1 | Q = AB + Q(A + B), van Berkel | 11 | 26.61 um² |
| embias_c2keeper_1 | Q = AB + Q(A + B), weak feedback (keeper) | 9 | 21.77 um² |
| embias_c2reset_1 | Q = RN(AB + Q(A + B)), the keeper slice with an active-low reset | 10 | 24.19 um² |
| embias_c2plus_1 | Q = A(B + Q), B the plus input | 8 | 19.35 um² |
| embias_inv_1 | Y = !A, the widths of sg13g2_inv_1 | 5 | 12.10 um² |
| embias_nand2_1 | Y = !(A B), the widths of sg13g2_nand2_1 | 6 | 14.52 um² |
| embias_ringend | closes the isolation ring, ties the ring NWell to VBP | 3 | 7.26 um² |
| embias_fill_1 | fills a gap in a row, continuing its rails, wells and body tracks | 1 | 2.42 um² |

Ports are ordered inputs, outputs, VDD, VSS, VBN, VBP. The areas are those that `signoff run` measured on the built layouts. The slice template, with its site, rails, tracks and wells, is described in doc/slice.rst, and the cells, their sizes, their characterisation and the kit references in doc/cells.rst. doc/block.rst describes the routed block, in which OpenROAD places and routes every row cell on our own rows and tracks. doc/study.rst gives the leakage of each leaf at the rails and in standby bias, its device stress and a sweep of the bias, and compares the three C2 slices with the reference paper and the kit. doc/biasswitch.rst describes the bias switch (embias_biasswitch), which moves VBN and VBP between the rails and VRBN and VRBP; it has a schematic and a bench so far, and its layout is the next step. The cells, corners, macros and benches still to come are listed in signoff/pending.

## Views

| view | path | corners |
|---|---|---|
| layout | build/gds/CELL.gds (built, not committed) | |
| LEF | lef/CELL.lef, lef/embias_site.lef | |
| Liberty | lib/embias_CORNER.lib | tt (1.20 V, 25 °C), ss (1.08 V, 125 °C), tt_standby and ss_standby (bodies at VRBN and VRBP) |
| schematic | cells/CELL.spice | |
| Verilog | cells/CELL.v, with specify delays from the tt Liberty | |
| leakage bench | benches/leakage.sp, every leaf in every state at the rails and in standby, with the isolation junctions from the GDS | tt, ss |
| switch bench | benches/switch.sp, the bias switch with the 4 by 8 FIFO's leaves and isolation junctions on VBN and VBP, both modes in DC, then SLEEP up and down | tt, ss |
| routed block | blocks/embias_block.v (netlist); build/block/routed.odb, routed.def and routed.gds (built, not committed) | tt Liberty |

The library is specified from 25 °C to 125 °C. Below that range, at the slow corner, the bias switch fails to return VBN to VSS after SLEEP falls.

## Source

The package embias has one subpackage per stage of the data.

| path | holds |
|---|---|
| embias/layout | the rule table reader, the slice template, the bias switch's plan, the layout builder, the leaves (the C2 family with its sizes and wiring levels in c2.py, the resettable and plus cells in c2variants.py, the inverter and the NAND2 in gates.py, the ring-end and the fill), the LEF writer, the pin and array checks, and the slice note |
| embias/models | the characteriser and its raw-file and waveform readers, the Liberty writer and reader, the specify writer, the step check, the cell tables, the drive check and the kit reference |
| embias/study | the leakage bench and its runner, the stress check, the junction geometry, the comparison with the reference paper and the study tables, and the bias switch's bench, body load, body rule, charge check, leakage runner and bench check |
| embias/block | the routed block's netlist generator, the logic test of its ring, the merge of its DEF with the leaf GDS, its report, and the placement of the strap run with its check |
| flow/block.tcl | the OpenROAD script that places and routes the block on rows of EmbiasSite |
| embias/build.py | draws every leaf and writes its GDS and LEF, the arrays, the leakage bench and the switch bench |

## Set-up

Two commands do the whole set-up on a fresh machine of the project's kind:

    make         # installs the Python dependencies, draws the leaves, writes GDS and LEF, extracts and characterises the cells, writes Liberty and routes the block under build/
    make test    # routes the block again and in the strap run, runs the tests, the kit's DRC of the two-row arrays, the kit reference, drive, ring, leakage, bias switch and study checks, and signoff run signoff/embias.toml

`make block` places and routes the test block of doc/block.rst and writes its report to build/block/report.txt (about 12 s on 2 cores). `make strap-check` routes the same block with a slice of every row cell fixed under a VDD and a VSS strap, and runs the kit's DRC on it under build/straps/ (about 2 minutes on 2 cores when the route is clean). `make ring-check` searches every order of gate delays in the block's self-timed ring from all 256 start states. `make body-check` tests the bias switch's body rule on its schematic, `make switch-check` sets the switch bench's wake time and level error against a 10 ps run and a hand figure at ss (about 1 minute), and `make switch-leakage` gives the switch's standby-over-active ratio for every design tried. `make update-views` copies the built LEF, Liberty, leakage and switch benches, block netlist and block report into lef/, lib/, benches/ and blocks/, rewrites the specify blocks of cells/CELL.v from lib/embias_tt.lib and rewrites doc/slice.rst. These are generated files and are committed with their generators. `make step-check` compares the characteriser's step settings with a 1 ps step ceiling (about 4 minutes). `make leakage-sweep` runs the bias sweep of doc/study.rst (about 5 minutes with two workers). `make study` prints the comparison with the reference paper in doc/study.rst and draws its Figure 4 under build/study/, from the characterised tables and the report of the last `signoff run`.

## Tools

| tool | use |
|---|---|
| Python 3.11 with klayout, PyYAML, NumPy and matplotlib | the generators, the characteriser and the study plots |
| KLayout and the kit's DRC deck (ihp-sg13g2 under $PDK_ROOT) | DRC of the arrays and of the strap run's block |
| Magic, Netgen, ngspice | used by signoff for extraction, LVS and simulation |
| OpenROAD and its OpenSTA (sta) | places and routes the block (flow/block.tcl); sta reads our Liberty in the tests |
| Icarus Verilog | the second simulation of the block netlist in our tests |
| signoff | the project's sign-off |
| pytest | our own tests |
| ngspice with the kit's models | the characteriser, and `make sizing`, the schematic run of doc/cells.rst |

## Sign-off

`signoff run signoff/embias.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN, and no release is cut.
