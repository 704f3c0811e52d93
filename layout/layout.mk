# ---------------------------------------------------------------------------
# layout.mk  RF core layout and its own layout checks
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

layout: $(BUILD)/rf_core.gds

$(BUILD)/rf_core.gds: $(BUILD)/sizes.tcl $(wildcard layout/*.tcl)
	PUTSIZER_BUILD=$(BUILD) $(MAGIC_BATCH) layout/rf_core.tcl < /dev/null

$(BUILD)/rf_core.paths: $(BUILD)/rf_core.gds

# ---------------------------------------------------------------------------
# Checks that signoff leaves to the project
# ---------------------------------------------------------------------------
check-layout: check-current check-antenna check-guard

check-current: $(BUILD)/rf_core.gds $(BUILD)/rf_core.paths
	$(PYTHON_EXE) layout/check_current.py --gds $(BUILD)/rf_core.gds \
	    --paths $(BUILD)/rf_core.paths --lef $(TECH_LEF) --layers $(LAYERS) \
	    --limits $(LIMITS)

check-antenna: $(BUILD)/rf_core.gds
	$(PYTHON_EXE) layout/check_antenna.py --layout $(BUILD)/rf_core.gds \
	    --run-folder $(BUILD)/antenna

check-guard: $(BUILD)/rf_core.gds
	GUARD_LAYOUT=$(BUILD)/rf_core.gds $(MAGIC_BATCH) layout/check_guard.tcl < /dev/null
