# ---------------------------------------------------------------------------
# pcomp.test  power sweep figures and the pcomp bench cross-checks
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Rows from {pav gain phase idd lv hv} lists, so that compression reads
# directly off the gain column.
proc sweep {steps} {
    return [lmap step $steps {
        lassign $step pav gain phase idd lv hv
        list $pav [expr {$pav + $gain}] $phase $idd $lv $hv
    }]
}

proc figure {summary name} {
    return [format %.4f [dict get $summary $name]]
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
test pcomp-1.1 {a sweep file is read a row a step} -body {
    set rows [::putsizer::pcomp::read [file join $cases pcomp_sweep_on.dat]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {6 {-30.0 -10.0 10.0 15.0 0.5 1.5} {-20.0 -4.0 2.0 19.0 0.9 2.3}}

test pcomp-1.2 {a missing file fails} -body {
    ::putsizer::pcomp::read [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*no_such.dat: file missing or unreadable}

test pcomp-1.3 {a garbled number fails} -body {
    ::putsizer::pcomp::read [file join $cases pcomp_garbled.dat]
} -returnCodes error -match glob -result {*pcomp_garbled.dat line 5: 'nan' is no number}

test pcomp-1.4 {a short line fails} -body {
    ::putsizer::pcomp::read [file join $cases pcomp_short_line.dat]
} -returnCodes error -match glob -result {*pcomp_short_line.dat line 4: 6 columns, expected 7}

test pcomp-1.5 {an empty file fails} -setup {
    set folder [runFolder pcomp-empty]
    writeFile [file join $folder empty.dat] ""
} -body {
    ::putsizer::pcomp::read [file join $folder empty.dat]
} -returnCodes error -match glob -result {*empty.dat: no data}

test pcomp-1.6 {a file without the header fails} -setup {
    set folder [runFolder pcomp-headless]
    writeFile [file join $folder headless.dat] " 0 -30 -10 10 15 0.5 1.5\n 1 -28 -8 9 15.5 0.55 1.6\n"
} -body {
    ::putsizer::pcomp::read [file join $folder headless.dat]
} -returnCodes error -match glob -result {*headless.dat line 1: header '0 -30 -10 10 15 0.5 1.5', expected *}

test pcomp-1.7 {a file of one step fails} -setup {
    set folder [runFolder pcomp-one]
    set lines [split [readFile [file join $cases pcomp_sweep_on.dat]] \n]
    writeFile [file join $folder one.dat] [join [lrange $lines 0 1] \n]
} -body {
    ::putsizer::pcomp::read [file join $folder one.dat]
} -returnCodes error -match glob -result {*one.dat: a sweep needs two steps or more, the file holds 1}

test pcomp-1.8 {a missing step fails} -setup {
    set folder [runFolder pcomp-gap]
    set lines [split [readFile [file join $cases pcomp_sweep_on.dat]] \n]
    writeFile [file join $folder gap.dat] [join [lreplace $lines 2 2] \n]
} -body {
    ::putsizer::pcomp::read [file join $folder gap.dat]
} -returnCodes error -match glob -result {*gap.dat line 3: step 2, expected 1}

test pcomp-1.9 {a power that does not rise fails} -setup {
    set folder [runFolder pcomp-falling]
    writeFile [file join $folder falling.dat] [string map {{ 2 -26 } { 2 -28 }} \
        [readFile [file join $cases pcomp_sweep_on.dat]]]
} -body {
    ::putsizer::pcomp::read [file join $folder falling.dat]
} -returnCodes error -match glob -result {*falling.dat line 4: the available power does not rise}

# ---------------------------------------------------------------------------
# 1 dB point
# ---------------------------------------------------------------------------
# 20 dB gain, compressed by 0.5 dB at -26 dBm and 1.5 dB at -24 dBm: the
# 1 dB point is -25 dBm in and -25 + 20 - 1 = -6 dBm out.
test pcomp-2.1 {the 1 dB point lies between the steps around it} -body {
    set summary [::putsizer::pcomp::summary [sweep {
        {-30 20 0 10 0 0} {-28 20 0 10 0 0} {-26 19.5 0 10 0 0} {-24 18.5 0 10 0 0}
        {-22 17.5 0 10 0 0} {-20 16.5 0 10 0 0}}]]
    list [figure $summary gain_db] [figure $summary p1db_dbm] [figure $summary op1db_dbm]
} -result {20.0000 -25.0000 -6.0000}

# Compression of 0.999 dB at step 2 puts the point just past it, 1.001 dB
# just before it. AM-PM takes step 2 whole only in the first case.
test pcomp-2.2 {compression just short of 1 dB at a step} -body {
    set summary [::putsizer::pcomp::summary [sweep {
        {-30 20 0 10 0 0} {-28 19.8 0 10 0 0} {-26 19.001 -10 10 0 0} {-24 18 -10 10 0 0}
        {-22 17 -10 10 0 0} {-20 16 -10 10 0 0}}]]
    list [format %.6f [dict get $summary p1db_dbm]] [figure $summary ampm_deg]
} -result {-25.998002 -10.0000}

test pcomp-2.3 {compression just past 1 dB at a step} -body {
    set summary [::putsizer::pcomp::summary [sweep {
        {-30 20 0 10 0 0} {-28 19.8 0 10 0 0} {-26 18.999 -10 10 0 0} {-24 18 -20 10 0 0}
        {-22 17 -20 10 0 0} {-20 16 -20 10 0 0}}]]
    list [format %.6f [dict get $summary p1db_dbm]] [figure $summary ampm_deg]
} -result {-26.002497 -9.9875}

test pcomp-2.4 {gain expansion before compression is passed over} -body {
    set summary [::putsizer::pcomp::summary [sweep {
        {-30 20 0 10 0 0} {-28 20.5 0 10 0 0} {-26 20.2 0 10 0 0} {-24 19.5 0 10 0 0}
        {-22 18.5 0 10 0 0} {-20 17.5 0 10 0 0} {-18 16.5 0 10 0 0}}]]
    figure $summary p1db_dbm
} -result -23.0000

test pcomp-2.5 {a sweep that never compresses by 1 dB fails} -body {
    ::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $cases pcomp_flat.dat]]
} -returnCodes error -result {the sweep never compresses by 1 dB: at most 0.600 dB in 4 steps up to -24.00 dBm}

# ---------------------------------------------------------------------------
# AM-PM
# ---------------------------------------------------------------------------
# The 1 dB point is -25 dBm, halfway from step 2 to step 3.
proc phased {phases} {
    set gains {20 20 19.5 18.5 17.5 16.5}
    set steps {}
    foreach pav {-30 -28 -26 -24 -22 -20} gain $gains phase $phases {
        lappend steps [list $pav $gain $phase 10 0 0]
    }
    return [sweep $steps]
}

test pcomp-3.1 {a lead then a greater lag gives the lag} -body {
    figure [::putsizer::pcomp::summary [phased {50 52 47 47 47 47}]] ampm_deg
} -result -3.0000

test pcomp-3.2 {a lag then a greater lead gives the lead} -body {
    figure [::putsizer::pcomp::summary [phased {50 48 53 53 53 53}]] ampm_deg
} -result 3.0000

test pcomp-3.3 {phase past the 1 dB point is interpolated, then left out} -body {
    figure [::putsizer::pcomp::summary [phased {50 50 49 41 0 0}]] ampm_deg
} -result -5.0000

test pcomp-3.4 {a phase that wraps past 180 degrees} -body {
    list [lmap change [::putsizer::pcomp::phaseChanges [phased {178 -179 -175 -175 -175 -175}]] {format %.1f $change}] \
        [figure [::putsizer::pcomp::summary [phased {-178 179 175 175 175 175}]] ampm_deg]
} -result {{0.0 3.0 7.0 7.0 7.0 7.0} -7.0000}

# ---------------------------------------------------------------------------
# Supply and Vds peaks
# ---------------------------------------------------------------------------
# The 1 dB point is -25 dBm, so the Vds range ends at -22 dBm.
proc peaked {lv hv {powers {-30 -28 -26 -24 -22 -20}}} {
    set steps {}
    foreach pav $powers gain {20 20 19.5 18.5 17.5 16.5} idd {10 11 12 14 16 18} one $lv other $hv {
        lappend steps [list $pav $gain 0 $idd $one $other]
    }
    return [sweep $steps]
}

test pcomp-4.1 {supply current at the 1 dB point} -body {
    figure [::putsizer::pcomp::summary [peaked {0 0 0 0 0 0} {0 0 0 0 0 0}]] idd_ma
} -result 13.0000

# The last step lies past the end of the range, so its 9.9 V never counts.
test pcomp-4.2 {unequal peaks, greater first} -body {
    set summary [::putsizer::pcomp::summary [peaked {1.4 0.5 0.5 0.5 0.5 9.9} {3.0 1.0 2.0 1.0 1.0 9.9}]]
    list [figure $summary lv_vds_v] [figure $summary hv_vds_v]
} -result {1.4000 3.0000}

test pcomp-4.3 {unequal peaks, greater last} -body {
    set summary [::putsizer::pcomp::summary [peaked {0.5 0.5 0.5 0.5 1.4 9.9} {1.0 1.0 1.0 2.0 3.0 9.9}]]
    list [figure $summary lv_vds_v] [figure $summary hv_vds_v]
} -result {1.4000 3.0000}

# With the step at -21.99 dBm it lies just past the end at -22 dBm, so only
# the interpolated value 0.5 + 0.9 * 2 / 2.01 counts; at -22.01 dBm it counts.
test pcomp-4.4 {a step just past the end of the Vds range} -body {
    set summary [::putsizer::pcomp::summary [peaked {0.5 0.5 0.5 0.5 1.4 0.5} {1 1 1 1 1 1} {-30 -28 -26 -24 -21.99 -20}]]
    format %.6f [dict get $summary lv_vds_v]
} -result 1.395522

test pcomp-4.5 {a step just inside the end of the Vds range} -body {
    set summary [::putsizer::pcomp::summary [peaked {0.5 0.5 0.5 0.5 1.4 0.5} {1 1 1 1 1 1} {-30 -28 -26 -24 -22.01 -20}]]
    format %.6f [dict get $summary lv_vds_v]
} -result 1.400000

test pcomp-4.6 {a sweep that stops short of 3 dB past the 1 dB point fails} -body {
    ::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $cases pcomp_short_sweep.dat]]
} -returnCodes error -result {the sweep ends at -24.00 dBm, short of 3 dB past the 1 dB point at -25.00 dBm}

# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
proc summaries {names} {
    global cases
    return [lmap name $names {
        ::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $cases $name]]
    }]
}

# On: 1 dB point -25 dBm, OP1dB -6 dBm, -3 degrees, 16.5 mA, peaks 0.8 V
# and 2.1 V up to -22 dBm. Off: 1 dB point -27 dBm, OP1dB -8 dBm, peaks
# 0.66 V and 2.4 V up to -24 dBm.
test pcomp-5.1 {figures of the two fixture sweeps} -body {
    set figures [::putsizer::pcomp::figures {*}[summaries {pcomp_sweep_on.dat pcomp_sweep_off.dat}]]
    dict map {name value} $figures {format %.4f $value}
} -result {op1db_dbm -6.0000 ampm_peak_deg 3.0000 idd_p1db_ma 16.5000 lv_vds_peak_v 0.8000 hv_vds_peak_v 2.4000 lin_op1db_gain_db 2.0000}

test pcomp-5.2 {the sweeps swapped: peaks still the greater, gain negative} -body {
    set figures [::putsizer::pcomp::figures {*}[summaries {pcomp_sweep_off.dat pcomp_sweep_on.dat}]]
    lmap name {op1db_dbm lv_vds_peak_v hv_vds_peak_v lin_op1db_gain_db} {format %.4f [dict get $figures $name]}
} -result {-8.0000 0.8000 2.4000 -2.0000}

# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------
proc postFolder {name on off} {
    global cases
    set folder [runFolder $name]
    file copy [file join $cases $on] [file join $folder pcomp_lin_on.dat]
    file copy [file join $cases $off] [file join $folder pcomp_lin_off.dat]
    return $folder
}

test pcomp-6.1 {the post script prints the six figures} -setup {
    set folder [postFolder pcomp-post pcomp_sweep_on.dat pcomp_sweep_off.dat]
} -body {
    exec [info nameofexecutable] [file join $root benches pcomp_post.tcl] $folder
} -result "op1db_dbm = -6\nampm_peak_deg = 3\nidd_p1db_ma = 16.5\nlv_vds_peak_v = 0.8\nhv_vds_peak_v = 2.4\nlin_op1db_gain_db = 2"

test pcomp-6.2 {the post script fails without its data files} -setup {
    set folder [runFolder pcomp-post-empty]
} -body {
    exec [info nameofexecutable] [file join $root benches pcomp_post.tcl] $folder
} -returnCodes error -match glob -result {pcomp_post: *pcomp_lin_on.dat: file missing or unreadable}

test pcomp-6.3 {the post script fails on a garbled file} -setup {
    set folder [postFolder pcomp-post-garbled pcomp_sweep_on.dat pcomp_garbled.dat]
} -body {
    exec [info nameofexecutable] [file join $root benches pcomp_post.tcl] $folder
} -returnCodes error -match glob -result {pcomp_post: *pcomp_lin_off.dat line 5: 'nan' is no number}

