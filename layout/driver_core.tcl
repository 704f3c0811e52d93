# ---------------------------------------------------------------------------
# driver_core.tcl  top cell of the RF core and its bias block
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc after rf_core.tcl and
# bias_block.tcl, in the build folder that PUTSIZER_BUILD names.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval driver_core {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}

    # project rules in um
    variable rules [dict create \
        block_gap      10.0  \
        level_pitch    1.2   \
        wire           0.4   \
        heavy_wire     1.0   \
        pad            0.5   \
        via_box        0.3   \
        side_clear     3.0   \
        drop_offset    3.0   \
        top_wire       1.64  \
        top_via        0.62  \
        half_current   12.5  \
    ]

    # ports in the schematic's order, then the inner nets
    variable ports  {inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0}
    variable inner  {xp xn vcas vlin vbcs}

    # DC current of the joined nets in mA. The bias block lists vbcs and vcas
    # for its own legs, but their wires to the core reach only gates and a
    # capacitor, so those carry no DC current.
    variable currents {vss 0.7}
    variable idle     {vbcs vcas}

    # layers of the core's own metal on the idle nets
    variable coreLayers {
        vbcs Metal1,Cont,Via1,Metal2
        vcas Metal1,Cont,Via1,Metal2,Via2,Metal3,Via3,Metal4,Via4,Metal5,TopVia1,TopMetal1
    }

    variable nets     {}
    variable elements {}
    variable drawn    {}
}

# ---------------------------------------------------------------------------
# Current paths
# ---------------------------------------------------------------------------
proc driver_core::Share {net} {
    variable rules
    variable currents
    return [expr {[dict get $currents $net] / [dict get $rules half_current]}]
}

proc driver_core::Region {name net layers axis x0 y0 x1 y1} {
    variable elements
    variable currents
    variable idle
    if {[dict exists $currents $net]} {
        lappend elements [list region $name $net [Share $net] $layers $axis {*}[Corners $x0 $y0 $x1 $y1]]
    } elseif {$net in $idle} {
        lappend elements [list idle $name $net 0 $layers - {*}[Corners $x0 $y0 $x1 $y1]]
    }
}

proc driver_core::Cuts {name net layer x0 y0 x1 y1} {
    variable elements
    variable currents
    variable idle
    if {[dict exists $currents $net]} {
        lappend elements [list cuts $name $net [Share $net] $layer - {*}[Corners $x0 $y0 $x1 $y1]]
    } elseif {$net in $idle} {
        lappend elements [list idle $name $net 0 $layer - {*}[Corners $x0 $y0 $x1 $y1]]
    }
}

proc driver_core::LefName {layer} {
    return [dict get {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5
                      metal6 TopMetal1} $layer]
}

proc driver_core::Wire {name net layer x0 y0 x1 y1} {
    variable drawn
    Paint $layer $x0 $y0 $x1 $y1
    lappend drawn [list $net $layer {*}[Corners $x0 $y0 $x1 $y1]]
    set axis [expr {abs($x1 - $x0) >= abs($y1 - $y0) ? "x" : "y"}]
    Region $name $net [LefName $layer] $axis $x0 $y0 $x1 $y1
}

