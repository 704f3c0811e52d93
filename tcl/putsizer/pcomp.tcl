# ---------------------------------------------------------------------------
# pcomp.tcl  compression, AM-PM and Vds figures of power sweeps
# ---------------------------------------------------------------------------
namespace eval ::putsizer::pcomp {
    namespace export read gain compression phaseChanges summary figures

    # wrdata's header: the step scale, then one column for each vector
    variable header {step pav_dbm pout_dbm phase_deg idd_ma lv_vds_v hv_vds_v}

    # dB past the 1 dB point over which the Vds peaks are taken
    variable overdrive 3.0

    # The bench stops on the same arithmetic, so its last step can miss the
    # end of the Vds range by rounding only.
    variable slack 1e-6
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
# One row a step, each {pav pout phase idd lv hv}: available input power
# (dBm), output power (dBm), output phase less EMF phase (deg), average
# supply current (mA) and the LV and HV Vds peaks (V).
proc ::putsizer::pcomp::read {path} {
    variable header
    set text [::putsizer::readText $path]

    set rows {}
    set named 0
    foreach {number words} [::putsizer::records $text] {
        if {!$named} {
            if {$words ne $header} {
                error "$path line $number: header '[join $words]', expected '$header'"
            }
            set named 1
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$path line $number: [llength $words] columns, expected [llength $header]"
        }
        foreach word $words {
            if {![::putsizer::isNumber $word]} {
                error "$path line $number: '$word' is no number"
            }
        }
        set values [lmap word $words {scan $word %g}]
        if {[lindex $values 0] != [llength $rows]} {
            error "$path line $number: step [lindex $words 0], expected [llength $rows]"
        }
        set row [lrange $values 1 end]
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path line $number: the available power does not rise"
        }
        lappend rows $row
    }
    if {!$named} {
        error "$path: no data"
    }
    if {[llength $rows] < 2} {
        error "$path: a sweep needs two steps or more, the file holds [llength $rows]"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
proc ::putsizer::pcomp::gain {row} {
    return [expr {[lindex $row 1] - [lindex $row 0]}]
}

proc ::putsizer::pcomp::Column {rows column} {
    return [lmap row $rows {lindex $row $column}]
}

# A point {index fraction} lies that fraction of the way from step index to
# the next step.
proc ::putsizer::pcomp::At {values point} {
    lassign $point index fraction
    set low [lindex $values $index]
    if {$fraction == 0.0} {
        return $low
    }
    set high [lindex $values [expr {$index + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

# First point at which the values reach a level, or {} if they never do.
proc ::putsizer::pcomp::Crossing {values level} {
    if {[lindex $values 0] >= $level} {
        return [list 0 0.0]
    }
    for {set index 1} {$index < [llength $values]} {incr index} {
        set high [lindex $values $index]
        if {$high >= $level} {
            set low [lindex $values [expr {$index - 1}]]
            return [list [expr {$index - 1}] [expr {($level - $low) / ($high - $low)}]]
        }
    }
    return {}
}

# Values of the steps up to a point and the value at the point.
proc ::putsizer::pcomp::UpTo {values point} {
    return [concat [lrange $values 0 [lindex $point 0]] [list [At $values $point]]]
}

# ---------------------------------------------------------------------------
# Sweep figures
# ---------------------------------------------------------------------------
# Point of 1 dB compression against the first step's gain.
proc ::putsizer::pcomp::compression {rows} {
    set first [gain [lindex $rows 0]]
    set squeeze [lmap row $rows {expr {$first - [gain $row]}}]
    set point [Crossing $squeeze 1.0]
    if {$point eq {}} {
        error [format "the sweep never compresses by 1 dB: at most %.3f dB in %d steps up to %.2f dBm" \
            [tcl::mathfunc::max {*}$squeeze] [llength $rows] [lindex $rows end 0]]
    }
    return $point
}

# Phase of each step less that of the first, unwrapped step by step.
proc ::putsizer::pcomp::phaseChanges {rows} {
    set changes [list 0.0]
    set total 0.0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set step [expr {[lindex $rows $index 2] - [lindex $rows [expr {$index - 1}] 2]}]
        set total [expr {$total + $step - 360.0 * round($step / 360.0)}]
        lappend changes $total
    }
    return $changes
}

# Figures of one sweep. The AM-PM is the phase change of greatest size up
# to the 1 dB point, with its sign (a lag is negative).
proc ::putsizer::pcomp::summary {rows} {
    variable overdrive
    variable slack
    set point [compression $rows]
    set powers [Column $rows 0]
    set input [At $powers $point]
    set first [gain [lindex $rows 0]]

    set ampm 0.0
    foreach change [UpTo [phaseChanges $rows] $point] {
        if {abs($change) > abs($ampm)} {
            set ampm $change
        }
    }

    set limit [expr {$input + $overdrive}]
    set end [Crossing $powers $limit]
    if {$end eq {} && [lindex $powers end] >= $limit - $slack} {
        set end [list [expr {[llength $powers] - 1}] 0.0]
    }
    if {$end eq {}} {
        error [format "the sweep ends at %.2f dBm, short of %g dB past the 1 dB point at %.2f dBm" \
            [lindex $powers end] $overdrive $input]
    }

    return [dict create \
        gain_db   $first \
        p1db_dbm  $input \
        op1db_dbm [expr {$input + $first - 1.0}] \
        ampm_deg  $ampm \
        idd_ma    [At [Column $rows 3] $point] \
        lv_vds_v  [tcl::mathfunc::max {*}[UpTo [Column $rows 4] $end]] \
        hv_vds_v  [tcl::mathfunc::max {*}[UpTo [Column $rows 5] $end]]]
}

# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
# on is the sweep at the chosen linearizer code, off the one at code 0. The
# Vds peaks are the greater of the two sweeps, since either code can be set.
proc ::putsizer::pcomp::figures {on off} {
    return [dict create \
        op1db_dbm         [dict get $on op1db_dbm] \
        ampm_peak_deg     [expr {abs([dict get $on ampm_deg])}] \
        idd_p1db_ma       [dict get $on idd_ma] \
        lv_vds_peak_v     [expr {max([dict get $on lv_vds_v], [dict get $off lv_vds_v])}] \
        hv_vds_peak_v     [expr {max([dict get $on hv_vds_v], [dict get $off hv_vds_v])}] \
        lin_op1db_gain_db [expr {[dict get $on op1db_dbm] - [dict get $off op1db_dbm]}]]
}
