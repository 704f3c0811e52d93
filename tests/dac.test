# ---------------------------------------------------------------------------
# dac.test  linearizer DAC netlist, model and code table
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A table of sixteen codes whose step is one number, with the step at one
# code changed
proc dacRows {step {code {}} {rise 0.0}} {
    set rows {}
    set value 0.7
    for {set index 0} {$index < 16} {incr index} {
        if {$index == 0} {
            lappend rows {0.0 0.7 0.5}
            continue
        }
        set value [expr {$value + $step + ($index == $code ? $rise : 0.0)}]
        lappend rows [list $value 0.7 0.5]
    }
    return $rows
}

proc dacModel {step {offset 0.0}} {
    set values [list 0.0]
    for {set index 1} {$index < 16} {incr index} {
        lappend values [expr {0.7 + $index * $step + $offset}]
    }
    return [dict create vlin $values xr 0.7]
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
test dac-1.1 {the ladder holds fifteen units and a bypass gate a bit} -body {
    set lines [::putsizer::bias::lindac]
    list [llength [lsearch -all -regexp $lines {^XRlin}]] \
        [llength [lsearch -all -regexp $lines {^XNlbyp}]] [llength [lsearch -all -regexp $lines {^XPlbyp}]] \
        [lindex [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^XRlin0u1}]] 2] \
        [lrange [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^XNlzero}]] 1 3]
} -result {15 4 4 xr {vlin linz vss}}

# Every switch whose gate sees a control input or the rail is thick oxide.
test dac-1.2 {every transistor of the DAC is thick oxide} -body {
    lsort -unique [lmap line [::putsizer::bias::lindac] {
        lsearch -inline -regexp [regexp -all -inline {\S+} $line] {^(sg13_|rppd)}
    }]
} -result {rppd sg13_hv_nmos sg13_hv_pmos}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------
# The ladder fed by 6 uA on xr at 0.7 V, tt, 27 C, code 10 (bits 1 and 3).
# One unit at res_typ: 260 ohm/sq x 12.6 / 0.506 (w plus the model's
# 0.006 um) plus two ends of 35 ohm um / 0.5 um, 6474 + 140 = 6614 ohm.
# vlin = 0.7 + 10 x 6 uA x 6614 ohm = 1.0968 V, less about 1 mV across
# each bypassed section. Codes 5 and 12 would give 0.898 and 1.176 V.
test dac-2.1 {the tap voltage at code 10 matches a hand calculation} -setup {
    set folder [runFolder dac-hand]
    set body [lsearch -all -inline -not -regexp [::putsizer::bias::lindac] {^XPlin\s}]
    set sources [list "Vvddb vddb 0 1.8" "Venb enb 0 0" "Vxr xr 0 0.7" "Iin vddb ltop 6u"]
    foreach bit {0 1 2 3} {
        lappend sources "Vlin$bit lin$bit 0 [expr {(10 >> $bit) & 1 ? 1.8 : 0}]"
    }
    set deck [join [list "* DAC ladder at code 10" [modelHeader tt] ".temp 27" {*}$sources {*}$body \
        ".control" "op" {echo "vlin = $&v(vlin)"} ".endc" ".end"] \n]
} -body {
    set output [ngspiceRun $folder $deck]
    regexp -line {^vlin = (\S+)} $output -> vlin
    expr {abs($vlin - 1.0968) < 0.005}
} -result 1

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------
test dac-3.1 {a code past 15 is refused} -body {
    ::putsizer::biasmodel::vlin {} {} 16
} -returnCodes error -result {lin code '16' is not one of 0 to 15}

test dac-3.2 {a negative or garbled code is refused} -body {
    list [catch {::putsizer::biasmodel::vlin {} {} -1} first] $first \
        [catch {::putsizer::biasmodel::vlin {} {} 1.5} second] $second
} -result {1 {lin code '-1' is not one of 0 to 15} 1 {lin code '1.5' is not one of 0 to 15}}

test dac-3.3 {code 0 holds the gate at vss in the model} -body {
    ::putsizer::biasmodel::vlin {} {} 0
} -result 0.0

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
test dac-4.1 {an even table has no departure and the model's offset is its error} -body {
    set figures [::putsizer::dac::compare [dacModel 0.04 0.003] [dacRows 0.04]]
    list [format %.4f [dict get $figures step]] [format %.3f [dict get $figures departure]] \
        [format %.4f [dict get $figures error]]
} -result {0.0400 0.000 0.0030}

