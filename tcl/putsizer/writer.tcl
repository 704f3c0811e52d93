# ---------------------------------------------------------------------------
# writer.tcl  drawn sizes, schematic and bench match of the core
# ---------------------------------------------------------------------------
namespace eval ::putsizer::writer {
    namespace export sizes match emit

    # cap_cmim area and edge capacitance of the kit's model (cmim_core)
    variable cmimArea      1.5e-15
    variable cmimEdge      0.04e-15
    variable cmimSideLeast 2.0
    variable cmimSideMost  30.0

    # Magic's grid in um, to which every drawn size is snapped
    variable grid 0.005

    # rppd sheet resistance at tt, ohm per square
    variable rppdSheet 260.0
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc ::putsizer::writer::Snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Side of the square cap_cmim nearest to a capacitance in farad.
proc ::putsizer::writer::CmimSide {farad} {
    variable cmimArea
    variable cmimEdge
    variable cmimSideLeast
    variable cmimSideMost
    set edge [expr {4.0 * $cmimEdge}]
    set side [expr {(-$edge + sqrt($edge * $edge + 4.0 * $cmimArea * $farad)) / (2.0 * $cmimArea)}]
    if {$side < $cmimSideLeast || $side > $cmimSideMost} {
        error [format "cap_cmim of %.1f fF needs a side of %.2f um, outside %g to %g um" \
            [expr {$farad * 1e15}] $side $cmimSideLeast $cmimSideMost]
    }
    return [Snap $side]
}

proc ::putsizer::writer::CmimFarad {width length} {
    variable cmimArea
    variable cmimEdge
    return [expr {$cmimArea * $width * $length + 2.0 * $cmimEdge * ($width + $length)}]
}

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------
proc ::putsizer::writer::sizes {preset} {
    set sizes [dict create cell [dict get $preset cell]]

    # common-source pair
    dict set sizes cs_w  [Snap [dict get $preset cs_width_um]]
    dict set sizes cs_l  [Snap [dict get $preset cs_length_um]]
    dict set sizes cs_ng [dict get $preset cs_fingers]

    # cascode pair
    dict set sizes cas_w  [Snap [expr {[dict get $preset cascode_ratio] * [dict get $preset cs_width_um]}]]
    dict set sizes cas_l  [Snap [dict get $preset cascode_length_um]]
    dict set sizes cas_ng [dict get $preset cascode_fingers]

    # neutralisation
    set cgd [expr {[dict get $preset cgd_per_um_ff] * 1e-15 * [dict get $sizes cs_w]}]
    set ratio [dict get $preset neut_ratio]
    set side [CmimSide [expr {$ratio * $cgd}]]
    dict set sizes cgd_f      [format %.4g $cgd]
    dict set sizes neut_ratio $ratio
    dict set sizes cn_w       $side
    dict set sizes cn_l       $side
    dict set sizes cn_f       [format %.4g [CmimFarad $side $side]]

    # cold-FET linearizer
    dict set sizes lin_w  [Snap [dict get $preset lin_width_um]]
    dict set sizes lin_l  [Snap [dict get $preset lin_length_um]]
    dict set sizes lin_ng [dict get $preset lin_fingers]

    # bias feed and vcas bypass
    dict set sizes feed_w [Snap [dict get $preset feed_width_um]]
    dict set sizes feed_l [Snap [dict get $preset feed_length_um]]
    dict set sizes byp_w  [Snap [dict get $preset bypass_side_um]]
    dict set sizes byp_l  [Snap [dict get $preset bypass_side_um]]

    foreach key {cs cas lin} {
        set finger [expr {[dict get $sizes ${key}_w] / [dict get $sizes ${key}_ng]}]
        if {abs($finger - [Snap $finger]) > 1e-9} {
            error "$key width [dict get $sizes ${key}_w] um does not split into [dict get $sizes ${key}_ng] fingers on the [set [namespace current]::grid] um grid"
        }
    }
    return $sizes
}

# ---------------------------------------------------------------------------
# Bench match and bias
# ---------------------------------------------------------------------------
# The bench builds each balun from these values and the corner's k_balun and
# Q values. The device-side winding resonates the device capacitance at the
# carrier, with a tuning capacitor as large again as the device's own.
proc ::putsizer::writer::match {preset sizes} {
    variable rppdSheet
    set omega [expr {2.0 * acos(-1) * [dict get $preset frequency_hz]}]
    set cin  [expr {[dict get $preset cin_per_um_ff] * 1e-15 * [dict get $sizes cs_w]}]
    set cout [expr {[dict get $preset cout_per_um_ff] * 1e-15 * [dict get $sizes cas_w]}]

    # differential values are half of one side's capacitance, twice its resistance
    set cinDiff  [expr {$cin / 2.0}]
    set coutDiff [expr {$cout / 2.0}]
    set rinDiff  [expr {2.0 * $rppdSheet * [dict get $sizes feed_l] / [dict get $sizes feed_w]}]
    set gateWinding  [expr {1.0 / ($omega * $omega * 2.0 * $cinDiff)}]
    set drainWinding [expr {1.0 / ($omega * $omega * 2.0 * $coutDiff)}]

    # reference device of the bench mirror
    set ratio [dict get $preset mirror_ratio]
    set fingers [expr {[dict get $sizes cs_ng] / $ratio}]
    if {$fingers < 1 || $fingers * $ratio != [dict get $sizes cs_ng]} {
        error "mirror_ratio $ratio does not divide the [dict get $sizes cs_ng] CS fingers"
    }

    return [dict create \
        f0        [dict get $preset frequency_hz] \
        r_gate   [format %.4g $rinDiff] \
        r_drain  [dict get $preset load_diff_ohm] \
        c_gate   [format %.4g $cinDiff] \
        c_drain  [format %.4g $coutDiff] \
        l_gate   [format %.4g $gateWinding] \
        l_drain  [format %.4g $drainWinding] \
        iref      [format %.4g [expr {[dict get $preset cs_current_ma] * 1e-3 / $ratio}]] \
        wref      [format %.4gu [expr {[dict get $sizes cs_w] / $ratio}]] \
        lref      [dict get $sizes cs_l]u \
        ngref     $fingers \
        vcas_bias [dict get $preset cascode_bias_v] \
        vlin_bias [dict get $preset lin_bias_v]]
}

# ---------------------------------------------------------------------------
# Emitters
# ---------------------------------------------------------------------------
proc ::putsizer::writer::Schematic {sizes} {
    set cell [dict get $sizes cell]
    dict with sizes {}
    set lines [list \
        "* $cell.spice  generated by putsizer write, do not edit" \
        ".subckt $cell inp inn outp outn vbcs vcas vlin vss" \
        "XMcsp  xp   inp  vss  vss sg13_lv_nmos w=${cs_w}u l=${cs_l}u ng=$cs_ng" \
        "XMcsn  xn   inn  vss  vss sg13_lv_nmos w=${cs_w}u l=${cs_l}u ng=$cs_ng" \
        "XMcasp outp vcas xp   vss sg13_hv_nmos w=${cas_w}u l=${cas_l}u ng=$cas_ng" \
        "XMcasn outn vcas xn   vss sg13_hv_nmos w=${cas_w}u l=${cas_l}u ng=$cas_ng" \
        "XMlin  xp   vlin xn   vss sg13_lv_nmos w=${lin_w}u l=${lin_l}u ng=$lin_ng" \
        "XCnp   inp  xn   cap_cmim w=${cn_w}u l=${cn_l}u" \
        "XCnn   inn  xp   cap_cmim w=${cn_w}u l=${cn_l}u" \
        "XCbyp  vcas vss  cap_cmim w=${byp_w}u l=${byp_l}u" \
        "XRfp   vbcs inp  vss rppd w=${feed_w}u l=${feed_l}u" \
        "XRfn   vbcs inn  vss rppd w=${feed_w}u l=${feed_l}u" \
        ".ends $cell"]
    return "[join $lines \n]\n"
}

proc ::putsizer::writer::Params {title values} {
    set lines [list "* $title  generated by putsizer write, do not edit"]
    dict for {key value} $values {
        lappend lines [format ".param %-9s = %s" $key $value]
    }
    return "[join $lines \n]\n"
}

proc ::putsizer::writer::Dict {title values} {
    set lines [list "# $title  generated by putsizer write, do not edit" "set sizes \{"]
    dict for {key value} $values {
        lappend lines [format "    %-10s %s" $key $value]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Files are written under a temporary name and renamed, so an interrupted
# run leaves no half file behind.
proc ::putsizer::writer::Put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc ::putsizer::writer::emit {preset folder} {
    set sizes [sizes $preset]
    set match [match $preset $sizes]

    set cell [dict get $sizes cell]
    Put [file join $folder bench.inc] [Params bench.inc $match]
    Put [file join $folder sizes.tcl] [Dict sizes.tcl $sizes]
    Put [file join $folder $cell.spice] [Schematic $sizes]
    return $sizes
}
