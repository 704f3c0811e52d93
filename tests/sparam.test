# ---------------------------------------------------------------------------
# sparam.test  two-port figures and the sp bench cross-checks
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------
# S11 = S22 = 0.5, S21 = 2, S12 = 0.1, all real:
# delta = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / 0.4 = 1.25625.
test sparam-1.1 {K and delta of real S-parameters} -body {
    list [format %.5f [::putsizer::sparam::rollett {0.5 0} {2 0} {0.1 0} {0.5 0}]] \
        [format %.5f [::putsizer::sparam::delta {0.5 0} {2 0} {0.1 0} {0.5 0}]]
} -result {1.25625 0.05000}

# S11 = 0.6j, S22 = -0.6j, S21 = 3, S12 = 0.2j:
# S11 S22 = 0.36, S12 S21 = 0.6j, delta = |0.36 - 0.6j| = 0.69971,
# K = (1 - 0.36 - 0.36 + 0.48960) / (2 * 0.6) = 0.64133.
test sparam-1.2 {K below 1 with complex S-parameters} -body {
    list [format %.5f [::putsizer::sparam::rollett {0 0.6} {3 0} {0 0.2} {0 -0.6}]] \
        [format %.5f [::putsizer::sparam::delta {0 0.6} {3 0} {0 0.2} {0 -0.6}]]
} -result {0.64133 0.69971}

test sparam-1.3 {a two-port with no reverse path has no K} -body {
    ::putsizer::sparam::rollett {0.5 0} {2 0} {0 0} {0.5 0}
} -returnCodes error -result {S12 S21 is zero, so K is undefined}

# ---------------------------------------------------------------------------
# Least K and greatest delta in both orders
# ---------------------------------------------------------------------------
set stable   [list 1e9 [list {0.5 0} {2 0} {0.1 0} {0.5 0}]]
set unstable [list 2e9 [list {0 0.6} {3 0} {0 0.2} {0 -0.6}]]
set carrier  [list [list 1.85e9 [list {0.1 0} {10 0} {0.01 0} {0.2 0}]]]
set drains   [list [list 1.85e9 [list {1 0} {-1 0}]]]

test sparam-2.1 {the least K and greatest delta, unstable point last} -body {
    set figures [::putsizer::sparam::figures [list [list $stable $unstable]] $carrier $drains]
    list [format %.5f [dict get $figures k_min]] [format %.5f [dict get $figures delta_max]]
} -result {0.64133 0.69971}

test sparam-2.2 {the least K and greatest delta, unstable point first} -body {
    set figures [::putsizer::sparam::figures [list [list $unstable $stable]] $carrier $drains]
    list [format %.5f [dict get $figures k_min]] [format %.5f [dict get $figures delta_max]]
} -result {0.64133 0.69971}

test sparam-2.3 {the least K is taken over every sweep} -body {
    set figures [::putsizer::sparam::figures [list [list $stable] [list $unstable]] $carrier $drains]
    format %.5f [dict get $figures k_min]
} -result 0.64133

test sparam-2.4 {S21, S11 and balanced drains at the carrier} -body {
    set figures [::putsizer::sparam::figures [list [list $stable]] $carrier $drains]
    lmap name {s21_db s11_db amp_imb_db phase_imb_deg} {format %.3f [dict get $figures $name]}
} -result {20.000 -20.000 0.000 0.000}

