# ---------------------------------------------------------------------------
# current_probe_vss_neck.tcl  deliberate test bug on a core copy
# ---------------------------------------------------------------------------
# Deliberate test bug for the current-density check: a 0.8 um neck in the
# vss TopMetal1 plate on the centre line, between its two halves. Run in
# batch Magic on a copy of the base core's views in PROBE_FOLDER. The box is
# placed for the base sizes.
if {[catch {
    cd [file normalize $env(PROBE_FOLDER)]
    load rf_core
    box values -0.1um -1.6um 0.1um -0.76um
    erase metal6
    select top cell
    gds write rf_core.gds
} message]} {
    puts stderr "current_probe_vss_neck.tcl: $message"
    exit 1
}
exit 0
