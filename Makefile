# atpex7t: `make` builds the library, `make test` runs the tests and sign-off.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := INV_1 TAP FILL_1
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/atpex7t_site.lef

.PHONY: all cells lef test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells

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

# Refresh the committed LEF from the build (sign-off checks they are equal).
lef: cells
	cp $(LEF) lef/

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: cells
	@start=$$(date +%s); \
	signoff run signoff/atpex7t.toml; status=$$?; \
	echo "time: signoff $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf $(BUILD)
