# burnish library build

CELLS := burnish__inv_2 burnish__buf_4 burnish__clkbuf_8 burnish__clkdiff_4
PDK ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
BUILD := build
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/burnish.toml

SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
LAYOUT_SOURCES := layout/template.tcl layout/rules.tcl layout/build.tcl
CHAR_DONE := $(BUILD)/char/done

export PDK_ROOT PDK

.PHONY: all views char signoff test unit update clean
.DELETE_ON_ERROR:

all: signoff

views: $(SPICE) $(GDS) $(LEF)

# Export each schematic in its own work folder
$(BUILD)/spice/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/work/spice/$* $(BUILD)/spice
	cd $(BUILD)/work/spice/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set undo_type memory' -o . --netlist_filename $*.spice \
	    $(CURDIR)/cells/$*.sch > xschem.log 2>&1
	sed '/^\*\* sch_path:/d' $(BUILD)/work/spice/$*/$*.spice > $@

# Generate each layout in its own work folder
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: layout/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/work/layout/$*
	cd $(BUILD)/work/layout/$* && CELL=$* BUILD=$(CURDIR)/$(BUILD) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl > magic.log 2>&1 \
	    || { cat magic.log; exit 1; }
	@grep '^layout:' $(BUILD)/work/layout/$*/magic.log

# Characterise both corners after extraction
char: $(CHAR_DONE)

$(CHAR_DONE): $(GDS) $(LEF) $(wildcard char/*.tcl) $(wildcard netlist/*.spice)
	tclsh char/characterise.tcl
	touch $@

signoff: views char
	signoff run $(CONFIG)

# Copy the built views that are committed
update: views char
	cp $(BUILD)/spice/*.spice netlist/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/reports/*.md reports/

unit:
	tclsh tests/run.tcl

# Build, test and sign off, timing each stage
test:
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory views && t1=$$(date +%s) && echo "stage: views $$((t1 - t0)) s" && \
	$(MAKE) --no-print-directory char && t2=$$(date +%s) && echo "stage: char $$((t2 - t1)) s" && \
	tclsh tests/run.tcl && t3=$$(date +%s) && echo "stage: tests $$((t3 - t2)) s" && \
	signoff run $(CONFIG) && t4=$$(date +%s) && echo "stage: signoff $$((t4 - t3)) s"

clean:
	rm -rf $(BUILD)
