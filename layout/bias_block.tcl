# ---------------------------------------------------------------------------
# bias_block.tcl  Magic layout of the bias and control block
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. PUTSIZER_BUILD names the build
# folder that holds the device list bias_block.tcl (default build/base).

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval bias_block {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}

    # project rules in um
    variable rules [dict create \
        row_width      110.0 \
        device_gap     1.0   \
        resistor_gap   1.2   \
        tab            0.5   \
        pad            0.5   \
        via_box        0.3   \
        riser          0.2   \
        head_riser     0.3   \
        wide_riser     0.7   \
        wide_head      0.25  \
        track_width    0.4   \
        heavy_width    1.0   \
        track_space    0.4   \
        track_reach    0.3   \
        track_apart    1.2   \
        trunk_space    0.5   \
        channel_rise   0.4   \
        channel_clear  0.3   \
        row_gap        0.2   \
        tap_rise       1.0   \
        tap_lead       1.3   \
        well_margin    0.7   \
        ring_clear     1.0   \
        ring_gap       1.3   \
        edge           1.0   \
        heavy_current  0.5   \
        medium_current 0.2   \
        long_via       0.9   \
        cap_tab        2.5   \
        cap_space      0.4   \
        top_pad        1.64  \
        top_via        0.62  \
        half_current   12.5  \
        stripe_reach   0.25  \
        head_reach     0.24  \
    ]

    # gate edge to S/D contact centre
    variable gate_to_contact [dict get $::sg13g2::ruleset gate_to_diffcont]

    # Topology, one line a device: the group it is drawn in and the nodes it
    # is routed to. A device of the list must appear here with the same
    # nodes. Groups are drawn from the top (next to the RF core) down.
    variable groups {nmos resistors mirror pmos switch}
    variable interleaved {mirror}
    variable topology {
        XPen     switch    {enb en vdd vdd}
        XPsw     switch    {vddb enb vdd vdd}
        XNen     nmos      {enb en vss vss}
        XNsw     nmos      {vddb enb vss vss}
        XMdiode  nmos      {vbcs vbcs vss vss}
        XNbcs    nmos      {vbcs enb vss vss}
        XRref    resistors {vddb vbcs vss}
        XPcas0   pmos      {casb0 cas0 vddb vddb}
        XNcas0   nmos      {casb0 cas0 vss vss}
        XPcas1   pmos      {casb1 cas1 vddb vddb}
        XNcas1   nmos      {casb1 cas1 vss vss}
        XPcas2   pmos      {casb2 cas2 vddb vddb}
        XNcas2   nmos      {casb2 cas2 vss vss}
        XMsink   nmos      {sd vbcs vss vss}
        XRsink   resistors {pf sd vss}
        XPfeed   mirror    {pf pf vddb vddb}
        XPrep    mirror    {vcas pf vddb vddb}
        XNrep    nmos      {vcas vcas xr vss}
        XMrep    nmos      {xl xl vss vss}
        XNvcas   nmos      {vcas enb vss vss}
        XRbase   resistors {xr t0 vss}
        XRlad0u1 resistors {t0 t1 vss}
        XNbyp0   nmos      {t0 casb0 t1 vss}
        XRlad1u1 resistors {t1 t1u1 vss}
        XRlad1u2 resistors {t1u1 t2 vss}
        XNbyp1   nmos      {t1 casb1 t2 vss}
        XRlad2u1 resistors {t2 t2u1 vss}
        XRlad2u2 resistors {t2u1 t2u2 vss}
        XRlad2u3 resistors {t2u2 t2u3 vss}
        XRlad2u4 resistors {t2u3 xl vss}
        XNbyp2   nmos      {t2 casb2 xl vss}
        XPlinv0  pmos      {linb0 lin0 vddb vddb}
        XNlinv0  nmos      {linb0 lin0 vss vss}
        XPlinv1  pmos      {linb1 lin1 vddb vddb}
        XNlinv1  nmos      {linb1 lin1 vss vss}
        XPlinv2  pmos      {linb2 lin2 vddb vddb}
        XNlinv2  nmos      {linb2 lin2 vss vss}
        XPlinv3  pmos      {linb3 lin3 vddb vddb}
        XNlinv3  nmos      {linb3 lin3 vss vss}
        XPnor3   pmos      {lz3 lin3 vddb vddb}
        XPnor2   pmos      {lz2 lin2 lz3 vddb}
        XPnor1   pmos      {lz1 lin1 lz2 vddb}
        XPnor0   pmos      {linz lin0 lz1 vddb}
        XNnor0   nmos      {linz lin0 vss vss}
        XNnor1   nmos      {linz lin1 vss vss}
        XNnor2   nmos      {linz lin2 vss vss}
        XNnor3   nmos      {linz lin3 vss vss}
        XPlinz   pmos      {linnz linz vddb vddb}
        XNlinz   nmos      {linnz linz vss vss}
        XPlin    mirror    {ltop pf vddb vddb}
        XRlin0u1 resistors {ld1 xr vss}
        XNlbyp0  nmos      {ld1 linb0 xr vss}
        XPlbyp0  pmos      {ld1 lin0 xr vddb}
        XRlin1u1 resistors {ld1u1 ld1 vss}
        XRlin1u2 resistors {ld2 ld1u1 vss}
        XNlbyp1  nmos      {ld2 linb1 ld1 vss}
        XPlbyp1  pmos      {ld2 lin1 ld1 vddb}
        XRlin2u1 resistors {ld2u1 ld2 vss}
        XRlin2u2 resistors {ld2u2 ld2u1 vss}
        XRlin2u3 resistors {ld2u3 ld2u2 vss}
        XRlin2u4 resistors {ld3 ld2u3 vss}
        XNlbyp2  nmos      {ld3 linb2 ld2 vss}
        XPlbyp2  pmos      {ld3 lin2 ld2 vddb}
        XRlin3u1 resistors {ld3u1 ld3 vss}
        XRlin3u2 resistors {ld3u2 ld3u1 vss}
        XRlin3u3 resistors {ld3u3 ld3u2 vss}
        XRlin3u4 resistors {ld3u4 ld3u3 vss}
        XRlin3u5 resistors {ld3u5 ld3u4 vss}
        XRlin3u6 resistors {ld3u6 ld3u5 vss}
        XRlin3u7 resistors {ld3u7 ld3u6 vss}
        XRlin3u8 resistors {ltop ld3u7 vss}
        XNlbyp3  nmos      {ltop linb3 ld3 vss}
        XPlbyp3  pmos      {ltop lin3 ld3 vddb}
        XNlout   nmos      {vlin linnz ltop vss}
        XPlout   pmos      {vlin linz ltop vddb}
        XNlzero  nmos      {vlin linz vss vss}
        XNvlin   nmos      {vlin enb vss vss}
    }

    # DC current through each device in mA, above the greatest that an
    # operating point of the written schematic gave at ff, bcs, 1.89 V and
    # -40, 27 or 85 C: 0.530 mA through the switch, 0.278 mA through the
    # reference, 0.203 mA through the sink, 0.041 mA through the replica and
    # 0.008 mA through the DAC. The other devices are switches and logic
    # with no DC current.
    variable currents {
        XPsw 0.7   XRref 0.3   XMdiode 0.3   XMsink 0.35   XRsink 0.35   XPfeed 0.35
        XPrep 0.09 XNrep 0.09  XMrep 0.09    XRbase 0.09
        XRlad* 0.09 XNbyp* 0.09
        XPlin 0.02 XRlin* 0.02 XNlbyp* 0.02  XPlbyp* 0.02
    }

    # supply nets carry the sum of the bias currents
    variable supplies {vdd 0.7 vddb 0.7 vss 0.7}

    # ports and the edge each leaves by, the RF core being on top
    variable ports {
        vbcs top  vcas top  vlin top  vss top
        vdd bottom en bottom lin3 bottom lin2 bottom lin1 bottom lin0 bottom
        cas2 bottom cas1 bottom cas0 bottom
    }

    variable blocked  {}
    variable cells    [dict create]
    variable measured [dict create]
    variable nets     {}
    variable elements {}
    variable pins     {}
}

