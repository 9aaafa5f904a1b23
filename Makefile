# atpex7t: `make` builds the library, `make test` runs the tests and sign-off.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := python3
CELLS := INV_1 PTNAND2_1 TGMUX2_1 TGSUM3_1 DCVSLSUM_1 INV_2 BUF_2 CONB PTAND3_1 TAP FILL_1
BUILD := build

# Liberty files, one a corner, as the locked limits name them
LIBERTY_NAMES := $(shell sed -n 's|^lib = \["lib/\(.*\)"\]|\1|p' signoff/atpex7t.limits.toml)
$(if $(LIBERTY_NAMES),,$(error signoff/atpex7t.limits.toml names no Liberty file))

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
# The site LEF comes first, because the cell LEFs name its site.
LEF := $(BUILD)/lef/atpex7t_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)
NETLISTS := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(LIBERTY_NAMES:%=$(BUILD)/lib/%)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
CHARACTERISER := $(wildcard char/*.py char/*.tcl) cells/cells.tcl signoff/atpex7t.toml signoff/atpex7t.limits.toml
TT_LIBERTY := $(foreach file,$(LIBERTY),$(if $(findstring __tt_,$(file)),$(file)))
PLATFORM := $(FLOW_HOME)/platforms/sky130hd
BLOCK := $(BUILD)/block/allcells
HD_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__xor3_1 \
  sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__and3_1
HD_NETLISTS := $(HD_CELLS:%=$(BUILD)/extracted/%.spice)
HD_COMPARISON := $(BUILD)/hd_comparison
HD_CORNERS := tt ss

.PHONY: all cells block hd_comparison datasheets history views test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells $(LIBERTY) $(VERILOG) block datasheets

cells: $(GDS) $(LEF)

# One Magic run a cell, each in its own work folder.
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl cells/cells.tcl tech/template.tcl layout/draw.tcl layout/tgmux.tcl layout/build.tcl
	@mkdir -p $(BUILD)/work/$*
	@start=$$(date +%s.%N); \
	cd $(BUILD)/work/$* && $(MAGIC) $(CURDIR)/layout/build.tcl $* $(CURDIR)/$(BUILD) > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }; \
	printf 'time: generate %-8s %5.1f s\n' $* $$(awk -v s=$$start -v e=$$(date +%s.%N) 'BEGIN { print e - s }')

$(BUILD)/lef/atpex7t_site.lef: scripts/site_lef.tcl tech/template.tcl
	@mkdir -p $(BUILD)/lef
	tclsh scripts/site_lef.tcl $@

# The netlists that sign-off simulates, for every cell at once.
$(NETLISTS) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) signoff/atpex7t.toml
	@start=$$(date +%s); \
	signoff extract signoff/atpex7t.toml > $(BUILD)/extract.log 2>&1 || { cat $(BUILD)/extract.log; exit 1; }; \
	echo "time: extract $$(( $$(date +%s) - start )) s"

# One ngspice session a corner; make -j runs the corners side by side.
$(BUILD)/char/%/results.json: $(NETLISTS) $(CHARACTERISER)
	$(PYTHON) -m char characterise $*

# A Liberty file's corner is the first word of its conditions (atpex7t__tt_025C_1v80.lib is tt).
$(BUILD)/lib/%.lib: $(BUILD)/char/$$(firstword $$(subst _, ,$$(lastword $$(subst __, ,$$*))))/results.json $(LEF)
	$(PYTHON) -m char liberty $(firstword $(subst _, ,$(lastword $(subst __, ,$*))))

$(VERILOG) &: $(TT_LIBERTY) $(CHARACTERISER)
	$(PYTHON) -m char verilog tt

# The routed block: OpenROAD, then the flow's def2stream.py merging the cells' GDS.
block: $(BLOCK)/allcells.gds $(BLOCK)/allcells.png

$(BLOCK)/allcells.odb $(BLOCK)/allcells.def &: block/flow.tcl $(wildcard block/allcells/*) tech/template.tcl $(LEF) $(TT_LIBERTY)
	@mkdir -p $(BLOCK)
	@start=$$(date +%s); \
	BLOCK_CONFIG=block/allcells/config.tcl BLOCK_OUT=$(BLOCK) \
	BLOCK_LEFS="$(LEF)" BLOCK_LIBERTY=$(TT_LIBERTY) \
	  openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -20 $(BLOCK)/flow.log; exit 1; }; \
	grep '^flow:' $(BLOCK)/flow.log; \
	echo "time: block flow $$(( $$(date +%s) - start )) s"

# KLayout's technology with our LEFs; DEF reads them relative to the DEF's folder.
$(BLOCK)/klayout.lyt: $(PLATFORM)/sky130hd.lyt $(LEF)
	@mkdir -p $(BLOCK)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(PLATFORM)/sky130hd.lyt --output $@ \
	  --lef-files $(PLATFORM)/lef/sky130_fd_sc_hd.tlef $(LEF) \
	  --reference-dir $(BLOCK)

$(BLOCK)/allcells.gds: $(BLOCK)/allcells.def $(BLOCK)/klayout.lyt $(GDS)
	@start=$$(date +%s); \
	klayout -zz -rd design_name=allcells -rd in_def=$(BLOCK)/allcells.def -rd in_files="$(GDS)" \
	  -rd seal_file="" -rd out_file=$@ -rd tech_file=$(BLOCK)/klayout.lyt -rd layer_map="" \
	  -r $(FLOW_HOME)/util/def2stream.py > $(BLOCK)/gds.log 2>&1 || { cat $(BLOCK)/gds.log; exit 1; }; \
	if grep -q ERROR $(BLOCK)/gds.log || [ ! -s $@ ]; then cat $(BLOCK)/gds.log; rm -f $@; exit 1; fi; \
	echo "time: block GDS $$(( $$(date +%s) - start )) s"

$(BLOCK)/allcells.png: $(BLOCK)/allcells.gds block/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(PLATFORM)/sky130hd.lyp -r block/picture.py

# The comparison with sky130_fd_sc_hd: the kit's cells extracted as ours are,
# with sign-off's logs in the study's folder, then one ngspice session a corner.
hd_comparison: $(HD_COMPARISON)/comparison.csv

$(HD_NETLISTS) &: signoff/atpex7t.toml signoff/atpex7t.limits.toml
	@mkdir -p $(HD_COMPARISON)
	@start=$$(date +%s); \
	signoff extract signoff/atpex7t.toml $(HD_CELLS) --out $(HD_COMPARISON)/extract > $(HD_COMPARISON)/extract.log 2>&1 \
	  || { cat $(HD_COMPARISON)/extract.log; exit 1; }; \
	echo "time: extract hd $$(( $$(date +%s) - start )) s"

$(HD_CORNERS:%=$(HD_COMPARISON)/%.csv): $(HD_COMPARISON)/%.csv: studies/hd_comparison.py $(NETLISTS) $(HD_NETLISTS) $(LEF) $(CHARACTERISER)
	$(PYTHON) studies/hd_comparison.py --corner $*

$(HD_COMPARISON)/comparison.csv: $(HD_CORNERS:%=$(HD_COMPARISON)/%.csv)
	$(PYTHON) studies/hd_comparison.py --merge

# One-page datasheets from the committed views, the GDS and the comparison with
# sky130_fd_sc_hd, whose study `hd_comparison` writes the CSV. TAP and FILL_1
# have no pins and get no page (scripts/datasheet.py).
DATASHEET_CELLS := $(filter-out TAP FILL_1,$(CELLS))
COMPARISON_CSV := $(HD_COMPARISON)/comparison.csv

datasheets: $(DATASHEET_CELLS:%=$(BUILD)/datasheets/%.pdf)

$(BUILD)/datasheets/%.pdf: $(BUILD)/gds/%.gds lef/%.lef lef/atpex7t_site.lef $(LIBERTY_NAMES:%=lib/%) $(COMPARISON_CSV) \
  scripts/datasheet.py block/picture.py cells/cells.tcl signoff/atpex7t.toml signoff/atpex7t.limits.toml
	$(PYTHON) scripts/datasheet.py --comparison $(COMPARISON_CSV) --out $(BUILD)/datasheets $*

# DCVSLSUM_1's edges after the opposite edge against the committed tables, at
# every grid point and CI corner; by hand, not part of `make` (doc/studies/dcvslsum.rst).
HISTORY_CORNERS := tt ss fs

history: $(NETLISTS)
	@status=0; \
	for corner in $(HISTORY_CORNERS); do \
	  $(PYTHON) studies/history.py --corner $$corner --jobs $$(nproc) || status=1; \
	done; \
	exit $$status

# Refresh the committed views from the build (sign-off checks they are equal).
views: all
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

test: unit signoff

unit: $(NETLISTS) $(HD_NETLISTS) $(BLOCK)/allcells.def
	tclsh tests/all.tcl
	$(PYTHON) tests/run.py

signoff: all
	@start=$$(date +%s); \
	signoff run signoff/atpex7t.toml; status=$$?; \
	echo "time: signoff $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf $(BUILD)
