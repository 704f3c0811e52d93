# ---------------------------------------------------------------------------
# guard_array.tcl  ringed array of two transistors
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] guard_draw.tcl]

guard::Draw {
    guard::Device M1 0 0
    select cell M1
    array 2 1
    set bounds [select bbox]
    select clear
    guard::Ring $bounds
}
