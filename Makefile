# Ulrec cell library: cells, views, sign-off and tests

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
CELLS    := ulrec_pfal_inv_1 ulrec_ipfal_inv_1 ulrec_mpfal_inv_1 ulrec_pfal_xor2_1 ulrec_ipfal_xor2_1 ulrec_tap_1 \
            ulrec_fill_1 ulrec_fill_2 ulrec_fill_4 ulrec_tiehi_1 ulrec_tielo_1
PACKAGE  := $(wildcard tcl/ulrec/*.tcl)
CONFIG   := signoff/ulrec.toml
BLOCK    := showcase
PYTHON   ?= $(PYTHON_EXE)
JOBS     ?= 2
TECH_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef

# wall time of one stage, printed after it
STAGE = @start=$$(date +%s.%N); $(2) || exit 1; \
	awk -v s=$$start -v e=$$(date +%s.%N) 'BEGIN { printf "stage %-10s %7.1f s\n", "$(1)", e - s }'

.PHONY: all cells views block extract characterise setup-bench update-lib unit signoff test study datasheets update-views clean
.DELETE_ON_ERROR:

all: cells views

cells: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: tcl/ulrec/cells/%.tcl tcl/build_cell.tcl $(PACKAGE)
	@mkdir -p $(BUILD)/log
	@rm -f $(BUILD)/shapes/$*.tcl
	@ULREC_CELL=$* ULREC_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
		tcl/build_cell.tcl </dev/null >$(BUILD)/log/$*.log 2>&1 \
		|| { tail -5 $(BUILD)/log/$*.log; exit 1; }
	@test -s $(BUILD)/shapes/$*.tcl || { echo "$*: no shape record, see $(BUILD)/log/$*.log"; exit 1; }
	@echo "cell $*"

views: $(BUILD)/lef/ulrec.lef

# the Verilog's specify blocks come from the committed typical Liberty
$(BUILD)/lef/ulrec.lef: $(CELLS:%=$(BUILD)/gds/%.gds) tcl/write_views.tcl $(PACKAGE) lib/ulrec_typ_1p20V_25C.lib
	tclsh tcl/write_views.tcl $(BUILD)

# the showcase block: placed and routed on the built LEF, streamed with the built cells
block: $(BUILD)/block/$(BLOCK)/$(BLOCK).gds

$(BUILD)/block/$(BLOCK)/$(BLOCK).gds: blocks/$(BLOCK)/$(BLOCK).v blocks/$(BLOCK)/block.tcl \
		tcl/place_route.tcl scripts/stream_block.py $(BUILD)/lef/ulrec.lef $(PACKAGE)
	@test -n "$(PYTHON)" || { echo "block: PYTHON_EXE names no Python with the klayout module"; exit 1; }
	@mkdir -p $(BUILD)/log
	@ULREC_BLOCK=$(BLOCK) ULREC_BUILD=$(BUILD) ULREC_LEF=$(BUILD)/lef/ulrec.lef \
		openroad -exit -no_init tcl/place_route.tcl </dev/null >$(BUILD)/log/$(BLOCK).log 2>&1 \
		|| { tail -5 $(BUILD)/log/$(BLOCK).log; exit 1; }
	$(PYTHON) scripts/stream_block.py $(BUILD)/block/$(BLOCK)/$(BLOCK).def $@ \
		$(BUILD)/block/$(BLOCK)/$(BLOCK).png $(TECH_LEF) $(BUILD)/lef/ulrec.lef \
		$(CELLS:%=$(BUILD)/gds/%.gds)
	@cat $(BUILD)/block/$(BLOCK)/$(BLOCK).txt

# committed views and decks, compared with the built ones by signoff's rebuilt
# check.  The Verilog takes its specify blocks from the committed typical
# Liberty, so run make update-lib first after a change to the cells.
update-views: views
	cp $(BUILD)/lef/ulrec.lef lef/ulrec.lef
	cp $(BUILD)/verilog/ulrec.v verilog/ulrec.v
	cp $(BUILD)/benches/*.sp benches/

update-lib: characterise
	cp $(BUILD)/lib/*.lib lib/

extract: cells
	signoff extract $(CONFIG)

# one ngspice run a cell, corner and side state, JOBS at a time
characterise: extract
	tclsh tcl/characterise.tcl $(BUILD) $(JOBS)

# each stated setup and hold of the committed Liberty at one grid point
setup-bench: extract
	tclsh tcl/setup_bench.tcl $(BUILD) $(JOBS)

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

test:
	@mkdir -p $(BUILD)
	@printf 'commit %s%s\ncommand make test\n' "$$(git rev-parse HEAD)" \
		"$$(git status --porcelain --untracked-files=no | grep -q . && echo -dirty)" > $(BUILD)/run.txt
	$(call STAGE,cells,$(MAKE) --no-print-directory -j2 cells)
	$(call STAGE,views,$(MAKE) --no-print-directory views)
	$(call STAGE,extract,signoff extract $(CONFIG))
	$(call STAGE,characterise,tclsh tcl/characterise.tcl $(BUILD) $(JOBS))
	$(call STAGE,setup,tclsh tcl/setup_bench.tcl $(BUILD) $(JOBS))
	$(call STAGE,unit,$(MAKE) --no-print-directory unit)
	$(call STAGE,block,$(MAKE) --no-print-directory block)
	$(call STAGE,signoff,signoff run $(CONFIG))
	@tclsh tcl/check_seconds.tcl $(BUILD)/signoff/ulrec/report.json spec arcs liberty logic

# the studies stay out of CI; they rewrite the tables of doc/studies
study: extract block
	$(call STAGE,study,tclsh tcl/study.tcl $(BUILD) $(JOBS))

# doc/cells/CELL.md from the last full make test run and the committed
# studies, outside make test and CI
datasheets:
	tclsh tcl/datasheets.tcl $(BUILD)

clean:
	rm -rf $(BUILD)
