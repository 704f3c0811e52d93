# ---------------------------------------------------------------------------
# size.test  sizing equations and cascode headroom
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base   [::putsizer::preset::load [file join $root presets base.tcl]]
set limits [file join $root signoff driver.limits.toml]
set tables [file join $root build char]
set study  [file join $root build bias]
set sizing [::putsizer::writer::readResult [file join $root build base sizing.tcl] sizing]

# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------
# 1.71 V less a knee of 0.71 V leaves 1.0 V a side. 7.72 dBm is 5.916 mW,
# so the load is 2 x 1.0^2 / 5.916 mW = 338.1 ohm and the current
# amplitude 5.916 mA a side.
test size-1.1 {the load line matches a hand calculation} -body {
    set line [::putsizer::size::loadLine 1.71 0.71 [::putsizer::size::Watts 7.72]]
    list [format %.3f [dict get $line swing]] [format %.1f [dict get $line load]] \
        [format %.3f [expr {1e3 * [dict get $line current]}]]
} -result {1.000 338.1 5.916}

test size-1.2 {a knee at the supply leaves no swing} -body {
    ::putsizer::size::loadLine 1.71 1.71 0.005
} -returnCodes error -result {the knee of 1.710 V leaves no swing below the 1.710 V supply}

test size-1.3 {no power at the drains fails} -body {
    ::putsizer::size::loadLine 1.71 0.71 0
} -returnCodes error -result {the power at the drains must be above zero}

# 6.5 mA at 64.3 uA/um needs 101.1 um, 40.4 fingers of 2.5 um, so 41.
test size-1.4 {the CS width rounds up to whole fingers} -body {
    set cs [::putsizer::size::csWidth 6.5e-3 64.3e-6 2.5]
    list [dict get $cs width] [dict get $cs fingers]
} -result {102.5 41}

test size-1.5 {a current of exactly whole fingers takes no extra finger} -body {
    dict get [::putsizer::size::csWidth 6.4e-3 64e-6 2.5] fingers
} -result 40

# ---------------------------------------------------------------------------
# Cascode ratio and code
# ---------------------------------------------------------------------------
# Each code holds {corner {vcas least greatest}}.
proc candidates {ratio4 ratio6} {
    return [dict create 4 $ratio4 6 $ratio6]
}
set holds {3 {ss_hot {1.500 1.450 1.600} ff_cold {1.450 1.400 1.550}}}

test size-2.1 {a code 1 mV inside the least vcas keeps the least ratio} -body {
    set narrow {3 {ss_hot {1.500 1.499 1.600} ff_cold {1.450 1.400 1.550}}}
    dict get [::putsizer::size::chooseCascode [candidates $narrow $holds]] ratio
} -result 4

test size-2.2 {a code 1 mV under the least vcas widens the cascode} -body {
    set narrow {3 {ss_hot {1.498 1.499 1.600} ff_cold {1.450 1.400 1.550}}}
    set choice [::putsizer::size::chooseCascode [candidates $narrow $holds]]
    list [dict get $choice ratio] [dict get $choice code]
} -result {6 3}

test size-2.3 {a code 1 mV over the greatest vcas at ff_cold widens the cascode} -body {
    set narrow {3 {ss_hot {1.500 1.450 1.600} ff_cold {1.551 1.400 1.550}}}
    dict get [::putsizer::size::chooseCascode [candidates $narrow $holds]] ratio
} -result 6

test size-2.4 {where no ratio holds, the error names the corner and the bound} -body {
    ::putsizer::size::chooseCascode [candidates \
        {3 {ss_hot {1.480 1.499 1.600} ff_cold {1.450 1.400 1.550}}} \
        {3 {ss_hot {1.498 1.499 1.600} ff_cold {1.450 1.400 1.550}}}]
} -returnCodes error -result {no cascode ratio and code hold the vcas range at every corner: at ss_hot the nearest, code 3 at ratio 6, gives 1.498 V, under its least value of 1.499 V by 1.0 mV}

test size-2.5 {the nearest of unequal misses is named, in the other order} -body {
    ::putsizer::size::chooseCascode [candidates \
        {3 {ss_hot {1.500 1.450 1.600} ff_cold {1.552 1.400 1.550}}} \
        {3 {ss_hot {1.480 1.499 1.600} ff_cold {1.450 1.400 1.550}}}]
} -returnCodes error -result {no cascode ratio and code hold the vcas range at every corner: at ff_cold the nearest, code 3 at ratio 4, gives 1.552 V, over its greatest value of 1.550 V by 2.0 mV}

