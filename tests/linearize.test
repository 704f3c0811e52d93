# ---------------------------------------------------------------------------
# linearize.test  linearizer width and code choice
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# one point of width and code at the three corners, AM-PM given at each
proc point {width code ampm {op1db {8 7 9}} {s21 {20 19 21}}} {
    set rows {}
    foreach corner {tt ss_hot ff_cold} value $ampm power $op1db gain $s21 {
        lappend rows [dict create width $width code $code corner $corner ampm $value op1db $power s21 $gain]
    }
    return $rows
}

proc chosen {rows} {
    set best [::putsizer::linearize::pick [::putsizer::linearize::table $rows] 6 15]
    return [list [dict get $best width] [dict get $best code] [dict get $best ampm]]
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
test linearize-1.1 {the worst corner's AM-PM judges a point} -body {
    set table [::putsizer::linearize::table [point 20 3 {1.0 -4.5 2.0}]]
    list [dict get [lindex $table 0] ampm] [dict get [lindex $table 0] op1db] [dict get [lindex $table 0] s21]
} -result {4.5 7 19}

test linearize-1.2 {the least worst-corner AM-PM is kept, coming second} -body {
    chosen [concat [point 20 3 {1 4 2}] [point 20 5 {1 3 2}]]
} -result {20 5 3.0}

test linearize-1.3 {the least worst-corner AM-PM is kept, coming first} -body {
    chosen [concat [point 20 5 {1 3 2}] [point 20 3 {1 4 2}]]
} -result {20 5 3.0}

test linearize-1.4 {a point 0.01 dB under the OP1dB row at one corner is passed over} -body {
    chosen [concat [point 20 5 {1 3 2} {8 5.99 9}] [point 20 3 {1 4 2}]]
} -result {20 3 4.0}

test linearize-1.5 {a point exactly at the OP1dB row is kept} -body {
    chosen [concat [point 20 5 {1 3 2} {8 6 9}] [point 20 3 {1 4 2}]]
} -result {20 5 3.0}

test linearize-1.6 {a point under the S21 row at one corner is passed over} -body {
    chosen [concat [point 20 5 {1 3 2} {8 7 9} {20 14.9 21}] [point 10 3 {1 4 2}]]
} -result {10 3 4.0}

test linearize-1.7 {equal AM-PM keeps the narrower point, listed first or second} -body {
    list [chosen [concat [point 10 2 {1 3 2}] [point 20 5 {1 3 2}]]] \
         [chosen [concat [point 20 5 {1 3 2}] [point 10 2 {1 3 2}]]]
} -result {{10 2 3.0} {10 2 3.0}}

test linearize-1.12 {the table runs in order of width and code whatever the order of the runs} -body {
    set table [::putsizer::linearize::table [concat [point 20 1 {1 3 2}] [point 10 7 {1 3 2}] [point 10 2 {1 3 2}]]]
    lmap point $table {list [dict get $point width] [dict get $point code]}
} -result {{10 2} {10 7} {20 1}}

test linearize-1.8 {no point meeting the rows fails} -body {
    chosen [point 20 5 {1 3 2} {5 5 5}]
} -returnCodes error -result {no linearizer width and code meets OP1dB of 6 dBm and S21 of 15 dB at every corner}

test linearize-1.9 {a point without a corner's run fails} -body {
    ::putsizer::linearize::table [lrange [point 20 5 {1 3 2}] 0 1]
} -returnCodes error -result {linearizer point 20 um, code 5 has no run at ff_cold}

test linearize-1.10 {a garbled value fails} -body {
    ::putsizer::linearize::table [list [dict create width 20 code 5 corner tt ampm nan op1db 8 s21 20]]
} -returnCodes error -match glob -result {*holds 'nan' for ampm, no number}

test linearize-1.11 {the codes run from 0 to 15} -body {
    set codes [::putsizer::linearize::codes]
    list [llength $codes] [lindex $codes 0] [lindex $codes end]
} -result {16 0 15}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc unstamped {text} {
    regsub -all -line {^The run that made this page: .*$} $text {RUN}
}

test linearize-2.1 {the committed report is that of the built sweep} -body {
    set linear [::putsizer::writer::readResult [file join $root build base linear.tcl] linear]
    expr {[unstamped [::putsizer::linearize::text $linear]] eq [unstamped [readFile [file join $root doc linearizer.rst]]]}
} -result 1

test linearize-2.2 {the report lists every point the search ran} -body {
    set linear [::putsizer::writer::readResult [file join $root build base linear.tcl] linear]
    set complete [llength [lmap point [dict get $linear points] {
        expr {[dict size [dict get $point corners]] == 3 ? 1 : [continue]}
    }]]
    list [expr {[llength [dict get $linear points]] == [regexp -all -line {^   \* - \d} [::putsizer::linearize::text $linear]]}] \
        [expr {$complete >= 1}]
} -result {1 1}

test linearize-2.3 {a missing sweep result fails} -setup {
    set folder [runFolder linearize-missing]
} -body {
    ::putsizer::linearize::report $folder [file join $folder linearizer.rst]
} -returnCodes error -match glob -result {*linear.tcl: file missing or unreadable}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
# one screened point, run at ss_hot only
proc screened {width code ampm {op1db 7} {s21 20}} {
    dict create width $width code $code corner ss_hot ampm $ampm op1db $op1db s21 $s21
}

proc screenTable {args} {
    ::putsizer::linearize::table $args ss_hot
}

test linearize-3.1 {the screen runs every third code and the top code} -body {
    ::putsizer::linearize::coarse
} -result {0 3 6 9 12 15}

test linearize-3.2 {a point run only at ss_hot is judged there} -body {
    set point [lindex [screenTable [screened 20 6 -3.5 6.8 21]] 0]
    list [dict get $point ampm] [dict get $point op1db] [dict get $point s21] [dict keys [dict get $point corners]]
} -result {3.5 6.8 21 ss_hot}

test linearize-3.3 {a screened point without its ss_hot run fails} -body {
    ::putsizer::linearize::table [lrange [point 20 5 {1 3 2}] 0 0] ss_hot
} -returnCodes error -result {linearizer point 20 um, code 5 has no run at ss_hot}

test linearize-3.4 {refinement is about the code of least AM-PM, coming second} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 6 3] [screened 10 9 2]] 6 15
} -result {{10 7} {10 8} {10 10} {10 11}}