# via between LEVEL and the next metal, with square pads of SIZE
proc driver_core::Via {name net level x y size} {
    set half  [/ $size 2.0]
    set lower metal$level
    set upper metal[+ $level 1]
    Paint $lower [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    Paint $upper [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    set inner [- $half 0.05]
    Paint via$level [- $x $inner] [- $y $inner] [+ $x $inner] [+ $y $inner]
    Cuts $name.via$level $net Via$level [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    foreach layer [list $lower $upper] {
        Region $name.$layer $net [LefName $layer] x [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    }
}

# Pin or label on a small pad of top-cell metal over the subcell's own
proc driver_core::Label {name layer x y {index {}}} {
    Paint $layer [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    label $name c $layer
    if {$index ne {}} {
        select area label
        port make $index
        select clear
    }
}

# ---------------------------------------------------------------------------
# Views of the two blocks
# ---------------------------------------------------------------------------
# labels of a .mag file, as {name {layer x y}} in um
proc driver_core::MagLabels {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        error "$path has no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set labels [dict create]
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^[rf]label (\S+)(?: \S+)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        dict set labels $name [list $layer [expr {($x0 + $x1) / 2.0 * $unit}] [expr {($y0 + $y1) / 2.0 * $unit}]]
    }
    return $labels
}

proc driver_core::BlockPins {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set pins [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^pin\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name layer x y width side]} {
            dict set pins $name [dict create layer $layer x $x y $y width $width side $side]
        }
    }
    close $channel
    return $pins
}

# element list of a block moved by DX, DY, without the net lines in DROP
proc driver_core::BlockPaths {path dx dy drop} {
    variable nets
    variable elements
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        switch -- [lindex $fields 0] {
            net {
                lassign $fields kind name share layer x y
                if {$name ni $drop} {
                    lappend nets [list $kind $name $share $layer [+ $x $dx] [+ $y $dy]]
                }
            }
            default {
                lassign $fields kind name net share layers axis x0 y0 x1 y1
                lappend elements [list $kind $name $net $share $layers $axis \
                    [+ $x0 $dx] [+ $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]]
            }
        }
    }
    close $channel
}

proc driver_core::WritePaths {path} {
    variable nets
    variable elements
    ::draw::WritePaths $path driver_core.tcl $nets $elements
}

# Magic saves the EXTBlock mask hint of a resistor cell without its value,
# so the hint is set again on every rppd cell before the GDS is written.
proc driver_core::ExtBlock {} {
    foreach cell [cellname list allcells] {
        if {![string match rppd_* $cell]} {
            continue
        }
        pushstack $cell
        select top cell
        units internal
        set grow [expr {round(0.18 / 0.005)}]
        lassign [box values] x0 y0 x1 y1
        property MASKHINTS_EXTBLOCK [list [- $x0 $grow] [- $y0 $grow] [+ $x1 $grow] [+ $y1 $grow]]
        units microns
        popstack
    }
}

# bounding box of a loaded cell in um
proc driver_core::Bounds {cell} {
    load $cell
    select top cell
    set bounds [select bbox]
    select clear
    return $bounds
}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
proc driver_core::DriverCore {build} {
    variable rules
    variable ports
    variable inner
    variable nets

    set core [MagLabels [file join $build rf_core.mag]]
    set pins [BlockPins [file join $build bias_block.pins]]
    foreach name {inp inn outp outn vss vbcs vcas vlin xp xn} {
        if {![dict exists $core $name]} {
            error "rf_core.mag has no label $name"
        }
    }
    foreach name {vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0 vbcs vcas vlin} {
        if {![dict exists $pins $name]} {
            error "bias_block.pins has no pin $name"
        }
    }
    lassign [Bounds rf_core] cx0 cy0 cx1 cy1
    lassign [Bounds bias_block] bx0 by0 bx1 by1

    # bias block centred under the core, its top edge a routing gap below
    set dx [Snap [- [/ [+ $cx0 $cx1] 2.0] [/ [+ $bx0 $bx1] 2.0]]]
    set dy [Snap [- $cy0 [dict get $rules block_gap] $by1]]
    load driver_core
    box values 0 0 0 0
    getcell rf_core child 0 0
    identify core
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell bias_block child 0 0
    identify bias

    BlockPaths [file join $build rf_core.paths] 0 0 {}
    BlockPaths [file join $build bias_block.paths] $dx $dy {vss}

    # routes through the gap, one level each
    set gapBottom [+ $by1 $dy]
    set level [+ $gapBottom 1.5]
    set pitch [dict get $rules level_pitch]
    set wire  [/ [dict get $rules wire] 2.0]
    set pad   [dict get $rules pad]

    # vlin up the centre line to the cold FET's gate wire
    lassign [dict get $core vlin] - vx vy
    set pin [dict get $pins vlin]
    set x [+ [dict get $pin x] $dx]
    Route vlin $x [+ [dict get $pin y] $dy] $level $vx $vy
    set vlinPoint [list metal4 $vx [+ $level 0.5]]
    set level [+ $level $pitch]

    # vbcs up to the feed resistors' wire on metal2
    lassign [dict get $core vbcs] - gx gy
    set pin [dict get $pins vbcs]
    set x [+ [dict get $pin x] $dx]
    set column [expr {$x < $gx ? $gx - [dict get $rules drop_offset] : $gx + [dict get $rules drop_offset]}]
    Route vbcs $x [+ [dict get $pin y] $dy] $level $column $gy
    Via vbcs.drop.3 vbcs 3 $column $gy $pad
    Via vbcs.drop.2 vbcs 2 $column $gy $pad
    set vbcsPoint [list metal4 $column [+ $level 0.5]]
    set level [+ $level $pitch]

    # vcas round the east side of the core to the cascode gate stack
    lassign [dict get $core vcas] - ax ay
    set stack [+ $ay 0.6]
    set pin [dict get $pins vcas]
    set x [+ [dict get $pin x] $dx]
    set east [+ $cx1 [dict get $rules side_clear]]
    Route vcas $x [+ [dict get $pin y] $dy] $level $east $stack
    Wire vcas.over vcas metal4 $ax [- $stack $wire] [+ $east $wire] [+ $stack $wire]
    set vcasPoint [list metal4 [+ $ax 3.0] $stack]

    # vss on TopMetal1 across the gap and up the centre line to the CS source
    # plate
    lassign [dict get $core vss] - sx sy
    set pin [dict get $pins vss]
    set x [+ [dict get $pin x] $dx]
    set heavy [dict get $rules heavy_wire]
    set half [/ [dict get $rules top_wire] 2.0]
    set foot [+ $level $pitch 0.5]
    Wire vss.trunk vss metal4 [- $x 0.5] [+ [dict get $pin y] $dy] [+ $x 0.5] [+ $foot 0.5]
    Via vss.foot vss 4 $x $foot $heavy
    set cut [/ [dict get $rules top_via] 2.0]
    Paint via5 [- $x $cut] [- $foot $cut] [+ $x $cut] [+ $foot $cut]
    Wire vss.foot.pad vss metal6 [- $x $half] [- $foot $half] [+ $x $half] [+ $foot $half]
    Cuts vss.foot.topvia1 vss TopVia1 [- $x $half] [- $foot $half] [+ $x $half] [+ $foot $half]
    if {abs($x - $sx) > $half} {
        Wire vss.across vss metal6 $x [- $foot $half] $sx [+ $foot $half]
    }
    Wire vss.riser vss metal6 [- $sx $half] [- $foot $half] [+ $sx $half] [+ $sy 0.5]

    # the core's own metal on the idle nets
    variable coreLayers
    variable elements
    foreach {net layers} $coreLayers {
        lappend elements [list idle core.$net $net 0 $layers - {*}[Corners $cx0 $cy0 $cx1 $cy1]]
    }

    variable drawn

    # The columns of the bias block's pins are not known in advance, so
    # wires of two nets that come too close stop the run.
    foreach first $drawn {
        foreach second $drawn {
            lassign $first net layer ax0 ay0 ax1 ay1
            lassign $second other otherLayer bx0 by0 bx1 by1
            if {$net ne $other && $layer eq $otherLayer &&
                $ax0 < $bx1 + 0.5 && $bx0 < $ax1 + 0.5 && $ay0 < $by1 + 0.5 && $by0 < $ay1 + 0.5} {
                error "the $net and $other wires on $layer come within 0.5 um"
            }
        }
    }

    # ports in order, then the inner nets
    set index 0
    foreach name $ports {
        incr index
        if {[dict exists $core $name]} {
            lassign [dict get $core $name] layer x y
        } else {
            set pin [dict get $pins $name]
            set layer [dict get $pin layer]
            set x [+ [dict get $pin x] $dx]
            set y [+ [dict get $pin y] $dy [expr {[dict get $pin side] eq "top" ? -0.2 : 0.2}]]
        }
        Label $name $layer $x $y $index
    }
    foreach name {xp xn} {
        Label $name {*}[dict get $core $name]
    }
    Label vcas {*}$vcasPoint
    Label vlin {*}$vlinPoint
    Label vbcs {*}$vbcsPoint
    return [list $dx $dy]
}

# metal4 up from a bias pin to LEVEL, metal3 across, metal4 up to the core
proc driver_core::Route {net x bottom level column top} {
    variable rules
    set wire [/ [dict get $rules wire] 2.0]
    set pad  [dict get $rules pad]
    Wire $net.rise $net metal4 [- $x $wire] [- $bottom $wire] [+ $x $wire] [+ $level $wire]
    if {abs($column - $x) > 0.001} {
        Via $net.turn.0 $net 3 $x $level $pad
        Wire $net.across $net metal3 $x [- $level $wire] $column [+ $level $wire]
        Via $net.turn.1 $net 3 $column $level $pad
    }
    Wire $net.up $net metal4 [- $column $wire] [- $level $wire] [+ $column $wire] [+ $top $wire]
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
    foreach view {driver_core.mag driver_core.gds driver_core.paths} {
        file delete [file join $build $view]
    }
    cd $build
    addpath $build
    driver_core::DriverCore $build
    load driver_core
    select top cell
    save driver_core
    driver_core::ExtBlock
    load driver_core
    gds write driver_core.gds
    driver_core::WritePaths driver_core.paths
} message]} {
    puts stderr "driver_core.tcl: $message"
    if {[info exists env(LAYOUT_TRACE)]} {
        puts stderr $::errorInfo
    }
    exit 1
}
exit 0
