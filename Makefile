PYTHON ?= python3
CONFIG := signoff/embias.toml

KIT_REFERENCE_CELLS := sg13g2_o21ai_1 sg13g2_inv_1 sg13g2_a21o_1 sg13g2_and2_1 sg13g2_nand2_1

.PHONY: all deps views extract lib block strap-check update-views test pytest pins arrays-drc kit-reference specify-check drive-check ring-check leakage-check body-check switch-check switch-leakage signoff step-check leakage-sweep sizing study study-check clean

all: deps views lib block

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

views:
	$(PYTHON) -m embias.build

# The characteriser reads only the netlists that signoff extract writes.
extract:
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT_REFERENCE_CELLS)

lib: extract
	$(PYTHON) -m embias.models.characterise --kit-reference
	$(PYTHON) -m embias.models.liberty

# The routed block of the row cells, from its netlist to the merged GDS, with the report of its figures.
block:
	rm -rf build/block
	mkdir -p build/block
	BLOCK_OUT=build/block LEF_DIR=build/lef GDS_DIR=build/gds LIBERTY=build/lib/embias_tt.lib PYTHON=$(PYTHON) \
	  openroad -no_init -exit flow/block.tcl > build/block/openroad.log 2>&1 || { tail -20 build/block/openroad.log; exit 1; }
	$(PYTHON) -m embias.block.report --def build/block/routed.def --lef build/lef/*.lef --log build/block/openroad.log \
	  --drc build/block/drt.rpt --steps build/block/steps.txt --out build/block/report.txt

# The block again with a slice of every row cell fixed under a VDD and a VSS strap, its kit DRC and its report.
# Every step runs before the target fails, so that the route violations, the DRC markers and the report all show.
strap-check:
	rm -rf build/straps
	mkdir -p build/straps
	BLOCK_OUT=build/straps BLOCK_STRAPS=1 LEF_DIR=build/lef GDS_DIR=build/gds LIBERTY=build/lib/embias_tt.lib PYTHON=$(PYTHON) \
	  openroad -no_init -exit flow/block.tcl > build/straps/openroad.log 2>&1 || { tail -20 build/straps/openroad.log; exit 1; }
	status=0; \
	$(PYTHON) -m embias.block.straps check --def build/straps/routed.def --lef $$(ls build/lef/*.lef | grep -v embias_site) || status=1; \
	$(PYTHON) -m embias.block.report --def build/straps/routed.def --lef build/lef/*.lef --log build/straps/openroad.log \
	  --drc build/straps/drt.rpt --steps build/straps/steps.txt --out build/straps/report.txt || status=1; \
	$(PYTHON) -m embias.block.straps drc --gds build/straps/routed.gds --out build/straps --cores 2 || status=1; \
	exit $$status

# Refresh the committed LEF, Liberty, bench decks, specify blocks, block netlist and report, and doc/slice.rst after a change to the generators.
update-views:
	$(PYTHON) -m embias.build --update
	mkdir -p lib
	cp build/lib/embias_*.lib lib/
	$(PYTHON) -m embias.models.specify lib/embias_tt.lib cells/*.v
	mkdir -p blocks
	cp build/block/embias_block.v blocks/
	cp build/block/report.txt blocks/embias_block_report.txt

test: views block strap-check pytest pins arrays-drc kit-reference specify-check drive-check ring-check leakage-check body-check switch-check switch-leakage study-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

pins:
	$(PYTHON) -m embias.layout.pincheck $$(ls build/lef/*.lef | grep -v embias_site)

arrays-drc:
	$(PYTHON) -m embias.layout.arraycheck --out build/arrays --cores 2

kit-reference:
	$(PYTHON) -m embias.models.kitreference \
	  build/characterise/embias_kitref_c2/tt.json build/characterise/embias_kitref_c2/ss.json \
	  build/characterise/embias_kitref_c2reset/tt.json build/characterise/embias_kitref_c2reset/ss.json \
	  build/characterise/embias_kitref_c2plus/tt.json build/characterise/embias_kitref_c2plus/ss.json \
	  build/characterise/embias_kitref_inv/tt.json build/characterise/embias_kitref_inv/ss.json \
	  build/characterise/embias_kitref_nand2/tt.json build/characterise/embias_kitref_nand2/ss.json

specify-check:
	$(PYTHON) -m embias.models.specify --check lib/embias_tt.lib cells/*.v

# Output transitions of the C-element slices at the largest load within 5 percent, and one max_capacitance on Q.
drive-check:
	$(PYTHON) -m embias.models.drive

# The block's self-timed ring under every order of gate delays from every start state.
ring-check:
	$(PYTHON) -m embias.block.ring --netlist build/block/embias_block.v

# The leakage bench at tt and ss on our own runs, against the Liberty leakage and the kit's isolbox model.
leakage-check:
	$(PYTHON) -m embias.study.leakagestudy run
	$(PYTHON) -m embias.study.leakagestudy compare

# Every device of the bias switch on a VBN or VBP body keeps its terminals within VSS to VDD in both modes.
body-check:
	$(PYTHON) -m embias.study.bodies

# The switch bench's wake time against a 10 ps run, and its level error against a hand figure, at ss.
switch-check:
	$(PYTHON) -m embias.study.switchcheck --corner ss

# The switch's standby over active power on the schematic for every design tried, beside the FIFO leaves'.
# It reads the leakage study's runs, so it follows leakage-check.
switch-leakage:
	$(PYTHON) -m embias.study.switchleakage --designs

signoff:
	signoff run $(CONFIG)

# Standby power of every leaf against VRBN and VRBP at tt and ss, for doc/study.rst.
leakage-sweep: extract
	$(PYTHON) -m embias.study.leakagestudy run
	$(PYTHON) -m embias.study.leakagestudy sweep
	$(PYTHON) -m embias.study.studytables

# The reference paper's Tables I and II and Figure 4 on our C2 slices and the kit reference (doc/study.rst).
# Plots go to build/study, and the tables are printed.
study:
	$(PYTHON) -m embias.study.paperstudy plots
	$(PYTHON) -m embias.study.paperstudy tables

# The Sutherland slice at 50 ps and 15 fF on a bench of its own, against the tables and the plotted curve.
study-check:
	$(PYTHON) -m embias.study.paperstudy check

# Schematic delays and slews of the C2 slices and the kit's inverter at 15 fF (doc/cells.rst).
sizing:
	mkdir -p build/sizing
	cp benches/sizing/* $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > build/sizing/kit.inc
	cd build/sizing && for corner in tt ss; do PDK=ihp-sg13g2 ngspice -b $$corner.sp > $$corner.log 2>&1 || exit 1; \
	  echo "$$corner"; grep "_ps = " $$corner.log; done

clean:
	rm -rf build

# Our step settings against a 1 ps step ceiling, on the keeper slice at tt (about 4 minutes).
step-check: extract
	$(PYTHON) -m embias.models.characterise --cells embias_c2keeper_1 --corners tt --no-refine --out build/step/ours
	$(PYTHON) -m embias.models.characterise --cells embias_c2keeper_1 --corners tt --no-refine --out build/step/fine \
	  --max-step-ns 0.001 --solver-options "trtol=7"
	$(PYTHON) -m embias.models.stepcheck build/step/fine/embias_c2keeper_1/tt.json build/step/ours/embias_c2keeper_1/tt.json
