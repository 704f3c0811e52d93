# ---------------------------------------------------------------------------
# loadsweep.tcl  joint sweep of load, CS current and cascode width
# ---------------------------------------------------------------------------
namespace eval ::putsizer::loadsweep {
    namespace export grid search run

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
# Results are dicts of a grid point and its index with op1db (dBm) and idd
# (mA, at the OP1dB drive) at each corner run, as {ss_hot {op1db idd} ...}.
proc ::putsizer::loadsweep::Value {result corner} {
    if {![dict exists $result $corner]} {
        error "load sweep point [dict get $result index] has no run at $corner"
    }
    set values [dict get $result $corner]
    if {[llength $values] != 2} {
        error "load sweep point holds '$values' at $corner, not OP1dB and supply"
    }
    foreach value $values {
        if {![::putsizer::isNumber $value]} {
            error "load sweep point holds '$value' at $corner, no number"
        }
    }
    return $values
}

# OP1dB row and supply row at ff_cold
proc ::putsizer::loadsweep::Meets {result op1dbRow limitMa} {
    variable currentCorner
    lassign [Value $result $currentCorner] op1db idd
    return [expr {$op1db >= $op1dbRow && $idd <= $limitMa}]
}

# The point of highest OP1dB at ss_hot, the first of equal ones in grid order
proc ::putsizer::loadsweep::Best {results} {
    variable powerCorner
    set best {}
    foreach result $results {
        set op1db [lindex [Value $result $powerCorner] 0]
        if {$best eq {} || $op1db > [lindex $best 0]
                || ($op1db == [lindex $best 0] && [dict get $result index] < [dict get [lindex $best 1] index])} {
            set best [list $op1db $result]
        }
    }
    return [lindex $best 1]
}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
# Grid indices by column of ratio and load, most CS fingers first
proc ::putsizer::loadsweep::Columns {points} {
    set columns [dict create]
    set index 0
    foreach point $points {
        dict lappend columns [list [dict get $point ratio] [dict get $point load]] \
            [list [dict get $point fingers] $index]
        incr index
    }
    dict for {key entries} $columns {
        dict set columns $key [lmap entry [lsort -integer -decreasing -index 0 $entries] {lindex $entry 1}]
    }
    return $columns
}

# evaluate is a command prefix called with a list of {index corner} that
# returns a dict of index, corner and {op1db idd}. check is one called with
# an index that runs the point's checks and returns {checks faults}.
#
# OP1dB at ss_hot rises with the CS fingers at a given ratio and load, so
# each column of the grid is run at ss_hot from its most fingers down, and
# a column's next point is run only when the one above it has dropped out.
# The best point run at ss_hot is then never below a point not yet run. It
# is run at ff_cold and must meet the rows there and its checks, or it
# drops out. The first point to hold is the one the whole grid would give.
proc ::putsizer::loadsweep::search {points op1dbRow limitMa evaluate check} {
    variable powerCorner
    variable currentCorner
    set columns [Columns $points]
    set results [dict create]
    set open {}
    set tried {}
    set anyMet 0

    # the top of every column at ss_hot
    set jobs [lmap {key indices} $columns {list [lindex $indices 0] $powerCorner}]
    while {1} {
        if {[llength $jobs] > 0} {
            set values [{*}$evaluate $jobs]
            foreach job $jobs {
                lassign $job index corner
                if {![dict exists $results $index]} {
                    dict set results $index [dict merge [lindex $points $index] [dict create index $index]]
                    lappend open $index
                }
                if {[dict exists $values $index $corner]} {
                    dict set results $index $corner [dict get $values $index $corner]
                }
            }
            set jobs {}
        }
        if {[llength $open] == 0} {
            break
        }
        set best [Best [lmap index $open {dict get $results $index}]]
        set index [dict get $best index]

        # rows at ff_cold, then the checks
        set values [{*}$evaluate [list [list $index $currentCorner]]]
        if {[dict exists $values $index $currentCorner]} {
            dict set results $index $currentCorner [dict get $values $index $currentCorner]
        }
        set best [dict get $results $index]
        if {[Meets $best $op1dbRow $limitMa]} {
            set anyMet 1
            lassign [{*}$check $index] checks faults
            lappend tried [dict create index $index checks $checks faults $faults]
            if {[llength $faults] == 0} {
                return [dict create chosen $index tried $tried \
                    sweep [lmap key [lsort -integer [dict keys $results]] {dict get $results $key}]]
            }
        }

        # the point drops out, and the next one of its column is run
        set open [lsearch -all -inline -exact -not $open $index]
        set column [dict get $columns [list [dict get $best ratio] [dict get $best load]]]
        set next [lindex $column [lsearch -exact $column $index]+1]
        if {$next ne {}} {
            set jobs [list [list $next $powerCorner]]
        }
    }
    if {!$anyMet} {
        error [format "no load sweep point meets OP1dB of %g dBm and %g mA at the OP1dB drive at %s" \
            $op1dbRow $limitMa $currentCorner]
    }
    error "no load sweep point holds its checks: [join [lmap entry $tried {dict get $entry faults}] {; }]"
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

# One batch of runs: a list of {index corner} at the named corners, in the
# given folder. The files of each point are written once.
proc ::putsizer::loadsweep::Batch {contextVariable folder jobs cornerList} {
    upvar #0 $contextVariable context
    set ::putsizer::loadsweep::rows [dict create]
    set batch {}
    foreach job $jobs {
        lassign $job index name
        if {![dict exists $context sized $index]} {
            dict set context sized $index [Sized [dict get $context preset] [dict get $context tables] \
                [dict get $context sizing] [lindex [dict get $context points] $index]]
        }
        set candidate [file join $folder candidate_$index]
        if {![dict exists $context files $candidate]} {
            dict set context files $candidate [Files $candidate [dict get $context preset] [dict get $context sized $index]]
        }
        lassign [dict get $context files $candidate] include core
        lappend batch [dict create name ${name}_$index \
            deck [::putsizer::linearize::Deck [dict get $context bench] [dict get $cornerList $name] \
                [dict get $context parameters] $include $core] \
            rows {} \
            done [list ::putsizer::loadsweep::Done $index $name ::putsizer::loadsweep::rows]]
    }
    ::putsizer::runner::run [file join $folder runs] $batch {*}[dict get $context options]
    dict incr context runs [llength $batch]
    return $::putsizer::loadsweep::rows
}

proc ::putsizer::loadsweep::Evaluate {contextVariable jobs} {
    upvar #0 $contextVariable context
    return [Batch $contextVariable [file join [dict get $context folder] sweep] $jobs [dict get $context corners]]
}

# tt and the bias grid's greatest- and least-current points: the supply at
# the OP1dB drive must hold at each, and OP1dB at the least-current point
proc ::putsizer::loadsweep::Check {contextVariable index} {
    upvar #0 $contextVariable context
    set checkCorners [dict get $context checkCorners]
    set jobs [lmap name [dict keys $checkCorners] {list $index $name}]
    set values [Batch $contextVariable [file join [dict get $context folder] check_$index] $jobs $checkCorners]
    set limitMa [dict get $context limit]
    set checks [dict create]
    set faults {}
    foreach name [dict keys $checkCorners] {
        if {![dict exists $values $index $name]} {
            error "load sweep point $index has no check at $name"
        }
        set pair [dict get $values $index $name]
        dict set checks $name $pair
        lassign $pair op1db idd
        foreach value $pair {
            if {![::putsizer::isNumber $value]} {
                error "load sweep point $index holds '$value' at $name, no number"
            }
        }
        if {$idd > $limitMa} {
            lappend faults [format "%.2f mA at %s" $idd $name]
        }
        if {$name eq [dict get $context leastPoint] && $op1db < [dict get $context op1dbRow]} {
            lappend faults [format "OP1dB %.2f dBm at %s" $op1db $name]
        }
    }
    return [list $checks $faults]
}

# A grid row of the bias study as a corner the decks can take
proc ::putsizer::loadsweep::GridCorner {row} {
    return [dict create name [dict get $row point] process [dict get $row process] \
        vdd [dict get $row vdd] temp [dict get $row temp] res [dict get $row res] cap [dict get $row res]]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
proc ::putsizer::loadsweep::run {preset build limitsPath tables study benchPath args} {
    variable powerCorner
    variable currentCorner
    set start [::putsizer::linearize::cpuSeconds]
    set build [file normalize $build]
    set sizing [::putsizer::writer::readResult [file join $build sizing.tcl] sizing]
    set op1dbRow [::putsizer::corners::bound $limitsPath op1db_dbm min]
    set limitMa [::putsizer::corners::bound $limitsPath idd_p1db_ma max]
    set folder [file join $build loadsweep]
    file delete -force $folder

    set corners [dict create]
    foreach corner [::putsizer::corners::named $limitsPath [list $powerCorner $currentCorner]] {
        dict set corners [dict get $corner name] $corner
    }
    set gridRows [::putsizer::bias::rows [file join $study grid.tbl]]
    set spread [::putsizer::bias::spread $gridRows [dict get $sizing kind]]
    set checkCorners [dict create]
    foreach corner [concat [::putsizer::corners::named $limitsPath tt] \
            [list [GridCorner [dict get $spread greatest]] [GridCorner [dict get $spread least]]]] {
        dict set checkCorners [dict get $corner name] $corner
    }
    set points [grid $sizing]
    set ::putsizer::loadsweep::context [dict create folder $folder preset $preset tables $tables \
        sizing $sizing points $points bench [::putsizer::readText $benchPath] \
        parameters [dict get [::putsizer::corners::parameters $limitsPath] tt] \
        corners $corners checkCorners $checkCorners leastPoint [dict get $spread least point] \
        op1dbRow $op1dbRow limit $limitMa options $args sized {} files {} runs 0]

    set found [search $points $op1dbRow $limitMa \
        [list ::putsizer::loadsweep::Evaluate ::putsizer::loadsweep::context] \
        [list ::putsizer::loadsweep::Check ::putsizer::loadsweep::context]]

    # the supply at the greatest-current point is the simulated one
    set index [dict get $found chosen]
    set checks [dict get [lindex [dict get $found tried] end] checks]
    set drive [expr {1e-3 * [lindex [dict get $checks [dict get $spread greatest point]] 1]}]
    return [dict merge [dict get $::putsizer::loadsweep::context sized $index] [dict create greatest_drive $drive \
        sweep [dict get $found sweep] checks [dict get $found tried] chosen $index \
        runs [dict get $::putsizer::loadsweep::context runs] cpu [expr {[::putsizer::linearize::cpuSeconds] - $start}] \
        stamp [::putsizer::char::Stamp loadsweep]]]
}
