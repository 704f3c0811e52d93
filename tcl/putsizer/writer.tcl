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

    # ports of the top cell; the lin and cas buses bit by bit, MSB first
    variable corePorts {inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0}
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
# Widths a whole number of fingers of the given width, the finger on the
# grid
proc ::putsizer::writer::Fingers {width finger} {
    set fingers [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    return [list [Snap [expr {$fingers * $finger}]] $fingers]
}

# Sizes of the drawn core from the preset and the sizing result, with the
# neutralisation cap where the neutralise step has chosen it
proc ::putsizer::writer::sizes {preset sizing {neutral {}}} {
    set sizes [dict create cell [dict get $preset cell]]

    # common-source pair
    dict set sizes cs_w  [Snap [dict get $sizing width]]
    dict set sizes cs_l  [Snap [dict get $preset cs_length_um]]
    dict set sizes cs_ng [dict get $sizing fingers]

    # cascode pair
    lassign [Fingers [expr {[dict get $sizing ratio] * [dict get $sizing width]}] \
        [dict get $preset cascode_finger_um]] width fingers
    dict set sizes cas_w  $width
    dict set sizes cas_l  [Snap [dict get $preset cascode_length_um]]
    dict set sizes cas_ng $fingers

    # neutralisation
    if {$neutral ne {}} {
        set cgd [dict get $neutral cgd]
        set ratio [dict get $neutral ratio]
        set side [CmimSide [expr {$ratio * $cgd}]]
        dict set sizes cgd_f      [format %.4g $cgd]
        dict set sizes neut_ratio $ratio
        dict set sizes cn_w       $side
        dict set sizes cn_l       $side
        dict set sizes cn_f       [format %.4g [CmimFarad $side $side]]
    }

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
# Q values. The device-side winding resonates the node's capacitance at the
# carrier, with a tuning capacitor as large again as the node's own. A gate
# carries its CS device's Cgg and its neutralisation cap, a drain its
# cascode's drain capacitance, all at the typical operating point.
proc ::putsizer::writer::match {preset sizing sizes {linear {}}} {
    variable rppdSheet
    set omega [expr {2.0 * acos(-1) * [dict get $preset frequency_hz]}]
    set typical [dict get $sizing corners tt]
    set cin  [dict get $typical cgg]
    if {[dict exists $sizes cn_f]} {
        set cin [expr {$cin + [dict get $sizes cn_f]}]
    }
    set cout [expr {[dict get $typical cdd] * [dict get $sizes cas_w] / ([dict get $sizing ratio] * [dict get $sizing width])}]

    # differential values are half of one side's capacitance, twice its resistance
    set cinDiff  [expr {$cin / 2.0}]
    set coutDiff [expr {$cout / 2.0}]
    set rinDiff  [expr {2.0 * $rppdSheet * [dict get $sizes feed_l] / [dict get $sizes feed_w]}]
    set gateWinding  [expr {1.0 / ($omega * $omega * 2.0 * $cinDiff)}]
    set drainWinding [expr {1.0 / ($omega * $omega * 2.0 * $coutDiff)}]

    return [dict create \
        f0        [dict get $preset frequency_hz] \
        r_gate    [format %.4g $rinDiff] \
        r_drain   [format %.4g [dict get $sizing load]] \
        c_gate    [format %.4g $cinDiff] \
        c_drain   [format %.4g $coutDiff] \
        l_gate    [format %.4g $gateWinding] \
        l_drain   [format %.4g $drainWinding] \
        {*}[CodeBits cas [dict get $sizing code] $::putsizer::bias::codeBits] \
        {*}[Linearizer $preset $linear] \
        {*}[Levels $typical]]
}

# Modelled levels of the bias nets at the typical operating point. The
# benches start Newton from them, because the extracted core with its
# switched rail and logic otherwise falls back on source stepping at every
# operating point, about six times slower.
proc ::putsizer::writer::Levels {typical} {
    return [list op_vbcs [format %.3f [dict get $typical vbcs]] \
        op_vcas [format %.3f [dict get $typical vcas]] \
        op_xp   [format %.3f [dict get $typical interstage]]]
}

# Code bits that the bench drives on the cas and lin pins, 1 for VDD
proc ::putsizer::writer::Linearizer {preset linear} {
    set code [expr {[dict exists $linear code] ? [dict get $linear code] : 0}]
    return [CodeBits lin $code $::putsizer::bias::linBits]
}

proc ::putsizer::writer::CodeBits {name code bits} {
    set codes [expr {1 << $bits}]
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "$name code '$code' is not one of 0 to [expr {$codes - 1}]"
    }
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend result ${name}_b$bit [expr {($code >> $bit) & 1}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Bias block
# ---------------------------------------------------------------------------
# The kept reference, the cascode replica at the chosen ratio, its DAC and
# the linearizer DAC behind the enable switch, as an ordered dict of
# devices, each with its nodes, model, width, length and fingers in um.
proc ::putsizer::writer::BiasDevices {sizing} {
    set lines [concat [::putsizer::bias::enable] \
        [::putsizer::bias::reference [dict get $sizing kind]] \
        [::putsizer::bias::replica [dict get $sizing ratio]]]
    set devices [dict create]
    foreach line $lines {
        dict set devices {*}[DeviceLine $line]
    }
    return $devices
}

# Name and dict of one netlist line of a kit transistor or rppd
proc ::putsizer::writer::DeviceLine {line} {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -regexp $words {^(sg13_(lv|hv)_(n|p)mos|rppd)$}]
    if {$model eq ""} {
        error "bias block line '$line' names no device model"
    }
    set at [lsearch -exact $words $model]
    set device [dict create nodes [lrange $words 1 [expr {$at - 1}]] model $model ng 1]
    foreach word [lrange $words [expr {$at + 1}] end] {
        if {![regexp {^(w|l|ng)=([0-9.]+(e[+-]?[0-9]+)?)u?$} $word -> key value]} {
            error "bias block line '$line': cannot read '$word'"
        }
        dict set device $key $value
    }
    foreach key {w l} {
        if {![dict exists $device $key]} {
            error "bias block line '$line' gives no $key"
        }
    }
    return [list [lindex $words 0] $device]
}

proc ::putsizer::writer::BiasLines {devices} {
    set lines {}
    dict for {name device} $devices {
        set parameters [list w=[dict get $device w]u l=[dict get $device l]u]
        if {[dict get $device model] ne "rppd" && [dict get $device ng] > 1} {
            lappend parameters ng=[dict get $device ng]
        }
        lappend lines [format "%-10s %-28s %s %s" $name [join [dict get $device nodes]] \
            [dict get $device model] [join $parameters]]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------
# S21 of a matched, lossless input and output: gm^2 RL Rgate / 4, less the
# least loss of each balun.
proc ::putsizer::writer::Gain {gm load gate} {
    set gain [expr {$gm * $gm * $load * $gate / 4.0}]
    return [expr {10.0 * log10($gain) - 2.0 * $::putsizer::bias::balunLossDb}]
}

proc ::putsizer::writer::Predictions {sizing match} {
    set lines [list "# predictions  generated by putsizer write, do not edit" \
        [format "# %-8s %-11s %-11s %-11s %-13s %-11s %s" corner cs_gm_s cs_cgd_f cs_id_a interstage_v idd_a s21_db]]
    dict for {corner values} [dict get $sizing corners] {
        lappend lines [format "%-10s %-11.5g %-11.5g %-11.5g %-13.4f %-11.5g %.2f" $corner \
            [dict get $values gm] [dict get $values cgd] [dict get $values ics] \
            [dict get $values interstage] [dict get $values quiescent] \
            [Gain [dict get $values gm] [dict get $sizing load] [dict get $match r_gate]]]
    }
    return "[join $lines \n]\n"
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

# The top cell as one flat subcircuit, so that the inner nets have the
# same names in the schematic and in the extracted netlist
proc ::putsizer::writer::Core {sizes devices} {
    variable corePorts
    set core {}
    foreach line [lrange [split [string trimright [Schematic $sizes] \n] \n] 2 end-1] {
        lappend core $line
    }
    set lines [list "* driver_core.spice  generated by putsizer write, do not edit" \
        ".subckt driver_core [join $corePorts]" "* RF core" {*}$core "* bias block" \
        {*}[BiasLines $devices] ".ends driver_core"]
    return "[join $lines \n]\n"
}

proc ::putsizer::writer::Params {title values {extra {}}} {
    set lines [list "* $title  generated by putsizer write, do not edit"]
    dict for {key value} $values {
        lappend lines [format ".param %-9s = %s" $key $value]
    }
    lappend lines {*}$extra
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

proc ::putsizer::writer::Devices {title devices} {
    set lines [list "# $title  generated by putsizer write, do not edit" "set bias \{"]
    dict for {name device} $devices {
        lappend lines [format "    %-10s %s" $name [list $device]]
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

# ---------------------------------------------------------------------------
# Step results
# ---------------------------------------------------------------------------
# A step's result is one dict, written as "set NAME {...}" under the title
# line, and read back in a safe interpreter.
proc ::putsizer::writer::writeResult {path name title generator value} {
    Put $path "# $title  generated by $generator, do not edit\nset $name [list $value]\n"
}

proc ::putsizer::writer::readResult {path name} {
    set text [::putsizer::readText $path]
    set reader [interp create -safe]
    set failed [catch {$reader eval $text} message]
    if {!$failed} {
        set failed [catch {$reader eval [list set $name]} value]
        set message "it sets no $name"
    }
    interp delete $reader
    if {$failed} {
        error "$path: $message"
    }
    if {[catch {dict size $value}]} {
        error "$path: $name is no dict"
    }
    return $value
}