# outp 1.1 at 0 degrees, outn 1.0 at 176 degrees: 0.828 dB and 4 degrees
# either way round.
test sparam-2.5 {imbalance is unsigned in both orders} -body {
    set angle [expr {176.0 * acos(-1) / 180.0}]
    set outn [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set one [::putsizer::sparam::figures [list [list $stable]] $carrier [list [list 1.85e9 [list {1.1 0} $outn]]]]
    set two [::putsizer::sparam::figures [list [list $stable]] $carrier [list [list 1.85e9 [list $outn {1.1 0}]]]]
    lmap figures [list $one $two] {
        list [format %.3f [dict get $figures amp_imb_db]] [format %.3f [dict get $figures phase_imb_deg]]
    }
} -result {{0.828 4.000} {0.828 4.000}}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
test sparam-3.1 {a missing data file fails} -body {
    ::putsizer::sparam::read [file join $cases no_such.dat] 4
} -returnCodes error -match glob -result {*file missing or unreadable}

test sparam-3.2 {a short line fails} -setup {
    set folder [runFolder sparam-short]
    writeFile [file join $folder short.dat] " 1e9 0.5 0 1e9 2 0 1e9 0.1 0 1e9 0.5\n"
} -body {
    ::putsizer::sparam::read [file join $folder short.dat] 4
} -returnCodes error -match glob -result {*line 1: 11 columns, expected 12}

test sparam-3.3 {a garbled number fails} -setup {
    set folder [runFolder sparam-garbled]
    writeFile [file join $folder garbled.dat] " 1e9 0.5 0 1e9 2 0 1e9 nan 0 1e9 0.5 0\n"
} -body {
    ::putsizer::sparam::read [file join $folder garbled.dat] 4
} -returnCodes error -match glob -result {*line 1: 'nan' is no number}

test sparam-3.4 {an empty file fails} -setup {
    set folder [runFolder sparam-empty]
    writeFile [file join $folder empty.dat] ""
} -body {
    ::putsizer::sparam::read [file join $folder empty.dat] 4
} -returnCodes error -match glob -result {*no data}

test sparam-3.5 {the post script fails without its data files} -setup {
    set folder [runFolder sparam-post-empty]
} -body {
    exec [info nameofexecutable] [file join $root benches sp_post.tcl] $folder
} -returnCodes error -match glob -result {sp_post: *sp_sweep.dat: file missing or unreadable}

# ---------------------------------------------------------------------------
# ngspice against a hand calculation
# ---------------------------------------------------------------------------
# The Y-parameters of tests/cases/sp_known.sp are y11 = 1/100 + 1/1k,
# y12 = -1/1k, y21 = gm - 1/1k and y22 = 1/200 + 1/1k. The test converts
# them to S-parameters for 50 ohm ports and compares K and delta.
proc knownS {gm} {
    set y11 [expr {50.0 * (0.01 + 0.001)}]
    set y12 [expr {50.0 * -0.001}]
    set y21 [expr {50.0 * ($gm - 0.001)}]
    set y22 [expr {50.0 * (0.005 + 0.001)}]
    set det [expr {(1 + $y11) * (1 + $y22) - $y12 * $y21}]
    return [list \
        [expr {((1 - $y11) * (1 + $y22) + $y12 * $y21) / $det}] \
        [expr {-2.0 * $y21 / $det}] \
        [expr {-2.0 * $y12 / $det}] \
        [expr {((1 + $y11) * (1 - $y22) + $y12 * $y21) / $det}]]
}

test sparam-4.1 {K and delta of the sp analysis match the hand calculation} -setup {
    set folder [runFolder sparam-known]
    set lines [split [readFile [file join $cases sp_known.sp]] \n]
    set deck [join [linsert $lines 1 ".param gm = 0.2"] \n]
} -body {
    ngspiceRun $folder $deck
    set sweep [::putsizer::sparam::read [file join $folder sp_sweep.dat] 4]
    lassign [knownS 0.2] s11 s21 s12 s22
    set determinant [expr {abs($s11 * $s22 - $s12 * $s21)}]
    set k [expr {(1 - $s11 * $s11 - $s22 * $s22 + $determinant * $determinant) / (2 * abs($s12 * $s21))}]
    set figures [::putsizer::sparam::figures [list $sweep] [list [lindex $sweep 0]] $::drains]
    list [llength $sweep] \
        [expr {abs([dict get $figures k_min] / $k - 1) < 1e-3}] \
        [expr {abs([dict get $figures delta_max] / $determinant - 1) < 1e-3}] \
        [format %.3f [expr {[dict get $figures s21_db] - 20 * log10(abs($s21))}]]
} -result {3 1 1 0.000}

# ---------------------------------------------------------------------------
# The bench's sweeps at the tool's codes and the end codes
# ---------------------------------------------------------------------------
# The bench's own deck with the baluns and DC blocks left out: its ports,
# core instance, pin sources and control script run on the stand-in of
# tests/cases/sp_codes.inc, which takes the place of bench.inc.
proc codesDeck {} {
    global root cases
    set text [readFile [file join $root benches sp.sp]]
    set text [string map [list {$ROOT/build/base/bench.inc} [file join $cases sp_codes.inc]] $text]
    set kept {}
    set section {}
    set lines [split $text \n]
    set rule [string repeat * 79]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$line eq $rule && [lindex $lines $index+2] eq $rule} {
            set section [string range [lindex $lines $index+1] 2 end]
        }
        if {$section eq "Balun"} {
            continue
        }
        if {$section eq "Ports, baluns and core" && ![regexp {^(V1|V2|Xdut)\s} $line]} {
            continue
        }
        lappend kept $line
    }
    if {[llength [lsearch -all -regexp $kept {^(V1|V2|Xdut)\s}]] != 3} {
        error "the sp bench has lost a port or its core"
    }
    return [join $kept \n]
}

