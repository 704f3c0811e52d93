# ---------------------------------------------------------------------------
# guard_mixed.tcl  gate paint outside a leaf cell
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

# Both variants are ringed, so only the gate paint can fail them.
guard::Draw {
    set variant [guard::Variant {beside flat}]
    if {$variant eq "beside"} {
        guard::Cell core {
            guard::Device M1 0 0
            guard::Box 2.0 -0.5 2.13 0.5
            paint nmos
        }
        guard::Ring [guard::Place core core 0 0]
    } else {
        guard::Box -0.065 -0.5 0.065 0.5
        paint nmos
        guard::Ring {-0.065 -0.5 0.065 0.5}
    }
}