test pcomp-6.4 {the post script fails on a sweep that never compresses} -setup {
    set folder [postFolder pcomp-post-flat pcomp_flat.dat pcomp_sweep_off.dat]
} -body {
    exec [info nameofexecutable] [file join $root benches pcomp_post.tcl] $folder
} -returnCodes error -match glob -result {pcomp_post: *pcomp_lin_on.dat: the sweep never compresses by 1 dB*}

# ---------------------------------------------------------------------------
# The bench's sweeps on networks of known answer
# ---------------------------------------------------------------------------
# The bench's own deck with the baluns and DC blocks left out: its source,
# load, core instance, pin sources, saves and sweep control run on a
# behavioural driver_core and ideal baluns from a fixture, which takes the
# place of bench.inc as the tool's decks do. A run's edits are string maps
# on the fixture's text, written into the run folder.
proc benchDeck {fixture} {
    global root
    set text [readFile [file join $root benches pcomp.sp]]
    set text [string map [list {$ROOT/build/base/bench.inc} $fixture] $text]
    set lines [split $text \n]
    set rule [string repeat * 79]
    set kept {}
    set section {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$line eq $rule && [lindex $lines $index+2] eq $rule} {
            set section [string range [lindex $lines $index+1] 2 end]
        }
        if {$section eq "Balun"} {
            continue
        }
        if {$section eq "Source, load, baluns and core" && ![regexp {^(Vsrc|Rsrc|Rload|Xdut)\s} $line]} {
            continue
        }
        lappend kept $line
    }
    if {[llength [lsearch -all -regexp $kept {^(Vsrc|Rsrc|Rload|Xdut)\s}]] != 4} {
        error "the pcomp bench has lost its source, load or core"
    }
    return [join $kept \n]
}

proc benchRun {name fixture {edits {}}} {
    global cases
    set folder [runFolder $name]
    set path [file join $cases $fixture]
    if {[llength $edits] > 0} {
        set path [file join $folder $fixture]
        writeFile $path [string map $edits [readFile [file join $cases $fixture]]]
    }
    ngspiceRun $folder [benchDeck $path]
    return $folder
}

# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
# Fundamental of tanh(x sin t) over x, by Simpson's rule on 400 intervals.
proc tanhFundamental {x} {
    set count 400
    set step [expr {acos(-1) / $count}]
    set total 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set angle [expr {$index * $step}]
        set weight [expr {$index == 0 || $index == $count ? 1 : ($index % 2 ? 4 : 2)}]
        set total [expr {$total + $weight * tanh($x * sin($angle)) * sin($angle)}]
    }
    return [expr {2.0 / acos(-1) * $total * $step / 3.0}]
}

proc availableDbm {emf} {
    return [expr {10.0 * log10($emf * $emf / 400.0 / 1e-3)}]
}

proc emfOf {pav} {
    return [expr {sqrt(400.0 * 1e-3 * pow(10.0, $pav / 10.0))}]
}

# A network is a command giving {output amplitude, output phase in
# degrees} for an EMF amplitude.
proc gainDb {network emf} {
    lassign [{*}$network $emf] amplitude
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0) - 10.0 * log10($emf * $emf / 400.0)}]
}

# 1 dB point against the gain at the first step's EMF, by bisection on a
# log scale: {input dBm, output dBm, phase change in degrees}.
proc closedPoint {network first} {
    set reference [gainDb $network $first]
    set low $first
    set high [expr {100.0 * $first}]
    for {set round 0} {$round < 100} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {$reference - [gainDb $network $middle] < 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [{*}$network $low] amplitude phase
    lassign [{*}$network $first] - phase0
    return [list [availableDbm $low] [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}] \
        [expr {$phase - $phase0}]]
}

# The input node is half the EMF behind the matched input.
proc limiter {saturation emf} {
    set node [expr {$emf / 2.0}]
    return [list [expr {$saturation * [tanhFundamental [expr {4.0 * $node / $saturation}]]}] 0.0]
}

proc lag {emf} {
    set node [expr {$emf / 2.0}]
    return [list [expr {0.5 * [tanhFundamental [expr {8.0 * $node}]]}] \
        [expr {-15.0 * $node * $node * 180.0 / acos(-1)}]]
}

# v(p1) = (emf / 2) / (1 + j w 25 C) with C = 1 pF + 60 pF/V2 |v(p1)|^2,
# solved by fixed-point iteration.
proc varactor {emf} {
    set omega [expr {2.0 * acos(-1) * 1.85e9}]
    set node [expr {$emf / 2.0}]
    for {set round 0} {$round < 200} {incr round} {
        set load [expr {$omega * 25.0 * (1e-12 + 60e-12 * $node * $node)}]
        set node [expr {$emf / 2.0 / hypot(1.0, $load)}]
    }
    return [list [expr {0.5 * [tanhFundamental [expr {8.0 * $node}]]}] \
        [expr {-atan($load) * 180.0 / acos(-1)}]]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return [format "%.4f, expected %.4f within %g" $value $expected $tolerance]
}

