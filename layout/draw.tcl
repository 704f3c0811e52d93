# ---------------------------------------------------------------------------
# draw.tcl  drawing helpers of the layout scripts
# ---------------------------------------------------------------------------
namespace eval draw {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Magic's grid in um
    variable grid 0.005
}

# ---------------------------------------------------------------------------
# Boxes on the drawing grid
# ---------------------------------------------------------------------------
proc draw::Snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::Corners {x0 y0 x1 y1} {
    return [list [Snap [min $x0 $x1]] [Snap [min $y0 $y1]] [Snap [max $x0 $x1]] [Snap [max $y0 $y1]]]
}

proc draw::Box {x0 y0 x1 y1} {
    lassign [Corners $x0 $y0 $x1 $y1] left bottom right top
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc draw::Paint {layer x0 y0 x1 y1} {
    Box $x0 $y0 $x1 $y1
    paint $layer
}

# ---------------------------------------------------------------------------
# Current paths
# ---------------------------------------------------------------------------
# The net and element lines of the current-density check, under a title
# line that names the script that drew them
proc draw::WritePaths {path script nets elements} {
    set channel [open $path w]
    puts $channel "# [file tail $path]  written by layout/$script, do not edit"
    puts $channel [format "# %-5s %-22s %-9s %-11s %9s %9s" kind name share layer x y]
    foreach net $nets {
        lassign $net kind name share layer x y
        puts $channel [format "%-7s %-22s %-9.6f %-11s %9.3f %9.3f" $kind $name $share $layer $x $y]
    }
    puts $channel [format "# %-5s %-22s %-5s %-9s %-34s %-4s %9s %9s %9s %9s" \
        kind name net share layers axis x0 y0 x1 y1]
    foreach element $elements {
        lassign $element kind name net share layers axis x0 y0 x1 y1
        puts $channel [format "%-7s %-22s %-5s %-9.6f %-34s %-4s %9.3f %9.3f %9.3f %9.3f" \
            $kind $name $net $share $layers $axis $x0 $y0 $x1 $y1]
    }
    close $channel
}
