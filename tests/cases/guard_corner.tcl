# ---------------------------------------------------------------------------
# guard_corner.tcl  kit ring whole or short of one corner
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

guard::Draw {
    set variant [guard::Variant {whole corner}]
    set line [guard::Ring [guard::Device M1 0 0]]

    # Without the lower left square the two arms meet at one point only.
    if {$variant eq "corner"} {
        lassign $line x0 y0
        set half $guard::ring_half
        guard::Box [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y0 + $half}]
        erase psd,psc
    }
}
