# ---------------------------------------------------------------------------
# bias.test  bias references, cascode replica and the study
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [runFolder bias]
set limits [file join $root signoff driver.limits.toml]
set preset [::putsizer::preset::load [file join $root presets base.tcl]]
set corners [::putsizer::corners::load $limits]
set study [file join $root build bias]
set tables [file join $root build char]

# A row of the reference table with some figures replaced
proc referenceRow {args} {
    return [dict merge [dict create kind beta corner tt ics 7e-3 idd 4e-4 vbcs 0.75 idd_off 1e-11 \
        start 5e-6 ics_ramp 7e-3 idd_off_ramp 1e-11 ics_again 7e-3] [dict create {*}$args]]
}

proc tableFile {name lines} {
    global folder
    set path [file join $folder $name]
    writeFile $path "# test table\n# run test\n[join $lines \n]\n"
    return $path
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# Every element of the bias block is a kit device, and no instance carries m=.
test bias-1.1 {the bias block is drawn from kit devices only} -body {
    set found {}
    set lines [concat [::putsizer::bias::enable] [::putsizer::bias::replica 6]]
    foreach kind $::putsizer::bias::kinds {
        lappend lines {*}[::putsizer::bias::reference $kind]
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^(sg13_|rppd$)}]
        if {![string match X* [lindex $words 0]] || $model ni {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos rppd}
                || [lsearch -glob $words m=*] >= 0} {
            lappend found $line
        }
    }
    set found
} -result {}

test bias-1.2 {an unknown reference is refused with the known ones named} -body {
    ::putsizer::bias::reference bandgap
} -returnCodes error -result {no bias reference 'bandgap', the references are mirror, vgsr and beta}

test bias-1.3 {a cascode ratio that is no whole number is refused} -body {
    ::putsizer::bias::replica 5.5
} -returnCodes error -result {cascode ratio '5.5' is no whole number of replica fingers}

# Every thick-oxide pmos has the 5 um fingers of its tables, apart from
# the logic and the start-up pull-up, which the model does not read.
test bias-1.4 {thick-oxide pmos fingers are 5 um} -body {
    set found {}
    foreach line [concat [::putsizer::bias::enable] [::putsizer::bias::reference beta] [::putsizer::bias::replica 6]] {
        if {[regexp {sg13_hv_pmos w=([\d.]+)u l=\S+(?: ng=(\d+))?} $line -> width fingers]} {
            if {$fingers eq ""} {
                set fingers 1
            }
            if {abs($width / $fingers - 5.0) > 1e-9 && ![regexp {^XP(en|arm|cas\d) } $line]} {
                lappend found [lindex $line 0]
            }
        }
    }
    set found
} -result {}

