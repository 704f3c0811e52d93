# ---------------------------------------------------------------------------
# guard_deep.tcl  transistor two levels down
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

guard::Draw {
    set variant [guard::Variant {bare inner outer}]
    guard::Core $variant
    guard::Cell block {
        guard::Place core core 4 0
    }
    set bounds [guard::Place block block 0 6]
    if {$variant eq "outer"} {
        guard::Ring $bounds
    }
}
