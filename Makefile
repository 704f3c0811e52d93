# ---------------------------------------------------------------------------
# Makefile  builds the driver views and runs the tests
# ---------------------------------------------------------------------------
PRESET ?= base
BUILD  ?= build/$(PRESET)
TCLSH  ?= tclsh

PACKAGE := $(wildcard tcl/putsizer/*.tcl)

.PHONY: all views test clean

all: views

# ---------------------------------------------------------------------------
# Sizes, schematic and bench include
# ---------------------------------------------------------------------------
$(BUILD)/sizes.tcl: presets/$(PRESET).tcl $(PACKAGE) bin/putsizer
	$(TCLSH) bin/putsizer write $(PRESET) $(BUILD)

$(BUILD)/rf_core.spice $(BUILD)/bench.inc: $(BUILD)/sizes.tcl

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
include layout/layout.mk

views: $(BUILD)/sizes.tcl $(BUILD)/rf_core.gds

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test: views
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
