# ---------------------------------------------------------------------------
# current_probe_tab_neck.tcl  deliberate test bug on a core copy
# ---------------------------------------------------------------------------
# Deliberate test bug for the current-density check: a 0.82 um neck in the
# outp TopMetal1 tab, below its old section line. Run in batch Magic on a
# copy of the base core's views in PROBE_FOLDER. The box is placed for the
# base sizes.
if {[catch {
    cd [file normalize $env(PROBE_FOLDER)]
    load rf_core
    box values -25.72um 24um -24.8um 24.3um
    erase metal6
    select top cell
    gds write rf_core.gds
} message]} {
    puts stderr "current_probe_tab_neck.tcl: $message"
    exit 1
}
exit 0
