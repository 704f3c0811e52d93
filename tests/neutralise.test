# ---------------------------------------------------------------------------
# neutralise.test  neutralisation ratio sweep and its choice
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set lef     [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set neutral [::putsizer::writer::readResult [file join $root build base neutral.tcl] neutral]

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
# Rows are {ratio |S12| least-K}.
test neutralise-1.1 {the least |S12| is kept, coming second} -body {
    ::putsizer::neutralise::pick {{0.9 0.004 2.0} {1.0 0.002 3.0}}
} -result {1.0 0.002 3.0}

test neutralise-1.2 {the least |S12| is kept, coming first} -body {
    ::putsizer::neutralise::pick {{1.0 0.002 3.0} {0.9 0.004 2.0}}
} -result {1.0 0.002 3.0}

test neutralise-1.3 {a ratio of least |S12| whose K is exactly 1 is passed over} -body {
    ::putsizer::neutralise::pick {{0.9 0.004 2.0} {1.0 0.002 1.0}}
} -result {0.9 0.004 2.0}

test neutralise-1.4 {a K just above 1 is kept} -body {
    ::putsizer::neutralise::pick {{0.9 0.004 2.0} {1.0 0.002 1.001}}
} -result {1.0 0.002 1.001}

test neutralise-1.5 {equal |S12| keeps the first ratio} -body {
    ::putsizer::neutralise::pick {{0.9 0.002 2.0} {1.0 0.002 3.0}}
} -result {0.9 0.002 2.0}

test neutralise-1.6 {no ratio with K above 1 fails} -body {
    ::putsizer::neutralise::pick {{0.9 0.004 0.8} {1.0 0.002 0.9}}
} -returnCodes error -result {no neutralisation ratio keeps K above 1 at every corner and linearizer end code}

test neutralise-1.7 {a garbled row fails} -body {
    ::putsizer::neutralise::pick {{0.9 nan 2.0}}
} -returnCodes error -result {neutralisation row '0.9 nan 2.0' holds 'nan', no number}

test neutralise-1.8 {the sweep runs 11 ratios from 0.4 to 1.4} -body {
    set values [::putsizer::neutralise::ratios]
    list [llength $values] [lindex $values 0] [lindex $values end]
} -result {11 0.40 1.40}

# ---------------------------------------------------------------------------
# Bottom plate
# ---------------------------------------------------------------------------
# The LEF gives Metal5 7.13e-6 pF/um2 and 4.37e-5 pF/um of edge. A 5 um
# square: 25 x 7.13 aF + 20 x 43.7 aF = 1.052 fF.
test neutralise-2.1 {the bottom-plate capacitance matches a hand calculation} -body {
    set plate [::putsizer::neutralise::PlateCapacitance $lef]
    format %.4g [expr {1e15 * [::putsizer::neutralise::PlateFarad $plate 5.0]}]
} -result 1.052

test neutralise-2.2 {a LEF without the bottom-plate layer fails} -setup {
    set folder [runFolder neutralise-lef]
    set path [file join $folder nometal5.lef]
    writeFile $path [string map {"LAYER Metal5" "LAYER Metal5x" "END Metal5" "END Metal5x"} [readFile $lef]]
} -body {
    ::putsizer::neutralise::PlateCapacitance $path
} -returnCodes error -match glob -result {*nometal5.lef: no LAYER Metal5}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
set corner {name ss_hot process ss vdd 1.71 temp 85 res wcs cap wcs}
set bench [readFile [file join $root benches sp.sp]]

test neutralise-3.1 {the deck sets the corner after the bench defaults and reads Cgd after the op} -body {
    set deck [::putsizer::neutralise::Deck $bench $corner {q_ind 15} /x/bench.inc /x/core.spice 2]
    set lines [split $deck \n]
    set defaults [lsearch -glob $lines ".param vdd = 1.8 *"]
    set op [lsearch -exact $lines op]
    list [lindex $lines $defaults+1] [string match "let cgd_total = @n.xdut.xmcsp_1.nsg13_lv_nmos\\\[cgd\\\] + *xmcsp_2*" [lindex $lines $op+1]] \
        [llength [lsearch -all -exact $lines ".include /x/bench.inc"]] [llength [lsearch -all -glob $lines "*cornerCAP.lib cap_wcs"]]
} -result {{.param vdd = 1.71  q_ind = 15} 1 1 1}

test neutralise-3.2 {a bench without an op fails} -body {
    ::putsizer::neutralise::Deck "* title\n.param vdd = 1.8\n.control\nsp dec 10 1G 2G\n.endc\n.end\n" $corner {} a b 1
} -returnCodes error -result {the sp bench runs no op}

test neutralise-3.4 {a bench without its defaults line fails, so the corner cannot go unset} -body {
    ::putsizer::neutralise::Deck "* title\n.control\nop\n.endc\n.end\n" $corner {} a b 1
} -returnCodes error -result {the bench has no '.param vdd = ...' defaults line for the corner's values to follow}

# 2.5 um fingers with 0.19 um of diffusion: 0.475 pF um of area and
# 2.88 um of perimeter, as extraction reports them.
test neutralise-3.3 {the drawn pair has a device a finger in the post-layout form} -body {
    set lines [::putsizer::neutralise::DrawnPair {cs_w 5.000 cs_ng 2 cs_l 0.130}]
    list [llength $lines] [lindex $lines 0]
} -result {4 {XMcsp_1 xp inp vss vss sg13_lv_nmos w=2.5u l=0.130u ng=1 ad=0.475p as=0.475p pd=2.88u ps=2.88u pre_layout=0}}

# ---------------------------------------------------------------------------
# The base preset's neutralisation
# ---------------------------------------------------------------------------
test neutralise-4.1 {the built ratio has the least |S12| of the ratios whose K stays above 1} -body {
    set kept {}
    foreach row [dict get $neutral table] {
        lassign $row ratio s12 kmin
        if {$kmin > 1 && ($kept eq {} || $s12 < [lindex $kept 1])} {
            set kept [list $ratio $s12]
        }
    }
    list [expr {[lindex $kept 0] == [dict get $neutral ratio]}] [llength [dict get $neutral table]] \
        [lsort [dict keys [dict get $neutral cgd_corners]]]
} -result {1 11 {ff_cold ss_hot tt}}

cleanupTests
