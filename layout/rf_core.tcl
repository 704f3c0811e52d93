# ---------------------------------------------------------------------------
# rf_core.tcl  Magic layout of the differential cascode RF core
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. PUTSIZER_BUILD names the build
# folder that holds sizes.tcl (default build/base).

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval rf_core {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}

    # project rules in um
    variable rules [dict create \
        pair_gap      2.0   \
        ring_clear    1.0   \
        ring_gap      1.3   \
        bus_split     0.3   \
        via_box       0.3   \
        pad           0.5   \
        tab           0.5   \
        feed_offset   1.5   \
        land_offset   0.6   \
        cap_gap       0.6   \
        top_wire      2.0   \
        top_pad       1.64  \
        top_via       0.62  \
        vcas_rise     1.0   \
        bypass_gap    1.2   \
        out_tab       1.64  \
        out_top_length 12.0 \
        top_least     1.64  \
        top_space     1.64  \
        output_space  6.0   \
        top_via_row   0.62  \
        top_via_inset 0.32  \
        via_endcap    0.05  \
        finger_least  1.35  \
        stripe_reach  0.25  \
    ]

    # gate edge to S/D contact centre
    variable gate_to_contact [dict get $::sg13g2::ruleset gate_to_diffcont]

    # cells made so far
    variable cells [dict create]

    # current paths for the density check, one list a line
    variable nets {}
    variable elements {}
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
# square pad on a point
proc rf_core::Pad {layer x y size} {
    set half [/ $size 2.0]
    Paint $layer [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

# via with its landing pads
proc rf_core::Via {level x y} {
    variable rules
    set lower metal$level
    set upper metal[+ $level 1]
    if {$level == 5} {
        # TopVia1 needs a larger cut and TopMetal1 its own least width.
        set size [dict get $rules top_via]
        Pad $lower $x $y [+ $size 0.2]
        Pad $upper $x $y [dict get $rules top_pad]
        Pad via5 $x $y $size
        return
    }
    Pad $lower $x $y [dict get $rules pad]
    Pad $upper $x $y [dict get $rules pad]
    Pad via$level $x $y [dict get $rules via_box]
}

proc rf_core::Stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        Via $level $x $y
    }
}

