# ---------------------------------------------------------------------------
# loadsweep.tcl  joint sweep of load, CS current and cascode width
# ---------------------------------------------------------------------------
namespace eval ::putsizer::loadsweep {
    namespace export grid pick run

    # three values an axis about the sizing step's point
    variable loads   {0.9 1.0 1.1}
    variable fingers {-4 0 4}

    # OP1dB binds at ss_hot and the current rows at ff_cold
    variable powerCorner   ss_hot
    variable currentCorner ff_cold
}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
# Points as dicts of load, fingers and ratio, in order of ratio, fingers
# and load. The ratios are those the replica was studied at.
proc ::putsizer::loadsweep::grid {sizing} {
    variable loads
    variable fingers
    set points {}
    foreach ratio [lsort -integer [dict keys [dict get $sizing codes]]] {
        foreach step $fingers {
            set count [expr {[dict get $sizing fingers] + $step}]
            if {$count < 1} {
                continue
            }
            foreach factor $loads {
                lappend points [dict create ratio $ratio fingers $count \
                    load [format %.4g [expr {$factor * [dict get $sizing load]}]]]
            }
        }
    }
    return $points
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
# Results are dicts of a point with op1db (dBm) at both corners and idd
# (mA, at the OP1dB drive) at ff_cold, as {ss_hot {op1db idd} ff_cold ...}.
# The points that meet the OP1dB row and the supply row at ff_cold are
# ranked by OP1dB at ss_hot, highest first, the first of equal ones first.
proc ::putsizer::loadsweep::rank {results op1dbRow limitMa} {
    variable powerCorner
    variable currentCorner
    set kept {}
    set index 0
    foreach result $results {
        foreach corner [list $powerCorner $currentCorner] {
            if {![dict exists $result $corner]} {
                error "load sweep point [dict remove $result $powerCorner $currentCorner] has no run at $corner"
            }
            foreach value [dict get $result $corner] {
                if {![::putsizer::isNumber $value]} {
                    error "load sweep point holds '$value' at $corner, no number"
                }
            }
        }
        lassign [dict get $result $currentCorner] op1db idd
        if {$op1db >= $op1dbRow && $idd <= $limitMa} {
            lappend kept [list [lindex [dict get $result $powerCorner] 0] $index $result]
        }
        incr index
    }
    if {[llength $kept] == 0} {
        error [format "no load sweep point meets OP1dB of %g dBm and %g mA at the OP1dB drive at %s" \
            $op1dbRow $limitMa $currentCorner]
    }
    set ranked [lsort -real -decreasing -index 0 [lsort -integer -index 1 $kept]]
    return [lmap entry $ranked {lindex $entry 2}]
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------
# The sizing result of one point: its widths, load and the replica code of
# its ratio, with every corner's operating point from the bias models.
proc ::putsizer::loadsweep::Sized {preset tables sizing point} {
    set ratio [dict get $point ratio]
    set fingers [dict get $point fingers]
    set width [expr {$fingers * [dict get $preset cs_finger_um]}]
    set load [dict get $point load]
    set code [dict get $sizing codes $ratio]
    set models [::putsizer::size::Models $tables [dict get $sizing kind] \
        [::putsizer::size::Pair $preset $width $fingers $load]]
    set swing [expr {sqrt([::putsizer::size::Watts [dict get $sizing power]] * $load / 2.0)}]
    set corners [::putsizer::size::Corners $models $ratio $code [dict get $sizing level] $swing $width]
    set margin Inf
    foreach corner {ss_hot ff_cold} {
        set margin [expr {min($margin, [dict get $corners $corner cs_swing_margin], [dict get $corners $corner hv_swing_margin])}]
    }
    return [dict replace $sizing ratio $ratio code $code width $width fingers $fingers \
        load $load swing $swing corners $corners margin $margin]
}

# The neutralisation cap of a candidate is taken at the tables' Cgd, since
# the neutralise step sizes it afterwards and OP1dB hardly depends on it.
proc ::putsizer::loadsweep::Files {folder preset sized} {
    set neutral [dict create ratio 1.0 cgd [dict get $sized corners tt cgd]]
    return [::putsizer::linearize::Candidate $folder $preset $sized $neutral [dict get $preset lin_width_um] 0]
}

proc ::putsizer::loadsweep::Done {index corner rowsVariable folder} {
    upvar #0 $rowsVariable rows
    set summary [::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $folder pcomp_lin_on.dat]]]
    dict set rows $index $corner [list [dict get $summary op1db_dbm] [dict get $summary idd_ma]]
}

