# ---------------------------------------------------------------------------
# emit.tcl  write step of the chosen design
# ---------------------------------------------------------------------------
# The sizing result and the neutralisation are read from the build folder,
# where the size and neutralise steps left them.
proc ::putsizer::writer::emit {preset folder} {
    set sizing [readResult [file join $folder sizing.tcl] sizing]
    set neutral [readResult [file join $folder neutral.tcl] neutral]
    set sizes [sizes $preset $sizing $neutral]
    set match [match $preset $sizing $sizes]

    set cell [dict get $sizes cell]
    Put [file join $folder bench.inc] [Params bench.inc $match [BenchBias $sizing]]
    Put [file join $folder sizes.tcl] [Dict sizes.tcl $sizes]
    Put [file join $folder $cell.spice] [Schematic $sizes]
    Put [file join $folder predictions] [Predictions $sizing $match]
    return $sizes
}
