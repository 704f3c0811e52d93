# ---------------------------------------------------------------------------
# guard_subcell.tcl  transistor one level down, ring at either level
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

# The subcell is placed well away from the origin, so a box taken in its own
# coordinates would fall outside a ring drawn in the top cell.
guard::Draw {
    set variant [guard::Variant {bare inner outer}]
    guard::Core $variant
    set bounds [guard::Place core core 6 6]
    if {$variant eq "outer"} {
        guard::Ring $bounds
    }
}
