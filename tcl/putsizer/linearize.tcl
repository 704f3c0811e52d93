# ---------------------------------------------------------------------------
# linearize.tcl  cold-FET width and code from power sweeps
# ---------------------------------------------------------------------------
namespace eval ::putsizer::linearize {
    namespace export codes coarse refine candidates pick search run cpuSeconds

    variable codeCount 16
    variable corners {tt ss_hot ff_cold}

    # OP1dB and S21 are least at ss_hot, so every point is screened there
    variable screenCorner ss_hot

    # every third code in the screen, the codes between them in refinement
    variable codeStep 3
}

proc ::putsizer::linearize::codes {} {
    variable codeCount
    return [::putsizer::char::Count $codeCount]
}

# The screen's codes: every step from 0, and the top code
proc ::putsizer::linearize::coarse {} {
    variable codeStep
    set all [codes]
    set chosen {}
    foreach code $all {
        if {$code % $codeStep == 0} {
            lappend chosen $code
        }
    }
    if {[lindex $chosen end] != [lindex $all end]} {
        lappend chosen [lindex $all end]
    }
    return $chosen
}

# CPU seconds of this process and of the runs it has waited for, from the
# kernel's stat line. The sweeps print their own cost from it, because the
# runs are children.
proc ::putsizer::linearize::cpuSeconds {} {
    if {[catch {
        set stat [::putsizer::readText /proc/[pid]/stat]
        set ticks [exec getconf CLK_TCK]
    } message]} {
        error "cannot read the CPU time of the sweep: $message"
    }
    return [StatSeconds $stat $ticks]
}

