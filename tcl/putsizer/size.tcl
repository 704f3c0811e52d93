# ---------------------------------------------------------------------------
# size.tcl  sizing equations and cascode headroom of the driver
# ---------------------------------------------------------------------------
namespace eval ::putsizer::size {
    namespace export loadLine csWidth chooseCascode run

    # OP1dB binds at the slow hot corner and the current rows at the fast
    # cold one, so the headroom is held at both.
    variable powerCorner   ss_hot
    variable currentCorner ff_cold
    variable headroomCorners {ss_hot ff_cold}
    variable reportCorners {tt ss_hot ff_cold}

    # Passes of the load line, the CS width and the cascode width, which
    # feed each other through the knee
    variable passes 3
}

# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------
# Swing amplitude a side, differential load and the drain current amplitude
# a side that delivers a power (W) at the drains. A class-A side delivers
# half its swing times half its current amplitude, so the pair gives swing
# times current.
proc ::putsizer::size::loadLine {vdd knee watts} {
    set swing [expr {$vdd - $knee}]
    if {$swing <= 0} {
        error [format "the knee of %.3f V leaves no swing below the %.3f V supply" $knee $vdd]
    }
    if {$watts <= 0} {
        error "the power at the drains must be above zero"
    }
    set load [expr {2.0 * $swing * $swing / $watts}]
    return [dict create swing $swing load $load current [expr {$watts / $swing}]]
}