# ---------------------------------------------------------------------------
# Current paths
# ---------------------------------------------------------------------------
# Shares are parts of one half's supply current, as in the RF core's list.
proc bias_block::Share {current} {
    variable rules
    return [expr {$current / [dict get $rules half_current]}]
}

proc bias_block::Listed {net} {
    variable netCurrent
    return [expr {[dict exists $netCurrent $net] && [dict get $netCurrent $net] > 0}]
}

proc bias_block::Region {name net current layers axis x0 y0 x1 y1} {
    variable elements
    if {[Listed $net]} {
        lappend elements [list region $name $net [Share $current] $layers $axis {*}[Corners $x0 $y0 $x1 $y1]]
    }
}

proc bias_block::Cuts {name net current layer x0 y0 x1 y1} {
    variable elements
    if {[Listed $net]} {
        lappend elements [list cuts $name $net [Share $current] $layer - {*}[Corners $x0 $y0 $x1 $y1]]
    }
}

proc bias_block::Idle {name net layers x0 y0 x1 y1} {
    variable elements
    if {[Listed $net]} {
        lappend elements [list idle $name $net 0 $layers - {*}[Corners $x0 $y0 $x1 $y1]]
    }
}

proc bias_block::WritePaths {path} {
    variable nets
    variable elements
    ::draw::WritePaths $path bias_block.tcl $nets $elements
}

