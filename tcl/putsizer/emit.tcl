# ---------------------------------------------------------------------------
# emit.tcl  write step of the chosen design
# ---------------------------------------------------------------------------
# The sizing result after the load sweep, the neutralisation and the
# linearizer are read from the build folder, where their steps left them.
proc ::putsizer::writer::emit {preset folder} {
    set sizing [readResult [file join $folder swept.tcl] swept]
    set neutral [readResult [file join $folder neutral.tcl] neutral]
    set linear [readResult [file join $folder linear.tcl] linear]
    set sizes [sizes $preset $sizing $neutral]
    dict set sizes lin_w  [Snap [dict get $linear width]]
    dict set sizes lin_ng [dict get $linear fingers]
    set match [match $preset $sizing $sizes $linear]
    set bias [BiasDevices $sizing]

    set cell [dict get $sizes cell]
    Put [file join $folder bench.inc] [Params bench.inc $match]
    Put [file join $folder sizes.tcl] [Dict sizes.tcl $sizes]
    Put [file join $folder bias_block.tcl] [Devices bias_block.tcl $bias]
    Put [file join $folder $cell.spice] [Schematic $sizes]
    Put [file join $folder driver_core.spice] [Core $sizes $bias]
    Put [file join $folder predictions] [Predictions $sizing $match]
    return $sizes
}