# Steps whose phase change misses the closed form's by more than 0.1
# degree and 3 % of the change. The closed form takes each step's EMF from
# the measured available power.
proc phaseMisses {rows network} {
    set first [emfOf [lindex $rows 0 0]]
    lassign [{*}$network $first] - phase0
    set misses {}
    foreach row $rows change [::putsizer::pcomp::phaseChanges $rows] {
        lassign [{*}$network [emfOf [lindex $row 0]]] - phase
        set expected [expr {$phase - $phase0}]
        if {abs($change - $expected) > 0.1 + 0.03 * abs($expected)} {
            lappend misses [format "%.2f dBm: %.3f, expected %.3f" [lindex $row 0] $change $expected]
        }
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Cross-checks
# ---------------------------------------------------------------------------
# OP1dB of the tanh limiter within 0.1 dB of its closed form, at vs 0.75 V
# (code) and 0.5 V (code 0); the linearizer gain is their difference.
test pcomp-7.1 {OP1dB of a tanh limiter against its closed form} -setup {
    set folder [benchRun pcomp-limiter pcomp_limiter.inc]
} -body {
    set results {}
    set summaries {}
    set closed {}
    foreach name {pcomp_lin_on pcomp_lin_off} saturation {0.75 0.5} {
        set rows [::putsizer::pcomp::read [file join $folder $name.dat]]
        set summary [::putsizer::pcomp::summary $rows]
        lappend summaries $summary
        lassign [closedPoint [list limiter $saturation] [emfOf [lindex $rows 0 0]]] input output
        lappend results [within [dict get $summary gain_db] 12.0412 0.02] \
            [within [dict get $summary p1db_dbm] $input 0.1] \
            [within [dict get $summary op1db_dbm] $output 0.1]
        lappend closed $output
    }
    set figures [::putsizer::pcomp::figures {*}$summaries]
    lappend results [within [dict get $figures lin_op1db_gain_db] [expr {[lindex $closed 0] - [lindex $closed 1]}] 0.1]
} -result {ok ok ok ok ok ok ok}

# The inner nets are sines of known bias and amplitude. Code (vlin 0.5 V):
# xp = 0.6 + 0.3 sin, xn = 0.6 - 0.3 sin, so the CS pair's 0.9 V tops the
# cold FET's 0.6 V, and outp - xp peaks at 1.4 + 0.7 = 2.1 V. Code 0:
# xp = 0.3 + 0.5 sin, so the cold FET's 1.0 V tops the CS pair's 0.8 V,
# and outp - xp peaks at 2.2 V. Taking outp against xn would give 2.7 V and
# 3.2 V.
test pcomp-7.2 {Vds peaks of sines of known bias and amplitude} -setup {
    set folder [benchRun pcomp-probes pcomp_limiter.inc]
} -body {
    set summaries [lmap name {pcomp_lin_on pcomp_lin_off} {
        ::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $folder $name.dat]]
    }]
    set figures [::putsizer::pcomp::figures {*}$summaries]
    list \
        [within [dict get [lindex $summaries 0] lv_vds_v] 0.9 0.01] \
        [within [dict get [lindex $summaries 0] hv_vds_v] 2.1 0.01] \
        [within [dict get [lindex $summaries 1] lv_vds_v] 1.0 0.01] \
        [within [dict get [lindex $summaries 1] hv_vds_v] 2.2 0.01] \
        [within [dict get $figures lv_vds_peak_v] 1.0 0.01] \
        [within [dict get $figures hv_vds_peak_v] 2.2 0.01]
} -result {ok ok ok ok ok ok}

# The supply draws 10 mA and 0.4 A/V2 times the square of the input node's
# amplitude, half the EMF.
test pcomp-7.3 {supply current at the 1 dB point} -setup {
    set folder [benchRun pcomp-supply pcomp_limiter.inc]
} -body {
    set rows [::putsizer::pcomp::read [file join $folder pcomp_lin_on.dat]]
    set summary [::putsizer::pcomp::summary $rows]
    lassign [closedPoint [list limiter 0.75] [emfOf [lindex $rows 0 0]]] input
    set node [expr {[emfOf $input] / 2.0}]
    within [dict get $summary idd_ma] [expr {10.0 + 400.0 * $node * $node}] 0.1
} -result ok

# A lag of 15 a^2 radians: every step's change close to the closed form,
# and the AM-PM within 0.3 degrees of it and negative.
test pcomp-7.4 {AM-PM of a lag growing with drive} -setup {
    set folder [benchRun pcomp-lag pcomp_lag.inc]
} -body {
    set rows [::putsizer::pcomp::read [file join $folder pcomp_lin_on.dat]]
    set summary [::putsizer::pcomp::summary $rows]
    lassign [closedPoint lag [emfOf [lindex $rows 0 0]]] input output change
    list [phaseMisses $rows lag] \
        [within [dict get $summary ampm_deg] $change 0.3] \
        [within [dict get $summary op1db_dbm] $output 0.1] \
        [expr {$change < -3.0}]
} -result {{} ok ok 1}

