# ---------------------------------------------------------------------------
# current_layout.tcl  strips, plates, vias and contacts for check_current
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. CURRENT_GDS names the GDS to
# write. Every feature is a net of its own. Magic cuts a 1 um via2 square
# and a 0.6 um ndc square into 2 x 2 cuts each, and a 3 x 2 um via5 area
# into 3 x 2 TopVia1 cuts.

proc Paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc Erase {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

if {[catch {
    set gds [file normalize $env(CURRENT_GDS)]
    cellname rename (UNNAMED) current_layout

    # child strip for the hierarchy
    load current_child
    Paint metal3 0 0 20 1.5
    load current_layout
    box values 0um 45um 0um 45um
    getcell current_child child 0 0

    # hand calculation
    Paint metal3 0 0  20 3
    Paint metal6 0 10 20 12

    # either side of 12.5 mA on metal3
    Paint metal3 30 0  50 6.245
    Paint metal3 30 10 50 16.255

    # metal5 strapped with TopMetal1
    Paint metal5 60 0 80 4
    Paint metal6 60 1 80 3
    Paint via5   60 1 63 3
    Paint via5   77 1 80 3

    # via2 and contact arrays
    Paint metal2 90 0 91 1
    Paint metal3 90 0 91 1
    Paint via2   90 0 91 1
    Paint metal1 90   10   91   11
    Paint ndc    90.2 10.2 90.8 10.8

    # offset strips joined by a loop outside x 0 to 20
    Paint metal3 -3 20 15 21
    Paint metal3 5  22 23 24
    Paint metal3 -3 16 -2 21
    Paint metal3 -3 16 23 17
    Paint metal3 22 16 23 24

    # narrow strip end to end, wide strip in the middle
    Paint metal3 30   20 50   21
    Paint metal3 39.5 21 40.5 22
    Paint metal3 34   22 46   24

    # plate with a slot leaving a 4 um bridge, and without
    Paint metal3 60 20   85.88 40
    Erase metal3 60 29.5 81.88 30.5
    Paint metal3 90 20   115.88 40

    # TopMetal1 tabs, the second with a neck
    Paint metal6 30    45 31.64 57
    Paint metal6 40    45 41.64 57
    Erase metal6 40.82 46 41.64 46.5

    # long TopMetal1 plates, the first with a neck
    Paint metal6 50 45   90 47
    Erase metal6 69 45.8 71 47
    Paint metal6 50 50   90 52

    # long TopMetal1 plates with two necks, the narrower first and second
    Paint metal6 50 60   90 62
    Erase metal6 59 60.8 61 62
    Erase metal6 79 61.2 81 62
    Paint metal6 50 65   90 67
    Erase metal6 59 66.2 61 67
    Erase metal6 79 65.8 81 67

    # heads with strips either side of 12.5 mA on metal3
    Paint metal3 95  45 105 53
    Paint metal3 105 45 125 51.255
    Paint metal3 95  57 105 65
    Paint metal3 105 57 125 63.245

    select top cell
    gds write $gds
} message]} {
    puts stderr "current_layout.tcl: $message"
    exit 1
}
exit 0