proc rf_core::Pin {name layer x y index} {
    Box [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc rf_core::Tag {name layer x y} {
    Box [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Current paths
# ---------------------------------------------------------------------------
# SHARE is a part of one half's supply current. A net is found by probing
# LAYER at a point. A region holds strapped conductors that carry their share
# along AXIS, a cut box holds the cuts of one via layer, and an idle box
# holds shapes of a net that carry no DC current.
proc rf_core::Net {name share layer x y} {
    variable nets
    lappend nets [list net $name $share $layer $x $y]
}

proc rf_core::Region {name net share layers axis x0 y0 x1 y1} {
    variable elements
    lappend elements [list region $name $net $share $layers $axis {*}[Corners $x0 $y0 $x1 $y1]]
}

proc rf_core::Cuts {name net share layer x0 y0 x1 y1} {
    variable elements
    lappend elements [list cuts $name $net $share $layer - {*}[Corners $x0 $y0 $x1 $y1]]
}

proc rf_core::Idle {name net layers x0 y0 x1 y1} {
    variable elements
    lappend elements [list idle $name $net 0 $layers - {*}[Corners $x0 $y0 $x1 $y1]]
}

proc rf_core::WritePaths {path} {
    variable nets
    variable elements
    ::draw::WritePaths $path rf_core.tcl $nets $elements
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# kit gencell with its origin on a point
proc rf_core::Device {generator name parameters x y {orient 0}} {
    variable cells
    set key [list $generator $parameters]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    }
    set cell [dict get $cells $key]
    Box $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell child 0 0 $orient
    }
    identify $name
    select cell $name
    set bounds [select bbox]
    select clear
    return [dict create name $name cell $cell x $x y $y orient $orient bounds $bounds]
}

# width and height of a device
proc rf_core::Extent {generator parameters {orient 0}} {
    set device [Device $generator probe $parameters 0 0 $orient]
    select cell probe
    delete
    lassign [dict get $device bounds] x0 y0 x1 y1
    return [list [- $x1 $x0] [- $y1 $y0]]
}

proc rf_core::Feed {plan} {
    return [list w [dict get $plan feed_w] l [dict get $plan feed_l] guard 0 bar 0 doports 0]
}

proc rf_core::Cap {width length} {
    return [list w $width l $length doports 0]
}

proc rf_core::Mos {length fingers width} {
    return [list w $width l $length nf $fingers guard 0 conn_gates 1 \
        viagate 0 gate_ring 1 doports 0]
}

# The kit generator puts a drain contact on the left of the first finger and
# alternates from there, so even stripes are drains.
proc rf_core::Stripes {length fingers} {
    variable gate_to_contact
    set pitch [+ $length [* 2 $gate_to_contact]]
    set stripes {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripes [* [- $j [/ $fingers 2.0]] $pitch] [expr {$j % 2 ? "source" : "drain"}]
    }
    return $stripes
}

# device frame to layout frame
proc rf_core::Place {device x0 y0 x1 y1} {
    set cx [dict get $device x]
    set cy [dict get $device y]
    switch -- [dict get $device orient] {
        0   {set corners [list [+ $cx $x0] [+ $cy $y0] [+ $cx $x1] [+ $cy $y1]]}
        h   {set corners [list [- $cx $x0] [+ $cy $y0] [- $cx $x1] [+ $cy $y1]]}
        90  {set corners [list [+ $cx $y0] [- $cy $x0] [+ $cx $y1] [- $cy $x1]]}
    }
    lassign $corners x0 y0 x1 y1
    return [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]]
}

# direction of the fingers in the layout frame
proc rf_core::Along {device} {
    return [expr {[dict get $device orient] eq "90" ? "x" : "y"}]
}

# metal3 bus over one role's stripes on NET, with the current paths of each
# stripe as SHARE of one half's current through the device
proc rf_core::Bus {device length fingers width role net low high share} {
    variable rules
    set reach [- [/ [- $width 0.06] 2.0] 0.045]
    set low  [max $low [- $reach]]
    set high [min $high $reach]
    set first [- [lindex [Stripes $length $fingers] 0] 0.15]
    Paint metal3 {*}[Place $device $first $low [- $first] $high]

    # Current enters a stripe evenly along the finger, so the stripe carries
    # the most at the bus edge, the part collected beyond it. Under the bus
    # the Via2 row, shorter than the finger and taken as sharing the current
    # evenly, draws it off faster than the finger adds it, so the figure at
    # the edge is held over the whole stripe.
    set half [/ $width 2.0]
    if {$high <= 0} {
        set beyond [/ [- $half $high] $width]
    } else {
        set beyond [/ [+ $half $low] $width]
    }
    set side [dict get $rules stripe_reach]
    set axis [Along $device]
    set name [dict get $device name]
    set index 0
    foreach {x kind} [Stripes $length $fingers] {
        if {$kind eq $role} {
            Paint via2 {*}[Place $device [- $x 0.1] [+ $low 0.05] [+ $x 0.1] [- $high 0.05]]

            set adjacent [expr {$index == 0 || $index == $fingers ? 1 : 2}]
            set stripe [expr {$share * $adjacent / double($fingers)}]
            set label $name.$role.$index
            Region $label $net [expr {$stripe * $beyond}] Metal1,Metal2 $axis \
                {*}[Place $device [- $x $side] [- $half] [+ $x $side] $half]
            Cuts $label.cont $net $stripe Cont {*}[Place $device [- $x 0.2] [- $half] [+ $x 0.2] $half]
            Cuts $label.via1 $net $stripe Via1 {*}[Place $device [- $x 0.2] [- $half] [+ $x 0.2] $half]
            Cuts $label.via2 $net $stripe Via2 {*}[Place $device [- $x 0.15] $low [+ $x 0.15] $high]
        }
        incr index
    }
    return [Place $device $first $low [- $first] $high]
}

# Via3 and Via4 stacked over a metal3 bus, with a TopVia1 row under a
# TopMetal1 strap at least as tall as the kit allows, between TOP0 and TOP1
# (the whole bus by default). The arrays keep the endcap enclosure of the
# lower vias and the TopMetal1 enclosure of TopVia1.
proc rf_core::Strap {name net share x0 y0 x1 y1 {top0 {}} {top1 {}}} {
    variable rules
    if {$top0 eq {}} {
        set top0 $x0
        set top1 $x1
    }
    set endcap [dict get $rules via_endcap]
    set inset  [dict get $rules top_via_inset]
    Paint via3 [+ $x0 $endcap] [+ $y0 $endcap] [- $x1 $endcap] [- $y1 $endcap]
    Paint via4 [+ $x0 $endcap] [+ $y0 $endcap] [- $x1 $endcap] [- $y1 $endcap]
    set middle [/ [+ $y0 $y1] 2.0]
    set row [/ [dict get $rules top_via_row] 2.0]
    Paint via5 [+ [min $top0 $top1] $inset] [- $middle $row] [- [max $top0 $top1] $inset] [+ $middle $row]
    set strap [/ [max [dict get $rules top_least] [- $y1 $y0]] 2.0]
    Paint metal6 $top0 [- $middle $strap] $top1 [+ $middle $strap]

    Cuts $name.via3    $net $share Via3    $x0 $y0 $x1 $y1
    Cuts $name.via4    $net $share Via4    $x0 $y0 $x1 $y1
    Cuts $name.topvia1 $net $share TopVia1 $top0 $y0 $top1 $y1
    return [list $top0 [- $middle $strap] $top1 [+ $middle $strap]]
}

# gate ring tab with a via
proc rf_core::GateTab {device side position} {
    variable rules
    set tab [dict get $rules tab]
    lassign [dict get $device bounds] x0 y0 x1 y1

    # The gate ring is the outer 0.16 um of metal1 on the two cell sides that
    # run along the fingers.
    switch -- $side {
        w {
            Paint metal1 [- $x0 $tab] [- $position 0.25] [+ $x0 0.16] [+ $position 0.25]
            set point [list [- $x0 [- $tab 0.25]] $position]
        }
        e {
            Paint metal1 [+ $x1 $tab] [- $position 0.25] [- $x1 0.16] [+ $position 0.25]
            set point [list [+ $x1 [- $tab 0.25]] $position]
        }
        s {
            set x $position
            Paint metal1 [- $x 0.25] [- $y0 $tab] [+ $x 0.25] [+ $y0 0.16]
            set point [list $x [- $y0 [- $tab 0.25]]]
        }
    }
    Via 1 {*}$point
    return $point
}

# Magic writes rppd without EXTBlock (111/0), which the kit's deck needs over
# the whole resistor poly with 0.18 um to spare. A mask hint in the resistor
# cell makes Magic write it into the GDS.
proc rf_core::ExtBlock {cell} {
    pushstack $cell
    select top cell
    units internal
    set grow [expr {round(0.18 / 0.005)}]
    lassign [box values] x0 y0 x1 y1
    property MASKHINTS_EXTBLOCK [list [- $x0 $grow] [- $y0 $grow] [+ $x1 $grow] [+ $y1 $grow]]
    units microns
    popstack
}

# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
# ptap ring on its centre line, a substrate tie on vss
proc rf_core::GuardRing {name ring} {
    Box {*}$ring
    sg13g2::subconn_guard_draw
    lassign $ring x0 y0 x1 y1
    set side 0.3
    Idle $name.south vss Metal1,Cont [- $x0 $side] [- $y0 $side] [+ $x1 $side] [+ $y0 $side]
    Idle $name.north vss Metal1,Cont [- $x0 $side] [- $y1 $side] [+ $x1 $side] [+ $y1 $side]
    Idle $name.west  vss Metal1,Cont [- $x0 $side] [- $y0 $side] [+ $x0 $side] [+ $y1 $side]
    Idle $name.east  vss Metal1,Cont [- $x1 $side] [- $y0 $side] [+ $x1 $side] [+ $y1 $side]
}

# two devices mirrored about the centre line, as {left right}
proc rf_core::Mirrored {plan key generator names} {
    set parameters [Mos [dict get $plan ${key}_l] [dict get $plan ${key}_ng] [dict get $plan ${key}_finger]]
    set x [dict get $plan pair_x]
    set y [dict get $plan ${key}_y]
    lassign $names left right
    return [list [Device $generator $left $parameters [- $x] $y] \
                 [Device $generator $right $parameters $x $y h]]
}

# common-source pair
proc rf_core::CsPair {plan} {
    set length  [dict get $plan cs_l]
    set fingers [dict get $plan cs_ng]
    set width   [dict get $plan cs_finger]
    lassign [Mirrored $plan cs sg13_lv_nmos {Mcsp Mcsn}] left right

    # Sources to vss, up to a TopMetal1 plate across both halves. Each half
    # is held at its whole current along its bus and across the gap to the
    # pin on the centre line.
    set split [dict get $plan bus_split]
    set leftBus  [Bus $left  $length $fingers $width source vss -100 [- $split] 1.0]
    set rightBus [Bus $right $length $fingers $width source vss -100 [- $split] 1.0]
    lassign $leftBus  x0 y0 inner
    lassign $rightBus other - x1 y1
    Paint metal3 $x0 $y0 $x1 $y1
    lassign [Strap Mcsp.vss vss 1.0 {*}$leftBus] - low - high
    Strap Mcsn.vss vss 1.0 {*}$rightBus
    Paint metal6 $x0 $low $x1 $high
    set pin [/ [+ $low $high] 2.0]
    set bottom [min $y0 $low]
    set top    [max $y1 $high]
    Region vss.left.bus  vss 1.0 Metal3,Metal4,Metal5,TopMetal1 x $x0 $bottom $inner $top
    Region vss.right.bus vss 1.0 Metal3,Metal4,Metal5,TopMetal1 x $other $bottom $x1 $top
    Region vss.left.gap  vss 1.0 Metal3,TopMetal1 x $inner $bottom 0 $top
    Region vss.right.gap vss 1.0 Metal3,TopMetal1 x 0 $bottom $other $top
    Net vss 2.0 TopMetal1 0 $pin

    # drains into the plates
    Bus $left  $length $fingers $width drain xp $split 100 1.0
    Bus $right $length $fingers $width drain xn $split 100 1.0

    # gates out to the feed columns
    set rail [+ [lindex [dict get $left bounds] 1] 0.15]
    set inp [GateTab $left w $rail]
    set inn [GateTab $right e $rail]
    set column [dict get $plan feed_x]
    Paint metal2 [- $column] [- $rail 0.25] [lindex $inp 0] [+ $rail 0.25]
    Paint metal2 $column [- $rail 0.25] [lindex $inn 0] [+ $rail 0.25]
    set middle [/ [+ [lindex $inn 0] $column] 2.0]

    # vss bus to its ring, a substrate tie
    set ring [lindex [dict get $plan cs_ring] 1]
    Paint metal3 -0.25 $ring 0.25 $y0
    Paint metal1 -0.25 [- $ring 0.25] 0.25 [+ $ring 0.25]
    Stack 0 $ring 1 3
    Idle vss.tie vss Metal1,Via1,Metal2,Via2,Metal3 -0.3 [- $ring 0.3] 0.3 $y0
    return [list vss [list 0 $pin] \
                 inp [list [- $middle] $rail] inn [list $middle $rail]]
}

# cascode pair
proc rf_core::CascodePair {plan} {
    variable rules
    set length  [dict get $plan cas_l]
    set fingers [dict get $plan cas_ng]
    set width   [dict get $plan cas_finger]
    lassign [Mirrored $plan cas sg13_hv_nmos {Mcasp Mcasn}] left right

    # sources into the plates
    set split [dict get $plan bus_split]
    Bus $left  $length $fingers $width source xp -100 [- $split] 1.0
    Bus $right $length $fingers $width source xn -100 [- $split] 1.0

    # Drains up to TopMetal1 only near the outer corners, where the outputs
    # leave past the ring. TopMetal1 along the whole bus faces the input
    # crossover of the upper neutralisation cap and couples each output to
    # the input of its own side.
    set top [dict get $plan vcas_y]
    set tab [dict get $rules out_tab]
    set leftBus  [Bus $left  $length $fingers $width drain outp $split 100 1.0]
    set rightBus [Bus $right $length $fingers $width drain outn $split 100 1.0]
    lassign $leftBus x0 - inner
    lassign $rightBus - - x1
    set reach [min [dict get $rules out_top_length] [- $inner $x0]]
    lassign [Strap Mcasp.out outp 1.0 {*}$leftBus $x0 [+ $x0 $reach]] - y0 - y1
    Strap Mcasn.out outn 1.0 {*}$rightBus [- $x1 $reach] $x1
    Paint metal6 $x0 $y0 [+ $x0 $tab] $top
    Paint metal6 $x1 $y0 [- $x1 $tab] $top
    foreach {device net x sign} [list Mcasp outp $x0 1 Mcasn outn $x1 -1] bus [list $leftBus $rightBus] {
        lassign $bus start bottom end upper
        set length [- $end $start]
        set bottom [min $bottom $y0]
        set upper  [max $upper $y1]

        # Metal3 to Metal5 carry what the bus collects inside the TopMetal1
        set edge [+ $x [* $sign $reach]]
        set inner [expr {$sign > 0 ? $end : $start}]
        if {$length > $reach} {
            Region $device.out.bus $net [/ [- $length $reach] $length] Metal3,Metal4,Metal5 x \
                $edge $bottom $inner $upper
        }
        Region $device.out.strap $net 1.0 Metal3,Metal4,Metal5,TopMetal1 x $x $bottom $edge $upper
        Region $device.out.tab $net 1.0 TopMetal1 y $x $y1 [+ $x [* $sign $tab]] $top
        Net $net 1.0 TopMetal1 [+ $x [* $sign [/ $tab 2.0]]] [- $top 0.3]
    }

    # gates joined on vcas and taken up past the ring
    lassign [dict get $left bounds] - - inner rail
    set rail [- $rail 0.15]
    Paint metal1 [- $inner 0.16] [- $rail 0.25] [- 0.16 $inner] [+ $rail 0.25]
    Via 1 0 $rail
    Paint metal2 -0.25 $rail 0.25 $top
    Stack 0 $top 2 6
    return [list outp [list [+ $x0 [/ $tab 2.0]] [- $top 0.3]] \
                 outn [list [- $x1 [/ $tab 2.0]] [- $top 0.3]] \
                 vcas [list 0 [- $top 0.6]]]
}

# cold FET on the centre line
proc rf_core::ColdFet {plan} {
    set length  [dict get $plan lin_l]
    set fingers [dict get $plan lin_ng]
    set width   [dict get $plan lin_finger]
    set y       [dict get $plan lin_y]
    set edge    [/ [dict get $plan pair_gap] 2.0]
    set split   [dict get $plan bus_split]
    set device [Device sg13_lv_nmos Mlin [Mos $length $fingers $width] 0 $y 90]

    # The cold FET carries no DC current, so its buses to the plates are
    # idle and its stripes are listed at no share.
    foreach {role net low high} [list drain xp -100 [- $split] source xn $split 100] {
        lassign [Bus $device $length $fingers $width $role $net $low $high 0.0] x0 y0 x1 y1
        if {$x0 < 0} {
            set x0 [min $x0 [- $edge]]
            set x1 [- $split]
        } else {
            set x0 $split
            set x1 [max $x1 $edge]
        }
        Paint metal3 $x0 $y0 $x1 $y1
        Idle Mlin.$role.bus $net Metal3 $x0 $y0 $x1 $y1
    }

    # gate down the centre line on metal4
    set point [GateTab $device s 0]
    Stack {*}$point 2 4
    set bottom [dict get $plan vlin_y]
    Paint metal4 -0.25 $bottom 0.25 [lindex $point 1]
    return [list vlin [list 0 [+ $bottom 0.3]]]
}

# interstage plates
proc rf_core::Plates {plan} {
    set outer [dict get $plan plate_x]
    set inner [/ [dict get $plan pair_gap] 2.0]
    set split [dict get $plan bus_split]
    set low   [+ [dict get $plan cs_y] $split]
    set high  [- [dict get $plan cas_y] $split]
    Paint metal3 [- $outer] $low [- $inner] $high
    Paint metal3 $inner $low $outer $high
    set middle [dict get $plan lin_y]
    return [list xp [list [- [/ [+ $outer $inner] 2.0]] $middle] \
                 xn [list [/ [+ $outer $inner] 2.0] $middle]]
}

# Each plate carries one half's current from the cascode source bus down to
# the CS drain bus.
proc rf_core::PlateRegions {plan} {
    set outer [dict get $plan plate_x]
    set inner [/ [dict get $plan pair_gap] 2.0]
    set split [dict get $plan bus_split]
    set low   [+ [dict get $plan cs_y] $split]
    set high  [- [dict get $plan cas_y] $split]
    set middle [dict get $plan lin_y]
    set centre [/ [+ $outer $inner] 2.0]
    Region xp.plate xp 1.0 Metal3 y [- $outer] $low [- $inner] $high
    Region xn.plate xn 1.0 Metal3 y $inner $low $outer $high
    Net xp 1.0 Metal3 [- $centre] $middle
    Net xn 1.0 Metal3 $centre $middle
}

# gate feeds
proc rf_core::Feeds {plan} {
    set column [dict get $plan feed_x]
    set rail   [dict get $plan cs_rail]
    set parameters [Feed $plan]
    set length [dict get $plan feed_length]
    set y [- $rail 0.6 [/ $length 2.0]]
    set ends {}
    foreach {name x} [list Rfp [- $column] Rfn $column] {
        set feed [Device rppd $name $parameters $x $y]
        set top    [- [+ $y [/ $length 2.0]] 0.19]
        set bottom [+ [- $y [/ $length 2.0]] 0.19]
        Paint metal2 [- $x 0.25] $top [+ $x 0.25] $rail
        Stack $x $rail 2 4
        lappend ends $bottom
    }

    ExtBlock [dict get $feed cell]

    # vbcs across the bottom
    set bottom [lindex $ends 0]
    Paint metal2 [- -0.25 $column] [- $bottom 0.25] [+ $column 0.25] [+ $bottom 0.25]
    return [list vbcs [list 0 $bottom]]
}

# Both caps sit on the centre line, one above the other. Each bottom plate
# drops to the plate below it and each top plate crosses the centre line on
# TopMetal1 to the far gate, so the two paths are mirror images in length.
proc rf_core::NeutralisationCaps {plan} {
    variable rules
    set side   [dict get $plan cn_w]
    set middle [dict get $plan lin_y]
    set offset [dict get $plan cn_offset]
    set land   [dict get $plan land_x]
    set column [dict get $plan feed_x]
    set wire   [/ [dict get $rules top_wire] 2.0]
    set parameters [Cap $side [dict get $plan cn_l]]

    # Cnp above on xn, Cnn below on xp. The bottom plates and their drops
    # carry no DC current.
    foreach {name net sign} {Cnp xn 1 Cnn xp -1} {
        set y [+ $middle [* $sign $offset]]
        set cap [Device cap_cmim $name $parameters 0 $y]
        set x [* $sign $land]
        Paint metal5 0 [- $y 0.5] $x [+ $y 0.5]
        Stack $x $y 3 5
        lassign [dict get $cap bounds] x0 y0 x1 y1
        Idle $name.plate $net Via3,Metal4,Via4,Metal5 \
            [min $x0 [- $x 0.35]] $y0 [max $x1 [+ $x 0.35]] $y1

        # top plate to the far gate
        set far [* -1 $sign $column]
        Paint metal6 0 [- $y $wire] [- $far [* $sign $wire]] [+ $y $wire]
        Paint metal6 [- $far $wire] $y [+ $far $wire] $middle
        Stack $far $middle 4 6
    }
}

# gate risers to the caps
proc rf_core::Risers {plan} {
    set column [dict get $plan feed_x]
    set rail   [dict get $plan cs_rail]
    set middle [dict get $plan lin_y]
    foreach x [list [- $column] $column] {
        Paint metal4 [- $x 0.25] $rail [+ $x 0.25] $middle
    }
}

# vcas bypass
proc rf_core::BypassCap {plan} {
    variable rules
    set y      [dict get $plan bypass_y]
    set top    [dict get $plan vcas_y]
    set ring   [lindex [dict get $plan cas_ring] 3]
    set x      [dict get $plan pair_x]
    set half   [/ [dict get $plan bypass_extent] 2.0]
    set wire   [/ [dict get $rules top_wire] 2.0]
    set parameters [Cap [dict get $plan byp_w] [dict get $plan byp_l]]
    set cap [Device cap_cmim Cbyp $parameters 0 $y]

    # top plate to vcas
    Paint metal6 [- $wire] $top $wire $y

    # A metal5 bar along the lower edge reaches both drops to the ring, also
    # when the cap is narrower than the pair. The bottom plate and the drops
    # carry no DC current.
    set edge [- $y $half]
    Paint metal5 [- -0.5 $x] $edge [+ $x 0.5] [+ $edge 1.0]
    foreach column [list [- $x] $x] side {left right} {
        Paint metal5 [- $column 0.5] $ring [+ $column 0.5] [+ $edge 1.0]
        Paint metal1 [- $column 0.25] [- $ring 0.25] [+ $column 0.25] [+ $ring 0.25]
        Stack $column $ring 1 5
        Idle Cbyp.drop.$side vss Metal1,Via1,Metal2,Via2,Metal3,Via3,Metal4,Via4,Metal5 \
            [- $column 0.5] [- $ring 0.3] [+ $column 0.5] [+ $edge 1.0]
    }
    lassign [dict get $cap bounds] x0 y0 x1 y1
    Idle Cbyp.plate vss Metal5 [min $x0 [- -0.5 $x]] $edge [max $x1 [+ $x 0.5]] $y1
}

# ring to ring straps
proc rf_core::RingStraps {plan} {
    set cs   [dict get $plan cs_ring]
    set lin  [dict get $plan lin_ring]
    set cas  [dict get $plan cas_ring]
    Paint metal1 -0.25 [lindex $cs 3] 0.25 [lindex $lin 1]
    Paint metal1 -0.25 [lindex $lin 3] 0.25 [lindex $cas 1]
    Idle ring.strap.lower vss Metal1 -0.3 [lindex $cs 3] 0.3 [lindex $lin 1]
    Idle ring.strap.upper vss Metal1 -0.3 [lindex $lin 3] 0.3 [lindex $cas 1]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# CS row on y = 0, halves mirrored about x = 0
proc rf_core::Floorplan {sizes} {
    variable rules
    set plan [dict merge $rules $sizes]
    foreach group {cs cas lin} {
        set fingers [dict get $sizes ${group}_ng]
        set finger [expr {[dict get $sizes ${group}_w] / $fingers}]
        if {$finger < [dict get $rules finger_least]} {
            error "$group finger width $finger um is below [dict get $rules finger_least] um"
        }
        dict set plan ${group}_finger [Snap $finger]
    }

    lassign [Extent sg13_lv_nmos [Mos [dict get $plan cs_l] [dict get $plan cs_ng] [dict get $plan cs_finger]]] cs_width cs_height
    lassign [Extent sg13_hv_nmos [Mos [dict get $plan cas_l] [dict get $plan cas_ng] [dict get $plan cas_finger]]] cas_width cas_height
    lassign [Extent sg13_lv_nmos [Mos [dict get $plan lin_l] [dict get $plan lin_ng] [dict get $plan lin_finger]] 90] lin_width lin_height
    lassign [Extent rppd [Feed $plan]] - feed_length
    lassign [Extent cap_cmim [Cap [dict get $plan cn_w] [dict get $plan cn_l]]] - cn_extent
    lassign [Extent cap_cmim [Cap [dict get $plan byp_w] [dict get $plan byp_l]]] - bypass_extent
    dict set plan feed_length   $feed_length
    dict set plan bypass_extent $bypass_extent

    set gap   [dict get $rules pair_gap]
    set clear [dict get $rules ring_clear]
    set step  [dict get $rules ring_gap]
    set x [Snap [+ [/ [max $cs_width $cas_width] 2.0] [/ $gap 2.0]]]
    dict set plan pair_x  $x
    dict set plan plate_x [+ $x [/ [max $cs_width $cas_width] 2.0]]

    # TopMetal1 straps over the CS source bus and the cascode drain bus, as
    # offsets from their own row
    set split [dict get $rules bus_split]
    set least [dict get $rules top_least]
    set reach [- [/ [- [dict get $plan cs_finger] 0.06] 2.0] 0.045]
    set vss_top [+ [- [/ [+ $reach $split] 2.0]] [/ [max $least [- $reach $split]] 2.0]]
    set reach [- [/ [- [dict get $plan cas_finger] 0.06] 2.0] 0.045]
    set out_bottom [- [/ [+ $reach $split] 2.0] [/ [max $least [- $reach $split]] 2.0]]

    # The neutralisation caps' TopMetal1 plates sit between those straps, so
    # the cold-FET row moves up, and the cascode row with it, to keep the
    # TopMetal1 space on both sides.
    set cn_offset [Snap [/ [+ $cn_extent [dict get $rules cap_gap]] 2.0]]
    set space [dict get $rules top_space]
    set cap_reach [+ $cn_offset [/ $cn_extent 2.0] $space]
    set output_reach [+ $cn_offset [/ $cn_extent 2.0] [dict get $rules output_space]]

    # rows, bottom to top
    set cs_y 0.0
    set cs_ring [list [- [+ $x [/ $cs_width 2.0] $clear]] [- [+ [/ $cs_height 2.0] $clear]] \
                      [+ $x [/ $cs_width 2.0] $clear] [+ [/ $cs_height 2.0] $clear]]
    set lin_y [Snap [max [+ [lindex $cs_ring 3] $step $clear [/ $lin_height 2.0]] \
                         [+ $cs_y $vss_top $cap_reach]]]
    set lin_bottom [- $lin_y $clear [/ $lin_height 2.0]]
    set lin_ring [list [- [+ [/ $lin_width 2.0] $clear]] $lin_bottom \
                       [+ [/ $lin_width 2.0] $clear] [+ $lin_bottom $lin_height [* 2 $clear]]]
    set cas_y [Snap [max [+ [lindex $lin_ring 3] $step $clear [/ $cas_height 2.0]] \
                         [- [+ $lin_y $output_reach] $out_bottom]]]
    set cas_bottom [- $cas_y $clear [/ $cas_height 2.0]]
    set cas_ring [list [- [+ $x [/ $cas_width 2.0] $clear]] $cas_bottom \
                       [+ $x [/ $cas_width 2.0] $clear] [+ $cas_y [/ $cas_height 2.0] $clear]]
    set vcas_y [Snap [+ [lindex $cas_ring 3] [dict get $rules vcas_rise]]]
    set bypass_y [Snap [+ $vcas_y [dict get $rules bypass_gap] [/ $bypass_extent 2.0]]]

    dict set plan cs_y     $cs_y
    dict set plan lin_y    $lin_y
    dict set plan cas_y    $cas_y
    dict set plan vcas_y   $vcas_y
    dict set plan bypass_y $bypass_y
    dict set plan cs_ring  $cs_ring
    dict set plan lin_ring $lin_ring
    dict set plan cas_ring $cas_ring
    dict set plan cs_rail  [Snap [+ [- $cs_y [/ $cs_height 2.0]] 0.15]]

    # gate feed columns
    dict set plan feed_x [Snap [+ [lindex $cs_ring 2] [dict get $rules feed_offset]]]
    dict set plan vlin_y [Snap [- [dict get $plan cs_rail] 0.6 $feed_length 1.0]]

    # neutralisation cap landings
    dict set plan cn_offset $cn_offset
    dict set plan land_x [Snap [+ [/ $gap 2.0] [dict get $rules land_offset]]]
    foreach sign {1 -1} {
        set y [+ $lin_y [* $sign [dict get $plan cn_offset]]]
        if {$y < $cs_y + 0.8 || $y > $cas_y - 0.8} {
            error "neutralisation cap landing at y = $y um falls outside the plates"
        }
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
proc rf_core::RfCore {sizes} {
    cellname rename (UNNAMED) rf_core
    set plan [Floorplan $sizes]

    set labels [dict create]
    set labels [dict merge $labels [CsPair $plan]]
    set labels [dict merge $labels [CascodePair $plan]]
    set labels [dict merge $labels [ColdFet $plan]]
    set labels [dict merge $labels [Plates $plan]]
    PlateRegions $plan
    set labels [dict merge $labels [Feeds $plan]]
    Risers $plan
    NeutralisationCaps $plan
    BypassCap $plan

    # guard rings
    GuardRing ring.cs  [dict get $plan cs_ring]
    GuardRing ring.lin [dict get $plan lin_ring]
    GuardRing ring.cas [dict get $plan cas_ring]
    RingStraps $plan

    # ports in the schematic's order, then the inner nets
    set index 0
    foreach {name layer} {inp metal2 inn metal2 outp metal6 outn metal6
                          vbcs metal2 vcas metal2 vlin metal4 vss metal6} {
        Pin $name $layer {*}[dict get $labels $name] [incr index]
    }
    foreach name {xp xn} {
        Tag $name metal3 {*}[dict get $labels $name]
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(PUTSIZER_BUILD)]} {
    set build [file normalize $env(PUTSIZER_BUILD)]
} else {
    set build [file join $root build base]
}
if {[catch {source [file join $build sizes.tcl]} message]} {
    puts stderr "rf_core.tcl: cannot read sizes: $message"
    exit 1
}

# Magic ends a batch script that stops on an error with status 0, so every
# step is caught and a failure exits with status 1.
if {[catch {
    file delete [file join $build rf_core.mag] [file join $build rf_core.gds] \
        [file join $build rf_core.paths]
    cd $build
    rf_core::RfCore $sizes
    select top cell
    writeall force
    gds write rf_core.gds
    rf_core::WritePaths rf_core.paths
} message]} {
    puts stderr "rf_core.tcl: $message"
    exit 1
}
exit 0