test size-2.6 {of two holding codes the one of greater margin is kept, listed first} -body {
    set codes {5 {ss_hot {1.530 1.450 1.600} ff_cold {1.470 1.400 1.550}}
               4 {ss_hot {1.460 1.450 1.600} ff_cold {1.420 1.400 1.550}}}
    dict get [::putsizer::size::chooseCascode [dict create 4 $codes]] code
} -result 5

test size-2.7 {of two holding codes the one of greater margin is kept, listed second} -body {
    set codes {4 {ss_hot {1.460 1.450 1.600} ff_cold {1.420 1.400 1.550}}
               5 {ss_hot {1.530 1.450 1.600} ff_cold {1.470 1.400 1.550}}}
    dict get [::putsizer::size::chooseCascode [dict create 4 $codes]] code
} -result 5

test size-2.8 {no ratio at all fails} -body {
    ::putsizer::size::chooseCascode {}
} -returnCodes error -result {no cascode ratio to choose from}

# ---------------------------------------------------------------------------
# The base preset's sizing
# ---------------------------------------------------------------------------
# The built result against the equations: the load line at ss_hot, the
# least current over the grid at the class factor, and the CS width from
# the kept reference's least current density of the bias study.
test size-3.1 {the built sizing follows the equations} -body {
    set hot [dict get [::putsizer::size::Models $tables [dict get $sizing kind] \
        [::putsizer::size::Pair $base [dict get $sizing width] [dict get $sizing fingers] [dict get $sizing load]]] ss_hot]
    set vdd [dict get $hot model vdd]
    set watts [::putsizer::size::Watts [dict get $sizing power]]
    set swing [expr {$vdd - [dict get $sizing knee]}]
    set spread [::putsizer::bias::spread [::putsizer::bias::rows [file join $study grid.tbl]] [dict get $sizing kind]]
    set density [expr {[dict get $spread least ics] / 100.0}]
    set current [expr {[dict get $base class_factor] * $watts / $swing}]
    list [format %.4f [expr {[dict get $sizing swing] - $swing}]] \
        [format %.3f [expr {[dict get $sizing load] / (2.0 * $swing * $swing / $watts)}]] \
        [format %.4f [expr {[dict get $sizing least] / $current}]] \
        [expr {[dict get $sizing fingers] == int(ceil($current / $density / 2.5))}] \
        [expr {[dict get $sizing width] == [dict get $sizing fingers] * 2.5}]
} -result {0.0000 1.000 1.0000 1 1}

# The kept code lies inside both corners' ranges by the stated margin.
test size-3.2 {the built cascode code lies inside the vcas range at ss_hot and ff_cold} -body {
    set least Inf
    foreach corner {ss_hot ff_cold} {
        set values [dict get $sizing corners $corner]
        set vcas [dict get $values vcas]
        set least [expr {min($least, $vcas - [dict get $values range least], [dict get $values range greatest] - $vcas)}]
    }
    list [expr {$least >= 0}] [format %.6f [expr {$least - [dict get $sizing margin]}]] \
        [expr {[dict get $sizing ratio] >= [dict get $base cascode_ratio_least]}]
} -result {1 0.000000 1}

test size-3.3 {the built sizing keeps the supply at the OP1dB drive within the row} -body {
    set over {}
    dict for {corner values} [dict get $sizing corners] {
        if {[dict get $values drive] > [dict get $sizing limit]} {
            lappend over $corner
        }
    }
    list $over [expr {[dict get $sizing greatest_drive] <= [dict get $sizing limit]}]
} -result {{} 1}

# An interstage level of 0.30 V leaves the CS device no room at ss_hot, so
# no cascode width and code hold and the step stops.
test size-3.4 {a preset that no cascode width can meet stops with the corner and the bound} -body {
    ::putsizer::size::run [dict replace $base interstage_v 0.30] $limits $tables $study
} -returnCodes error -match glob -result {no cascode ratio and code hold the vcas range at every corner: at ss_hot the nearest, * under its least value of *}

# The linearizer DAC's current lifts the replica's interstage node, so at an
# interstage level of 0.30 V the least vcas of every ratio, at code 0, lies
# over the range's greatest value at ss_hot.
test size-3.6 {a preset below the replica's least vcas stops with the corner and the upper bound} -body {
    ::putsizer::size::run [dict replace $base interstage_v 0.30] $limits $tables $study
} -returnCodes error -match glob -result {no cascode ratio and code hold the vcas range at every corner: at ss_hot the nearest, code 0 at ratio *, gives * V, over its greatest value of * V by * mV}

test size-3.5 {the command line prints the margins at every corner} -setup {
    set folder [runFolder size-command]
} -body {
    set output [exec [info nameofexecutable] [file join $root bin putsizer] size base $folder]
    list [regexp -all -line {^putsizer: (tt|ss_hot|ff_cold) } $output] \
        [file exists [file join $folder sizing.tcl]]
} -result {3 1}

cleanupTests
