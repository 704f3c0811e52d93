# ---------------------------------------------------------------------------
# check_guard.tcl  ptap guard ring check of every transistor
# ---------------------------------------------------------------------------
# Run in batch Magic with the kit's magicrc. GUARD_LAYOUT names the GDS to
# check (default build/base/rf_core.gds). Each transistor instance of the
# top cell must sit inside a closed ptap ring, which extraction cannot see.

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
# A transistor is an instance of a child cell that holds gate layers. The
# instances are listed before any child is loaded, because loading a cell
# adds its window use to the list. Returns instance names and boxes.
proc transistors {top} {
    global gates
    load $top
    set uses [dict create]
    foreach cell [cellname list children $top] {
        dict set uses $cell [cellname list instances $cell]
    }

    set devices {}
    dict for {cell instances} $uses {
        load $cell
        select top cell
        select area $gates
        set found [llength [lindex [what -list] 0]]
        select clear
        load $top
        if {!$found} {
            continue
        }
        foreach instance $instances {
            select cell $instance
            lappend devices $instance [select bbox]
            select clear
        }
    }
    return $devices
}

# ---------------------------------------------------------------------------
# Ring test
# ---------------------------------------------------------------------------
# Only the ptap is kept, on a filler of the same plane that it cuts into
# regions. A transistor whose filler region reaches the outer margin has no
# closed ring around it.
proc unguarded {top devices} {
    global ptap filler
    load $top
    flatten guard_flat
    load guard_flat
    select top cell
    box grow c 1um
    set outer [box values]
    erase *,-$ptap

    load guard_fill
    box values {*}[lmap value $outer {format %.3fum $value}]
    paint $filler
    box values 0 0 0 0
    dump guard_flat child 0 0 parent 0 0

    set missing {}
    foreach {instance bounds} $devices {
        lassign $bounds x0 y0 x1 y1
        set x [format %.3fum [expr {($x0 + $x1) / 2.0}]]
        set y [format %.3fum [expr {($y0 + $y1) / 2.0}]]
        box values $x $y $x $y
        select region $filler
        if {[select bbox] eq $outer} {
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
# step is caught and a failure exits with status 1.
set root [file dirname [file dirname [file normalize [info script]]]]
set layout [file join $root build base rf_core.gds]
if {[info exists env(GUARD_LAYOUT)]} {
    set layout [file normalize $env(GUARD_LAYOUT)]
}

if {[catch {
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
