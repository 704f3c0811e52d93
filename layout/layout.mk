# ---------------------------------------------------------------------------
# layout.mk  RF core layout and its guard-ring check
# ---------------------------------------------------------------------------
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic falls back to its prompt on standard input if a script ends without
# exiting, so the runs below read /dev/null and cannot wait there.
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout check-guard

layout: $(BUILD)/rf_core.gds

$(BUILD)/rf_core.gds: $(BUILD)/sizes.tcl $(wildcard layout/*.tcl)
	PUTSIZER_BUILD=$(BUILD) $(MAGIC_BATCH) layout/rf_core.tcl < /dev/null

check-guard: $(BUILD)/rf_core.gds
	GUARD_LAYOUT=$(BUILD)/rf_core.gds $(MAGIC_BATCH) layout/check_guard.tcl < /dev/null
