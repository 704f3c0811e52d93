# ---------------------------------------------------------------------------
# Makefile  builds the driver views and runs the tests
# ---------------------------------------------------------------------------
PRESET ?= base
BUILD  ?= build/$(PRESET)
TCLSH  ?= tclsh

PACKAGE := $(wildcard tcl/putsizer/*.tcl)
CHAR    := build/char
BIAS    := build/bias

.PHONY: all char char-report bias bias-report views test clean

all: char bias views

# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------
# The index is written after every table, so it stands for the whole set.
char: $(CHAR)/index

$(CHAR)/index: signoff/driver.limits.toml $(PACKAGE) bin/putsizer
	$(TCLSH) bin/putsizer char signoff/driver.limits.toml $(CHAR)

# The report is committed, so it is written only on request.
char-report: $(CHAR)/index
	$(TCLSH) bin/putsizer char-report $(CHAR) doc/characterisation.rst

# ---------------------------------------------------------------------------
# Bias reference study
# ---------------------------------------------------------------------------
# The replica table is written last, so it stands for the whole study.
bias: $(BIAS)/replica.tbl

$(BIAS)/replica.tbl: signoff/driver.limits.toml presets/base.tcl $(PACKAGE) bin/putsizer
	$(TCLSH) bin/putsizer bias signoff/driver.limits.toml presets/base.tcl $(BIAS)

# The report is committed, so it is written only on request.
bias-report: $(BIAS)/replica.tbl $(CHAR)/index
	$(TCLSH) bin/putsizer bias-report $(BIAS) $(CHAR) presets/base.tcl signoff/driver.limits.toml doc/bias_study.rst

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
test: char bias views
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
