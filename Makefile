# =============================================================================
# Makefile   main job and tests of Orcalu
# =============================================================================

ORCALU  := tclsh bin/orcalu
BLOCK   := preamp
BUILD   := build/$(BLOCK)

SIZES   := $(BUILD)/sizes.tcl
VIEWS   := views/$(BLOCK)/$(BLOCK).spice
GDS     := $(BUILD)/$(BLOCK).gds

LIB     := $(wildcard lib/orcalu/*.tcl)
SOURCES := $(wildcard blocks/$(BLOCK)/*.tcl)
BENCHES := $(wildcard blocks/$(BLOCK)/benches/*.sp)

.PHONY: all size views layout test signoff clean

all: $(GDS)

size: $(SIZES)
views: $(VIEWS)
layout: $(GDS)

$(SIZES): blocks/$(BLOCK)/spec.tcl blocks/$(BLOCK)/size.tcl $(LIB)
	$(ORCALU) size $(BLOCK)

$(VIEWS): $(SIZES) $(SOURCES) $(BENCHES)
	$(ORCALU) views $(BLOCK)
	$(ORCALU) dcpath $(BLOCK)

$(GDS): $(SIZES) $(VIEWS) blocks/$(BLOCK)/layout.tcl
	$(ORCALU) layout $(BLOCK)

test:
	tclsh tests/all.tcl

signoff: $(GDS)
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf build
