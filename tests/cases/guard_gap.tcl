# ---------------------------------------------------------------------------
# guard_gap.tcl  least-width ring whole or cut by one grid unit
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

guard::Draw {
    set variant [guard::Variant {whole gap}]
    set outer [guard::ThinRing [guard::Device M1 0 0]]

    # one grid unit (0.005 um) across the right arm
    if {$variant eq "gap"} {
        set x1 [lindex $outer 2]
        guard::Box [expr {$x1 - 0.3}] 0.0 [expr {$x1 + 0.1}] 0.005
        erase psd
    }
}
