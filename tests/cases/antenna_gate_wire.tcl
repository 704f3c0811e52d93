# ---------------------------------------------------------------------------
# antenna_gate_wire.tcl  small transistor gate on a metal1 wire
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. ANTENNA_LAYOUT names the GDS to
# write, ANTENNA_RATIO the metal1 to gate area ratio of the gate net and
# ANTENNA_TIE (0 or 1) whether the far end of the wire lands on a ptap.

namespace path {::tcl::mathop ::tcl::mathfunc}

# device and wire in um
set width       0.5
set length      0.13
set ring_metal  0.7264
set wire_width  0.2
set tap         1.0
set tap_margin  0.2

# The gate area is 0.5 x 0.13 = 0.065 um2 and the generator's gate ring
# holds 0.7264 um2 of metal1, as read from its GDS. The deck's Ant.b limit
# of 200 (metal area over gate area, no diode) is then reached at 13.0 um2,
# which a 0.2 um wire gives at 61.37 um.
proc wireLength {ratio} {
    global width length ring_metal wire_width
    set wire [expr {($ratio * $width * $length - $ring_metal) / $wire_width}]
    if {$wire <= 0} {
        error "ratio $ratio is below the gate ring's own"
    }
    return [format %.3f [expr {round($wire / 0.005) * 0.005}]]
}

proc paintBox {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Magic ends a batch script that stops on an error with status 0, so every
# step is caught and a failure exits with status 1.
if {[catch {
    set layout [file normalize $env(ANTENNA_LAYOUT)]
    set wire [wireLength $env(ANTENNA_RATIO)]
    cellname rename (UNNAMED) gate_wire

    # transistor on the origin
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l $length nf 1 \
        guard 0 conn_gates 1 viagate 0 gate_ring 1 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0
    identify M1
    select cell M1
    set left [lindex [select bbox] 0]
    select clear

    # The wire abuts the outer edge of the gate ring and does not overlap it,
    # so the two metal1 areas add up exactly.
    set end [- $left $wire]
    set half [/ $wire_width 2.0]
    paintBox metal1 $end -$half $left $half

    # ptap under the far end
    if {$env(ANTENNA_TIE)} {
        set far [- $end $tap]
        set half_tap [/ $tap 2.0]
        paintBox psd $far -$half_tap $end $half_tap
        paintBox psc [+ $far $tap_margin] [- $tap_margin $half_tap] \
            [- $end $tap_margin] [- $half_tap $tap_margin]
        paintBox metal1 [+ $far $tap_margin] -$half $end $half
    }

    puts "antenna_gate_wire: wire $wire um, tie $env(ANTENNA_TIE)"
    gds write $layout
} message]} {
    puts stderr "antenna_gate_wire.tcl: $message"
    exit 1
}
exit 0
