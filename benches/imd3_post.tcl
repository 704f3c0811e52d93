# ---------------------------------------------------------------------------
# imd3_post.tcl  prints the two-tone intermodulation figures
# ---------------------------------------------------------------------------
namespace eval ::imd3 {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable load      50.0
    variable targetDbm 0.0
    variable reachDb   0.1
}
lappend auto_path [file join $::imd3::root tcl]
package require putsizer

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
# The deck writes one row "frequency re im" for each of f1, f2, 2f1 - f2
# and 2f2 - f1, in that order, each the peak phasor of v(p2).
proc ::imd3::tones {path} {
    set rows [::putsizer::sparam::read $path 1]
    if {[llength $rows] != 4} {
        error "$path: [llength $rows] tones, expected 4"
    }

    lassign [lmap row $rows {lindex $row 0}] f1 f2 low high
    if {$f2 <= $f1} {
        error [format "%s: the second tone at %g Hz is not above the first at %g Hz" $path $f2 $f1]
    }
    foreach {name frequency expected} [list "2f1 - f2" $low [expr {2.0 * $f1 - $f2}] \
            "2f2 - f1" $high [expr {2.0 * $f2 - $f1}]] {
        if {abs($frequency - $expected) > 1e-9 * $expected} {
            error [format "%s: the %s product is at %g Hz, expected %g Hz" $path $name $frequency $expected]
        }
    }
    return [lmap row $rows {lindex $row 1 0}]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc ::imd3::dbm {phasor} {
    variable load
    lassign $phasor re im
    set power [expr {($re * $re + $im * $im) / (2.0 * $load)}]
    if {$power <= 0.0} {
        error "a tone of no power has no level in dBm"
    }
    return [expr {10.0 * log10($power / 1e-3)}]
}

# The tone level is the mean of the two tones in dBm, and the figure is the
# worse of the two products against it. The products move 2 dB for each dB
# of tone level, so a drive that left the tones off 0 dBm fails.
proc ::imd3::figures {phasors} {
    variable targetDbm
    variable reachDb
    lassign [lmap phasor $phasors {dbm $phasor}] first second low high

    set tone [expr {($first + $second) / 2.0}]
    if {abs($tone - $targetDbm) > $reachDb} {
        error [format "the tones came out at %.3f dBm, not within %.2f dB of %.1f dBm" \
            $tone $reachDb $targetDbm]
    }
    return [dict create \
        imd3_dbc      [expr {max($low, $high) - $tone}] \
        imd3_tone_dbm $tone]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
proc ::imd3::main {arguments} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    }
    dict for {name value} [figures [tones [file join $folder imd3_tones.dat]]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::imd3::main $argv} message]} {
        puts stderr "imd3_post: $message"
        exit 1
    }
}