# Steps short by 12 and 16 mV at codes 7 and 9, then the other way round.
# The mean step falls to 38 mV, so the larger is -0.37 steps either way.
test dac-4.2 {the largest departure is found in either order} -body {
    set first [dacRows 0.04 7 -0.012]
    set first [lreplace $first 9 end {*}[lrange [dacRows 0.04 9 -0.016] 9 end]]
    set first [lmap row $first index [::putsizer::char::Count 16] {
        expr {$index >= 9 ? [lreplace $row 0 0 [expr {[lindex $row 0] - 0.012}]] : $row}
    }]
    set second [dacRows 0.04 7 -0.016]
    set second [lmap row $second index [::putsizer::char::Count 16] {
        expr {$index >= 9 ? [lreplace $row 0 0 [expr {[lindex $row 0] - 0.012}]] : $row}
    }]
    list [format %.2f [dict get [::putsizer::dac::compare [dacModel 0.04] $first] departure]] \
        [format %.2f [dict get [::putsizer::dac::compare [dacModel 0.04] $second] departure]]
} -result {-0.37 -0.37}

test dac-4.3 {the model's worst code is found at either end} -body {
    set low [dacModel 0.04]
    set values [dict get $low vlin]
    lset values 1 [expr {[lindex $values 1] - 0.02}]
    lset values 15 [expr {[lindex $values 15] + 0.01}]
    set figures [::putsizer::dac::compare [dict replace $low vlin $values] [dacRows 0.04]]
    set values [dict get $low vlin]
    lset values 1 [expr {[lindex $values 1] - 0.01}]
    lset values 15 [expr {[lindex $values 15] + 0.02}]
    set other [::putsizer::dac::compare [dict replace $low vlin $values] [dacRows 0.04]]
    list [dict get $figures at] [format %.3f [dict get $figures error]] [dict get $other at] [format %.3f [dict get $other error]]
} -result {1 -0.020 15 0.020}

test dac-4.4 {a table that does not rise fails} -body {
    ::putsizer::dac::compare [dacModel 0.04] [dacRows -0.01]
} -returnCodes error -result {vlin does not rise from code 1 to code 15}

test dac-4.5 {a step just inside the preset's LSB passes, one just past fails} -body {
    list [format %.4f [::putsizer::dac::checkStep [dacModel 0.0419] 0.04]] \
        [catch {::putsizer::dac::checkStep [dacModel 0.0421] 0.04} message] $message \
        [catch {::putsizer::dac::checkStep [dacModel 0.0379] 0.04} message] $message
} -result {0.0419 1 {the DAC's modelled step at tt is 42.1 mV, not the preset's 40.0 mV} 1 {the DAC's modelled step at tt is 37.9 mV, not the preset's 40.0 mV}}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
test dac-5.1 {a run's table is read a code a row} -setup {
    set folder [runFolder dac-read]
    set lines [list "code vlin xr xp"]
    foreach row [dacRows 0.04] index [::putsizer::char::Count 16] {
        lappend lines "$index [join $row]"
    }
    writeFile [file join $folder dac.txt] "[join $lines \n]\n"
} -body {
    set rows [::putsizer::dac::read [file join $folder dac.txt]]
    list [llength $rows] [format %.2f [lindex $rows 15 0]]
} -result {16 1.30}

test dac-5.2 {a short table fails} -setup {
    set folder [runFolder dac-short]
    writeFile [file join $folder dac.txt] "code vlin xr xp\n0 0 0.7 0.5\n1 0.74 0.7 0.5\n"
} -body {
    ::putsizer::dac::read [file join $folder dac.txt]
} -returnCodes error -match glob -result {*dac.txt: 2 codes, expected 16}

test dac-5.3 {a garbled value fails} -setup {
    set folder [runFolder dac-garbled]
    writeFile [file join $folder dac.txt] "code vlin xr xp\n0 0 0.7 nan\n"
} -body {
    ::putsizer::dac::read [file join $folder dac.txt]
} -returnCodes error -match glob -result {*dac.txt line 2: 'nan' is no number}

test dac-5.4 {a missing table fails} -body {
    ::putsizer::dac::read [file join $cases no_such_dac.txt]
} -returnCodes error -match glob -result {*no_such_dac.txt*}

# ---------------------------------------------------------------------------
# Built table
# ---------------------------------------------------------------------------
test dac-6.1 {the built table holds every code at every corner within the model's limit} -body {
    set text [readFile [file join $root build base dac.tbl]]
    set rows [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^#}]
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 6]))}]
    }
    list [llength $rows] [expr {$worst <= 1e3 * $::putsizer::biasmodel::voltageTolerance}]
} -result {48 1}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
test dac-7.1 {the committed report is that of the built table} -body {
    set built [::putsizer::dac::reportText [::putsizer::writer::readResult [file join $root build base dac.tcl] dac]]
    set committed [readFile [file join $root doc linearizer_dac.rst]]
    string equal [regsub -all {putsizer dac \d{4}-\d\d-\d\d \d\d:\d\d UTC} $built {}] \
        [regsub -all {putsizer dac \d{4}-\d\d-\d\d \d\d:\d\d UTC} $committed {}]
} -result 1

cleanupTests