# Each file's K and delta against the hand calculation at its own gm, so a
# sweep left at the tool's codes, a missing reset or the two buses swapped
# in the file names is caught, and the post script's least K and greatest
# delta are those of the 135 mS sweep.
test sparam-4.2 {each stability sweep holds the end codes its name gives} -setup {
    set folder [runFolder sparam-codes]
} -body {
    ngspiceRun $folder [codesDeck]
    set results {}
    set least {}
    set greatest {}
    foreach name $::putsizer::sparam::sweeps gm {0.055 0.020 0.065 0.090 0.135} {
        set sweep [::putsizer::sparam::read [file join $folder $name.dat] 4]
        lassign [knownS $gm] s11 s21 s12 s22
        set determinant [expr {abs($s11 * $s22 - $s12 * $s21)}]
        set k [expr {(1 - $s11 * $s11 - $s22 * $s22 + $determinant * $determinant) / (2 * abs($s12 * $s21))}]
        set figures [::putsizer::sparam::figures [list $sweep] [list [lindex $sweep 0]] $::drains]
        lappend results $name [expr {abs([dict get $figures k_min] / $k - 1) < 1e-3
            && abs([dict get $figures delta_max] / $determinant - 1) < 1e-3}]
        if {$least eq {} || $k < $least} {
            set least $k
        }
        if {$greatest eq {} || $determinant > $greatest} {
            set greatest $determinant
        }
    }
    set output [exec [info nameofexecutable] [file join $root benches sp_post.tcl] $folder]
    regexp -line {^k_min = (\S+)} $output -> kmin
    regexp -line {^delta_max = (\S+)} $output -> deltamax
    lappend results [expr {abs($kmin / $least - 1) < 1e-3}] [expr {abs($deltamax / $greatest - 1) < 1e-3}]
} -result {sp_sweep 1 sp_sweep_end00 1 sp_sweep_end01 1 sp_sweep_end10 1 sp_sweep_end11 1 1 1}

# ---------------------------------------------------------------------------
# S21 of the bench against a second simulation
# ---------------------------------------------------------------------------
# The same bench and core in .ac, with a 50 ohm source resistor at port 1 and
# a 50 ohm load at port 2, where S21 = 2 v(p2) / v(source). The two must
# agree within 0.3 dB, far inside the 6 dB of a factor of 2.
proc benchDeck {folder} {
    global root
    foreach name {swept.tcl neutral.tcl linear.tcl} {
        file copy -force [file join $root build base $name] $folder
    }
    ::putsizer::writer::emit [::putsizer::preset::load [file join $root presets base.tcl]] $folder
    set text [readFile [file join $root benches sp.sp]]
    set text [string map [list {$ROOT/build/base/bench.inc} [file join $folder bench.inc]] $text]
    set lines [split $text \n]
    set head [list [lindex $lines 0] [modelHeader tt] ".include [file join $folder driver_core.spice]"]
    return [join [concat $head [lrange $lines 1 end]] \n]
}

test sparam-5.1 {S21 from .sp matches .ac with source and load resistors} -setup {
    set folder [runFolder sparam-bench]
    set deck [benchDeck $folder]
} -body {
    ngspiceRun $folder $deck
    set figures [exec [info nameofexecutable] [file join $root benches sp_post.tcl] $folder]
    regexp -line {^s21_db = (\S+)} $figures -> spS21

    set other [file join $folder ac]
    file mkdir $other
    regsub -line {^V1 .*$} $deck "V1     src  0    dc 0 ac 1\nRsrc   src  p1   50" deck
    regsub -line {^V2 .*$} $deck "Rload  p2   0    50" deck
    set control ".control\nac lin 1 \$\\&fc \$\\&fc\nlet gain = 2 * mag(v(p2))\nprint gain\n.endc"
    regsub {\.control.*\.endc} $deck $control deck
    set output [ngspiceRun $other $deck]
    regexp -line {^gain\s*=\s*(\S+)} $output -> gain
    set acS21 [expr {20 * log10($gain)}]
    list [expr {$spS21 > 10}] [expr {abs($spS21 - $acS21) < 0.3}]
} -result {1 1}

cleanupTests
