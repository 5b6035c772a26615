CELLS := hb8_tap hb8_inv_1 hb8_xor_xnor2_1
STUDY := study/eight_tracks
BUILD := build/eight_tracks
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE := $(BUILD)/stage

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/hb8_site.lef
TEMPLATE := $(STUDY)/template.tcl tech/template.tcl scripts/template_reader.tcl scripts/tcl_file.tcl scripts/cell_checks.tcl

.PHONY: all signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(GDS) $(LEF)

# STAGE
# The library's Magic scripts read tech/template.tcl and cells/CELL/CELL.mag
# from the folder they run in, so they run in a stage that holds the study's
# template, with the kit rules of the library's appended, and links its cells.
$(STAGE)/ready: $(STUDY)/Makefile $(STUDY)/template.tcl tech/template.tcl
	@rm -rf $(STAGE)
	@mkdir -p $(STAGE)/tech
	@ln -s $(abspath scripts) $(STAGE)/scripts
	@cat $(STUDY)/template.tcl > $(STAGE)/tech/template.tcl
	@sed -n '/^# KIT RULES THE TEMPLATE RESTS ON/,$$p' tech/template.tcl >> $(STAGE)/tech/template.tcl
	@grep -q '^set rule(' $(STAGE)/tech/template.tcl || { echo "no kit rules in tech/template.tcl"; exit 1; }
	@ln -s $(abspath $(STUDY)/cells) $(STAGE)/cells
	@touch $@

# MAGIC VIEWS
$(BUILD)/gds/%.gds: $(STUDY)/cells/$$*/$$*.mag scripts/gds.tcl $(TEMPLATE) $(STAGE)/ready
	@mkdir -p $(@D)
	@cd $(STAGE) && CELL=$* OUT=$(abspath $@) $(MAGIC) scripts/gds.tcl > $(abspath $(@D))/$*.log 2>&1 \
	    || { tail -n 20 $(@D)/$*.log; rm -f $@; exit 1; }
	@echo "gds   $*"

$(BUILD)/lef/%.lef: $(STUDY)/cells/$$*/$$*.mag scripts/lef.tcl scripts/lef_abstract.tcl $(TEMPLATE) $(STAGE)/ready
	@mkdir -p $(@D)
	@cd $(STAGE) && CELL=$* OUT=$(abspath $@) $(MAGIC) scripts/lef.tcl > $(abspath $(@D))/$*.log 2>&1 \
	    || { tail -n 20 $(@D)/$*.log; rm -f $@; exit 1; }
	@echo "lef   $*"

$(BUILD)/lef/hb8_site.lef: scripts/site.tcl $(TEMPLATE) $(STAGE)/ready
	@mkdir -p $(@D)
	@tclsh scripts/site.tcl $(STAGE)/tech/template.tcl $@
	@echo "lef   hb8_site"

# SIGN-OFF
# The configuration is written here rather than kept in the repository: it
# serves the drawn checks of this study only, and the library's make test runs
# every configuration in the repository whole.
$(BUILD)/eight_tracks.toml: $(STUDY)/Makefile
	@mkdir -p $(@D)
	@printf '%s\n' \
	    'kind = "cells"' \
	    'kit = "ihp-sg13g2"' \
	    '[[corner]]' 'name = "tt"' 'process = "tt"' 'vdd = 1.2' 'temp = 25' \
	    '[[corner]]' 'name = "ss"' 'process = "ss"' 'vdd = 1.08' 'temp = 125' \
	    '[library]' \
	    'cells = ["hb8_tap", "hb8_inv_1", "hb8_xor_xnor2_1"]' \
	    'layout = "$(BUILD)/gds/{cell}.gds"' \
	    'schematic = "$(STUDY)/cells/{cell}/{cell}.cdl"' \
	    'lef = ["$(BUILD)/lef/{cell}.lef", "$(BUILD)/lef/hb8_site.lef"]' \
	    'tap = "hb8_tap"' > $@

signoff: all $(BUILD)/eight_tracks.toml
	signoff run $(BUILD)/eight_tracks.toml --only drc,abutment,lvs

clean:
	rm -rf $(BUILD)
