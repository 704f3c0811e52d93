# ---------------------------------------------------------------------------
# loadsweep.test  joint sweep of load, CS current and cascode width
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# a point with OP1dB at both corners and the ff_cold supply at the drive
proc result {index hot cold drive} {
    return [dict create index $index ratio 6 fingers 41 load 338 ss_hot [list $hot 14.0] ff_cold [list $cold $drive]]
}

proc ranked {results} {
    lmap result [::putsizer::loadsweep::rank $results 6 25] {dict get $result index}
}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
test loadsweep-1.1 {the grid holds three values an axis about the sized point} -body {
    set points [::putsizer::loadsweep::grid {fingers 41 load 300 codes {4 4 6 7 8 5}}]
    list [llength $points] [lindex $points 0] [lindex $points end] \
        [lsort -unique [lmap point $points {dict get $point ratio}]]
} -result {27 {ratio 4 fingers 37 load 270} {ratio 8 fingers 45 load 330} {4 6 8}}

test loadsweep-1.2 {a finger count under one is left out} -body {
    llength [::putsizer::loadsweep::grid {fingers 3 load 300 codes {6 7}}]
} -result 6

# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------
test loadsweep-2.1 {the highest OP1dB at ss_hot comes first, listed second} -body {
    ranked [list [result 0 7.0 8.0 22] [result 1 7.5 8.0 22]]
} -result {1 0}

test loadsweep-2.2 {the highest OP1dB at ss_hot comes first, listed first} -body {
    ranked [list [result 1 7.5 8.0 22] [result 0 7.0 8.0 22]]
} -result {1 0}

test loadsweep-2.3 {a point 0.01 mA over the supply row at ff_cold is left out} -body {
    ranked [list [result 0 7.0 8.0 22] [result 1 7.5 8.0 25.01]]
} -result 0

test loadsweep-2.4 {a point at exactly the supply row is kept} -body {
    ranked [list [result 0 7.0 8.0 22] [result 1 7.5 8.0 25]]
} -result {1 0}

test loadsweep-2.5 {a point 0.01 dB under the OP1dB row at ff_cold is left out} -body {
    ranked [list [result 0 7.0 8.0 22] [result 1 7.5 5.99 22]]
} -result 0

test loadsweep-2.6 {equal OP1dB keeps the order of the grid} -body {
    ranked [list [result 0 7.0 8.0 22] [result 1 7.0 8.0 22]]
} -result {0 1}

test loadsweep-2.7 {no point meeting the ff_cold rows fails} -body {
    ranked [list [result 0 7.0 5.0 22] [result 1 7.5 8.0 26]]
} -returnCodes error -result {no load sweep point meets OP1dB of 6 dBm and 25 mA at the OP1dB drive at ff_cold}

test loadsweep-2.8 {a point without its ff_cold run fails} -body {
    ranked [list [dict remove [result 0 7.0 8.0 22] ff_cold]]
} -returnCodes error -match glob -result {*has no run at ff_cold}

test loadsweep-2.9 {a garbled value fails} -body {
    ranked [list [dict replace [result 0 7.0 8.0 22] ff_cold {nan 22}]]
} -returnCodes error -result {load sweep point holds 'nan' at ff_cold, no number}

# ---------------------------------------------------------------------------
# The base preset's sweep
# ---------------------------------------------------------------------------
test loadsweep-3.1 {the built sweep keeps the best point that holds its checks} -body {
    set swept [::putsizer::writer::readResult [file join $root build base swept.tcl] swept]
    set ranked [::putsizer::loadsweep::rank [dict get $swept sweep] 6 25]
    set passed [lindex [dict get $swept checks] end]
    list [llength [dict get $swept sweep]] [dict get $passed faults] \
        [expr {[dict get $passed index] == [dict get $swept chosen]}] \
        [expr {[dict get [lindex $ranked [llength [dict get $swept checks]]-1] index] == [dict get $swept chosen]}]
} -result {27 {} 1 1}

cleanupTests
