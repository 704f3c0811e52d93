# ---------------------------------------------------------------------------
# writer.test  drawn sizes, schematic, bench include and predictions
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [::putsizer::preset::load [file join $root presets base.tcl]]

# A sizing result of round numbers, with the typical corner's capacitances
set sizing [dict create kind mirror ratio 6 code 5 width 102.5 fingers 41 load 300.0 corners [dict create \
    tt      {gm 0.05  cgd 4.5e-14 cgg 8.0e-14 cdd 4.0e-13 ics 0.008  interstage 0.50 quiescent 0.0165 vbcs 0.7764 vcas 1.4719} \
    ss_hot  {gm 0.04  cgd 4.3e-14 cgg 7.8e-14 cdd 3.9e-13 ics 0.0067 interstage 0.49 quiescent 0.0137 vbcs 0.7846 vcas 1.5228} \
    ff_cold {gm 0.06  cgd 4.8e-14 cgg 8.2e-14 cdd 4.4e-13 ics 0.010  interstage 0.54 quiescent 0.0206 vbcs 0.7740 vcas 1.4202}]]

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# 6 x 102.5 = 615 um takes 62 fingers of 10 um.
test writer-1.1 {the cascode is the ratio times the CS width in whole fingers} -body {
    set sizes [::putsizer::writer::sizes $base $sizing]
    list [dict get $sizes cs_w] [dict get $sizes cs_ng] [dict get $sizes cas_w] [dict get $sizes cas_ng]
} -result {102.500 41 620.000 62}

# A ratio of 1.0 of 44 fF: the square side s solves 1.5 s^2 + 0.16 s = 44,
# so s = 5.3636 um, which snaps to 5.365 um.
test writer-1.2 {the neutralisation cap matches a hand calculation} -body {
    set sizes [::putsizer::writer::sizes $base $sizing {ratio 1.0 cgd 44e-15}]
    list [dict get $sizes cn_w] [dict get $sizes cn_l] [format %.2f [expr {[dict get $sizes cn_f] * 1e15}]]
} -result {5.365 5.365 44.03}

test writer-1.3 {twice the ratio gives twice the capacitance} -body {
    set one [::putsizer::writer::sizes $base $sizing {ratio 0.5 cgd 44e-15}]
    set two [::putsizer::writer::sizes $base $sizing {ratio 1.0 cgd 44e-15}]
    expr {abs([dict get $two cn_f] / [dict get $one cn_f] - 2.0) < 0.02}
} -result 1

test writer-1.4 {a neutralisation cap below the least cap_cmim side fails} -body {
    ::putsizer::writer::sizes $base $sizing {ratio 0.2 cgd 10e-15}
} -returnCodes error -match glob -result {cap_cmim of * needs a side of *, outside 2 to 30 um}

test writer-1.5 {a width that does not split into fingers on the grid fails} -body {
    ::putsizer::writer::sizes $base [dict replace $sizing width 100 fingers 3]
} -returnCodes error -match glob -result {cs width 100.000 um does not split into 3 fingers*}

test writer-1.6 {without a neutralisation the sizes hold no cap} -body {
    dict exists [::putsizer::writer::sizes $base $sizing] cn_w
} -result 0

# ---------------------------------------------------------------------------
# Bench include
# ---------------------------------------------------------------------------
# 80 fF of Cgg and no cap is 40 fF differential, and the winding resonates
# 80 fF at 1.85 GHz: L = 1 / ((2 pi 1.85e9)^2 80e-15) = 92.5 nH.
test writer-2.1 {the input winding matches a hand calculation} -body {
    set match [::putsizer::writer::match $base $sizing [::putsizer::writer::sizes $base $sizing]]
    list [dict get $match c_gate] [format %.1f [expr {[dict get $match l_gate] * 1e9}]]
} -result {4e-14 92.5}

# 400 fF at 615 um scales to 403.3 fF at the drawn 620 um, 201.6 fF
# differential.
test writer-2.2 {the drain holds the drawn cascode's capacitance} -body {
    set match [::putsizer::writer::match $base $sizing [::putsizer::writer::sizes $base $sizing]]
    list [dict get $match c_drain] [dict get $match r_drain]
} -result {2.016e-13 300}

