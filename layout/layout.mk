# ---------------------------------------------------------------------------
# layout.mk  driver layout and its own layout checks
# ---------------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
TECH_LEF   ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYERS     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LIMITS     ?= signoff/driver.limits.toml
export PYTHON_EXE

# Magic falls back to its prompt on standard input if a script ends without
# exiting, so the runs below read /dev/null and cannot wait there.
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout check-layout check-current check-antenna check-guard

layout: $(BUILD)/driver_core.gds

# The device list is written with the sizes.
$(BUILD)/bias_block.tcl $(BUILD)/driver_core.spice: $(BUILD)/sizes.tcl

$(BUILD)/rf_core.gds: $(BUILD)/sizes.tcl layout/rf_core.tcl layout/draw.tcl
	PUTSIZER_BUILD=$(BUILD) $(MAGIC_BATCH) layout/rf_core.tcl < /dev/null

$(BUILD)/bias_block.gds: $(BUILD)/bias_block.tcl layout/bias_block.tcl layout/draw.tcl
	PUTSIZER_BUILD=$(BUILD) $(MAGIC_BATCH) layout/bias_block.tcl < /dev/null

$(BUILD)/driver_core.gds: $(BUILD)/rf_core.gds $(BUILD)/bias_block.gds layout/driver_core.tcl layout/draw.tcl
	PUTSIZER_BUILD=$(BUILD) $(MAGIC_BATCH) layout/driver_core.tcl < /dev/null

$(BUILD)/rf_core.paths: $(BUILD)/rf_core.gds
$(BUILD)/bias_block.paths $(BUILD)/bias_block.pins: $(BUILD)/bias_block.gds
$(BUILD)/driver_core.paths: $(BUILD)/driver_core.gds

# ---------------------------------------------------------------------------
# Checks that signoff leaves to the project
# ---------------------------------------------------------------------------
check-layout: check-current check-antenna check-guard

check-current: $(BUILD)/driver_core.gds $(BUILD)/driver_core.paths
	$(PYTHON_EXE) layout/check_current.py --gds $(BUILD)/driver_core.gds \
	    --paths $(BUILD)/driver_core.paths --lef $(TECH_LEF) --layers $(LAYERS) \
	    --limits $(LIMITS)

check-antenna: $(BUILD)/driver_core.gds
	$(PYTHON_EXE) layout/check_antenna.py --layout $(BUILD)/driver_core.gds \
	    --run-folder $(BUILD)/antenna

check-guard: $(BUILD)/driver_core.gds
	GUARD_LAYOUT=$(BUILD)/driver_core.gds $(MAGIC_BATCH) layout/check_guard.tcl < /dev/null
