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

.PHONY: all size views layout commit-views test signoff clean

all: $(VIEWS) $(GDS)
	@echo
	@cat $(BUILD)/margins.txt

size: $(SIZES)
views: $(VIEWS)
layout: $(GDS)

$(SIZES): blocks/$(BLOCK)/spec.tcl blocks/$(BLOCK)/size.tcl signoff/$(BLOCK).limits.toml $(LIB)
	$(ORCALU) size $(BLOCK)

$(VIEWS): $(SIZES) blocks/$(BLOCK)/netlist.tcl blocks/$(BLOCK)/benches.tcl $(BENCHES) $(LIB)
	$(ORCALU) views $(BLOCK)
	$(ORCALU) dcpath $(BLOCK)

$(GDS): $(SIZES) blocks/$(BLOCK)/layout.tcl lib/orcalu/layout.tcl lib/orcalu/sizes.tcl
	$(ORCALU) layout $(BLOCK)

# the committed views under views/ are copies of the built ones
commit-views: $(VIEWS)
	$(ORCALU) commit $(BLOCK)

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf build