proc bias_block::WritePins {path} {
    variable pins
    set channel [open $path w]
    puts $channel "# [file tail $path]  written by layout/bias_block.tcl, do not edit"
    foreach {name pin} $pins {
        puts $channel [format "pin %-6s %-7s %9.3f %9.3f %6.3f %s" $name {*}$pin]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------
# A wire of NET along AXIS, listed at the net's current.
proc bias_block::Wire {name net layer axis x0 y0 x1 y1} {
    variable netCurrent
    Paint $layer $x0 $y0 $x1 $y1
    if {[Listed $net]} {
        Region $name $net [dict get $netCurrent $net] [LefName $layer] $axis $x0 $y0 $x1 $y1
    }
}

proc bias_block::LefName {layer} {
    return [dict get {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5
                      metal6 TopMetal1 via1 Via1 via2 Via2 via3 Via3 via4 Via4} $layer]
}

# via of LEVEL with square landing pads of SIZE, listed as one cut box and
# a pad on each metal
proc bias_block::Via {name net level x y size current} {
    set half  [/ $size 2.0]
    set inner [- $half 0.05]
    set lower metal$level
    set upper metal[+ $level 1]
    Paint $lower [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    Paint $upper [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    Paint via$level [- $x $inner] [- $y $inner] [+ $x $inner] [+ $y $inner]
    Cuts $name.via$level $net $current Via$level [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    foreach layer [list $lower $upper] {
        Region $name.$layer $net $current [LefName $layer] x [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    }
}

proc bias_block::IdleVia {name net level x y} {
    variable rules
    set half [/ [dict get $rules pad] 2.0]
    set cut  [/ [dict get $rules via_box] 2.0]
    Paint metal$level [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    Paint metal[+ $level 1] [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    Paint via$level [- $x $cut] [- $y $cut] [+ $x $cut] [+ $y $cut]
    Idle $name $net Metal$level,Via$level,Metal[+ $level 1] \
        [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# kit gencell with its origin on a point
proc bias_block::Device {generator name parameters x y {orient 0}} {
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
    return $cell
}

# Cell bounds and metal1 bounds of a gencell in its own frame, the metal1
# being the gate ring of a transistor.
proc bias_block::Measure {generator parameters} {
    variable cells
    variable measured
    set key [list $generator $parameters]
    if {[dict exists $measured $key]} {
        return [dict get $measured $key]
    }
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    }
    set cell [dict get $cells $key]
    pushstack $cell
    select top cell
    set bounds [select bbox]
    select clear
    select area metal1
    set metal [select bbox]
    select clear
    popstack
    set result [dict create bounds $bounds metal $metal]
    dict set measured $key $result
    return $result
}

proc bias_block::Mos {length fingers width} {
    return [list w $width l $length nf $fingers guard 0 conn_gates 1 \
        viagate 0 gate_ring 1 doports 0]
}

proc bias_block::Resistor {width length} {
    return [list w $width l $length guard 0 bar 0 doports 0]
}

# The kit generator puts a drain contact on the left of the first finger and
# alternates from there, so even stripes are drains.
proc bias_block::Stripes {length fingers} {
    variable gate_to_contact
    set pitch [+ $length [* 2 $gate_to_contact]]
    set stripes {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripes [* [- $j [/ $fingers 2.0]] $pitch] [expr {$j % 2 ? "source" : "drain"}]
    }
    return $stripes
}

# Magic writes rppd without EXTBlock (111/0), which the kit's deck needs over
# the whole resistor poly with 0.18 um to spare. A mask hint in the resistor
# cell makes Magic write it into the GDS.
proc bias_block::ExtBlock {cell} {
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
# Device list
# ---------------------------------------------------------------------------
proc bias_block::ReadList {path} {
    if {![file readable $path]} {
        error "cannot read device list $path"
    }
    set interpreter [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$interpreter eval $text} message]} {
        interp delete $interpreter
        error "cannot read device list $path: $message"
    }
    if {![$interpreter eval {info exists bias}]} {
        interp delete $interpreter
        error "device list $path sets no bias"
    }
    set bias [$interpreter eval {set bias}]
    interp delete $interpreter
    if {[catch {dict size $bias}]} {
        error "bias in $path is not a list of devices"
    }
    return $bias
}

# Each device must be one the script routes, with the same nodes, and every
# device of the topology must be in the list.
proc bias_block::CheckList {bias} {
    variable topology
    set known [dict create]
    foreach {name group nodes} $topology {
        dict set known $name [list $group $nodes]
    }
    foreach {name device} $bias {
        if {![dict exists $known $name]} {
            error "device $name is not in the bias block's topology"
        }
        foreach key {nodes model w l} {
            if {![dict exists $device $key]} {
                error "device $name has no $key"
            }
        }
        if {[string match sg13_* [dict get $device model]] && ![dict exists $device ng]} {
            error "device $name has no ng"
        }
        lassign [dict get $known $name] group nodes
        if {[dict get $device nodes] ne $nodes} {
            error "device $name has nodes {[dict get $device nodes]}, the layout routes {$nodes}"
        }
        set model [dict get $device model]
        if {$model ni {sg13_lv_nmos sg13_hv_nmos sg13_lv_pmos sg13_hv_pmos rppd cap_cmim}} {
            error "device $name is a $model, which the bias block does not draw"
        }
        set counts {rppd 3 cap_cmim 2}
        set expected [expr {[dict exists $counts $model] ? [dict get $counts $model] : 4}]
        if {[llength $nodes] != $expected} {
            error "device $name of model $model has [llength $nodes] nodes"
        }
        foreach key {ng w l} {
            if {![dict exists $device $key]} {
                continue
            }
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "device $name has $key $value"
            }
        }
    }
    foreach {name group nodes} $topology {
        if {![dict exists $bias $name]} {
            error "device $name of the topology is missing from the device list"
        }
    }
}

# DC current of each device and of each net
proc bias_block::Currents {bias} {
    variable currents
    variable supplies
    variable netCurrent
    set netCurrent [dict create]
    set deviceCurrent [dict create]
    foreach {name device} $bias {
        set current 0.0
        foreach {pattern value} $currents {
            if {[string match $pattern $name]} {
                set current $value
                break
            }
        }
        dict set deviceCurrent $name $current
        set nodes [dict get $device nodes]
        set terminals [expr {[dict get $device model] eq "rppd" ? [lrange $nodes 0 1] : [lreplace [lrange $nodes 0 2] 1 1]}]
        foreach net $terminals {
            if {![dict exists $netCurrent $net] || [dict get $netCurrent $net] < $current} {
                dict set netCurrent $net $current
            }
        }
    }
    foreach {net current} $supplies {
        dict set netCurrent $net $current
    }
    return $deviceCurrent
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
# A unit is one gencell instance. A device of many fingers is split into
# instances in parallel, each no wider than a row.
proc bias_block::Units {name device current} {
    variable rules
    variable gate_to_contact
    set model   [dict get $device model]
    set nodes   [dict get $device nodes]
    set fingers [expr {[dict exists $device ng] ? [dict get $device ng] : 1}]
    set width   [dict get $device w]
    set length  [dict get $device l]

    if {$model eq "rppd"} {
        set parameters [Resistor $width $length]
        set size [Measure rppd $parameters]
        lassign [dict get $size bounds] x0 y0 x1 y1
        return [list [dict create name $name device $name kind resistor generator rppd \
            parameters $parameters nodes $nodes current $current width $width length $length \
            across [- $y1 $y0] height [- $x1 $x0] bounds [dict get $size bounds]]]
    }

    if {$model eq "cap_cmim"} {
        set parameters [list w $width l $length doports 0]
        set size [Measure cap_cmim $parameters]
        lassign [dict get $size bounds] x0 y0 x1 y1
        return [list [dict create name $name device $name kind cap generator cap_cmim \
            parameters $parameters nodes $nodes current 0.0 width $width length $length \
            across [+ [- $x1 $x0] [dict get $rules cap_tab]] height [- $y1 $y0] \
            bounds [dict get $size bounds]]]
    }

    if {![string is integer -strict $fingers]} {
        error "device $name has ng $fingers, not a whole number"
    }
    set finger [Snap [expr {double($width) / $fingers}]]
    if {abs($finger * $fingers - $width) > 0.01 * $width} {
        error "device $name: $fingers fingers of $finger um do not make $width um"
    }
    set pitch [+ $length [* 2 $gate_to_contact]]
    set most [max 1 [int [/ [- [dict get $rules row_width] 2.0] $pitch]]]
    set count [expr {int(ceil(double($fingers) / $most))}]
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set part [expr {$fingers / $count + ($index < $fingers % $count ? 1 : 0)}]
        set parameters [Mos $length $part $finger]
        set size [Measure $model $parameters]
        lassign [dict get $size metal] x0 y0 x1 y1
        set unit [expr {$count > 1 ? "${name}_[+ $index 1]" : $name}]
        lappend units [dict create name $unit device $name kind mos generator $model \
            parameters $parameters nodes $nodes current [expr {$current * $part / double($fingers)}] \
            fingers $part finger $finger length $length \
            across [- $x1 $x0] height [- $y1 $y0] bounds [dict get $size bounds] \
            metal [dict get $size metal]]
    }
    return $units
}

# Units of the smaller devices of a group spread evenly among the larger.
proc bias_block::Interleave {lists} {
    set keyed {}
    foreach units $lists {
        set count [llength $units]
        set index 0
        foreach unit $units {
            lappend keyed [list [expr {($index + 0.5) / $count}] $unit]
            incr index
        }
    }
    return [lmap entry [lsort -real -index 0 $keyed] {lindex $entry 1}]
}

# rows of a group, as lists of units, each no wider than a row
proc bias_block::Rows {units} {
    variable rules
    set limit [dict get $rules row_width]
    set rows {}
    set row {}
    set used 0.0
    foreach unit $units {
        set span [+ [dict get $unit across] [Gap $unit]]
        if {[llength $row] > 0 && $used + $span > $limit} {
            lappend rows $row
            set row {}
            set used 0.0
        }
        lappend row $unit
        set used [+ $used $span]
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

proc bias_block::Gap {unit} {
    variable rules
    if {[dict get $unit kind] in {resistor cap}} {
        return [dict get $rules resistor_gap]
    }
    return [+ [dict get $rules device_gap] [dict get $rules tab]]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Places the units of a row with their centres on Y, left edge at X. Returns
# the pins, each {net x y width current name}, where a metal2 riser may
# start and go up to its track.
proc bias_block::PlaceRow {row x y} {
    variable rules
    set pins {}
    foreach unit $row {
        set x [+ $x [Gap $unit]]
        if {[dict get $unit kind] eq "resistor"} {
            set centre [Snap [+ $x [/ [dict get $unit across] 2.0]]]
            lappend pins {*}[PlaceResistor $unit $centre $y]
        } elseif {[dict get $unit kind] eq "cap"} {
            lassign [dict get $unit bounds] b0
            set centre [Snap [- $x $b0]]
            lappend pins {*}[PlaceCap $unit $centre $y]
        } else {
            lassign [dict get $unit metal] m0
            set centre [Snap [- $x $m0]]
            lappend pins {*}[PlaceMos $unit $centre $y]
        }
        set x [+ $x [dict get $unit across]]
    }
    return $pins
}

proc bias_block::PlaceMos {unit x y} {
    variable rules
    set name    [dict get $unit name]
    set length  [dict get $unit length]
    set fingers [dict get $unit fingers]
    set finger  [dict get $unit finger]
    lassign [dict get $unit nodes] drain gate source
    Device [dict get $unit generator] $name [dict get $unit parameters] $x $y

    # stripes up on metal2
    set half [/ $finger 2.0]
    set top  [- $half 0.03]
    set side [dict get $rules stripe_reach]
    set pins {}
    set index 0
    set current [dict get $unit current]
    foreach {offset role} [Stripes $length $fingers] {
        set net [expr {$role eq "drain" ? $drain : $source}]
        set column [+ $x $offset]
        set adjacent [expr {$index == 0 || $index == $fingers ? 1 : 2}]
        set stripe [expr {$current * $adjacent / double($fingers)}]
        set label $name.$role.$index
        Region $label $net $stripe Metal1,Metal2 y [- $column $side] [- $y $half] [+ $column $side] [+ $y $half]
        Cuts $label.cont $net $stripe Cont [- $column 0.2] [- $y $half] [+ $column 0.2] [+ $y $half]
        Cuts $label.via1 $net $stripe Via1 [- $column 0.2] [- $y $half] [+ $column 0.2] [+ $y $half]
        set riser [expr {$stripe >= [dict get $rules medium_current] ? [dict get $rules head_riser] : [dict get $rules riser]}]
        lappend pins [list $net $column [+ $y $top -0.1] $riser $stripe $label]
        incr index
    }

    # gate ring, with a tab and via on its west side
    lassign [dict get $unit metal] m0 n0 m1 n1
    set ring [list [+ $x $m0] [+ $y $n0] [+ $x $m1] [+ $y $n1]]
    lassign $ring left bottom right upper
    foreach {part layers box} [list south Metal1,Cont [list $left $bottom $right [+ $bottom 0.16]] \
                                    north Metal1,Cont [list $left [- $upper 0.16] $right $upper] \
                                    west  Metal1      [list $left $bottom [+ $left 0.16] $upper] \
                                    east  Metal1      [list [- $right 0.16] $bottom $right $upper]] {
        Idle $name.gate.$part $gate $layers {*}$box
    }
    set tab [dict get $rules tab]
    Paint metal1 [- $left $tab] [- $y 0.25] [+ $left 0.16] [+ $y 0.25]
    set column [- $left [- $tab 0.25]]
    IdleVia $name.gate.via $gate 1 $column $y
    Idle $name.gate.tab $gate Metal1 [- $left $tab] [- $y 0.25] [+ $left 0.16] [+ $y 0.25]
    lappend pins [list $gate $column $y [dict get $rules riser] 0.0 $name.gate]
    return $pins
}

# Resistors lie along the row, with a head at each end.
proc bias_block::PlaceResistor {unit x y} {
    variable rules
    set name   [dict get $unit name]
    set length [dict get $unit length]
    set width  [dict get $unit width]
    lassign [dict get $unit nodes] first second
    set cell [Device rppd $name [dict get $unit parameters] $x $y 90]
    ExtBlock $cell

    # Magic's 90 degree turn maps the cell's y onto the row's x.
    set reach [+ [/ $length 2.0] [dict get $rules head_reach]]
    set current [dict get $unit current]
    set across [+ [/ $width 2.0] 0.05]
    set pins {}
    foreach {net sign end} [list $first 1 a $second -1 b] {
        set column [+ $x [* $sign $reach]]
        set label $name.$end
        set inner [+ $x [* $sign [/ $length 2.0]]]
        set outer [+ $x [* $sign [+ $reach 0.21]]]
        Region $label $net $current Metal1,Metal2 x $inner [- $y $across] $outer [+ $y $across]
        Cuts $label.cont $net $current Cont $inner [- $y $across] $outer [+ $y $across]
        Cuts $label.via1 $net $current Via1 $inner [- $y $across] $outer [+ $y $across]
        set riser [expr {$current > [dict get $rules wide_head] ? [dict get $rules wide_riser] : [dict get $rules head_riser]}]
        lappend pins [list $net $column $y $riser $current $label]
    }
    return $pins
}

# A MIM cap's bottom plate (metal5) drops to metal2 inside its west rim, and
# its top plate (TopMetal1) leaves east on a tab past the rim to a stack of
# its own. Neither carries DC current.
proc bias_block::PlaceCap {unit x y} {
    variable rules
    set name [dict get $unit name]
    lassign [dict get $unit nodes] top bottom
    Device cap_cmim $name [dict get $unit parameters] $x $y
    lassign [dict get $unit bounds] x0 y0 x1 y1
    set pins {}

    # bottom plate
    set column [+ $x $x0 0.3]
    Idle $name.plate $bottom Metal5 [+ $x $x0] [+ $y $y0] [+ $x $x1] [+ $y $y1]
    foreach level {4 3 2} {
        IdleVia $name.bottom.$level $bottom $level $column $y
    }
    lappend pins [list $bottom $column $y [dict get $rules riser] 0.0 $name.bottom]

    # top plate
    set pad [/ [dict get $rules top_pad] 2.0]
    set column [+ $x $x1 [dict get $rules cap_space] $pad]
    set cut [/ [dict get $rules top_via] 2.0]
    Paint metal6 $x [- $y $pad] [+ $column $pad] [+ $y $pad]
    Paint metal5 [- $column 0.41] [- $y 0.41] [+ $column 0.41] [+ $y 0.41]
    Paint via5 [- $column $cut] [- $y $cut] [+ $column $cut] [+ $y $cut]
    Idle $name.tab $top TopMetal1,TopVia1,Metal5 $x [- $y $pad] [+ $column $pad] [+ $y $pad]
    foreach level {4 3 2} {
        IdleVia $name.top.$level $top $level $column $y
    }
    lappend pins [list $top $column $y [dict get $rules riser] 0.0 $name.top]
    return $pins
}

# Tap strip along a row, n+ in the well of a pmos row and p+ beside nmos,
# with its lead pin at the west end. The rings alone leave the middle of a
# wide group more than 20 um from a tie (LU.a, LU.b).
proc bias_block::Tap {name net x0 x1 y type} {
    Box $x0 [- $y 0.08] $x1 [+ $y 0.08]
    paint ${type}sc
    Box [- $x0 0.07] [- $y 0.15] [+ $x1 0.07] [+ $y 0.15]
    paint ${type}sd
    Paint metal1 [- $x0 0.05] [- $y 0.13] [+ $x1 0.05] [+ $y 0.13]
    Idle $name $net Metal1,Cont [- $x0 0.05] [- $y 0.13] [+ $x1 0.05] [+ $y 0.13]
    IdleVia $name.via $net 1 [+ $x0 0.2] $y
    return [list $net [+ $x0 0.2] $y [dict get $::bias_block::rules riser] 0.0 $name]
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
# Width of a net's tracks and trunks
proc bias_block::NetWidth {net} {
    variable rules
    variable netCurrent
    if {[dict exists $netCurrent $net] && [dict get $netCurrent $net] >= [dict get $rules heavy_current]} {
        return [dict get $rules heavy_width]
    }
    return [dict get $rules track_width]
}

# Tracks of one channel by the left-edge rule, as {net x0 x1 width} lists,
# one list a track, bottom up.
proc bias_block::Tracks {pins trunks} {
    variable rules
    set reach [dict get $rules track_reach]
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
        }
        lassign [dict get $spans $net] low high
        dict set spans $net [list [min $low $x] [max $high $x]]
    }
    set intervals {}
    foreach {net span} $spans {
        lassign $span low high
        if {[dict exists $trunks $net]} {
            set column [dict get $trunks $net]
            set low  [min $low $column]
            set high [max $high $column]
        }
        set width [NetWidth $net]
        lappend intervals [list $net [- $low $reach [/ $width 2.0]] [+ $high $reach [/ $width 2.0]] $width]
    }

    # heavy nets first, each on a track of its own
    set tracks {}
    set apart [dict get $rules track_apart]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high width
        set placed 0
        if {$width == [dict get $rules track_width]} {
            for {set index 0} {$index < [llength $tracks]} {incr index} {
                set track [lindex $tracks $index]
                lassign [lindex $track end] - - end trackWidth
                if {$trackWidth == $width && $end + $apart <= $low} {
                    lset tracks $index [linsert $track end $interval]
                    set placed 1
                    break
                }
            }
        }
        if {!$placed} {
            lappend tracks [list $interval]
        }
    }
    return $tracks
}

# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
# Draws the rows of one group from BASE up, with a channel over each row.
# Returns {top pinsByNet trackRecords}.
proc bias_block::Group {name rows base left trunks} {
    variable rules
    set generator [dict get [lindex $rows 0 0] generator]
    set pmos [string match *pmos* $generator]
    set nmos [string match *nmos* $generator]
    set records {}
    set y $base
    set rowIndex 0
    foreach row $rows {
        incr rowIndex

        # centre line from the tallest cell
        set below 0.0
        set above 0.0
        set metalAbove 0.0
        foreach unit $row {
            lassign [UnitBounds $unit] - b0 - b1
            set below [max $below [- $b0]]
            set above [max $above $b1]
            set metalAbove [max $metalAbove [/ [dict get $unit height] 2.0]]
        }
        set centre [Snap [+ $y $below]]
        set pins [PlaceRow $row $left $centre]
        set rowRight [RowRight $row $left]
        set top [+ $centre $above]

        # Tap strip over each transistor row, in a well over a pmos row. The
        # strip lies under the channel's tracks, which touch no Metal1.
        set strip [Snap [+ $centre $metalAbove [dict get $rules tap_rise]]]
        set start [- $left [dict get $rules tap_lead]]
        set clear $top
        if {$pmos} {
            set bulk [lindex [dict get [lindex $row 0] nodes] 3]
            lappend pins [Tap $name.ntap.$rowIndex $bulk $start $rowRight $strip n]
            set margin [dict get $rules well_margin]
            Paint nwell [- $start $margin] [- $centre $below] [+ $rowRight $margin] [+ $strip $margin]
        }
        if {$nmos} {
            lappend pins [Tap $name.ptap.$rowIndex vss $start $rowRight $strip p]
        }
        if {$pmos || $nmos} {
            set clear [+ $strip [dict get $rules tap_rise] [dict get $rules row_gap]]
        }

        # tracks, bottom up
        set channel [+ $top [dict get $rules channel_rise]]
        set tracks [Tracks $pins $trunks]
        set space [dict get $rules track_space]
        set at $channel
        foreach track $tracks {
            set width [lindex $track 0 3]
            set middle [Snap [+ $at [/ $width 2.0]]]
            foreach interval $track {
                lassign $interval net low high
                Wire $name.$rowIndex.$net.track $net metal3 x $low [- $middle [/ $width 2.0]] $high [+ $middle [/ $width 2.0]]
                lappend records [list $net $low $high $middle $width]
                foreach pin $pins {
                    lassign $pin pinNet column start riser current label
                    if {$pinNet eq $net} {
                        Riser $label $net $column $start $middle $width $riser $current
                    }
                }
            }
            set at [+ $at $width $space]
        }
        set y [max [+ $at [dict get $rules channel_clear] [- $space] [dict get $rules row_gap]] $clear]
    }
    return [list $y $records]
}

proc bias_block::UnitBounds {unit} {
    lassign [dict get $unit bounds] x0 y0 x1 y1
    if {[dict get $unit kind] eq "resistor"} {
        return [list $y0 [- $x1] $y1 [- $x0]]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc bias_block::RowRight {row left} {
    set x $left
    foreach unit $row {
        set x [+ $x [Gap $unit] [dict get $unit across]]
    }
    return $x
}

# metal2 riser from a pin to its track, with the via2 row under the track.
# A tie strip's lead may lie above its track and run down to it.
proc bias_block::Riser {name net x start middle width riser current} {
    set half [/ $riser 2.0]
    set low  [min $start [- $middle [/ $width 2.0]]]
    set high [max $start [+ $middle [/ $width 2.0]]]
    Paint metal2 [- $x $half] $low [+ $x $half] $high
    if {$current > 0} {
        Region $name.riser $net $current Metal2 y [- $x $half] $low [+ $x $half] $high
    } else {
        Idle $name.riser $net Metal2 [- $x $half] $low [+ $x $half] $high
    }
    set cut [- [/ $width 2.0] 0.05]
    Paint via2 [- $x $half] [- $middle $cut] [+ $x $half] [+ $middle $cut]
    Cuts $name.via2 $net $current Via2 [- $x $half] [- $middle $cut] [+ $x $half] [+ $middle $cut]
}

# ptap ring on its centre line, a substrate tie on vss
proc bias_block::GuardRing {name ring} {
    Box {*}$ring
    sg13g2::subconn_guard_draw
    lassign $ring x0 y0 x1 y1
    set side 0.3
    Idle $name.south vss Metal1,Cont [- $x0 $side] [- $y0 $side] [+ $x1 $side] [+ $y0 $side]
    Idle $name.north vss Metal1,Cont [- $x0 $side] [- $y1 $side] [+ $x1 $side] [+ $y1 $side]
    Idle $name.west  vss Metal1,Cont [- $x0 $side] [- $y0 $side] [+ $x0 $side] [+ $y1 $side]
    Idle $name.east  vss Metal1,Cont [- $x1 $side] [- $y0 $side] [+ $x1 $side] [+ $y1 $side]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# A net whose pins lie in more than one channel, or that is a port, gets a
# metal4 trunk. Trunks sit near the middle of their pins, apart by their
# widths.
proc bias_block::Trunks {layout right} {
    variable rules
    variable ports
    set channels [dict create]
    set sums [dict create]
    foreach {key pins} $layout {
        foreach pin $pins {
            lassign $pin net x
            dict set channels $net $key 1
            dict lappend sums $net $x
        }
    }
    set wanted {}
    foreach {net keys} $channels {
        if {[dict size $keys] > 1 || [dict exists $ports $net]} {
            set xs [dict get $sums $net]
            lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]]
        }
    }
    foreach {net side} $ports {
        if {![dict exists $channels $net] && $net ne "vss"} {
            error "port $net has no device pin"
        }
        if {$net eq "vss" && ![dict exists $channels vss]} {
            lappend wanted [list vss [/ $right 2.0]]
        }
    }

    variable blocked
    set space [dict get $rules trunk_space]
    set columns [dict create]
    set last -1e9
    set lastWidth 0.0
    foreach entry [lsort -real -index 1 $wanted] {
        lassign $entry net x
        set width [max [NetWidth $net] [dict get $rules pad]]
        set x [max $x [+ $last [/ $lastWidth 2.0] $space [/ $width 2.0]] [+ [dict get $rules edge] 1.0]]
        set moved 1
        while {$moved} {
            set moved 0
            foreach span $blocked {
                lassign $span low high
                if {$x - $width / 2.0 - $space < $high && $x + $width / 2.0 + $space > $low} {
                    set x [+ $high $space [/ $width 2.0]]
                    set moved 1
                }
            }
        }
        set x [Snap $x]
        dict set columns $net $x
        set last $x
        set lastWidth $width
    }
    return $columns
}

# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
proc bias_block::BiasBlock {bias} {
    variable rules
    variable groups
    variable interleaved
    variable topology
    variable ports
    variable nets
    variable pins
    cellname rename (UNNAMED) bias_block

    CheckList $bias
    set deviceCurrent [Currents $bias]

    # units and rows of each group
    set grouped [dict create]
    foreach group $groups {
        dict set grouped $group {}
    }
    foreach {name group nodes} $topology {
        dict lappend grouped $group [Units $name [dict get $bias $name] [dict get $deviceCurrent $name]]
    }
    set plan [dict create]
    foreach group $groups {
        set lists [dict get $grouped $group]
        if {[llength $lists] == 0} {
            continue
        }
        if {$group in $interleaved} {
            set units [Interleave $lists]
        } else {
            set units [concat {*}$lists]
        }

        # lv and hv transistors on rows of their own
        set kinds [dict create]
        foreach unit $units {
            dict lappend kinds [dict get $unit generator] $unit
        }
        set rows {}
        foreach {kind members} $kinds {
            lappend rows {*}[Rows $members]
        }
        dict set plan $group $rows
    }

    # A first pass places the rows without tracks to find each net's
    # channels and the middle of its pins, which set the trunks.
    set clear [dict get $rules ring_clear]
    set left  [+ [dict get $rules edge] 0.0]
    set inner [+ $left $clear 3.0]
    set right 0.0
    set layout [dict create]
    foreach {group rows} $plan {
        set index 0
        foreach row $rows {
            incr index
            set pinsOfRow [ProbeRow $row $inner]
            dict set layout $group.$index $pinsOfRow
            set right [max $right [RowRight $row $inner]]
        }
    }
    set trunks [Trunks $layout $right]
    foreach {net x} $trunks {
        set right [max $right $x]
    }
    set right [+ $right 1.0]

    # groups from the bottom up, each in its own ring
    set y [+ [dict get $rules edge] $clear 0.5]
    set records {}
    set rings {}
    foreach group [lreverse [dict keys $plan]] {
        set base $y
        lassign [Group $group [dict get $plan $group] $base $inner $trunks] top groupRecords
        lappend records {*}$groupRecords
        set ring [list [- $inner $clear 3.0] [- $base $clear 0.5] [+ $right $clear] [+ $top $clear]]
        GuardRing ring.$group $ring
        lappend rings $group $ring
        set y [+ [lindex $ring 3] [dict get $rules ring_gap] $clear 0.5]
    }
    set bottom [- [lindex $rings 1 1] [dict get $rules edge]]
    set topEdge [+ [lindex $rings end 3] [dict get $rules edge]]

    # trunks over every track of their net, out to the port side
    foreach {net x} $trunks {
        set ys {}
        foreach record $records {
            lassign $record recordNet low high middle
            if {$recordNet eq $net} {
                lappend ys $middle
            }
        }
        if {$net eq "vss"} {
            foreach {group ring} $rings {
                lappend ys [lindex $ring 3]
            }
        }
        if {[dict exists $ports $net]} {
            lappend ys [expr {[dict get $ports $net] eq "top" ? $topEdge : $bottom}]
        }
        set low [min {*}$ys]
        set high [max {*}$ys]
        set width [NetWidth $net]
        set half [/ $width 2.0]
        Wire trunk.$net $net metal4 y [- $x $half] [- $low $half] [+ $x $half] [+ $high $half]
        foreach record $records {
            lassign $record recordNet low high middle trackWidth
            if {$recordNet eq $net} {
                TrunkVia trunk.$net.[Snap $middle] $net $x $middle [min $width $trackWidth]
            }
        }
        if {[dict exists $ports $net]} {
            set end [expr {[dict get $ports $net] eq "top" ? $topEdge : $bottom}]
            lappend pins $net [list metal4 $x $end $width [dict get $ports $net]]
        }
    }

    # each ring joins vss where the vss trunk crosses its north side
    set x [dict get $trunks vss]
    foreach {group ring} $rings {
        set y [lindex $ring 3]
        Paint metal1 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
        foreach level {1 2 3} {
            IdleVia ring.$group.join.$level vss $level $x $y
        }
    }

    # net lines at a point of each listed net's first track
    variable netCurrent
    set seen [dict create]
    foreach record $records {
        lassign $record net low high middle
        if {[Listed $net] && ![dict exists $seen $net]} {
            dict set seen $net 1
            lappend nets [list net $net [Share [dict get $netCurrent $net]] Metal3 [Snap [/ [+ $low $high] 2.0]] $middle]
        }
    }
    return [list [lindex $rings 0] $bottom $topEdge $right]
}

# pins of a row placed at the origin, for the trunk plan
proc bias_block::ProbeRow {row left} {
    variable rules
    variable blocked
    set pins {}
    set x $left
    foreach unit $row {
        set x [+ $x [Gap $unit]]

        # a cap's stacks pass through metal4, where no trunk may run
        if {[dict get $unit kind] eq "cap"} {
            lassign [dict get $unit bounds] x0 - x1
            set centre [- $x $x0]
            set top [+ $centre $x1 [dict get $rules cap_space] [/ [dict get $rules top_pad] 2.0]]
            lappend blocked [list [+ $centre $x0 0.05] [+ $centre $x0 0.55]] [list [- $top 0.25] [+ $top 0.25]]
        }
        set centre [+ $x [/ [dict get $unit across] 2.0]]
        set last [expr {[string match *pmos* [dict get $unit generator]] ? 3 : 2}]
        foreach net [lsort -unique [lrange [dict get $unit nodes] 0 $last]] {
            lappend pins [list $net $centre]
        }
        set x [+ $x [dict get $unit across]]
    }
    return $pins
}

# via3 between a track and its trunk, as many cuts as the wider of the two
# allows. On a narrow track of a net with some current the pads stretch
# along the track to take two cuts.
proc bias_block::TrunkVia {name net x y width} {
    variable rules
    variable netCurrent
    set current [expr {[dict exists $netCurrent $net] ? [dict get $netCurrent $net] : 0.0}]
    set high [max $width 0.5]
    set long $high
    if {$current >= [dict get $rules medium_current] && $high < [dict get $rules long_via]} {
        set long [dict get $rules long_via]
    }
    set half [/ $long 2.0]
    set rise [/ $high 2.0]
    Paint metal3 [- $x $half] [- $y $rise] [+ $x $half] [+ $y $rise]
    Paint metal4 [- $x $half] [- $y $rise] [+ $x $half] [+ $y $rise]
    Paint via3 [- $x $half -0.1] [- $y $rise -0.1] [+ $x $half -0.1] [+ $y $rise -0.1]
    Cuts $name.via3 $net $current Via3 [- $x $half] [- $y $rise] [+ $x $half] [+ $y $rise]
    Region $name.metal3 $net $current Metal3 x [- $x $half] [- $y $rise] [+ $x $half] [+ $y $rise]
    Region $name.metal4 $net $current Metal4 y [- $x $half] [- $y $rise] [+ $x $half] [+ $y $rise]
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

# Magic ends a batch script that stops on an error with status 0, so every
# step is caught and a failure exits with status 1.
if {[catch {
    set bias [bias_block::ReadList [file join $build bias_block.tcl]]
} message]} {
    puts stderr "bias_block.tcl: $message"
    exit 1
}
if {[catch {
    foreach view {bias_block.mag bias_block.gds bias_block.paths bias_block.pins} {
        file delete [file join $build $view]
    }
    cd $build
    bias_block::BiasBlock $bias
    select top cell
    writeall force
    gds write bias_block.gds
    bias_block::WritePaths bias_block.paths
    bias_block::WritePins bias_block.pins
} message]} {
    puts stderr "bias_block.tcl: $message"
    if {[info exists env(LAYOUT_TRACE)]} {
        puts stderr $::errorInfo
    }
    exit 1
}
exit 0