proc ::putsizer::size::Watts {dbm} {
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# CS width for a current at a current density (A/um), a whole number of
# fingers of the given width
proc ::putsizer::size::csWidth {current density finger} {
    if {$density <= 0 || $finger <= 0} {
        error "the CS width needs a current density and a finger width above zero"
    }
    set fingers [expr {int(ceil($current / $density / $finger - 1e-9))}]
    set fingers [expr {max($fingers, 1)}]
    return [dict create width [expr {$fingers * $finger}] fingers $fingers]
}

# ---------------------------------------------------------------------------
# Cascode ratio and code
# ---------------------------------------------------------------------------
# Candidates as {ratio {code {corner {vcas least greatest}}}}. A code's
# margin is its distance to the nearest end of any corner's range. The
# least ratio that has a code of margin zero or more is taken, with its
# code of greatest margin. Where none holds, the error names the corner and
# the bound of the code that comes nearest.
proc ::putsizer::size::chooseCascode {candidates} {
    if {[dict size $candidates] == 0} {
        error "no cascode ratio to choose from"
    }
    set nearest {}
    foreach ratio [lsort -real [dict keys $candidates]] {
        set best {}
        dict for {code corners} [dict get $candidates $ratio] {
            set margin Inf
            set worst {}
            dict for {corner values} $corners {
                lassign $values vcas least greatest
                foreach bound {least greatest} limit [list $least $greatest] \
                        distance [list [expr {$vcas - $least}] [expr {$greatest - $vcas}]] {
                    if {$distance < $margin} {
                        set margin $distance
                        set worst [list $corner $bound $vcas $limit]
                    }
                }
            }
            if {$best eq {} || $margin > [lindex $best 1]} {
                set best [list $code $margin]
            }
            if {$nearest eq {} || $margin > [lindex $nearest 2]} {
                set nearest [list $ratio $code $margin {*}$worst]
            }
        }
        if {[lindex $best 1] >= 0} {
            return [dict create ratio $ratio code [lindex $best 0] margin [lindex $best 1]]
        }
    }
    lassign $nearest ratio code margin corner bound vcas limit
    set side [expr {$bound eq "least" ? "under its least" : "over its greatest"}]
    error [format "no cascode ratio and code hold the vcas range at every corner: at %s the nearest, code %s at ratio %s, gives %.3f V, %s value of %.3f V by %.1f mV" \
        $corner $code $ratio $vcas $side $limit [expr {-1e3 * $margin}]]
}

# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------
# Bias models of every corner at one set of CS and load sizes
proc ::putsizer::size::Models {tables kind pair} {
    variable reportCorners
    set models [dict create]
    foreach corner $reportCorners {
        set model [::putsizer::biasmodel::load $tables $corner $pair $kind]
        dict set models $corner [dict create model $model reference [::putsizer::biasmodel::reference $model]]
    }
    return $models
}

proc ::putsizer::size::Pair {preset width fingers load} {
    return [dict create cs_width_um $width cs_fingers $fingers \
        cs_length_um [dict get $preset cs_length_um] load_diff_ohm $load]
}

# Saturation voltage of the main cascode at its quiescent current
proc ::putsizer::size::HvSaturation {model reference ratio level} {
    set preset [dict get $model preset]
    set main [::putsizer::biasmodel::Sized [dict get $model cascode] [expr {$ratio * [dict get $preset cs_width_um]}]]
    set drain [expr {[dict get $model vdd] - $level}]
    set current [dict get $reference ics]
    set gate [::putsizer::biasmodel::Gate $main $current $drain $level "main cascode"]
    return [::putsizer::biasmodel::Saturation $main $gate $drain $level]
}

# The code of greatest margin of one ratio, whether or not it holds
proc ::putsizer::size::BestCode {byCode} {
    set best {}
    dict for {code corners} $byCode {
        set margin Inf
        dict for {corner values} $corners {
            lassign $values vcas least greatest
            set margin [expr {min($margin, $vcas - $least, $greatest - $vcas)}]
        }
        if {$best eq {} || $margin > [lindex $best 1]} {
            set best [list $code $margin]
        }
    }
    return [lindex $best 0]
}

# Operating point, margins and supply of every corner at one point
proc ::putsizer::size::Corners {models ratio code level swing width} {
    set corners [dict create]
    dict for {corner entry} $models {
        set model [dict get $entry model]
        set reference [dict get $entry reference]
        set replica [::putsizer::biasmodel::replica $model $reference $ratio $code]
        set supply [::putsizer::biasmodel::supply $reference $replica]
        set range [::putsizer::biasmodel::vcasRange $model $reference $ratio $level $swing]
        set interstage [dict get $replica interstage]
        set cs [dict get $model cs]
        set vbcs [dict get $reference vbcs]
        set csSaturation [::putsizer::biasmodel::Saturation $cs $vbcs $interstage 0]
        set main [::putsizer::biasmodel::Sized [dict get $model cascode] [expr {$ratio * $width}]]
        set drain [expr {[dict get $model vdd] - $interstage}]
        set gate [expr {[dict get $replica vcas] - $interstage}]
        set hvSaturation [::putsizer::biasmodel::Saturation $main $gate $drain $interstage]
        dict set corners $corner [dict create \
            ics        [dict get $reference ics] \
            vbcs       $vbcs \
            vcas       [dict get $replica vcas] \
            interstage $interstage \
            range      $range \
            cs_margin  [expr {$interstage - $csSaturation}] \
            hv_margin  [expr {$drain - $hvSaturation}] \
            hv_swing_margin [expr {[dict get $range greatest] - [dict get $replica vcas]}] \
            cs_swing_margin [expr {[dict get $replica vcas] - [dict get $range least]}] \
            gm         [::putsizer::biasmodel::Value $cs gm_w $vbcs $interstage 0] \
            cgd        [::putsizer::biasmodel::Value $cs cgd_w $vbcs $interstage 0] \
            cgg        [::putsizer::biasmodel::Value $cs cgg_w $vbcs $interstage 0] \
            cdd        [::putsizer::biasmodel::Value $main cdd_ac_w $gate $drain $interstage] \
            quiescent  [dict get $supply quiescent] \
            drive      [dict get $supply drive] \
            bias       [dict get $supply bias]]
    }
    return $corners
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
# The sizes of the core from the preset, the device tables and the bias
# study, with what the run found at each corner.
proc ::putsizer::size::run {preset limitsPath tables study} {
    variable powerCorner
    variable headroomCorners
    variable reportCorners
    variable passes

    # kept reference and its spread over the grid
    set gridRows [::putsizer::bias::rows [file join $study grid.tbl]]
    set startRows [::putsizer::bias::rows [file join $study start.tbl]]
    set replicaRows [::putsizer::bias::rows [file join $study replica.tbl]]
    set kind [::putsizer::bias::choose $gridRows $startRows]
    set spread [::putsizer::bias::spread $gridRows $kind]
    set studyWidth [dict get $::putsizer::bias::studyPair cs_width_um]
    set leastDensity [expr {[dict get $spread least ics] / $studyWidth}]
    set greatestDensity [expr {[dict get $spread greatest ics] / $studyWidth}]

    # power at the drains
    set rowPower [::putsizer::corners::bound $limitsPath op1db_dbm min]
    set limit [expr {1e-3 * [::putsizer::corners::bound $limitsPath idd_p1db_ma max]}]
    set drainPower [expr {$rowPower + [dict get $preset op1db_margin_db] + $::putsizer::bias::balunLossDb}]
    set watts [Watts $drainPower]
    set level [dict get $preset interstage_v]
    set finger [dict get $preset cs_finger_um]

    # ratios the replica was studied at, from the preset's least up
    set ratios {}
    foreach row $replicaRows {
        if {[dict get $row kind] eq $kind && [dict get $row ratio] >= [dict get $preset cascode_ratio_least]} {
            lappend ratios [dict get $row ratio]
        }
    }
    set ratios [lsort -integer -unique $ratios]
    if {[llength $ratios] == 0} {
        error "the bias study holds no replica ratio of [dict get $preset cascode_ratio_least] or more"
    }

    # load line, CS width and cascode, in passes through the knee
    set width $studyWidth
    set fingers [expr {int(round($width / $finger))}]
    set ratio [lindex $ratios 0]
    set load [dict get $::putsizer::bias::studyPair load_diff_ohm]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set models [Models $tables $kind [Pair $preset $width $fingers $load]]
        set hot [dict get $models $powerCorner]
        set knee [expr {$level + [HvSaturation [dict get $hot model] [dict get $hot reference] $ratio $level]}]
        set line [loadLine [dict get $hot model vdd] $knee $watts]
        set load [dict get $line load]
        set least [expr {[dict get $preset class_factor] * [dict get $line current]}]
        set cs [csWidth $least $leastDensity $finger]
        set width [dict get $cs width]
        set fingers [dict get $cs fingers]

        set models [Models $tables $kind [Pair $preset $width $fingers $load]]
        set candidates [dict create]
        foreach candidate $ratios {
            set usable [dict get [::putsizer::bias::ceiling $replicaRows $candidate] usable]
            foreach corner $headroomCorners {
                set model [dict get $models $corner model]
                set reference [dict get $models $corner reference]
                set range [::putsizer::biasmodel::vcasRange $model $reference $candidate $level [dict get $line swing]]
                foreach code $usable {
                    set vcas [dict get [::putsizer::biasmodel::replica $model $reference $candidate $code] vcas]
                    dict set candidates $candidate $code $corner [list $vcas [dict get $range least] [dict get $range greatest]]
                }
            }
        }
        set cascode [chooseCascode $candidates]
        set ratio [dict get $cascode ratio]
    }

    # each ratio's code of greatest margin, for the load sweep
    set codes [dict create]
    dict for {candidate byCode} $candidates {
        dict set codes $candidate [BestCode $byCode]
    }
    set code [dict get $cascode code]

    # every corner at the chosen point
    set corners [Corners $models $ratio $code $level [dict get $line swing] $width]

    # supply at the OP1dB drive, every bias current included
    set faults {}
    dict for {corner values} $corners {
        if {[dict get $values drive] > $limit} {
            lappend faults [format "%.4g mA at %s" [expr {1e3 * [dict get $values drive]}] $corner]
        }
    }
    set greatest [dict get $spread greatest]
    set greatestDrive [expr {2.0 * $::putsizer::biasmodel::classARise * $greatestDensity * $width + [dict get $greatest idd]}]
    if {$greatestDrive > $limit} {
        lappend faults [format "%.4g mA at %s" [expr {1e3 * $greatestDrive}] [dict get $greatest point]]
    }
    if {[llength $faults] > 0} {
        error "the supply at the OP1dB drive exceeds [format %g [expr {1e3 * $limit}]] mA: [join $faults {, }]"
    }

    return [dict create \
        kind $kind ratio $ratio code $code margin [dict get $cascode margin] \
        width $width fingers $fingers load $load swing [dict get $line swing] knee $knee \
        power $drainPower least $least least_point [dict get $spread least point] \
        greatest_point [dict get $greatest point] greatest_drive $greatestDrive \
        limit $limit corners $corners codes $codes level $level]
}
