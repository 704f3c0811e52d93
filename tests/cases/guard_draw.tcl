# ---------------------------------------------------------------------------
# guard_draw.tcl  drawing procs of the guard-check test layouts
# ---------------------------------------------------------------------------
# Sourced by the guard_*.tcl cases in batch Magic. GUARD_OUTPUT names the GDS
# to write and GUARD_VARIANT picks one variant of a case.

namespace eval guard {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # in um
    variable ring_clear  1.0
    variable ring_half   0.15
    variable ptap_least  0.15

    variable device {}
}

proc guard::Box {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
}

proc guard::Grow {bounds margin} {
    lassign $bounds x0 y0 x1 y1
    return [list [- $x0 $margin] [- $y0 $margin] [+ $x1 $margin] [+ $y1 $margin]]
}

# instance of a cell on a point, as its box
proc guard::Place {cell name x y} {
    Box $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select cell $name
    set bounds [select bbox]
    select clear
    return $bounds
}

# one small kit nmos for every case
proc guard::Device {name x y} {
    variable device
    if {$device eq {}} {
        set device [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.0 l 0.13 nf 1 guard 0 doports 0]
    }
    return [Place $device $name $x $y]
}

# kit ptap ring around a box, as its centre line
proc guard::Ring {bounds} {
    variable ring_clear
    set line [Grow $bounds $ring_clear]
    Box {*}$line
    sg13g2::subconn_guard_draw
    return $line
}

# The kit ring is 0.3 um wide. This one is psd of the least diffusion width
# (Act.a), with the corners filled, on the same centre line. Returns its
# outer edge.
proc guard::ThinRing {bounds} {
    variable ring_clear
    variable ptap_least
    set half [/ $ptap_least 2.0]
    lassign [Grow $bounds [+ $ring_clear $half]] x0 y0 x1 y1
    foreach arm [list \
            [list $x0 $y0 $x1 [+ $y0 $ptap_least]] \
            [list $x0 [- $y1 $ptap_least] $x1 $y1] \
            [list $x0 $y0 [+ $x0 $ptap_least] $y1] \
            [list [- $x1 $ptap_least] $y0 $x1 $y1]] {
        Box {*}$arm
        paint psd
    }
    return [Grow $bounds [+ $ring_clear $half]]
}

# subcell core with one transistor, ringed inside for the inner variant
proc guard::Core {variant} {
    Cell core {
        set bounds [Device M1 0 0]
        if {$variant eq "inner"} {
            Ring $bounds
        }
    }
}

# cell drawn by a script, then back to the top cell
proc guard::Cell {name script} {
    load $name
    uplevel 1 $script
    load top
}

proc guard::Variant {names} {
    global env
    if {![info exists env(GUARD_VARIANT)] || $env(GUARD_VARIANT) ni $names} {
        error "GUARD_VARIANT must be one of: $names"
    }
    return $env(GUARD_VARIANT)
}

# Magic ends a batch script that stops on an error with status 0, so the
# drawing is caught and a failure exits with status 1. The drawing is done in
# the output folder, because load reads any core.mag in the working folder.
proc guard::Draw {script} {
    global env
    if {[catch {
        if {![info exists env(GUARD_OUTPUT)]} {
            error "GUARD_OUTPUT is not set"
        }
        set output [file normalize $env(GUARD_OUTPUT)]
        cd [file dirname $output]
        cellname rename (UNNAMED) top
        uplevel #0 $script
        load top
        select top cell
        gds write $output
    } message]} {
        puts stderr "[file tail [info script]]: $message"
        exit 1
    }
    exit 0
}