proc ::putsizer::loadsweep::Jobs {folder bench preset sizedPoints cornerList parameters rowsVariable} {
    set jobs {}
    dict for {index sized} $sizedPoints {
        lassign [Files [file join $folder candidate_$index] $preset $sized] include core
        foreach corner $cornerList {
            set name [dict get $corner name]
            lappend jobs [dict create name ${name}_$index \
                deck [::putsizer::linearize::Deck $bench $corner $parameters $include $core] \
                rows {} \
                done [list ::putsizer::loadsweep::Done $index $name $rowsVariable]]
        }
    }
    return $jobs
}

# A grid row of the bias study as a corner the decks can take
proc ::putsizer::loadsweep::GridCorner {row} {
    return [dict create name [dict get $row point] process [dict get $row process] \
        vdd [dict get $row vdd] temp [dict get $row temp] res [dict get $row res] cap [dict get $row res]]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# Every point at ss_hot and ff_cold, then the best one re-simulated at tt
# and at the bias grid's greatest- and least-current points: the supply at
# the OP1dB drive must hold at each, and OP1dB at the least-current point.
# A point that fails there gives way to the next one.
proc ::putsizer::loadsweep::run {preset build limitsPath tables study benchPath args} {
    variable powerCorner
    variable currentCorner
    set build [file normalize $build]
    set sizing [::putsizer::writer::readResult [file join $build sizing.tcl] sizing]
    set bench [::putsizer::readText $benchPath]
    set allParameters [::putsizer::corners::parameters $limitsPath]
    set parameters [dict get $allParameters tt]
    set op1dbRow [::putsizer::corners::bound $limitsPath op1db_dbm min]
    set limitMa [::putsizer::corners::bound $limitsPath idd_p1db_ma max]
    set folder [file join $build loadsweep]
    file delete -force $folder

    # sweep
    set points [grid $sizing]
    set sizedPoints [dict create]
    set index 0
    foreach point $points {
        dict set sizedPoints $index [Sized $preset $tables $sizing $point]
        incr index
    }
    set cornerList [::putsizer::corners::named $limitsPath [list $powerCorner $currentCorner]]
    set ::putsizer::loadsweep::rows [dict create]
    set jobs [Jobs [file join $folder sweep] $bench $preset $sizedPoints $cornerList $parameters ::putsizer::loadsweep::rows]
    ::putsizer::runner::run [file join $folder sweep runs] $jobs {*}$args
    set results {}
    dict for {index sized} $sizedPoints {
        lappend results [dict merge [lindex $points $index] [dict create index $index] [dict get $::putsizer::loadsweep::rows $index]]
    }

    # checks of the best points in turn
    set gridRows [::putsizer::bias::rows [file join $study grid.tbl]]
    set spread [::putsizer::bias::spread $gridRows [dict get $sizing kind]]
    set checkCorners [concat [::putsizer::corners::named $limitsPath tt] \
        [list [GridCorner [dict get $spread greatest]] [GridCorner [dict get $spread least]]]]
    set leastName [dict get $spread least point]
    set tried {}
    set runs [llength $jobs]
    foreach result [rank $results $op1dbRow $limitMa] {
        set index [dict get $result index]
        set ::putsizer::loadsweep::rows [dict create]
        set one [dict create $index [dict get $sizedPoints $index]]
        set jobs [Jobs [file join $folder check_$index] $bench $preset $one $checkCorners $parameters ::putsizer::loadsweep::rows]
        ::putsizer::runner::run [file join $folder check_$index runs] $jobs {*}$args
        incr runs [llength $jobs]
        set checks [dict get $::putsizer::loadsweep::rows $index]
        set faults {}
        dict for {corner values} $checks {
            lassign $values op1db idd
            if {$idd > $limitMa} {
                lappend faults [format "%.2f mA at %s" $idd $corner]
            }
            if {$corner eq $leastName && $op1db < $op1dbRow} {
                lappend faults [format "OP1dB %.2f dBm at %s" $op1db $corner]
            }
        }
        lappend tried [dict create index $index checks $checks faults $faults]
        if {[llength $faults] == 0} {
            # the supply at the greatest-current point is the simulated one
            set sized [dict get $sizedPoints $index]
            set drive [expr {1e-3 * [lindex [dict get $checks [dict get $spread greatest point]] 1]}]
            return [dict merge $sized [dict create greatest_drive $drive \
                sweep $results checks $tried chosen $index runs $runs \
                stamp [::putsizer::char::Stamp loadsweep]]]
        }
    }
    error "no load sweep point holds its checks: [join [lmap entry $tried {dict get $entry faults}] {; }]"
}
