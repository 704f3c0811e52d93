# ---------------------------------------------------------------------------
# linearize.tcl  cold-FET width and code from power sweeps
# ---------------------------------------------------------------------------
namespace eval ::putsizer::linearize {
    namespace export codes pick

    variable codeCount 16
    variable corners {tt ss_hot ff_cold}
}

proc ::putsizer::linearize::codes {} {
    variable codeCount
    return [::putsizer::char::Count $codeCount]
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
# Rows are dicts of width, code, corner, ampm (deg), op1db (dBm) and s21
# (dB). Each point of width and code is judged over every corner by its
# greatest AM-PM and its least OP1dB and S21. Of the points that meet the
# OP1dB and S21 rows at every corner the one of least AM-PM is kept, the
# first of equal ones in order of width and code.
proc ::putsizer::linearize::table {rows} {
    variable corners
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
        set missing [lmap corner $corners {expr {[dict exists $byCorner $corner] ? [continue] : $corner}}]
        if {[llength $missing] > 0} {
            error "linearizer point [join $point { um, code }] has no run at [join $missing {, }]"
        }
        set ampm {}
        set op1db {}
        set s21 {}
        foreach corner $corners {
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

proc ::putsizer::linearize::pick {table op1dbRow s21Row} {
    set best {}
    foreach point $table {
        if {[dict get $point op1db] < $op1dbRow || [dict get $point s21] < $s21Row} {
            continue
        }
        if {$best eq {} || [dict get $point ampm] < [dict get $best ampm]} {
            set best $point
        }
    }
    if {$best eq {}} {
        error [format "no linearizer width and code meets OP1dB of %g dBm and S21 of %g dB at every corner" \
            $op1dbRow $s21Row]
    }
    return $best
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# The power-sweep bench at one corner, with its include pointed at the
# candidate's own files, the sweep at the candidate's code only and steps of
# 2 dB, which keeps the 144 sweeps inside the build's budget.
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
# Every width of the preset's list at every code and corner. The result
# holds the kept width and code and the table of every point.
proc ::putsizer::linearize::run {preset build limitsPath benchPath args} {
    variable corners
    set build [file normalize $build]
    set sizing [::putsizer::writer::readResult [file join $build swept.tcl] swept]
    set neutral [::putsizer::writer::readResult [file join $build neutral.tcl] neutral]
    set bench [::putsizer::readText $benchPath]
    set parameters [::putsizer::corners::parameters $limitsPath]
    set cornerList [::putsizer::corners::named $limitsPath $corners]
    set folder [file join $build linearize]
    file delete -force $folder

    set ::putsizer::linearize::rows {}
    set jobs {}
    foreach width [dict get $preset lin_widths_um] {
        foreach code [codes] {
            lassign [Candidate [file join $folder candidate_${width}_$code] $preset $sizing $neutral $width $code] include core
            foreach corner $cornerList {
                set name [dict get $corner name]
                lappend jobs [dict create name ${name}_${width}_$code \
                    deck [Deck $bench $corner [dict get $parameters $name] $include $core] \
                    rows {} \
                    done [list ::putsizer::linearize::Done $width $code $name ::putsizer::linearize::rows]]
            }
        }
    }
    ::putsizer::runner::run [file join $folder runs] $jobs {*}$args
    set table [table $::putsizer::linearize::rows]
    set op1db [expr {[::putsizer::corners::bound $limitsPath op1db_dbm min] + [dict get $preset lin_margin_db]}]
    set best [pick $table $op1db [::putsizer::corners::bound $limitsPath s21_db min]]
    set finger [expr {double([dict get $preset lin_width_um]) / [dict get $preset lin_fingers]}]
    lassign [::putsizer::writer::Fingers [dict get $best width] $finger] drawn fingers
    set points {}
    foreach point $table {
        set byCorner {}
        dict for {corner row} [dict get $point corners] {
            lappend byCorner $corner [list [dict get $row ampm] [dict get $row op1db] [dict get $row s21]]
        }
        lappend points [dict replace $point corners $byCorner]
    }
    return [dict create width $drawn fingers $fingers code [dict get $best code] \
        ampm [dict get $best ampm] op1db [dict get $best op1db] s21 [dict get $best s21] \
        margin [dict get $preset lin_margin_db] \
        points $points runs [llength $jobs] stamp [::putsizer::char::Stamp linearize]]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc ::putsizer::linearize::Number {value digits} {
    return [format %.${digits}f $value]
}

proc ::putsizer::linearize::text {linear} {
    variable corners
    set lines [list \
        ".. linearizer.rst  generated by putsizer linearize-report, do not edit" "" \
        "=====================" \
        "Linearizer sweep" \
        "=====================" "" \
        "The cold FET between ``xp`` and ``xn`` is swept over the preset's widths" \
        "and the 16 codes of the linearizer DAC at the three corners, each point" \
        "a transient power sweep on the schematic in steps of 2 dB. Code 0 holds" \
        "its gate at ``vss``, and each code above it lifts the gate one step" \
        "above the replica's interstage level. The point of least worst-corner" \
        "AM-PM that meets the S21 row at every corner, and the OP1dB row with" \
        "the preset's margin of [dict get $linear margin] dB, is kept and becomes the default" \
        "linearizer code." "" \
        "The run that made this page: [dict get $linear stamp], [dict get $linear runs] power sweeps." "" \
        [format "The kept point is %s um in %d fingers at code %d, with %.2f deg of AM-PM at its worst corner." \
            [dict get $linear width] [dict get $linear fingers] [dict get $linear code] [dict get $linear ampm]] "" \
        "Each point is listed below. AM-PM is the worst corner's, and OP1dB and" \
        "S21 are given at each corner (tt, ss_hot, ff_cold)." "" \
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
                lappend row "     - [Number [lindex [dict get $point corners $corner] $index] 2]"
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
