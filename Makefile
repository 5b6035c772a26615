CELLS := hb_tap hb_fill_1 hb_tie hb_inv_1
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS := $(shell nproc)
STAGE := scripts/stage.sh

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/hb_site.lef
TEMPLATE := tech/template.tcl scripts/template_reader.tcl scripts/cell_checks.tcl

.PHONY: all layout views test own-tests signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all:
	@$(STAGE) "GDS, LEF and site LEF" $(MAKE) --no-print-directory -j$(JOBS) layout

layout: $(GDS) $(LEF)

# MAGIC VIEWS
build/gds/%.gds: cells/$$*/$$*.mag scripts/gds.tcl $(TEMPLATE)
	@mkdir -p $(@D)
	@CELL=$* OUT=$@ $(MAGIC) scripts/gds.tcl > build/gds/$*.log 2>&1 \
	    || { tail -n 20 build/gds/$*.log; rm -f $@; exit 1; }
	@echo "gds   $*"

build/lef/%.lef: cells/$$*/$$*.mag scripts/lef.tcl scripts/lef_abstract.tcl $(TEMPLATE)
	@mkdir -p $(@D)
	@CELL=$* OUT=$@ $(MAGIC) scripts/lef.tcl > build/lef/$*.log 2>&1 \
	    || { tail -n 20 build/lef/$*.log; rm -f $@; exit 1; }
	@echo "lef   $*"

build/lef/hb_site.lef: scripts/site.tcl tech/template.tcl scripts/template_reader.tcl
	@mkdir -p $(@D)
	@tclsh scripts/site.tcl tech/template.tcl $@
	@echo "lef   hb_site"

# COMMITTED VIEWS
views: all
	cp $(LEF) lef/

# TESTS AND SIGN-OFF
test: all
	@$(MAKE) --no-print-directory own-tests
	@$(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@cat signoff/pending

own-tests:
	@$(STAGE) "own tests" tclsh tests/all.tcl

signoff: all
	@$(STAGE) "signoff run" signoff run signoff/huddle_booth.toml

clean:
	rm -rf build
