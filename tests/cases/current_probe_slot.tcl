# ---------------------------------------------------------------------------
# current_probe_slot.tcl  deliberate test bug on a core copy
# ---------------------------------------------------------------------------
# Deliberate test bug for the current-density check: a slot across the xp
# Metal3 plate, leaving a 4 um bridge at its inner end. Run in batch Magic
# on a copy of the base core's views in PROBE_FOLDER. The box is placed for
# the base sizes.
if {[catch {
    cd [file normalize $env(PROBE_FOLDER)]
    load rf_core
    box values -27um 12um -5um 12.5um
    erase metal3
    select top cell
    gds write rf_core.gds
} message]} {
    puts stderr "current_probe_slot.tcl: $message"
    exit 1
}
exit 0
