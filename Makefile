# ---------------------------------------------------------------------------
# Makefile  builds the driver views and runs the tests
# ---------------------------------------------------------------------------
PRESET ?= base
BUILD  ?= build/$(PRESET)
TCLSH  ?= tclsh

PACKAGE := $(wildcard tcl/putsizer/*.tcl)
CHAR    := build/char
BIAS    := build/bias

# Each step depends on the sources it runs, so that a planted fault in the
# write step rebuilds only what comes after the tool's choices.
TCL        := tcl/putsizer/pkgIndex.tcl bin/putsizer
CHAR_TCL   := $(TCL) $(addprefix tcl/putsizer/,preset.tcl corners.tcl char.tcl table.tcl runner.tcl)
BIAS_TCL   := $(CHAR_TCL) $(addprefix tcl/putsizer/,bias.tcl biasmodel.tcl)
SIZE_TCL   := $(BIAS_TCL) $(addprefix tcl/putsizer/,size.tcl writer.tcl)
SWEEP_TCL  := $(SIZE_TCL) $(addprefix tcl/putsizer/,loadsweep.tcl linearize.tcl pcomp.tcl neutralise.tcl)
NEUTRAL_TCL := $(SWEEP_TCL) tcl/putsizer/sparam.tcl

.PHONY: all char char-report bias bias-report size linearize-report dac-report schematic-rows views test clean

all: char bias views

# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------
# The index is written after every table, so it stands for the whole set.
char: $(CHAR)/index

$(CHAR)/index: signoff/driver.limits.toml $(CHAR_TCL)
	$(TCLSH) bin/putsizer char signoff/driver.limits.toml $(CHAR)

# The report is committed, so it is written only on request.
char-report: $(CHAR)/index
	$(TCLSH) bin/putsizer char-report $(CHAR) doc/characterisation.rst

# ---------------------------------------------------------------------------
# Bias reference study
# ---------------------------------------------------------------------------
# The replica table is written last, so it stands for the whole study.
bias: $(BIAS)/replica.tbl

$(BIAS)/replica.tbl: signoff/driver.limits.toml presets/base.tcl $(BIAS_TCL)
	$(TCLSH) bin/putsizer bias signoff/driver.limits.toml presets/base.tcl $(BIAS)

# The report is committed, so it is written only on request.
bias-report: $(BIAS)/replica.tbl $(CHAR)/index
	$(TCLSH) bin/putsizer bias-report $(BIAS) $(CHAR) presets/base.tcl signoff/driver.limits.toml doc/bias_study.rst

# ---------------------------------------------------------------------------
# Sizing, neutralisation, schematic and bench include
# ---------------------------------------------------------------------------
$(BUILD)/sizing.tcl: presets/$(PRESET).tcl signoff/driver.limits.toml $(CHAR)/index $(BIAS)/replica.tbl $(SIZE_TCL)
	$(TCLSH) bin/putsizer size $(PRESET) $(BUILD)

$(BUILD)/swept.tcl: $(BUILD)/sizing.tcl benches/pcomp.sp $(SWEEP_TCL)
	$(TCLSH) bin/putsizer loadsweep $(PRESET) $(BUILD)

$(BUILD)/neutral.tcl: $(BUILD)/swept.tcl benches/sp.sp $(NEUTRAL_TCL)
	$(TCLSH) bin/putsizer neutralise $(PRESET) $(BUILD)

$(BUILD)/linear.tcl: $(BUILD)/neutral.tcl benches/pcomp.sp $(NEUTRAL_TCL)
	$(TCLSH) bin/putsizer linearize $(PRESET) $(BUILD)

# The report is committed, so it is written only on request.
linearize-report: $(BUILD)/linear.tcl
	$(TCLSH) bin/putsizer linearize-report $(BUILD) doc/linearizer.rst

$(BUILD)/sizes.tcl: $(BUILD)/swept.tcl $(BUILD)/neutral.tcl $(BUILD)/linear.tcl $(PACKAGE) bin/putsizer
	$(TCLSH) bin/putsizer write $(PRESET) $(BUILD)

$(BUILD)/rf_core.spice $(BUILD)/bench.inc $(BUILD)/predictions $(BUILD)/driver_core.spice $(BUILD)/bias_block.tcl: $(BUILD)/sizes.tcl

# The report is committed, so it is written only on request.
dac-report: $(BUILD)/dac.tbl
	$(TCLSH) bin/putsizer dac-report $(BUILD) doc/linearizer_dac.rst

# Linearizer DAC at every code and corner against the tool's model
$(BUILD)/dac.tbl: $(BUILD)/sizes.tcl tcl/putsizer/dac.tcl
	$(TCLSH) bin/putsizer dac $(PRESET) $(BUILD)

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
include layout/layout.mk

size: $(BUILD)/sizing.tcl

# Every bench on the schematic; the report is committed, so it is written
# only on request.
schematic-rows: views
	$(TCLSH) bin/putsizer schematic-rows signoff/driver.toml signoff/driver.limits.toml doc/schematic_rows.rst

views: $(BUILD)/sizes.tcl $(BUILD)/dac.tbl $(BUILD)/driver_core.gds

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test: char bias views
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
