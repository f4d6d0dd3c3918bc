# burnish library build

CELLS := burnish__inv_2 burnish__buf_4 burnish__clkbuf_8 burnish__clkdiff_4 \
    burnish__inv_4 burnish__inv_8 burnish__buf_2 burnish__buf_8 burnish__clkbuf_4 burnish__clkbuf_16
PDK ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
BUILD := build
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/burnish.toml
SHELL := /bin/bash

SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)
BENCH_SPICE := $(BUILD)/bench_spice/dynamic_mux_2.spice
STAGES := comparator_2
STAGE_SPICE := $(STAGES:%=$(BUILD)/stage_spice/%.spice)
STAGE_SIZES := $(STAGES:%=$(BUILD)/stages/%.sizes.spice)
STAGE_PLAIN := $(STAGES:%=$(BUILD)/stages/%_check.spice)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
LAYOUT_SOURCES := layout/template.tcl layout/rules.tcl layout/build.tcl
CHAR_GROUPS := central other
CHAR_RUNS := $(CHAR_GROUPS:%=$(BUILD)/char/%.done)
CHAR_DONE := $(BUILD)/char/done
CHAR_JOBS := 2
TT_LIB := $(BUILD)/lib/burnish__tt_025C_1v80.lib

BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/work/results/sky130hd/burnish_csa16/base
BLOCK_SOURCES := $(wildcard block/rtl/*.v block/hooks/*.tcl) block/config.mk block/constraint.sdc
BLOCK_CORES := 2
KIT_TT_LIB := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

SEAM := $(BUILD)/qa/seam
ACCESS := $(BUILD)/qa/access
KIT_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_NEAREST := sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__clkbuf_8 \
    sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkinv_4 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_8 \
    sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_16
KIT_CORES := 2

# Test files but the block's, the longest first, each run as a process of its own
TEST_NAMES := $(basename $(notdir $(wildcard tests/*.test)))
CELL_TESTS := $(filter seam,$(TEST_NAMES)) $(filter-out seam block,$(TEST_NAMES))

export PDK_ROOT PDK

.PHONY: all views char-central char stages block pictures seam access pinaccess kit-nearest kit-report kit-seam kit-access kit-signoff signoff test unit cell-tests $(CELL_TESTS:%=test-%) update clean
.DELETE_ON_ERROR:

all: signoff

views: $(SPICE) $(GDS) $(LEF) $(BENCH_SPICE) $(STAGE_SPICE) $(STAGE_PLAIN)

# Export a schematic in its own work folder, $(1) naming the output folder
define export_schematic
	@mkdir -p $(BUILD)/work/$(1)/$* $(BUILD)/$(1)
	cd $(BUILD)/work/$(1)/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set undo_type memory' -o . --netlist_filename $*.spice \
	    $(CURDIR)/$< > xschem.log 2>&1
	sed '/^\*\* sch_path:/d' $(BUILD)/work/$(1)/$*/$*.spice > $@
endef

$(BUILD)/spice/%.spice: cells/%.sch cells/%.sym
	$(call export_schematic,spice)

$(BUILD)/bench_spice/%.spice: benches/%.sch benches/%.sym
	$(call export_schematic,bench_spice)

$(BUILD)/stage_spice/%.spice: stages/%.sch stages/%.sym
	$(call export_schematic,stage_spice)

# Generate each layout in its own work folder
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: layout/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/work/layout/$*
	cd $(BUILD)/work/layout/$* && CELL=$* BUILD=$(CURDIR)/$(BUILD) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl > magic.log 2>&1 \
	    || { cat magic.log; exit 1; }
	@grep '^layout:' $(BUILD)/work/layout/$*/magic.log

# Characterise each group at both corners after extraction, the central group first
char-central: $(BUILD)/char/central.done

char: $(CHAR_DONE) $(STAGE_SIZES)

CHAR_INPUTS := $(GDS) $(LEF) $(wildcard char/*.tcl) $(wildcard netlist/*.spice) benches/dynamic_mux_2.spice \
    qa/kit_report.tcl qa/kit_files.tcl qa/kit_cells.py qa/access.tcl stages/session.tcl benches/skew.spice \
    benches/skew_circuit.spice benches/skew_measures.spice signoff/burnish.toml signoff/kit.toml

$(BUILD)/char/central.done: $(CHAR_INPUTS)
	tclsh char/characterise.tcl --group central --jobs $(CHAR_JOBS)
	touch $@

$(BUILD)/char/other.done: $(CHAR_INPUTS) $(BUILD)/char/central.done
	tclsh char/characterise.tcl --group other --jobs $(CHAR_JOBS)
	touch $@

# Write each dynamic stage's plain check deck for the pulse check's vector order
$(BUILD)/stages/%_check.spice: stages/%.stage stages/plain_deck.tcl stages/stage.tcl qa/pulse.tcl
	tclsh stages/plain_deck.tcl $< --out $@

# Size each dynamic stage by repeat and weight at tt, on CLK of the extracted clkdiff_4
stages: $(STAGE_SIZES)

$(BUILD)/stages/%.sizes.spice: stages/%.stage $(BUILD)/stage_spice/%.spice stages/size.tcl stages/stage.tcl \
        stages/session.tcl $(BUILD)/char/central.done
	tclsh stages/size.tcl stages/$*.stage --netlist $(BUILD)/stage_spice/$*.spice \
	    --clock $(BUILD)/extracted/burnish__clkdiff_4.spice --out $@ --table $(BUILD)/stages/$*.table.md

# Write Liberty, side-by-side tables, studies and Verilog from every group
$(CHAR_DONE): $(CHAR_RUNS)
	tclsh char/characterise.tcl --views
	touch $@

# Place and route the carry-select adder in its own work folder.
# The flow's own Makefile fails under -j, so it runs one job at a time on BLOCK_CORES threads.
block: $(BUILD)/reports/block.md

$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds &: $(BLOCK_SOURCES) $(GDS) $(LEF) $(CHAR_DONE)
	@test -n "$(FLOW_HOME)" || { echo "block: FAIL FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK)
	@mkdir -p $(BLOCK)/work
	set -o pipefail; cd $(BLOCK)/work && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)/work NUM_CORES=$(BLOCK_CORES) 2>&1 \
	    | tee flow.log | sed -un 's/^Running \(.*\), stage \(.*\)/block: stage \2/p' \
	    || { tail -40 flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.sdc \
	    $(BLOCK_RESULTS)/6_final.spef $(BLOCK_RESULTS)/6_final.v $(BLOCK)/

# Read the routed block's timing, cells and access points in OpenROAD
$(BLOCK)/figures.txt: $(BLOCK)/6_final.odb block/timing.tcl
	BLOCK_FOLDER=$(BLOCK) BLOCK_FIGURES=$@ LIBERTY_FILES="$(KIT_TT_LIB) $(TT_LIB)" \
	    RC_SCRIPT=$(FLOW_HOME)/platforms/sky130hd/setRC.tcl \
	    openroad -no_init -exit block/timing.tcl > $(BLOCK)/timing.log 2>&1 || { cat $(BLOCK)/timing.log; exit 1; }
	@grep '^block:' $(BLOCK)/timing.log

# Write the block's report, failing on negative slack
$(BUILD)/reports/block.md: $(BLOCK)/figures.txt block/figures.tcl
	@mkdir -p $(BUILD)/reports
	tclsh block/figures.tcl $< $@ $(CELLS)

# Draw the library and the routed block for the README
pictures: doc/cells.png doc/block.png

doc/cells.png: $(GDS) layout/picture.py
	klayout -zz -rd gds_folder=$(BUILD)/gds -rd cells="$(CELLS)" -rd picture=$@ -r layout/picture.py

doc/block.png: $(BLOCK)/6_final.gds block/picture.py
	klayout -zz -rd gds=$< -rd picture=$@ -r block/picture.py

# Check the seams of every cell, and of the nearest kit cells without a pass mark
seam: $(BUILD)/reports/seam.md

$(BUILD)/reports/seam.md: $(GDS) qa/seam.tcl qa/seam_rows.py qa/kit_files.tcl
	tclsh qa/seam.tcl --out $(SEAM) --library $(GDS) --summary $@ --jobs $(KIT_CORES) \
	    --kit $(KIT_NEAREST) --kit-summary $(SEAM)/kit_nearest.md --how "make seam"

# Count on-track access points of every pin but supply and well pins
access: $(ACCESS)/ontrack.txt

$(ACCESS)/ontrack.txt: $(LEF) qa/access.tcl
	tclsh qa/access.tcl check --out $@ $(LEF)
	tclsh qa/access.tcl kit --out $(ACCESS)/kit_ontrack.txt $(KIT_LEF) $(KIT_NEAREST)

# Run OpenROAD's pin access on a placed block, then report both checks side by side
pinaccess: $(BUILD)/reports/access.md

$(BUILD)/reports/access.md: $(ACCESS)/ontrack.txt $(LEF) qa/pinaccess.tcl qa/pinaccess_openroad.tcl qa/access_report.tcl
	tclsh qa/pinaccess.tcl check --out $(ACCESS)/pinaccess $(LEF)
	tclsh qa/pinaccess.tcl kit --out $(ACCESS)/kit_pinaccess $(KIT_NEAREST)
	tclsh qa/access_report.tcl --ontrack $(ACCESS)/ontrack.txt --pinaccess $(ACCESS)/pinaccess/counts.txt \
	    --library $@
	tclsh qa/access_report.tcl --ontrack $(ACCESS)/kit_ontrack.txt --pinaccess $(ACCESS)/kit_pinaccess/counts.txt \
	    --kit $(ACCESS)/kit_nearest.md --how "make pinaccess"

# Run signoff's LEF, DRC and LVS on the nearest kit cells and report them with their seam and access checks
kit-nearest: $(BUILD)/reports/seam.md $(BUILD)/reports/access.md
	tclsh qa/kit_report.tcl --name nearest --cells $(KIT_NEAREST) --cores $(KIT_CORES) \
	    --seam $(SEAM)/kit_nearest.md --access $(ACCESS)/kit_nearest.md --out $(BUILD)/qa/kit_nearest.md --how "make kit-nearest"

# Run the kit's checks on every kit cell, without a pass mark, the kit report last
kit-report: kit-seam kit-access
	$(MAKE) --no-print-directory kit-signoff

kit-seam:
	tclsh qa/seam.tcl --out $(BUILD)/qa/seam_kit --kit-all --jobs 2 \
	    --kit-summary reports/seam_kit.md --how "make kit-report"

kit-access:
	tclsh qa/access.tcl kit --out $(BUILD)/qa/access_kit/ontrack.txt $(KIT_LEF)
	tclsh qa/pinaccess.tcl kit --out $(BUILD)/qa/access_kit/pinaccess --threads 2
	tclsh qa/access_report.tcl --ontrack $(BUILD)/qa/access_kit/ontrack.txt \
	    --pinaccess $(BUILD)/qa/access_kit/pinaccess/counts.txt --kit reports/access_kit.md --how "make kit-report"

kit-signoff:
	tclsh qa/kit_report.tcl --name all --all --cores $(KIT_CORES) \
	    --seam reports/seam_kit.md --access reports/access_kit.md --out reports/kit_report.md --how "make kit-report"

signoff: views char block seam pinaccess
	signoff run $(CONFIG)

# Copy the built views that are committed, keeping the build's times so that
# copied netlists do not look newer than the characterisation
update: views char block seam pinaccess
	cp -p $(BUILD)/spice/*.spice netlist/
	cp -p $(BENCH_SPICE) benches/
	cp -p $(STAGE_SPICE) stages/
	cp $(STAGE_SIZES) $(STAGE_PLAIN) stages/
	cp -p $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/reports/*.md reports/

unit:
	tclsh tests/all.tcl

# Run the cell tests side by side, each line marked with its file
cell-tests: $(CELL_TESTS:%=test-%)

$(CELL_TESTS:%=test-%): test-%:
	set -o pipefail; tclsh tests/all.tcl -file $*.test 2>&1 | sed -u 's/^/$*.test: /'

# Build, test and sign off in stages, each stopping the run when it fails
test:
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory views && t1=$$(date +%s) && echo "stage: views $$((t1 - t0)) s" && \
	$(MAKE) --no-print-directory char-central && tc=$$(date +%s) && echo "stage: char central $$((tc - t1)) s" && \
	$(MAKE) --no-print-directory char && t2=$$(date +%s) && echo "stage: char other $$((t2 - tc)) s" && \
	$(MAKE) --no-print-directory -k cell-tests && t3=$$(date +%s) && echo "stage: cell tests $$((t3 - t2)) s" && \
	$(MAKE) --no-print-directory block && t4=$$(date +%s) && echo "stage: block $$((t4 - t3)) s" && \
	tclsh tests/all.tcl -file block.test && t5=$$(date +%s) && echo "stage: block tests $$((t5 - t4)) s" && \
	$(MAKE) --no-print-directory seam && t6=$$(date +%s) && echo "stage: seam $$((t6 - t5)) s" && \
	$(MAKE) --no-print-directory pinaccess && t7=$$(date +%s) && echo "stage: access $$((t7 - t6)) s" && \
	$(MAKE) --no-print-directory kit-nearest && t8=$$(date +%s) && echo "stage: kit nearest $$((t8 - t7)) s" && \
	signoff run $(CONFIG) && t9=$$(date +%s) && echo "stage: signoff $$((t9 - t8)) s"

clean:
	rm -rf $(BUILD)
