# ---------------------------------------------------------------------------
# check_guard.tcl  ptap guard ring check of every transistor
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. GUARD_LAYOUT names the GDS to
# check (default build/base/rf_core.gds). Every transistor, at any depth of
# the hierarchy, must sit inside a closed ptap ring, which extraction cannot
# see.

set gates  nmos,hvnmos,pmos,hvpmos
set ptap   psd,psc,hvpsd,hvpsc
set filler ndiff

proc fail {message} {
    puts "check_guard: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Magic reads a cut or garbled GDS with warnings only, so the records that
# open and close a library are checked first.
proc readLayout {layout} {
    if {![file readable $layout]} {
        error "cannot read $layout"
    }
    set channel [open $layout r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    if {[string range $data 0 3] ne "\x00\x06\x00\x02" || ![regexp {\x00\x04\x04\x00\x00*$} $data]} {
        error "$layout is not a whole GDS library"
    }

    gds read $layout
    set top [lsearch -all -inline -not -exact [cellname list topcells] "(UNNAMED)"]
    if {[llength $top] != 1} {
        error "no single top cell in $layout"
    }
    return $top
}

# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
# Own gate paint of a cell and its instances, as {paint {instance cell ...}}.
# Magic lists an array by an escaped name that has no cell behind it, so an
# array stops the check. Select area also takes paint from expanded
# subcells, so they are closed before the gate layers are selected.
proc contents {cell} {
    global gates
    load $cell
    select top cell
    set instances {}
    foreach instance [instance list children] {
        set child [instance list celldef $instance]
        if {$child eq {}} {
            error "cannot resolve instance [string map {\\ {}} $instance] in cell $cell (arrays are not checked)"
        }
        lappend instances $instance $child
    }

    expand
    unexpand
    select area $gates
    set paint [expr {[llength [lindex [what -list] 0]] > 0}]
    select clear
    return [list $paint $instances]
}

# A transistor is an instance, at any depth, of a leaf cell with gate paint,
# named by its instance path. Gate paint in the top cell or beside instances
# in one cell stops the check, because no instance box stands for that one
# device.
proc walk {cell path known} {
    upvar 1 $known cells
    if {![dict exists $cells $cell]} {
        dict set cells $cell [contents $cell]
    }
    lassign [dict get $cells $cell] paint instances
    if {$paint && $path eq {}} {
        error "gate paint in top cell $cell"
    }
    if {$paint && [llength $instances] > 0} {
        error "gate paint beside instances in cell $cell"
    }
    if {$paint} {
        return [list $path]
    }

    set paths {}
    foreach {instance child} $instances {
        lappend paths {*}[walk $child [string trimleft $path/$instance /] cells]
    }
    return $paths
}

# Returns instance paths and their boxes in top-cell coordinates.
proc transistors {top} {
    set cells [dict create]
    set paths [walk $top {} cells]

    load $top
    set devices {}
    foreach path $paths {
        select cell $path
        if {[llength [lindex [what -list] 2]] != 1} {
            error "cannot select instance $path"
        }
        lappend devices $path [select bbox]
        select clear
    }
    return $devices
}

# ---------------------------------------------------------------------------
# Ring test
# ---------------------------------------------------------------------------
# Only the ptap is kept, and a filler of the same plane fills the rest. A
# transistor whose filler region reaches the outer margin has no closed ring
# around it.
proc unguarded {top devices} {
    global ptap filler
    load $top
    flatten guard_flat
    load guard_flat
    select top cell
    box grow c 1um
    set outer [box values]
    erase *,-$ptap

    # filler with the ptap left out
    load guard_space
    box values {*}$outer
    paint $filler
    box values 0 0 0 0
    dump guard_flat child 0 0 parent 0 0
    box values {*}$outer
    erase $ptap

    # Region selection joins tiles across edges only, so two arms that meet
    # at one corner point would still close a ring. The filler is grown by
    # one grid unit in all nine directions, which opens such points and
    # leaves every ring of the least diffusion width closed.
    load guard_fill
    foreach dx {-1 0 1} {
        foreach dy {-1 0 1} {
            box values 0 0 0 0
            dump guard_space child 0 0 parent $dx $dy
        }
    }
    select top cell
    set frame [box values]

    set missing {}
    foreach {instance bounds} $devices {
        lassign $bounds x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        box values $x $y $x $y
        select region $filler
        if {[llength [lindex [what -list] 0]] == 0} {
            error "centre of $instance lies on ptap, its ring is undecided"
        }
        if {[select bbox] eq $frame} {
            lappend missing $instance
        }
        select clear
    }
    return $missing
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
# Magic ends a batch script that stops on an error with status 0, so every
# step is caught and a failure exits with status 1. Magic works in internal
# grid units here, so the ring test can shift by exactly one.
set root [file dirname [file dirname [file normalize [info script]]]]
set layout [file join $root build base rf_core.gds]
if {[info exists env(GUARD_LAYOUT)]} {
    set layout [file normalize $env(GUARD_LAYOUT)]
}

if {[catch {
    units internal
    set top [readLayout $layout]
    set devices [transistors $top]
    set count [expr {[llength $devices] / 2}]
    if {$count == 0} {
        error "no transistor in $layout"
    }
    set missing [unguarded $top $devices]
} message]} {
    fail $message
}

foreach instance $missing {
    puts "guard ring missing: $instance"
}
if {[llength $missing] > 0} {
    fail "[llength $missing] of $count transistors lack a closed ptap ring"
}
puts "check_guard: $count transistors inside closed ptap rings"
exit 0
