# ---------------------------------------------------------------------------
# guard_covered.tcl  ringed transistor cell with ptap at its centre
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

# A leaf cell with a gate strip at one end and a psd tie across the middle of
# its box, so the centre of the instance lies on ptap.
guard::Draw {
    guard::Cell tie_fet {
        guard::Box 0.0 0.0 0.13 1.0
        paint nmos
        guard::Box 0.5 0.0 1.5 1.0
        paint psd
        guard::Box 1.9 0.0 2.0 1.0
        paint m1
    }
    guard::Ring [guard::Place tie_fet Mtie 0 0]
}
