# ---------------------------------------------------------------------------
# loadsweep.test  joint sweep of load, CS current and cascode width
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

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
# Search
# ---------------------------------------------------------------------------
# Two ratios at one load, 37 and 41 fingers: columns {4 300} and {6 300}
# with indices 0, 1 (ratio 4) and 2, 3 (ratio 6). Each point's figures are
# {ss_hot {op1db idd} ff_cold {op1db idd}}, and a point's checks fail
# where faults names it. Runs are counted in ::runCount.
set points {
    {ratio 4 fingers 37 load 300} {ratio 4 fingers 41 load 300}
    {ratio 6 fingers 37 load 300} {ratio 6 fingers 41 load 300}
}

proc figures {args} {
    global figures
    set figures {}
    foreach {index hot cold drive} $args {
        dict set figures $index [dict create ss_hot [list $hot 14.0] ff_cold [list $cold $drive]]
    }
}

proc fakeRuns {jobs} {
    global figures runCount ranJobs
    incr runCount [llength $jobs]
    lappend ranJobs {*}$jobs
    set values {}
    foreach job $jobs {
        lassign $job index corner
        dict set values $index $corner [dict get $figures $index $corner]
    }
    return $values
}

proc fakeChecks {index} {
    global faults runCount
    incr runCount 3
    return [list {tt {8 20}} [expr {$index in $faults ? "fault at $index" : ""}]]
}

proc searched {} {
    global points runCount ranJobs
    set runCount 0
    set ranJobs {}
    set found [::putsizer::loadsweep::search $points 6 25 fakeRuns fakeChecks]
    list [dict get $found chosen] $runCount
}

test loadsweep-2.1 {the highest OP1dB at ss_hot is kept, coming second} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 22
    set faults {}
} -body {
    searched
} -result {3 6}

test loadsweep-2.2 {the highest OP1dB at ss_hot is kept, coming first} -setup {
    figures 1 7.5 8.0 22  3 7.0 8.0 22
    set faults {}
} -body {
    searched
} -result {1 6}

test loadsweep-2.3 {a point 0.01 mA over the supply row at ff_cold drops out} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 25.01  2 7.2 8.0 22
    set faults {}
} -body {
    searched
} -result {2 8}

test loadsweep-2.4 {a point at exactly the supply row is kept} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 25
    set faults {}
} -body {
    searched
} -result {3 6}

test loadsweep-2.5 {a point 0.01 dB under the OP1dB row at ff_cold drops out} -setup {
    figures 1 7.0 8.0 22  3 7.5 5.99 22  2 6.9 8.0 22
    set faults {}
} -body {
    searched
} -result {1 8}

test loadsweep-2.6 {equal OP1dB at ss_hot keeps the order of the grid} -setup {
    figures 1 7.0 8.0 22  3 7.0 8.0 22
    set faults {}
} -body {
    searched
} -result {1 6}

test loadsweep-2.7 {a point that fails its checks gives way to the next} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 22  2 6.9 8.0 22
    set faults 3
} -body {
    list [searched] [lsearch -all -inline -exact $ranJobs {2 ss_hot}]
} -result {{1 11} {{2 ss_hot}}}

test loadsweep-2.8 {a column is run further down only once its upper point has dropped out} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 26  2 7.2 8.0 22  0 6.0 8.0 22
    set faults {}
} -body {
    list [searched] $ranJobs
} -result {{2 8} {{1 ss_hot} {3 ss_hot} {3 ff_cold} {2 ss_hot} {2 ff_cold}}}

test loadsweep-2.9 {no point meeting the ff_cold rows fails} -setup {
    figures 1 7.0 5.0 22  3 7.5 8.0 26  0 6.5 5.0 22  2 7.2 8.0 26
    set faults {}
} -body {
    searched
} -returnCodes error -result {no load sweep point meets OP1dB of 6 dBm and 25 mA at the OP1dB drive at ff_cold}

test loadsweep-2.10 {no point that holds its checks fails} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 26  0 6.5 5.0 22  2 7.2 8.0 26
    set faults 1
} -body {
    searched
} -returnCodes error -result {no load sweep point holds its checks: fault at 1}

test loadsweep-2.11 {a point without its ff_cold run fails} -setup {
    figures 1 7.0 8.0 22  3 7.5 8.0 22
    dict unset figures 3 ff_cold
    set faults {}
} -body {
    ::putsizer::loadsweep::search $points 6 25 {apply {{jobs} {
        global figures
        set values {}
        foreach job $jobs {
            lassign $job index corner
            if {[dict exists $figures $index $corner]} {
                dict set values $index $corner [dict get $figures $index $corner]
            }
        }
        return $values
    }}} fakeChecks
} -returnCodes error -result {load sweep point 3 has no run at ff_cold}

test loadsweep-2.12 {a garbled value fails} -setup {
    figures 1 7.0 8.0 22  3 nan 8.0 22
    set faults {}
} -body {
    searched
} -returnCodes error -result {load sweep point holds 'nan' at ss_hot, no number}

# The full sweep of every point on the base preset's build, kept in
# tests/cases, against the search run over the same figures.
test loadsweep-2.13 {the search keeps the full sweep's point of the base preset} -setup {
    source [file join $cases loadsweep_full_base.tcl]
} -body {
    set figures {}
    set fullPoints {}
    foreach result $sweep {
        dict set figures [dict get $result index] [dict filter $result key ss_hot ff_cold]
        lappend fullPoints [dict remove $result index ss_hot ff_cold]
    }
    set faults [lmap check $checks {expr {[dict get $check faults] eq {} ? [continue] : [dict get $check index]}}]
    set runCount 0
    set found [::putsizer::loadsweep::search $fullPoints 6 25 fakeRuns fakeChecks]
    list [llength $sweep] $chosen [dict get $found chosen] $runCount
} -result {27 16 16 13}

# ---------------------------------------------------------------------------
# The base preset's sweep
# ---------------------------------------------------------------------------
# Every point run at ss_hot above the kept one must have dropped out, at
# the ff_cold rows or at its checks.
test loadsweep-3.1 {the built sweep keeps the best point that holds its checks} -body {
    set swept [::putsizer::writer::readResult [file join $root build base swept.tcl] swept]
    set chosen [dict get $swept chosen]
    foreach result [dict get $swept sweep] {
        if {[dict get $result index] == $chosen} {
            set kept [lindex [dict get $result ss_hot] 0]
        }
    }
    set failed [lmap check [dict get $swept checks] {expr {[dict get $check faults] eq {} ? [continue] : [dict get $check index]}}]
    set above {}
    foreach result [dict get $swept sweep] {
        if {[lindex [dict get $result ss_hot] 0] <= $kept || [dict get $result index] in $failed} {
            continue
        }
        lassign [dict get $result ff_cold] op1db idd
        if {$op1db >= 6 && $idd <= 25} {
            lappend above [dict get $result index]
        }
    }
    list [dict get [lindex [dict get $swept checks] end] faults] \
        [expr {[dict get [lindex [dict get $swept checks] end] index] == $chosen}] $above
} -result {{} 1 {}}

cleanupTests
