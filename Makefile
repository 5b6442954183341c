# =============================================================================
# Makefile   main job and tests of Orcalu
# =============================================================================

ORCALU  := tclsh bin/orcalu
BLOCK   := preamp
BUILD   := build/$(BLOCK)

SIZES   := $(BUILD)/sizes.tcl
VIEWS   := $(BUILD)/views/$(BLOCK).spice
GDS     := $(BUILD)/$(BLOCK).gds

LIB     := $(wildcard lib/orcalu/*.tcl)
BENCHES := $(wildcard blocks/$(BLOCK)/benches/*.sp)

# the tables are rebuilt when the grid, the sweep or the kit's models change
KIT_MODELS := $(wildcard $(addprefix $(PDK_ROOT)/sky130A/libs.tech/combined/, \
                continuous/*.spice corners/*.spice corners/*/*.spice rescap/*.spice))
TABLE_SRC  := lib/orcalu/grid.tcl lib/orcalu/tables.tcl lib/orcalu/kit.tcl \
              lib/orcalu/pool.tcl signoff/$(BLOCK).limits.toml bin/orcalu
TABLES     := $(shell $(ORCALU) table-files)
ifeq ($(TABLES),)
$(error `orcalu table-files` lists no tables)
endif

.PHONY: all kit tables bench-tables size views layout commit-views sim startup-slow mc crossings test signoff clean

all: kit tables $(VIEWS) $(GDS)
	@echo
	@cat $(BUILD)/margins.txt

# checked before sizing, and order-only so it never dates the sizes
kit:
	$(ORCALU) kit

tables: $(TABLES)

$(TABLES) &: $(TABLE_SRC) $(KIT_MODELS) | kit
	$(ORCALU) tables

# a benchmark, not a test: the table step against one run a length
bench-tables: | kit
	$(ORCALU) bench-tables

size: $(SIZES)
views: $(VIEWS)
layout: $(GDS)

$(SIZES): blocks/$(BLOCK)/spec.tcl blocks/$(BLOCK)/size.tcl signoff/$(BLOCK).limits.toml $(LIB) | kit
	$(ORCALU) size $(BLOCK)

$(VIEWS): $(SIZES) blocks/$(BLOCK)/netlist.tcl blocks/$(BLOCK)/benches.tcl $(BENCHES) $(LIB)
	$(ORCALU) views $(BLOCK)
	$(ORCALU) dcpath $(BLOCK)

$(GDS): $(SIZES) blocks/$(BLOCK)/layout.tcl lib/orcalu/layout.tcl lib/orcalu/sizes.tcl
	$(ORCALU) layout $(BLOCK)

# the committed views under views/ are copies of the built ones
commit-views: $(VIEWS)
	$(ORCALU) commit $(BLOCK)

# signoff takes every core unless told otherwise, so ORCALU_WORKERS caps
# its runs as it caps the tests' pool
JOBS := $(if $(ORCALU_WORKERS),-j $(ORCALU_WORKERS))

# one bench at one corner on the schematic and decks built from the
# current specification, which may differ from the committed views
BENCH  ?= zin
CORNER ?= tt
sim: $(VIEWS)
	signoff sim signoff/$(BLOCK).toml $(BENCH) $(JOBS) --corner $(CORNER) --schematic -D views=$(BUILD)/views

# the startup bench with 100 us supply ramps, on the extracted layout at
# the five corners; the two ramps take over 60 s a corner, so sign-off
# runs the 1 us ramps only
startup-slow: $(GDS)
	signoff sim signoff/$(BLOCK).toml startup $(JOBS) -D startup=startup_slow

# fixed-seed mismatch outside sign-off, on the extracted layout: the match
# bench at every corner and the supply bench at ff_cold, RUNS samples each.
# A missed row is a result, so signoff's exit is not taken, but a run that
# wrote no table fails.
RUNS ?= 200
MC   := $(BUILD)/mc
mc: $(VIEWS) $(GDS)
	rm -rf $(MC)
	signoff sim signoff/$(BLOCK).toml match --samples $(RUNS) $(JOBS) -D views=$(BUILD)/views \
	    --out $(MC)/match || true
	signoff sim signoff/$(BLOCK).toml supply --samples $(RUNS) --corner ff_cold $(JOBS) \
	    -D views=$(BUILD)/views --out $(MC)/supply || true
	cat $(MC)/match/spec/table.md $(MC)/supply/spec/table.md

# every bench of sign-off once at each crossing of signoff/crossings.toml,
# and with other detectors at the five corners, on the extracted layout and
# outside sign-off, with the second and aborted wakes at both codes.  A
# missed row is a result, so signoff's exit is not taken, but a run that
# wrote no table fails.
CROSS        := $(BUILD)/crossings
CROSS_BENCH  := zin gain supply linearity transfer startup wakeup
DETECTORS    := 3 30
CROSS_SIM    := signoff sim signoff/crossings.toml $(CROSS_BENCH) --samples 0 $(JOBS) -D wakeup=wakeup_full
crossings: $(VIEWS) $(GDS)
	rm -rf $(CROSS)
	$(CROSS_SIM) --corner $$($(ORCALU) crossing-corners) -D views=$(BUILD)/views --out $(CROSS)/ranges || true
	for pf in $(DETECTORS); do \
	    $(ORCALU) views-detector $(BLOCK) $$pf $(CROSS)/views_$${pf}pf || exit 1; \
	    $(CROSS_SIM) --corner $$($(ORCALU) limit-corners) -D views=$(CROSS)/views_$${pf}pf \
	        --out $(CROSS)/detector_$${pf}pf || true; \
	done
	for run in ranges $(addprefix detector_,$(addsuffix pf,$(DETECTORS))); do \
	    echo; echo "$$run"; cat $(CROSS)/$$run/spec/table.md || exit 1; \
	done

test: tables
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(BLOCK).toml $(JOBS)

clean:
	rm -rf build
