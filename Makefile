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

.PHONY: all kit tables bench-tables size views layout commit-views sim startup-slow test signoff clean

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

# one bench at one corner on the schematic and decks built from the
# current specification, which may differ from the committed views
BENCH  ?= zin
CORNER ?= tt
sim: $(VIEWS)
	signoff sim signoff/$(BLOCK).toml $(BENCH) --corner $(CORNER) --schematic -D views=$(BUILD)/views

# the startup bench with 100 us supply ramps, on the extracted layout at
# the five corners; the two ramps take over 60 s a corner, so sign-off
# runs the 1 us ramps only
startup-slow: $(GDS)
	signoff sim signoff/$(BLOCK).toml startup -D startup=startup_slow

test: tables
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf build
