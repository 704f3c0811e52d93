# ---------------------------------------------------------------------------
# guard_pair.tcl  two transistors, only Mring inside a ring
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

guard::Draw {
    set variant [guard::Variant {ringed_first bare_first}]
    if {$variant eq "ringed_first"} {
        guard::Ring [guard::Device Mring 0 0]
        guard::Device Mbare 8 0
    } else {
        guard::Device Mbare 8 0
        guard::Ring [guard::Device Mring 0 0]
    }
}