test writer-2.3 {the neutralisation cap adds to the gate} -body {
    set sizes [::putsizer::writer::sizes $base $sizing {ratio 1.0 cgd 44e-15}]
    set match [::putsizer::writer::match $base $sizing $sizes]
    expr {abs(2.0 * [dict get $match c_gate] - 8.0e-14 - [dict get $sizes cn_f]) < 1e-16}
} -result 1

# Code 5 is binary 101.
test writer-2.4 {the bias block holds the chosen ratio and both DACs} -body {
    set devices [::putsizer::writer::BiasDevices $sizing]
    list [dict get $devices XRref nodes] [dict get $devices XNrep w] [dict get $devices XNrep ng] \
        [dict get $devices XPlin nodes] [llength [dict keys $devices XRlin*]] \
        [dict get [::putsizer::writer::match $base $sizing [::putsizer::writer::sizes $base $sizing]] cas_b1]
} -result {{vddb vbcs vss} 15 6 {ltop pf vddb vddb} 15 0}

test writer-2.5 {the linearizer code is written bit by bit} -body {
    list [::putsizer::writer::Linearizer $base {}] [::putsizer::writer::Linearizer $base {code 5}]
} -result {{lin_b0 0 lin_b1 0 lin_b2 0 lin_b3 0} {lin_b0 1 lin_b1 0 lin_b2 1 lin_b3 0}}

test writer-2.6 {a code past 15 fails} -body {
    ::putsizer::writer::Linearizer $base {code 16}
} -returnCodes error -result {lin code '16' is not one of 0 to 15}

test writer-2.11 {the bench starts from the typical corner's modelled levels} -body {
    set match [::putsizer::writer::match $base $sizing [::putsizer::writer::sizes $base $sizing]]
    list [dict get $match op_vbcs] [dict get $match op_vcas] [dict get $match op_xp]
} -result {0.776 1.472 0.500}

test writer-2.7 {a negative or garbled code fails} -body {
    list [catch {::putsizer::writer::Linearizer $base {code -1}} first] $first \
        [catch {::putsizer::writer::CodeBits cas x 3} second] $second
} -result {1 {lin code '-1' is not one of 0 to 15} 1 {cas code 'x' is not one of 0 to 7}}

# The top cell is flat: RF core and bias block in one subcircuit.
test writer-2.8 {the top cell holds both blocks under its own ports} -body {
    set sizes [::putsizer::writer::sizes $base $sizing {ratio 1.0 cgd 44e-15}]
    set lines [split [string trim [::putsizer::writer::Core $sizes [::putsizer::writer::BiasDevices $sizing]]] \n]
    list [lindex $lines 1] [lindex $lines end] [llength [lsearch -all -regexp $lines {^XMcs[pn]\s}]] \
        [llength [lsearch -all -regexp $lines {^XMdiode\s+vbcs vbcs vss vss\s+sg13_lv_nmos w=2.5u l=0.13u$}]] \
        [llength [lsearch -all -regexp $lines {^\.subckt}]]
} -result {{.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0} {.ends driver_core} 2 1 1}

test writer-2.9 {a bias line of no known model fails} -body {
    ::putsizer::writer::DeviceLine "XQ1 c b e npn13G2 le=1u"
} -returnCodes error -result {bias block line 'XQ1 c b e npn13G2 le=1u' names no device model}

test writer-2.10 {a garbled size or a missing length fails} -body {
    list [catch {::putsizer::writer::DeviceLine "XM1 d g s b sg13_lv_nmos w=2x l=0.13u"} first] $first \
        [catch {::putsizer::writer::DeviceLine "XR1 a b vss rppd w=1u"} second] $second
} -result {1 {bias block line 'XM1 d g s b sg13_lv_nmos w=2x l=0.13u': cannot read 'w=2x'} 1 {bias block line 'XR1 a b vss rppd w=1u' gives no l}}

# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------
# 0.05^2 x 300 x 2000 / 4 = 375, 25.74 dB, less two balun losses of 0.72 dB.
test writer-3.1 {the predicted S21 matches a hand calculation} -body {
    format %.2f [::putsizer::writer::Gain 0.05 300 2000]
} -result 24.30

