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

test linearize-2.2 {the report lists every width at every code} -body {
    set linear [::putsizer::writer::readResult [file join $root build base linear.tcl] linear]
    list [llength [dict get $linear points]] [regexp -all -line {^   \* - \d} [::putsizer::linearize::text $linear]]
} -result {48 48}

test linearize-2.3 {a missing sweep result fails} -setup {
    set folder [runFolder linearize-missing]
} -body {
    ::putsizer::linearize::report $folder [file join $folder linearizer.rst]
} -returnCodes error -match glob -result {*linear.tcl: file missing or unreadable}

cleanupTests