# Review S1: the input capacitance grows with drive, and the output follows
# the input node with no phase of its own, so a phase taken against the
# input node would show no AM-PM at all. Against the EMF the output lags
# by the input node's growing lag, which the closed form gives.
test pcomp-7.5 {AM-PM of an input capacitance growing with drive, against the EMF} -setup {
    set folder [benchRun pcomp-varactor pcomp_varactor.inc]
} -body {
    set rows [::putsizer::pcomp::read [file join $folder pcomp_lin_on.dat]]
    set summary [::putsizer::pcomp::summary $rows]
    lassign [closedPoint varactor [emfOf [lindex $rows 0 0]]] input output change
    list [phaseMisses $rows varactor] \
        [within [dict get $summary ampm_deg] $change 0.3] \
        [within [dict get $summary op1db_dbm] $output 0.1] \
        [expr {$change < -3.0}]
} -result {{} ok ok 1}

# One reset starts the sweep and one starts each step.
test pcomp-7.6 {at code 0 the second sweep repeats the first's rows} -setup {
    set folder [benchRun pcomp-code0 pcomp_varactor.inc]
} -body {
    set resets [regexp -all {Reset re-loads circuit} [readFile [file join $folder run.out]]]
    set rows [::putsizer::pcomp::read [file join $folder pcomp_lin_on.dat]]
    list [expr {[readFile [file join $folder pcomp_lin_on.dat]] eq [readFile [file join $folder pcomp_lin_off.dat]]}] \
        [expr {$resets == [llength $rows] + 1}]
} -result {1 1}

# Each thin-oxide bias node in turn stands above the core's nets at both
# codes, so the peak is its level. In pcomp-7.2 the core's nets stand above
# them.
test pcomp-7.7 {Vds peaks of the bias block's thin-oxide nodes} -body {
    set results {}
    foreach node {vbcs sd xl} level {1.2 1.3 1.4} default {0.7 0.5 0.6} {
        set folder [benchRun pcomp-bias-$node pcomp_limiter.inc \
            [list "${node}_v = $default" "${node}_v = $level"]]
        set summaries [lmap name {pcomp_lin_on pcomp_lin_off} {
            ::putsizer::pcomp::summary [::putsizer::pcomp::read [file join $folder $name.dat]]
        }]
        set figures [::putsizer::pcomp::figures {*}$summaries]
        lappend results [within [dict get $figures lv_vds_peak_v] $level 0.001] \
            [within [dict get $figures hv_vds_peak_v] 2.2 0.01]
    }
    set results
} -result {ok ok ok ok ok ok}

test pcomp-7.8 {a core without a probed bias node stops the run} -body {
    benchRun pcomp-no-node pcomp_limiter.inc [list "Vsd    sd   vss  {sd_v}" ""]
} -returnCodes error -match glob -result {ngspice failed in *pcomp-no-node*}

# Every inner net that a bench probes is a net of the generated core, so
# the pcomp bench's Vds probes and the others' interstage probes reach it.
test pcomp-7.9 {the probed inner nets are nets of driver_core} -body {
    set nets {}
    foreach line [split [readFile [file join $root build base driver_core.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            lappend nets {*}[lrange $words 2 end]
        } elseif {[string match X* [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word] || [string match sg13_* $word] || $word in {rppd cap_cmim}} {
                    break
                }
                lappend nets $word
            }
        }
    }
    set probes {}
    set missing {}
    foreach path [lsort [glob [file join $root benches *.sp]]] {
        set probed [lsort -unique [regexp -all -inline {xdut\.[a-z0-9_]+} [readFile $path]]]
        lappend probes [file tail $path] $probed
        foreach name $probed {
            if {[string range $name 5 end] ni $nets} {
                lappend missing $name
            }
        }
    }
    list $probes $missing
} -result {{idd.sp {xdut.xn xdut.xp} imd3.sp {xdut.vbcs xdut.vcas xdut.xn xdut.xp} pcomp.sp {xdut.sd xdut.vbcs xdut.vcas xdut.xl xdut.xn xdut.xp} sp.sp {xdut.vbcs xdut.vcas xdut.xn xdut.xp}} {}}

cleanupTests
