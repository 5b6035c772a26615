CELLS := hb_tap hb_fill_1 hb_tie hb_inv_1 hb_xor_xnor2_1 hb_booth_enc_1 hb_booth_sel_1
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS := $(shell nproc)
STAGE := scripts/stage.sh

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/hb_site.lef
TEMPLATE := tech/template.tcl scripts/template_reader.tcl scripts/tcl_file.tcl scripts/cell_checks.tcl
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DESCRIPTIONS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
CHARACTERISER := $(foreach name,characterise engine cell limits liberty,scripts/char/$(name).tcl) scripts/tcl_file.tcl
LIMITS := signoff/huddle_booth.limits.toml
TYPICAL := build/lib/huddle_booth_typ_1p20V_25C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
KIT_CELLS := sg13g2_buf_1 sg13g2_xor2_1 sg13g2_xnor2_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
COMPARED := hb_xor_xnor2_1
EFFECT_CELLS := hb_booth_enc_1 hb_booth_sel_1
COMPARISON := scripts/compare.tcl $(foreach name,engine cell limits,scripts/char/$(name).tcl) scripts/tcl_file.tcl

.PHONY: all layout extract characterise verilog views comparison kit-mapping test own-tests kit-extract signoff signoff-domino clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all:
	@$(STAGE) "GDS, LEF and site LEF" $(MAKE) --no-print-directory -j$(JOBS) layout
	@$(STAGE) "signoff extract" $(MAKE) --no-print-directory extract
	@$(STAGE) "characterisation" $(MAKE) --no-print-directory characterise
	@$(STAGE) "Verilog" $(MAKE) --no-print-directory verilog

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

build/lef/hb_site.lef: scripts/site.tcl tech/template.tcl scripts/template_reader.tcl scripts/tcl_file.tcl
	@mkdir -p $(@D)
	@tclsh scripts/site.tcl tech/template.tcl $@
	@echo "lef   hb_site"

# EXTRACTION AND CHARACTERISATION
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) signoff/huddle_booth.toml
	@signoff extract signoff/huddle_booth.toml $(CELLS) > build/extract.log 2>&1 \
	    || { tail -n 20 build/extract.log; exit 1; }
	@echo "extracted $(CELLS)"

# The corners and the Liberty names come from the limits file, so one stamp
# stands for every Liberty file.
characterise: build/lib/done

build/lib/done: $(EXTRACTED) $(DESCRIPTIONS) $(CHARACTERISER) $(LIMITS) $(LEF)
	@rm -rf build/lib
	@tclsh scripts/char/characterise.tcl -jobs $(JOBS) $(LIMITS) build/lib build/char $(CELLS)
	@touch $@

verilog: $(VERILOG)

$(VERILOG) &: build/lib/done scripts/verilog.tcl scripts/char/liberty.tcl scripts/char/cell.tcl scripts/tcl_file.tcl
	@rm -rf build/verilog
	@tclsh scripts/verilog.tcl $(TYPICAL) build/verilog
	@echo "verilog $(CELLS)"

# COMPARISON WITH THE KIT
$(KIT_EXTRACTED) &: signoff/kit_reference.toml
	@mkdir -p build
	@signoff extract signoff/kit_reference.toml $(KIT_CELLS) > build/extract_kit.log 2>&1 \
	    || { tail -n 20 build/extract_kit.log; exit 1; }
	@echo "extracted $(KIT_CELLS)"

comparison: $(KIT_EXTRACTED) build/extracted/hb_inv_1.spice build/extracted/$(COMPARED).spice \
	    lef/$(COMPARED).lef cells/$(COMPARED)/$(COMPARED).cdl cells/$(COMPARED)/$(COMPARED).tcl $(COMPARISON) $(LIMITS) \
	    $(EFFECT_CELLS:%=build/extracted/%.spice) $(foreach cell,$(EFFECT_CELLS),cells/$(cell)/$(cell).tcl)
	@tclsh scripts/compare.tcl -jobs $(JOBS) $(LIMITS) build/compare doc/comparison.md doc/cells.md
	@for cell in $(EFFECT_CELLS); do \
	    tclsh scripts/compare.tcl -effect $$cell -jobs $(JOBS) $(LIMITS) build/effect/$$cell doc/cells.md || exit 1; \
	done

# The kit cells that Yosys and ABC map the Booth functions onto, with their
# area, at the typical corner.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

kit-mapping:
	@for top in booth_enc booth_sel; do \
	    yosys -q -p "read_verilog scripts/kit_mapping.v; synth -top $$top; abc -liberty $(KIT_LIBERTY); opt_clean; tee -o /dev/stdout stat -liberty $(KIT_LIBERTY)" \
	        || exit 1; \
	done

# COMMITTED VIEWS
views: all
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp $(VERILOG) verilog/

# TESTS AND SIGN-OFF
# Every stage runs, and the target fails afterwards if any of them failed.
test: all
	@status=0; \
	$(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory signoff-domino || status=1; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# The comparison's tests simulate kit cells, extracted in a stage of their own.
own-tests:
	@$(STAGE) "signoff extract of kit cells" $(MAKE) --no-print-directory kit-extract
	@$(STAGE) "own tests" tclsh tests/all.tcl

kit-extract: $(KIT_EXTRACTED)

signoff: all
	@$(STAGE) "signoff run" signoff run signoff/huddle_booth.toml

signoff-domino:
	@$(STAGE) "signoff run, domino corners" signoff run signoff/huddle_booth_domino.toml

clean:
	rm -rf build