test linearize-3.5 {refinement is about the code of least AM-PM, coming first} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 6 2] [screened 10 9 3]] 6 15
} -result {{10 4} {10 5} {10 7} {10 8}}

test linearize-3.6 {a code 0.01 dB under the OP1dB row at ss_hot is no centre} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 6 3] [screened 10 9 2 5.99]] 6 15
} -result {{10 4} {10 5} {10 7} {10 8}}

test linearize-3.7 {a code exactly at the OP1dB row is a centre} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 6 3] [screened 10 9 2 6]] 6 15
} -result {{10 7} {10 8} {10 10} {10 11}}

test linearize-3.8 {a code 0.01 dB under the S21 row at ss_hot is no centre} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 6 3] [screened 10 9 2 7 14.99]] 6 15
} -result {{10 4} {10 5} {10 7} {10 8}}

test linearize-3.9 {refinement stays inside the codes and skips codes already run} -body {
    list [::putsizer::linearize::refine [screenTable [screened 10 12 3] [screened 10 15 2]] 6 15] \
         [::putsizer::linearize::refine [screenTable [screened 10 0 2] [screened 10 3 3]] 6 15]
} -result {{{10 13} {10 14}} {{10 1} {10 2}}}

test linearize-3.10 {each width is refined about its own best code, and a width with none is not} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 15 2] [screened 20 3 3] [screened 40 0 1 5]] 6 15
} -result {{10 13} {10 14} {20 1} {20 2} {20 4} {20 5}}

test linearize-3.11 {equal AM-PM at ss_hot refines about the lower code} -body {
    ::putsizer::linearize::refine [screenTable [screened 10 6 2] [screened 10 9 2]] 6 15
} -result {{10 4} {10 5} {10 7} {10 8}}

test linearize-3.12 {candidates run least AM-PM first, equal ones in order of width and code} -body {
    set table [screenTable [screened 20 3 2] [screened 10 9 3] [screened 10 6 2] [screened 40 0 1 5]]
    lmap point [::putsizer::linearize::candidates $table 6 15] {list [dict get $point width] [dict get $point code]}
} -result {{10 6} {20 3} {10 9}}

# A made-up landscape for the search: the AM-PM at each corner of a width
# and code, and the OP1dB at ss_hot. Runs are counted in ::runCount.
proc landscape {width code corner} {
    global landscape
    if {[dict exists $landscape $width $code $corner]} {
        lassign [dict get $landscape $width $code $corner] ampm op1db
    } else {
        set ampm [expr {4.0 - 0.1 * $code - 0.001 * $width}]
        set op1db 7.0
    }
    dict create width $width code $code corner $corner ampm $ampm op1db $op1db s21 20
}

proc fakeRuns {jobs} {
    global runCount ranJobs
    incr runCount [llength $jobs]
    lappend ranJobs {*}$jobs
    lmap job $jobs {landscape {*}$job}
}

proc searched {widths} {
    global runCount ranJobs
    set runCount 0
    set ranJobs {}
    set found [::putsizer::linearize::search $widths 6 15 fakeRuns]
    set best [dict get $found best]
    list [dict get $best width] [dict get $best code] [format %.2f [dict get $best ampm]] [dict get $found runs] $runCount
}

test linearize-4.1 {the search keeps the screened best once its other corners are no worse} -setup {
    set landscape {}
} -body {
    searched {10 20}
} -result {20 15 2.48 18 18}

test linearize-4.2 {a worse tt sends the search to the next point, which is kept} -setup {
    set landscape {20 {15 {tt {2.9 8}}}}
} -body {
    searched {10 20}
} -result {10 15 2.49 20 20}

test linearize-4.3 {a worse tt on the second point keeps the first, the other order} -setup {
    set landscape {10 {15 {tt {2.9 8}}}}
} -body {
    searched {10 20}
} -result {20 15 2.48 18 18}

