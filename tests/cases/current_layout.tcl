# ---------------------------------------------------------------------------
# current_layout.tcl  strips, vias and contacts for check_current tests
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. CURRENT_GDS names the GDS to
# write. Magic cuts a 1 um via2 square and a 0.6 um ndc square into 2 x 2
# cuts each.

proc Paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

if {[catch {
    set gds [file normalize $env(CURRENT_GDS)]
    cellname rename (UNNAMED) current_layout

    # child strip for the hierarchy
    load current_child
    Paint metal3 0 0 20 1.5
    load current_layout
    box values 0um 40um 0um 40um
    getcell current_child child 0 0

    # hand calculation
    Paint metal3 0 0  20 3
    Paint metal6 0 10 20 12

    # either side of 12.5 mA on metal3
    Paint metal3 30 0  50 6.245
    Paint metal3 30 10 50 16.255

    # strapped metal3 and TopMetal1
    Paint metal3 60 0 80 4
    Paint metal6 60 1 80 3

    # via2 and contact arrays
    Paint metal2 90 0 91 1
    Paint metal3 90 0 91 1
    Paint via2   90 0 91 1
    Paint metal1 90   10   91   11
    Paint ndc    90.2 10.2 90.8 10.8

    # two strips under one line
    Paint metal3 0 20 20 21
    Paint metal3 0 22 20 24

    select top cell
    gds write $gds
} message]} {
    puts stderr "current_layout.tcl: $message"
    exit 1
}
exit 0
