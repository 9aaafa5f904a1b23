# atpex7t: `make` builds the library, `make test` runs the tests and sign-off.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := python3
CELLS := INV_1 TAP FILL_1
BUILD := build

# Liberty files, one a corner, as the locked limits name them
LIBERTY_NAMES := $(shell sed -n 's|^lib = \["lib/\(.*\)"\]|\1|p' signoff/atpex7t.limits.toml)
$(if $(LIBERTY_NAMES),,$(error signoff/atpex7t.limits.toml names no Liberty file))

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/atpex7t_site.lef
NETLISTS := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(LIBERTY_NAMES:%=$(BUILD)/lib/%)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
CHARACTERISER := $(wildcard char/*.py char/*.tcl) cells/cells.tcl signoff/atpex7t.toml signoff/atpex7t.limits.toml

.PHONY: all cells views test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells $(LIBERTY) $(VERILOG)

cells: $(GDS) $(LEF)

# One Magic run a cell, each in its own work folder.
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl cells/cells.tcl tech/template.tcl layout/draw.tcl layout/build.tcl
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

$(VERILOG) &: $(foreach file,$(LIBERTY),$(if $(findstring __tt_,$(file)),$(file))) $(CHARACTERISER)
	$(PYTHON) -m char verilog tt

# Refresh the committed views from the build (sign-off checks they are equal).
views: all
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

test: unit signoff

unit: $(NETLISTS)
	tclsh tests/all.tcl
	$(PYTHON) tests/run.py

signoff: all
	@start=$$(date +%s); \
	signoff run signoff/atpex7t.toml; status=$$?; \
	echo "time: signoff $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf $(BUILD)