test linearize-4.4 {a point 0.01 dB under the OP1dB row at ff_cold is passed over} -setup {
    set landscape {20 {15 {ff_cold {1 5.99}}}}
} -body {
    searched {10 20}
} -result {10 15 2.49 20 20}

test linearize-4.5 {a point exactly at the OP1dB row at ff_cold is kept} -setup {
    set landscape {20 {15 {ff_cold {1 6}}}}
} -body {
    searched {10 20}
} -result {20 15 2.48 18 18}

test linearize-4.6 {a point whose ss_hot AM-PM equals the kept worst corner is still run} -setup {
    # 20 um at code 15 is screened first but is worst at tt, where 10 um
    # at code 15 ties with it and is kept as the narrower point
    set landscape {
        20 {15 {ss_hot {2.4 8} tt {2.5 8}}}
        10 {15 {ss_hot {2.5 8} tt {2.5 8} ff_cold {2.5 8}}}
    }
} -body {
    searched {10 20}
} -result {10 15 2.50 20 20}

test linearize-4.7 {a point whose ss_hot AM-PM exceeds the kept worst corner is not run further} -setup {
    set landscape {
        20 {15 {ss_hot {2.4 8} tt {2.5 8}}}
        10 {15 {ss_hot {2.51 8} tt {2.51 8} ff_cold {2.51 8}}}
    }
} -body {
    list [searched {10 20}] [lsearch -all -inline -index 0 -exact [lsearch -all -inline -index 2 -not -exact $ranJobs ss_hot] 10]
} -result {{20 15 2.50 18 18} {}}

test linearize-4.8 {a code between the screen's codes is found by refinement} -setup {
    # 20 um loses the OP1dB row from code 12 up, with its least AM-PM
    # inside the rows at code 11
    set landscape {}
    foreach code {12 13 14 15} {
        dict set landscape 20 $code ss_hot [list 1.0 5.0]
    }
} -body {
    searched 20
} -result {20 11 2.88 12 12}

test linearize-4.9 {no point meeting the rows fails} -setup {
    set landscape {}
    foreach code [::putsizer::linearize::codes] {
        dict set landscape 10 $code ss_hot [list 1.0 5.0]
    }
} -body {
    searched 10
} -returnCodes error -result {no linearizer width and code meets OP1dB of 6 dBm and S21 of 15 dB at every corner}

test linearize-4.10 {a run that returns no row fails} -setup {
    set landscape {}
} -body {
    ::putsizer::linearize::search 10 6 15 {apply {{jobs} {
        lmap job $jobs {expr {[lindex $job 2] eq "ff_cold" ? [continue] : [landscape {*}$job]}}
    }}}
} -returnCodes error -result {linearizer point 10 um, code 15 has no run at ff_cold}

test linearize-4.11 {a garbled run fails} -setup {
    set landscape {}
} -body {
    ::putsizer::linearize::search 10 6 15 {apply {{jobs} {
        lmap job $jobs {dict replace [landscape {*}$job] op1db -}
    }}}
} -returnCodes error -match glob -result {*holds '-' for op1db, no number}

# The full sweep of every width, code and corner on the base preset's
# build, kept in tests/cases, against the search run over the same rows.
test linearize-4.12 {the search keeps the full sweep's point of the base preset} -setup {
    source [file join $cases linearize_full_base.tcl]
    set fullRows $rows
    set fullRuns {}
    foreach row $fullRows {
        dict set fullRuns [list [dict get $row width] [dict get $row code] [dict get $row corner]] $row
    }
} -body {
    set full [::putsizer::linearize::pick [::putsizer::linearize::table $fullRows] 6.5 15]
    set found [::putsizer::linearize::search {10 20 40} 6.5 15 {apply {{jobs} {
        global fullRuns
        lmap job $jobs {dict get $fullRuns $job}
    }}}]
    list [llength $fullRows] [dict get $full width] [dict get $full code] \
        [dict get $found best width] [dict get $found best code] \
        [expr {[dict get $found best ampm] == [dict get $full ampm]}] [dict get $found runs]
} -result {144 10 15 10 15 1 28}

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------
test linearize-5.1 {the CPU time adds the tool's and its waited runs' user and system time} -body {
    ::putsizer::linearize::StatSeconds "12 (tcl sh) S 1 1 1 0 -1 0 0 0 0 0 150 50 1000 200 20 0" 100
} -result 14.0

test linearize-5.2 {the CPU time counts a run the tool has waited for} -body {
    set before [::putsizer::linearize::cpuSeconds]
    exec [info nameofexecutable] << {set end [expr {[clock milliseconds] + 400}]; while {[clock milliseconds] < $end} {}}
    expr {[::putsizer::linearize::cpuSeconds] - $before >= 0.3}
} -result 1

test linearize-5.3 {a garbled stat line fails} -body {
    ::putsizer::linearize::StatSeconds "12 (tclsh) S 1 1" 100
} -returnCodes error -result {cannot read the CPU time of the sweep from '12 (tclsh) S 1 1'}

cleanupTests