test writer-3.2 {the predictions hold every corner of the sizing} -body {
    set text [::putsizer::writer::Predictions $sizing {r_gate 2000}]
    lmap line [lrange [split [string trim $text] \n] 2 end] {lrange $line 0 3}
} -result {{tt 0.05 4.5e-14 0.008} {ss_hot 0.04 4.3e-14 0.0067} {ff_cold 0.06 4.8e-14 0.01}}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
test writer-4.1 {emit writes the schematic, sizes, bench include and predictions} -setup {
    set folder [runFolder writer-emit]
    ::putsizer::writer::writeResult [file join $folder swept.tcl] swept swept.tcl "putsizer loadsweep" $sizing
    ::putsizer::writer::writeResult [file join $folder neutral.tcl] neutral neutral.tcl "putsizer neutralise" \
        {ratio 1.0 cgd 44e-15}
    ::putsizer::writer::writeResult [file join $folder linear.tcl] linear linear.tcl "putsizer linearize" \
        {width 10.000 fingers 2 code 5}
} -body {
    ::putsizer::writer::emit $base $folder
    lsort [glob -tails -directory $folder *]
} -result {bench.inc bias_block.tcl driver_core.spice linear.tcl neutral.tcl predictions rf_core.spice sizes.tcl swept.tcl}

test writer-4.2 {the schematic holds every device with its sizes} -body {
    set text [readFile [file join $root build tests writer-emit rf_core.spice]]
    list [regexp -all -line {^X} $text] \
        [regexp {XMcsp\s+xp\s+inp\s+vss\s+vss sg13_lv_nmos w=102.500u l=0.130u ng=41} $text] \
        [regexp {XMcasn\s+outn\s+vcas\s+xn\s+vss sg13_hv_nmos w=620.000u l=0.450u ng=62} $text] \
        [regexp {XCnp\s+inp\s+xn\s+cap_cmim w=5.365u} $text] \
        [regexp {XCnn\s+inn\s+xp\s+cap_cmim w=5.365u} $text] \
        [regexp {XMlin\s+xp\s+vlin\s+xn\s+vss sg13_lv_nmos w=10.000u l=0.130u ng=2} $text]
} -result {10 1 1 1 1 1}

test writer-4.3 {the sizes file reads back as the sizes} -body {
    source [file join $root build tests writer-emit sizes.tcl]
    set expected [::putsizer::writer::sizes $base $sizing {ratio 1.0 cgd 44e-15}]
    dict set expected lin_w 10.000
    dict set expected lin_ng 2
    expr {[lsort -stride 2 [list {*}$sizes]] eq [lsort -stride 2 [list {*}$expected]]}
} -result 1

test writer-4.4 {every generated file names its generator on its first line} -body {
    set folder [file join $root build tests writer-emit]
    lmap name {bench.inc rf_core.spice sizes.tcl predictions swept.tcl neutral.tcl linear.tcl} {
        string match "*generated by putsizer*" [lindex [split [readFile [file join $folder $name]] \n] 0]
    }
} -result {1 1 1 1 1 1 1}

test writer-4.5 {the command line refuses an unknown preset} -body {
    exec [info nameofexecutable] [file join $root bin putsizer] write nosuchpreset [file join $root build tests writer-none]
} -returnCodes error -match glob -result {*file missing or unreadable*}

test writer-4.6 {emit without a sizing result fails} -setup {
    set folder [runFolder writer-nosizing]
} -body {
    ::putsizer::writer::emit $base $folder
} -returnCodes error -match glob -result {*swept.tcl: file missing or unreadable}

test writer-4.7 {a garbled step result fails} -setup {
    set folder [runFolder writer-garbled]
    writeFile [file join $folder sizing.tcl] "set sizing \{ratio 6\n"
} -body {
    ::putsizer::writer::readResult [file join $folder sizing.tcl] sizing
} -returnCodes error -match glob -result {*sizing.tcl: *}

test writer-4.8 {a step result that sets another name fails} -setup {
    set folder [runFolder writer-othername]
    writeFile [file join $folder sizing.tcl] "set other {ratio 6}\n"
} -body {
    ::putsizer::writer::readResult [file join $folder sizing.tcl] sizing
} -returnCodes error -match glob -result {*sizing.tcl: it sets no sizing}

cleanupTests