# ---------------------------------------------------------------------------
# Ladder against a hand calculation
# ---------------------------------------------------------------------------
# The ladder of the replica is fed 50 uA at code 6. Sections 1 and 2 are in
# series and section 0 is bypassed, so a swapped bit order or a section of
# twice its size is seen. The hand values use R = rsh L / W + rend / W with
# the tt sheet figures.
test bias-2.1 {ladder tap voltages at code 6 agree with a hand calculation} -body {
    set run [file join $folder ladder]
    file mkdir $run
    set ladder [lsearch -all -inline -regexp [::putsizer::bias::replica 6] {^X(Rbase|Rlad|Nbyp|Pcas|Ncas\d)}]
    set deck [join [list "* ladder at code 6" [modelHeader tt] ".temp 27" \
        "Vdd  vddb 0 1.8" "Vss  vss 0 0" "Vfoot xl 0 0.3" "Itest 0 xr 50u" \
        "Vcas0 cas0 0 0" "Vcas1 cas1 0 1.8" "Vcas2 cas2 0 1.8" {*}$ladder \
        ".control" "op" "print v(xr) v(t0) v(t1) v(t2) v(xl)" ".endc" ".end"] \n]
    set output [ngspiceRun $run $deck]
    foreach node {xr t0 t1 t2 xl} {
        regexp -line "^v\\($node\\)\\s*=\\s*(\\S+)" $output -> volts($node)
    }

    set sheet [::putsizer::table::sheet [file join $tables rppd_tt.tbl]]
    set sizes [::putsizer::bias::replicaSizes 6]
    set rsh [dict get $sheet rsh_ohm_sq]
    set rend [dict get $sheet rend_ohm_um]
    set width [dict get $sizes unit_w]
    set unit [expr {$rsh * [dict get $sizes unit_l] / $width + $rend / $width}]
    set base [expr {$rsh * [dict get $sizes base_l] / $width + $rend / $width}]
    set hand [list [expr {50e-6 * $base}] 0.0 [expr {50e-6 * 2 * $unit}] [expr {50e-6 * 4 * $unit}]]
    set drops [list [expr {$volts(xr) - $volts(t0)}] [expr {$volts(t0) - $volts(t1)}] \
        [expr {$volts(t1) - $volts(t2)}] [expr {$volts(t2) - $volts(xl)}]]

    # within 3 % of each section, the bypassed one under a quarter of its
    # own section's drop
    set bad {}
    foreach drop $drops expected $hand index {0 1 2 3} {
        set limit [expr {$expected == 0 ? 0.25 * 50e-6 * $unit : 0.03 * $expected}]
        if {abs($drop - $expected) > $limit} {
            lappend bad [format "section %d: %.4g V against %.4g V" $index $drop $expected]
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------
# Study tables
# ---------------------------------------------------------------------------
test bias-3.1 {the study kept the beta multiplier} -body {
    ::putsizer::bias::choose [::putsizer::bias::rows [file join $study references.tbl]]
} -result beta

test bias-3.2 {the replica table holds every ratio, corner and code} -body {
    llength [::putsizer::bias::rows [file join $study replica.tbl]]
} -result 72

test bias-3.3 {a missing study table fails} -body {
    ::putsizer::bias::rows [file join $folder none.tbl]
} -returnCodes error -match glob -result {*none.tbl*}

test bias-3.4 {a row with a value missing fails} -body {
    ::putsizer::bias::rows [tableFile short.tbl {"kind corner ics" "beta tt"}]
} -returnCodes error -match glob -result {*'beta tt' has 2 values for 3 columns}

test bias-3.5 {a garbled number fails} -body {
    ::putsizer::bias::rows [tableFile garbled.tbl {"kind corner ics" "beta tt 7e-3x"}]
} -returnCodes error -match glob -result {*ics '7e-3x' is no number}

test bias-3.6 {a table of names only fails} -body {
    ::putsizer::bias::rows [tableFile empty.tbl {"kind corner ics"}]
} -returnCodes error -match glob -result {*holds no rows}

test bias-3.7 {an ngspice result file with a garbled value fails} -body {
    set path [file join $folder op.txt]
    writeFile $path " point ics idd\n 0.0 7.1e-03 nan\n"
    ::putsizer::bias::Read $path
} -returnCodes error -match glob -result {*idd 'nan' is no number}

test bias-3.8 {an ngspice result file with names only fails} -body {
    set path [file join $folder names.txt]
    writeFile $path " point ics\n"
    ::putsizer::bias::Read $path
} -returnCodes error -match glob -result {*names.txt holds no rows}

# ---------------------------------------------------------------------------
# Spread and choice
# ---------------------------------------------------------------------------
proc spreadRows {kind ss ff} {
    return [list [referenceRow kind $kind corner ss_hot ics $ss ics_ramp $ss ics_again $ss] \
        [referenceRow kind $kind corner ff_cold ics $ff ics_ramp $ff ics_again $ff]]
}

test bias-4.1 {the spread is ff_cold over ss_hot} -body {
    format %.3f [::putsizer::bias::spread [spreadRows beta 7e-3 8.4e-3] beta]
} -result 1.200

test bias-4.2 {the least spread is kept, first order} -body {
    ::putsizer::bias::choose [concat [spreadRows mirror 7e-3 1.05e-2] [spreadRows vgsr 7e-3 8e-3] [spreadRows beta 7e-3 7.7e-3]]
} -result beta

test bias-4.3 {the least spread is kept, other order} -body {
    ::putsizer::bias::choose [concat [spreadRows beta 7e-3 8e-3] [spreadRows vgsr 7e-3 7.7e-3] [spreadRows mirror 7e-3 1.05e-2]]
} -result vgsr

test bias-4.4 {a reference that does not start is passed over} -body {
    set rows [concat [spreadRows mirror 7e-3 1.05e-2] [spreadRows beta 7e-3 7.1e-3]]
    lset rows 2 [dict replace [lindex $rows 2] start 0.5e-6]
    ::putsizer::bias::choose $rows
} -result mirror

test bias-4.5 {no reference that starts fails} -body {
    set rows [spreadRows beta 7e-3 7.1e-3]
    lset rows 0 [dict replace [lindex $rows 0] ics_ramp 0.0]
    ::putsizer::bias::choose $rows
} -returnCodes error -result {no bias reference starts at every corner}

test bias-4.6 {an unknown reference in the rows fails the choice} -body {
    ::putsizer::bias::choose [spreadRows bandgap 7e-3 7.1e-3]
} -returnCodes error -result {no bias reference 'bandgap', the references are mirror, vgsr and beta}

test bias-4.7 {a missing corner fails the spread} -body {
    ::putsizer::bias::spread [lrange [spreadRows beta 7e-3 7.1e-3] 0 0] beta
} -returnCodes error -result {no ff_cold run of the beta reference}

# ---------------------------------------------------------------------------
# Start-up check
# ---------------------------------------------------------------------------
test bias-5.1 {a ramp current 1.9 % off passes} -body {
    ::putsizer::bias::startFault [referenceRow ics_ramp [expr {7e-3 * 1.019}]]
} -result {}

test bias-5.2 {a ramp current 2.1 % off fails} -body {
    ::putsizer::bias::startFault [referenceRow ics_ramp [expr {7e-3 * 0.979}]]
} -result {CS current after the supply ramp is 6.85 mA against 7 mA at tt}

test bias-5.3 {a restart current 2.1 % off fails} -body {
    ::putsizer::bias::startFault [referenceRow ics_again [expr {7e-3 * 1.021}]]
} -result {CS current after en was cleared and set is 7.15 mA against 7 mA at tt}

test bias-5.4 {a start-up current of 1.01 uA passes} -body {
    ::putsizer::bias::startFault [referenceRow start 1.01e-6]
} -result {}

test bias-5.5 {a start-up current of 0.99 uA fails} -body {
    ::putsizer::bias::startFault [referenceRow start 0.99e-6]
} -result {the start-up device draws 0.99 uA from pg in the zero-current state at tt}

test bias-5.6 {a reference without a zero-current state needs no start-up current} -body {
    ::putsizer::bias::startFault [referenceRow kind mirror start -]
} -result {}

test bias-5.7 {no CS current fails} -body {
    ::putsizer::bias::startFault [referenceRow ics 0.0]
} -result {no CS current at tt}

# A copy of the package without the start-up device runs the beta
# multiplier at tt, and the start-up check must fail on it.
test bias-5.8 {the start-up check fails when the start-up device is removed} -body {
    set copy [file join $folder planted]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy < [file join $root tests cases bias_startup_removed.patch]
    set script [string map [list @COPY $copy @LIMITS $limits @PRESET [file join $root presets base.tcl]] {
        lappend auto_path [file join @COPY tcl]
        package require putsizer
        set corner [::putsizer::corners::forProcess [::putsizer::corners::load @LIMITS] tt]
        set preset [::putsizer::preset::load @PRESET]
        set ::rows {}
        set job [::putsizer::bias::referenceJob beta $corner $preset ::rows]
        ::putsizer::runner::run [file join @COPY runs] [list $job] -workers 1
        set names $::putsizer::bias::referenceColumns
        set row [dict create {*}[concat {*}[lmap name $names value [lindex $::rows 0] {list $name $value}]]]
        puts [::putsizer::bias::startFault $row]
    }]
    set fault [exec [info nameofexecutable] << $script]
    list [string match {*XMstart*} [readFile [file join $copy tcl putsizer bias.tcl]]] \
        [string match {the start-up device draws * uA from pg in the zero-current state at tt} $fault]
} -result {0 1}

# ---------------------------------------------------------------------------
# Model comparison
# ---------------------------------------------------------------------------
test bias-6.1 {a current just inside its tolerance agrees} -body {
    ::putsizer::biasmodel::misses [::putsizer::biasmodel::compare [list [list ics 1.079 1.0 current]]]
} -result {}

test bias-6.2 {a current just past its tolerance misses, either sense} -body {
    llength [::putsizer::biasmodel::misses [::putsizer::biasmodel::compare \
        [list [list high 1.081 1.0 current] [list low 0.919 1.0 current]]]]
} -result 2

test bias-6.3 {a voltage just past its tolerance misses, a voltage just inside agrees} -body {
    lmap row [::putsizer::biasmodel::misses [::putsizer::biasmodel::compare \
        [list [list inside 1.024 1.0 voltage] [list past 0.974 1.0 voltage]]]] {lindex $row 0}
} -result past

test bias-6.4 {a garbled figure fails the comparison} -body {
    ::putsizer::biasmodel::compare [list [list ics 1.0x 1.0 current]]
} -returnCodes error -result {ics: '1.0x' is no number}

test bias-6.5 {an unknown kind fails the comparison} -body {
    ::putsizer::biasmodel::compare [list [list ics 1.0 1.0 power]]
} -returnCodes error -result {ics: kind 'power' is neither current nor voltage}

test bias-6.6 {the worst error is the greatest magnitude, first order} -body {
    ::putsizer::biasdoc::worst [list {a 1.0 1.0 0.010 0.025} {b 1.0 1.0 -0.020 0.025}]
} -result {-0.020 yes}

test bias-6.7 {the worst error is the greatest magnitude, other order} -body {
    ::putsizer::biasdoc::worst [list {b 1.0 1.0 -0.030 0.025} {a 1.0 1.0 0.010 0.025}]
} -result {-0.030 no}

# ---------------------------------------------------------------------------
# Model against the study
# ---------------------------------------------------------------------------
set evaluation [::putsizer::biasdoc::evaluate $study $tables $preset]

test bias-7.1 {the reference model agrees with its simulation at every corner} -body {
    lmap row [::putsizer::biasmodel::misses [dict get $evaluation comparison]] {
        if {![regexp {^(CS current|reference supply|vbcs)} [lindex $row 0]]} {
            continue
        }
        lindex $row 0
    }
} -result {}

test bias-7.2 {the replica model agrees with its simulation at every corner} -body {
    lmap row [::putsizer::biasmodel::misses [dict get $evaluation comparison]] {
        if {![regexp {^(vcas|interstage)} [lindex $row 0]]} {
            continue
        }
        lindex $row 0
    }
} -result {}

test bias-7.3 {a simulated CS current 9 % above the model misses} -body {
    set model [dict get $evaluation model tt reference ics]
    llength [::putsizer::biasmodel::misses [::putsizer::biasmodel::compare \
        [list [list "CS current, tt" $model [expr {$model / 0.91}] current]]]]
} -result 1

# ---------------------------------------------------------------------------
# vcas range
# ---------------------------------------------------------------------------
set model [::putsizer::biasmodel::load $tables ff_cold $preset]
set reference [::putsizer::biasmodel::reference $model]

test bias-8.1 {the range runs upwards} -body {
    set range [::putsizer::biasmodel::vcasRange $model $reference 6 0.45]
    expr {[dict get $range greatest] > [dict get $range least]}
} -result 1

test bias-8.2 {a larger load lowers the greatest vcas} -body {
    set range [::putsizer::biasmodel::vcasRange $model $reference 6 0.45]
    set heavier [dict replace $model preset [dict replace $preset load_diff_ohm 300]]
    set other [::putsizer::biasmodel::vcasRange $heavier $reference 6 0.45]
    expr {[dict get $other greatest] < [dict get $range greatest]}
} -result 1

test bias-8.3 {a wider cascode lowers the least vcas} -body {
    set narrow [::putsizer::biasmodel::vcasRange $model $reference 4 0.45]
    set wide [::putsizer::biasmodel::vcasRange $model $reference 8 0.45]
    expr {[dict get $wide least] < [dict get $narrow least]}
} -result 1

test bias-8.4 {the drain swing is the quiescent current times half the load} -body {
    set range [::putsizer::biasmodel::vcasRange $model $reference 6 0.45]
    set quiescent [::putsizer::biasmodel::Current [dict get $model cs] [dict get $reference vbcs] 0.45 0]
    format %.4f [expr {[dict get $range swing] / ($quiescent * 125.0)}]
} -result 1.0000

# A second simulation of one side of the main stack at ss_hot, the CS gate
# at the peak current's voltage and the drain at its lowest point: with
# vcas at the least value the interstage must sit at the CS saturation
# voltage, and with vcas at the greatest value the cascode's drain-source
# voltage must be its saturation voltage. 50 mV is well inside a factor
# of 2 or a swapped bound.
test bias-8.6 {the range ends agree with a simulation of the main stack} -body {
    set hot [::putsizer::biasmodel::load $tables ss_hot $preset]
    set hotReference [::putsizer::biasmodel::reference $hot]
    set range [::putsizer::biasmodel::vcasRange $hot $hotReference 6 0.45]
    set csGate [::putsizer::biasmodel::Gate [dict get $hot cs] \
        [expr {2.0 * [::putsizer::biasmodel::Current [dict get $hot cs] [dict get $hotReference vbcs] 0.45 0]}] 0.45]
    set bottom [expr {[dict get $hot vdd] - [dict get $range swing]}]
    set run [file join $folder range]
    file mkdir $run
    set deck [join [list "* main stack at the range ends" [modelHeader ss] ".temp 85" \
        "XMcs x g 0 0 sg13_lv_nmos w=100u l=0.13u ng=40" \
        "XNcas d vcas x 0 sg13_hv_nmos w=600u l=0.45u ng=240" \
        "Vg g 0 $csGate" "Vd d 0 $bottom" "Vcas vcas 0 [dict get $range least]" \
        ".control" "op" "print v(x)" "alter Vcas dc [dict get $range greatest]" "op" "print v(x)" ".endc" ".end"] \n]
    set output [ngspiceRun $run $deck]
    lassign [regexp -all -inline -line {^v\(x\)\s*=\s*(\S+)} $output] -> low -> high
    list [expr {abs($low - [dict get $range cs_saturation]) < 0.05}] \
        [expr {abs(($bottom - $high) - [dict get $range hv_saturation]) < 0.05}]
} -result {1 1}

test bias-8.5 {a source-bulk voltage beyond the tables fails} -body {
    ::putsizer::biasmodel::Current [dict get $model m2] 0.6 0.6 0.45
} -returnCodes error -result {source-bulk voltage 0.45 V is outside 0 to 0.3 V}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc unstamped {text} {
    regsub -all -line {^    putsizer (bias|char) .*$} $text {    RUN}
}

test bias-9.1 {the committed report is that of the built study and tables} -body {
    set fresh [::putsizer::biasdoc::Text $evaluation $study $tables]
    expr {[unstamped $fresh] eq [unstamped [readFile [file join $root doc bias_study.rst]]]}
} -result 1

test bias-9.2 {a missing study fails and leaves no report} -body {
    set report [file join $folder missing.rst]
    list [catch {::putsizer::biasdoc::write [file join $folder nostudy] $tables \
        [file join $root presets base.tcl] $report} message] [string match *references.tbl* $message] [file exists $report]
} -result {1 1 0}

test bias-9.3 {putsizer bias refuses a corner list of another kit} -body {
    set path [file join $folder nokit.toml]
    writeFile $path [string map {ihp-sg13g2 nokit} [readFile $limits]]
    set output [file join $folder nokit]
    list [catch {exec [info nameofexecutable] [file join $root bin putsizer] bias $path \
        [file join $root presets base.tcl] $output} message] \
        [string match "*kit 'nokit' is not one of ihp-sg13g2" $message] [file exists [file join $output replica.tbl]]
} -result {1 1 0}

cleanupTests
