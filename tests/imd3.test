# ---------------------------------------------------------------------------
# imd3.test  two-tone figures and their closed-form cross-check
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches imd3_post.tcl]

set post   [file join $root benches imd3_post.tcl]
set bench  [file join $root benches imd3.sp]
set limits [file join $root signoff driver.limits.toml]

proc specMax {name} {
    global limits
    foreach block [lrange [split [string map {{[[spec]]} \x01} [readFile $limits]] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$name\"" $block] && [regexp -line {^max\s*=\s*(\S+)} $block -> max]} {
            return $max
        }
    }
    error "$limits has no max for row $name"
}

# Peak volts at p2 for a level in dBm into the 50 ohm load.
proc peak {dbm} {
    return [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc phasors {first second low high} {
    return [lmap dbm [list $first $second $low $high] {list [peak $dbm] 0.0}]
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

# The post script on a data file copied into its own run folder.
proc runPost {name data} {
    global post
    set folder [runFolder imd3-$name]
    file copy [file join $::cases $data] [file join $folder imd3_tones.dat]
    set status [catch {exec [info nameofexecutable] $post $folder 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        error "no $name printed"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
# 1 V peak into 50 ohm is 10 mW, so 10 dBm, and sqrt(0.1) V peak is 1 mW.
test imd3-1.1 {tone levels in dBm into 50 ohm} -body {
    list [format %.3f [::imd3::dbm {1.0 0.0}]] \
        [format %.3f [::imd3::dbm [list 0.0 [expr {sqrt(0.1)}]]]] \
        [format %.3f [::imd3::dbm {0.3 -0.1}]]
} -result {10.000 0.000 0.000}

test imd3-1.2 {a tone of no power fails} -body {
    ::imd3::dbm {0.0 0.0}
} -returnCodes error -result {a tone of no power has no level in dBm}

# ---------------------------------------------------------------------------
# The worse product
# ---------------------------------------------------------------------------
test imd3-2.1 {the worse product is taken, lower product first} -body {
    rounded [::imd3::figures [phasors 0.0 0.0 -42.0 -35.0]]
} -result {imd3_dbc -35.000 imd3_tone_dbm 0.000}

test imd3-2.2 {the worse product is taken, lower product second} -body {
    rounded [::imd3::figures [phasors 0.0 0.0 -35.0 -42.0]]
} -result {imd3_dbc -35.000 imd3_tone_dbm 0.000}

# The carrier is the mean of the tones in dBm, so -36 dBm against tones at
# +0.06 and -0.04 dBm is -36.01 dBc.
test imd3-2.3 {unequal tones are averaged in dBm} -body {
    rounded [::imd3::figures [phasors 0.06 -0.04 -36.0 -38.0]]
} -result {imd3_dbc -36.010 imd3_tone_dbm 0.010}

test imd3-2.4 {products just past and just inside the limit} -body {
    set limit [specMax imd3_dbc]
    lmap level {-29.99 -30.01} {
        expr {[dict get [::imd3::figures [phasors 0.0 0.0 -45.0 $level]] imd3_dbc] > $limit}
    }
} -result {1 0}

test imd3-2.5 {tones that missed 0 dBm fail} -body {
    lmap tone {0.09 0.11 -0.11} {
        list [catch {::imd3::figures [phasors $tone $tone -40.0 -40.0]} message] \
            [expr {[string match {the tones came out at*} $message] ? $message : ""}]
    }
} -result {{0 {}} {1 {the tones came out at 0.110 dBm, not within 0.10 dB of 0.0 dBm}} {1 {the tones came out at -0.110 dBm, not within 0.10 dB of 0.0 dBm}}}

# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------
test imd3-3.1 {the post script prints both figures} -body {
    lassign [runPost good imd3_tones.dat] status output
    list $status [format %.3f [printed $output imd3_dbc]] [format %.3f [printed $output imd3_tone_dbm]]
} -result {0 -36.000 0.000}

test imd3-3.2 {a missing data file fails} -body {
    set folder [runFolder imd3-missing]
    list [catch {exec [info nameofexecutable] $post $folder 2>@1} output] $output
} -match glob -result {1 {imd3_post: */imd3_tones.dat: file missing or unreadable*}}

test imd3-3.3 {a garbled number fails} -body {
    runPost garbled imd3_garbled.dat
} -match glob -result {1 {imd3_post: *line 3: 'nan' is no number}}

test imd3-3.4 {a short line fails} -body {
    runPost short imd3_short_line.dat
} -match glob -result {1 {imd3_post: *line 3: 2 columns, expected 3}}

test imd3-3.5 {a file without the fourth row fails} -body {
    runPost three imd3_three_tones.dat
} -match glob -result {1 {imd3_post: *: 3 tones, expected 4}}

test imd3-3.6 {products in the wrong rows fail} -body {
    runPost misplaced imd3_misplaced.dat
} -match glob -result {1 {imd3_post: *: the 2f1 - f2 product is at 1.865e+09 Hz, expected 1.835e+09 Hz}}

test imd3-3.7 {an empty file fails} -setup {
    set folder [runFolder imd3-empty]
    writeFile [file join $folder imd3_tones.dat] ""
} -body {
    list [catch {exec [info nameofexecutable] $post $folder 2>@1} output] $output
} -match glob -result {1 {imd3_post: *: no data*}}

# ---------------------------------------------------------------------------
# The bench's control block against a cubic in closed form
# ---------------------------------------------------------------------------
# The bench's own deck with the baluns and DC blocks left out: its tones,
# source and load resistors, core instance, pin sources and control block
# drive the stand-in of tests/cases/imd3_cubic.inc, v = a1 u + a3 u^3, which
# takes the place of bench.inc and is written into the run folder with its
# a3. For two tones of amplitude A at its input, each tone leaves the cubic
# at a1 A + 9/4 a3 A^3 and each product at 3/4 a3 A^3, and the line halves
# both and delays them by td. The sources are sines, so a term c sin(w t)
# reaches p2 as the phasor c/2 (-sin(w td) - j cos(w td)).
proc cubicDeck {folder a3 {edit {}}} {
    global bench cases
    set fixture [file join $folder imd3_cubic.inc]
    writeFile $fixture [string map [list "a3 = -50" "a3 = $a3"] [readFile [file join $cases imd3_cubic.inc]]]
    set text [string map [list {$ROOT/build/base/bench.inc} $fixture] [readFile $bench]]
    set lines [split [string map $edit $text] \n]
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
        if {$section eq "Tones, baluns and core" && ![regexp {^(\.param tone_v|Vtone\d|Rsrc|Xdut|Rload)\s} $line]} {
            continue
        }
        lappend kept $line
    }
    if {[llength [lsearch -all -regexp $kept {^(\.param tone_v|Vtone\d|Rsrc|Xdut|Rload)\s}]] != 6} {
        error "the imd3 bench has lost a tone, its source, load or core"
    }
    return [join $kept \n]
}

proc cubicPhasors {a1 a3 amplitude delay frequencies} {
    set tone    [expr {$a1 * $amplitude + 9.0 / 4.0 * $a3 * pow($amplitude, 3)}]
    set product [expr {3.0 / 4.0 * $a3 * pow($amplitude, 3)}]
    set result {}
    foreach frequency $frequencies size [list $tone $tone $product $product] {
        set angle [expr {2.0 * acos(-1) * $frequency * $delay}]
        lappend result [list [expr {-$size / 2.0 * sin($angle)}] [expr {-$size / 2.0 * cos($angle)}]]
    }
    return $result
}

# Each phasor must sit within 1 % of the closed form, about 0.1 dB and half a
# degree. A factor of 2 is 50 %, and the line turns the two products 22
# degrees apart, so a swap misses by 38 %.
test imd3-4.1 {the bench's method matches the cubic in closed form} -setup {
    set folder [runFolder imd3-cubic]
} -body {
    set output [ngspiceRun $folder [cubicDeck $folder -50]]
    set amplitude [expr {[printed $output imd3_drive_v] / 2.0}]
    set rows [::putsizer::sparam::read [file join $folder imd3_tones.dat] 1]
    set expected [cubicPhasors 10.0 -50.0 $amplitude 2e-9 [lmap row $rows {lindex $row 0}]]
    set misses [lmap row $rows phasor $expected {
        lassign [lindex $row 1 0] re im
        lassign $phasor wantRe wantIm
        expr {hypot($re - $wantRe, $im - $wantIm) / hypot($wantRe, $wantIm) < 0.01}
    }]

    set figures [exec [info nameofexecutable] $post $folder]
    lassign $expected tone {} product
    set closed [expr {20.0 * log10(hypot([lindex $product 0], [lindex $product 1]) /
        hypot([lindex $tone 0], [lindex $tone 1]))}]
    list $misses \
        [expr {abs([printed $figures imd3_dbc] - $closed) < 0.1}] \
        [expr {abs([printed $figures imd3_tone_dbm]) < 0.1}] \
        [printed $output imd3_passes]
} -result {{1 1 1 1} 1 1 2}

# With a3 = -1000 the cubic gives at most 0.257 V a tone at its output, so
# half of that at p2 stays below the 0.316 V of 0 dBm.
test imd3-4.2 {a cubic that cannot reach 0 dBm fails after three passes} -setup {
    set folder [runFolder imd3-cubic-short]
} -body {
    set output [ngspiceRun $folder [cubicDeck $folder -1000]]
    set status [catch {exec [info nameofexecutable] $post $folder 2>@1} message]
    list [printed $output imd3_passes] $status $message
} -match glob -result {3 1 {imd3_post: the tones came out at * dBm, not within 0.10 dB of 0.0 dBm*}}

test imd3-4.3 {a window that is not a whole number of steps stops the run} -setup {
    set folder [runFolder imd3-cubic-step]
} -body {
    set status [catch {ngspiceRun $folder [cubicDeck $folder -50 [list "let step    = 20p" "let step    = 30p"]]}]
    list $status [regexp -line {^imd3: the window does not hold a whole number of steps$} \
        [readFile [file join $folder run.out]]] [file exists [file join $folder imd3_tones.dat]]
} -result {1 1 0}

cleanupTests