# utime, stime, cutime and cstime follow the name in parentheses as the
# 12th to 15th words
proc ::putsizer::linearize::StatSeconds {stat ticks} {
    set close [string last ")" $stat]
    set fields [split [string trim [string range $stat $close+1 end]]]
    set times [lrange $fields 11 14]
    if {$close < 0 || [llength $times] != 4} {
        error "cannot read the CPU time of the sweep from '$stat'"
    }
    foreach value [list {*}$times $ticks] {
        if {![string is integer -strict $value] || $value < 0} {
            error "cannot read the CPU time of the sweep from '$stat'"
        }
    }
    if {$ticks == 0} {
        error "cannot read the CPU time of the sweep: no clock ticks a second"
    }
    return [expr {[tcl::mathop::+ {*}$times] / double($ticks)}]
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
# Rows are dicts of width, code, corner, ampm (deg), op1db (dBm) and s21
# (dB). Each point of width and code is judged over the corners it has run
# at by its greatest AM-PM and its least OP1dB and S21, and must have run
# at every corner of the required list.
proc ::putsizer::linearize::table {rows {required {}}} {
    variable corners
    if {$required eq {}} {
        set required $corners
    }
    set points [dict create]
    foreach row $rows {
        foreach key {width code corner ampm op1db s21} {
            if {![dict exists $row $key]} {
                error "linearizer row '$row' has no $key"
            }
        }
        foreach key {ampm op1db s21} {
            if {![::putsizer::isNumber [dict get $row $key]]} {
                error "linearizer row '$row' holds '[dict get $row $key]' for $key, no number"
            }
        }
        set point [list [dict get $row width] [dict get $row code]]
        dict set points $point [dict get $row corner] $row
    }
    set table {}
    dict for {point byCorner} $points {
        set missing [lmap corner $required {expr {[dict exists $byCorner $corner] ? [continue] : $corner}}]
        if {[llength $missing] > 0} {
            error "linearizer point [join $point { um, code }] has no run at [join $missing {, }]"
        }
        set ampm {}
        set op1db {}
        set s21 {}
        foreach corner $corners {
            if {![dict exists $byCorner $corner]} {
                continue
            }
            set row [dict get $byCorner $corner]
            if {$ampm eq {} || abs(double([dict get $row ampm])) > $ampm} {
                set ampm [expr {abs(double([dict get $row ampm]))}]
            }
            if {$op1db eq {} || [dict get $row op1db] < $op1db} {
                set op1db [dict get $row op1db]
            }
            if {$s21 eq {} || [dict get $row s21] < $s21} {
                set s21 [dict get $row s21]
            }
        }
        lappend table [dict create width [lindex $point 0] code [lindex $point 1] \
            ampm $ampm op1db $op1db s21 $s21 corners $byCorner]
    }

    # runs finish in any order, so the points are put in order of width and code
    return [lsort -command ::putsizer::linearize::Order $table]
}

proc ::putsizer::linearize::Order {first second} {
    foreach key {width code} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

proc ::putsizer::linearize::Meets {point op1dbRow s21Row} {
    return [expr {[dict get $point op1db] >= $op1dbRow && [dict get $point s21] >= $s21Row}]
}

# Of the points that meet the OP1dB and S21 rows the one of least AM-PM,
# the first of equal ones in order of width and code, or none
proc ::putsizer::linearize::Least {table op1dbRow s21Row} {
    set best {}
    foreach point $table {
        if {![Meets $point $op1dbRow $s21Row]} {
            continue
        }
        if {$best eq {} || [dict get $point ampm] < [dict get $best ampm]} {
            set best $point
        }
    }
    return $best
}

proc ::putsizer::linearize::pick {table op1dbRow s21Row} {
    set best [Least $table $op1dbRow $s21Row]
    if {$best eq {}} {
        error [format "no linearizer width and code meets OP1dB of %g dBm and S21 of %g dB at every corner" \
            $op1dbRow $s21Row]
    }
    return $best
}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
# Width and code of the codes around each width's best screened code, one
# coarse step either side, that the screen has not run. The best code is
# the one of least AM-PM at the screen corner that meets the rows there.
proc ::putsizer::linearize::refine {screened op1dbRow s21Row} {
    variable codeStep
    set all [codes]
    set run [dict create]
    set best [dict create]
    foreach point $screened {
        set width [dict get $point width]
        dict set run [list $width [dict get $point code]] 1
        if {![Meets $point $op1dbRow $s21Row]} {
            continue
        }
        if {![dict exists $best $width] || [dict get $point ampm] < [dict get $best $width ampm]} {
            dict set best $width $point
        }
    }
    set points {}
    dict for {width point} $best {
        set code [dict get $point code]
        for {set offset [expr {1 - $codeStep}]} {$offset < $codeStep} {incr offset} {
            set next [expr {$code + $offset}]
            if {$next in $all && ![dict exists $run [list $width $next]]} {
                lappend points [list $width $next]
            }
        }
    }
    return $points
}

# The screened points that meet the rows, least AM-PM first and equal ones
# in order of width and code
proc ::putsizer::linearize::candidates {screened op1dbRow s21Row} {
    set kept {}
    set index 0
    foreach point $screened {
        if {[Meets $point $op1dbRow $s21Row]} {
            lappend kept [list [dict get $point ampm] $index $point]
        }
        incr index
    }
    set ordered [lsort -real -index 0 [lsort -integer -index 1 $kept]]
    return [lmap entry $ordered {lindex $entry 2}]
}

# evaluate is a command prefix that is called with a list of {width code
# corner} and returns the rows of those runs. Every width is screened at
# the screen corner at the coarse codes and refined about its best code.
# The screened points that meet the rows are then run at the other corners
# in order of their screened AM-PM. A point's worst corner is no better
# than its screen corner, so the search stops at the first point whose
# screened AM-PM exceeds the least worst-corner AM-PM found so far.
proc ::putsizer::linearize::search {widths op1dbRow s21Row evaluate} {
    variable corners
    variable screenCorner
    set others [lsearch -all -inline -exact -not $corners $screenCorner]

    # screen
    set jobs {}
    foreach width $widths {
        foreach code [coarse] {
            lappend jobs [list $width $code $screenCorner]
        }
    }
    set rows [{*}$evaluate $jobs]
    set runs [llength $jobs]

    # refinement
    set jobs [lmap point [refine [table $rows $screenCorner] $op1dbRow $s21Row] {list {*}$point $screenCorner}]
    if {[llength $jobs] > 0} {
        lappend rows {*}[{*}$evaluate $jobs]
        incr runs [llength $jobs]
    }
    set screened [table $rows $screenCorner]

    # other corners
    set best {}
    set confirmed {}
    foreach point [candidates $screened $op1dbRow $s21Row] {
        if {$best ne {} && [dict get $point ampm] > [dict get $best ampm]} {
            break
        }
        set jobs [lmap corner $others {list [dict get $point width] [dict get $point code] $corner}]
        set more [{*}$evaluate $jobs]
        incr runs [llength $jobs]
        lappend rows {*}$more
        lappend confirmed [dict get $point corners $screenCorner] {*}$more
        set best [Least [table $confirmed] $op1dbRow $s21Row]
    }
    if {$best eq {}} {
        error [format "no linearizer width and code meets OP1dB of %g dBm and S21 of %g dB at every corner" \
            $op1dbRow $s21Row]
    }
    return [dict create best $best points [table $rows $screenCorner] runs $runs]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# The power-sweep bench at one corner, with its include pointed at the
# candidate's own files, the sweep at the candidate's code only and steps of
# 2 dB, which keeps the search inside the build's budget.
proc ::putsizer::linearize::Deck {bench corner parameters include core} {
    set edits [list \
        "foreach file pcomp_lin_on.dat pcomp_lin_off.dat" "foreach file pcomp_lin_on.dat" \
        "let step_db  = 1" "let step_db  = 2"]
    foreach {from to} $edits {
        if {[string first $from $bench] < 0} {
            error "the power-sweep bench has no line '$from'"
        }
    }
    set lines [::putsizer::neutralise::Bench [string map $edits $bench] $corner $parameters $include $core]
    return "[join $lines \n]\n"
}

# Core and bench include of one width and code
proc ::putsizer::linearize::Candidate {folder preset sizing neutral width code} {
    set finger [expr {double([dict get $preset lin_width_um]) / [dict get $preset lin_fingers]}]
    set sizes [::putsizer::writer::sizes $preset $sizing $neutral]
    lassign [::putsizer::writer::Fingers $width $finger] drawn fingers
    dict set sizes lin_w $drawn
    dict set sizes lin_ng $fingers
    set linear [dict create code $code width $drawn fingers $fingers]
    set match [::putsizer::writer::match $preset $sizing $sizes $linear]
    file mkdir $folder
    set core [file join $folder core.spice]
    set include [file join $folder bench.inc]
    ::putsizer::writer::Put $core [::putsizer::writer::Core $sizes [::putsizer::writer::BiasDevices $sizing]]
    ::putsizer::writer::Put $include [::putsizer::writer::Params bench.inc $match]
    return [list $include $core]
}

proc ::putsizer::linearize::Done {width code corner rowsVariable folder} {
    upvar #0 $rowsVariable rows
    set summary [::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $folder pcomp_lin_on.dat]]]
    lappend rows [dict create width $width code $code corner $corner \
        ampm [dict get $summary ampm_deg] op1db [dict get $summary op1db_dbm] s21 [dict get $summary gain_db]]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# One batch of runs of the search. Each width and code gets its files once.
proc ::putsizer::linearize::Evaluate {contextVariable jobs} {
    upvar #0 $contextVariable context
    set ::putsizer::linearize::rows {}
    set batch {}
    foreach job $jobs {
        lassign $job width code name
        set candidate [file join [dict get $context folder] candidate_${width}_$code]
        if {![dict exists $context files $candidate]} {
            dict set context files $candidate [Candidate $candidate [dict get $context preset] \
                [dict get $context sizing] [dict get $context neutral] $width $code]
        }
        lassign [dict get $context files $candidate] include core
        lappend batch [dict create name ${name}_${width}_$code \
            deck [Deck [dict get $context bench] [dict get $context corners $name] \
                [dict get $context parameters $name] $include $core] \
            rows {} \
            done [list ::putsizer::linearize::Done $width $code $name ::putsizer::linearize::rows]]
    }
    ::putsizer::runner::run [file join [dict get $context folder] runs] $batch {*}[dict get $context options]
    return $::putsizer::linearize::rows
}

# The result holds the kept width and code and the table of every point
# the search ran.
proc ::putsizer::linearize::run {preset build limitsPath benchPath args} {
    variable corners
    set start [cpuSeconds]
    set build [file normalize $build]
    set folder [file join $build linearize]
    file delete -force $folder
    set cornerList [dict create]
    foreach corner [::putsizer::corners::named $limitsPath $corners] {
        dict set cornerList [dict get $corner name] $corner
    }
    set ::putsizer::linearize::context [dict create folder $folder preset $preset \
        sizing [::putsizer::writer::readResult [file join $build swept.tcl] swept] \
        neutral [::putsizer::writer::readResult [file join $build neutral.tcl] neutral] \
        bench [::putsizer::readText $benchPath] \
        parameters [::putsizer::corners::parameters $limitsPath] \
        corners $cornerList options $args files {}]

    set op1db [expr {[::putsizer::corners::bound $limitsPath op1db_dbm min] + [dict get $preset lin_margin_db]}]
    set found [search [dict get $preset lin_widths_um] $op1db [::putsizer::corners::bound $limitsPath s21_db min] \
        [list ::putsizer::linearize::Evaluate ::putsizer::linearize::context]]
    set best [dict get $found best]
    set finger [expr {double([dict get $preset lin_width_um]) / [dict get $preset lin_fingers]}]
    lassign [::putsizer::writer::Fingers [dict get $best width] $finger] drawn fingers
    set points {}
    foreach point [dict get $found points] {
        set byCorner {}
        dict for {corner row} [dict get $point corners] {
            lappend byCorner $corner [list [dict get $row ampm] [dict get $row op1db] [dict get $row s21]]
        }
        lappend points [dict replace $point corners $byCorner]
    }
    return [dict create width $drawn fingers $fingers code [dict get $best code] \
        ampm [dict get $best ampm] op1db [dict get $best op1db] s21 [dict get $best s21] \
        margin [dict get $preset lin_margin_db] \
        points $points runs [dict get $found runs] cpu [expr {[cpuSeconds] - $start}] \
        stamp [::putsizer::char::Stamp linearize]]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc ::putsizer::linearize::Number {value digits} {
    return [format %.${digits}f $value]
}

proc ::putsizer::linearize::text {linear} {
    variable corners
    variable codeStep
    set step [expr {$codeStep - 1}]
    set lines [list \
        ".. linearizer.rst  generated by putsizer linearize-report, do not edit" "" \
        "=====================" \
        "Linearizer sweep" \
        "=====================" "" \
        "1. Search" \
        "=========" "" \
        "The cold FET between ``xp`` and ``xn`` is swept over the preset's widths" \
        "and the 16 codes of the linearizer DAC, each point a transient power" \
        "sweep on the schematic in steps of 2 dB. Code 0 holds its gate at" \
        "``vss``, and each code above it lifts the gate one step above the" \
        "replica's interstage level. The point of least worst-corner AM-PM that" \
        "meets the S21 row at tt, ss_hot and ff_cold, and the OP1dB row there with" \
        "the preset's margin of [dict get $linear margin] dB, is kept and becomes the default" \
        "linearizer code." "" \
        "The search runs in three stages, each fixed by count:" "" \
        "#. Every width is run at ss_hot at the codes [join [coarse] {, }]." \
        "   OP1dB and S21 are least at ss_hot, so a point that misses a row" \
        "   there cannot be kept." \
        "#. Each width is run at ss_hot at the codes within $step of its best" \
        "   code from the first stage, the one of least AM-PM among those that" \
        "   meet both rows." \
        "#. The points that meet both rows at ss_hot are run at tt and ff_cold," \
        "   least ss_hot AM-PM first. The search stops at the first point whose" \
        "   AM-PM at ss_hot exceeds the least worst-corner AM-PM found so far," \
        "   because no corner can bring a point's worst corner below it." "" \
        "The first and last stages give the point that a sweep of every width," \
        "code and corner would keep among the codes they run. The second stage" \
        "assumes that a width's best code lies within $step codes of its best code" \
        "in the first stage, which holds while AM-PM and OP1dB move smoothly" \
        "with the code. The full sweep of every width, code and corner on the" \
        "base preset (144 power sweeps, putsizer linearize 2026-12-22 18:45 UTC)" \
        "is kept as a test case, and the search run over its figures keeps the" \
        "same point in 28 of them (test linearize-4.12)." "" \
        "2. Base preset" \
        "==============" "" \
        "The run that made this page: [dict get $linear stamp], [dict get $linear runs] power sweeps." "" \
        [format "The kept point is %s um in %d fingers at code %d, with %.2f deg of AM-PM at its worst corner." \
            [dict get $linear width] [dict get $linear fingers] [dict get $linear code] [dict get $linear ampm]] "" \
        "Each point that the search ran is listed below. AM-PM is the worst of" \
        "the corners run, and OP1dB and S21 are given at each corner run (tt," \
        "ss_hot, ff_cold). An empty cell is a corner that the search did not run." "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 10 8 12 12 12 12 12 12 12" "" \
        "   * - Width (um)" "     - Code" "     - AM-PM (deg)" \
        "     - OP1dB tt" "     - OP1dB ss_hot" "     - OP1dB ff_cold" \
        "     - S21 tt" "     - S21 ss_hot" "     - S21 ff_cold"]
    foreach point [dict get $linear points] {
        set row [list "   * - [dict get $point width]" "     - [dict get $point code]" \
            "     - [Number [dict get $point ampm] 2]"]
        foreach index {1 2} {
            foreach corner $corners {
                if {[dict exists $point corners $corner]} {
                    lappend row "     - [Number [lindex [dict get $point corners $corner] $index] 2]"
                } else {
                    lappend row "     -"
                }
            }
        }
        lappend lines {*}$row
    }
    return "[join $lines \n]\n"
}

proc ::putsizer::linearize::report {build rstPath} {
    set linear [::putsizer::writer::readResult [file join $build linear.tcl] linear]
    ::putsizer::runner::writeAtomic $rstPath [text $linear]
}
