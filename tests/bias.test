# ---------------------------------------------------------------------------
# bias.test  bias references, cascode replica and the study
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [runFolder bias]
set limits [file join $root signoff driver.limits.toml]
set preset [::putsizer::bias::studyPreset [::putsizer::preset::load [file join $root presets base.tcl]]]
set corners [::putsizer::corners::load $limits]
set study [file join $root build bias]
set tables [file join $root build char]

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
proc pmosFingers {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {sg13_hv_pmos w=([\d.]+)u l=\S+(?: ng=(\d+))?} $line -> width fingers]
                && ![regexp {^XP(en|arm|cas\d|linv\d|nor\d|linz|lout|lbyp\d) } $line]} {
            if {$fingers eq ""} {
                set fingers 1
            }
            lappend found [format %g [expr {$width / $fingers}]]
        }
    }
    return [lsort -unique $found]
}

test bias-1.4 {thick-oxide pmos fingers are 5 um in the references and 10 um in the kept block} -body {
    list [pmosFingers [::putsizer::bias::reference beta]] [pmosFingers [::putsizer::bias::reference vgsr]] \
        [pmosFingers [::putsizer::bias::enable]] [pmosFingers [::putsizer::bias::replica 6]]
} -result {5 5 10 10}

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
# Grid
# ---------------------------------------------------------------------------
set points [::putsizer::bias::grid $corners]

test bias-3.1 {the grid crosses every process, temperature, supply and passive corner} -body {
    list [llength $points] [lmap point $points {
        expr {[dict get $point corner] ne "-" ? "[dict get $point corner] [dict get $point name]" : [continue]}
    }]
} -result {81 {{tt tt_27C_1.8V_typ} {ss_hot ss_85C_1.71V_wcs} {ff_cold ff_-40C_1.89V_bcs}}}

test bias-3.2 {the check points are the corners and the slow low-supply points} -body {
    lmap point [::putsizer::bias::checkPoints $points] {dict get $point name}
} -result {tt_27C_1.8V_typ ss_85C_1.71V_wcs ff_-40C_1.89V_bcs ss_-40C_1.71V_wcs ss_-40C_1.71V_typ ss_-40C_1.71V_bcs ss_85C_1.71V_typ ss_85C_1.71V_bcs}

test bias-3.3 {a missing study table fails} -body {
    ::putsizer::bias::rows [file join $folder none.tbl]
} -returnCodes error -match glob -result {*none.tbl*}

test bias-3.4 {a row with a value missing fails} -body {
    ::putsizer::bias::rows [tableFile short.tbl {"kind point ics" "beta tt"}]
} -returnCodes error -match glob -result {*'beta tt' has 2 values for 3 columns}

test bias-3.5 {a garbled number fails} -body {
    ::putsizer::bias::rows [tableFile garbled.tbl {"kind point ics" "beta tt 7e-3x"}]
} -returnCodes error -match glob -result {*ics '7e-3x' is no number}

test bias-3.6 {a table of names only fails} -body {
    ::putsizer::bias::rows [tableFile empty.tbl {"kind point ics"}]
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

test bias-3.9 {a replica run short of a code fails} -body {
    set run [file join $folder shortreplica]
    file mkdir $run
    set names [::putsizer::bias::ReplicaNames]
    set lines [list " [join $names]"]
    for {set code 0} {$code < 7} {incr code} {
        lappend lines " [join [lmap name $names {expr {$name eq "code" ? $code : 1.0}}]]"
    }
    writeFile [file join $run replica.txt] [join $lines \n]\n
    set ::shortRows {}
    ::putsizer::bias::ReplicaDone beta 6 [::putsizer::bias::Point $points tt] {} ::shortRows $run
} -returnCodes error -result {replica.txt holds 7 rows, expected 8}

test bias-3.10 {the grid names no point that is not in it} -body {
    ::putsizer::bias::Point $points ss_0C_1.71V_wcs
} -returnCodes error -result {no grid point 'ss_0C_1.71V_wcs'}

# ---------------------------------------------------------------------------
# Spread, budget and choice
# ---------------------------------------------------------------------------
proc gridRow {kind point ics {corner -} {idd 5e-4}} {
    return [dict create kind $kind point $point corner $corner ics $ics idd $idd]
}

proc startRow {kind point time {ics 7e-3} {end 7e-3}} {
    return [dict create kind $kind point $point corner - start_us $time ics_end $end ics $ics]
}

# Rows of one reference: low at a cold point, high at a hot one
proc spreadRows {kind low high} {
    return [list [gridRow $kind ss_-40C_1.71V_wcs $low] [gridRow $kind tt_27C_1.8V_typ 7e-3 tt] \
        [gridRow $kind ff_85C_1.89V_bcs $high]]
}

proc startRows {kind args} {
    set rows {}
    foreach time [concat 2.0 $args] {
        lappend rows [startRow $kind tt_27C_1.8V_typ $time]
    }
    return $rows
}

test bias-4.1 {the spread is the greatest over the least current of the grid, with their points} -body {
    set spread [::putsizer::bias::spread [spreadRows beta 5e-3 9e-3] beta]
    list [dict get $spread least point] [dict get $spread greatest point] [format %.3f [dict get $spread ratio]]
} -result {ss_-40C_1.71V_wcs ff_85C_1.89V_bcs 1.800}

test bias-4.2 {the least ratio is kept, first order} -body {
    ::putsizer::bias::choose [concat [spreadRows mirror 7e-3 1.05e-2] [spreadRows vgsr 6e-3 8e-3] [spreadRows beta 7e-3 7.7e-3]] \
        [concat [startRows mirror] [startRows vgsr] [startRows beta]]
} -result beta

test bias-4.3 {the least ratio is kept, other order} -body {
    ::putsizer::bias::choose [concat [spreadRows beta 7e-3 8.4e-3] [spreadRows vgsr 7e-3 7.7e-3] [spreadRows mirror 7e-3 1.05e-2]] \
        [concat [startRows beta] [startRows vgsr] [startRows mirror]]
} -result vgsr

test bias-4.4 {a reference that starts late at one point is passed over} -body {
    ::putsizer::bias::choose [concat [spreadRows mirror 7e-3 1.05e-2] [spreadRows beta 7e-3 7.1e-3]] \
        [concat [startRows mirror] [startRows beta 3.0 10.1]]
} -result mirror

test bias-4.5 {no reference that starts fails} -body {
    ::putsizer::bias::choose [spreadRows beta 7e-3 7.1e-3] [startRows beta -]
} -returnCodes error -result {no bias reference starts in time at every point}

test bias-4.6 {an unknown reference in the rows fails the choice} -body {
    ::putsizer::bias::choose [spreadRows bandgap 7e-3 7.1e-3] [startRows bandgap]
} -returnCodes error -match glob -result {no bias reference 'bandgap', the references are *}

test bias-4.7 {a reference without start-up runs is passed over} -body {
    ::putsizer::bias::choose [concat [spreadRows mirror 7e-3 1.05e-2] [spreadRows beta 7e-3 7.1e-3]] [startRows mirror]
} -result mirror

test bias-4.8 {no grid run of a reference fails its spread} -body {
    ::putsizer::bias::spread [spreadRows beta 7e-3 7.1e-3] vgsr
} -returnCodes error -result {no grid run of the vgsr reference}

# 6 dBm plus 0.72 dB into 250 ohm is 4.70 mW, a differential swing of
# sqrt(2 x 4.70 mW x 250 ohm) = 1.533 V and 6.13 mA a side.
test bias-4.9 {the peak current of the 6 dBm swing agrees with a hand calculation} -body {
    format %.3f [expr {[::putsizer::bias::peakCurrent 6 250] * 1e3}]
} -result 6.131

proc budgetFaults {low high {idd 5e-4}} {
    global preset limits
    set rows [list [gridRow beta ss_-40C_1.71V_wcs $low - $idd] [gridRow beta tt_27C_1.8V_typ 7e-3 tt $idd] \
        [gridRow beta ff_85C_1.89V_bcs $high - $idd]]
    dict get [::putsizer::bias::budget $rows beta $preset $limits] faults
}

test bias-4.10 {a least current just above the 6 dBm peak passes} -body {
    budgetFaults 6.14e-3 9e-3
} -result {}

test bias-4.11 {a least current just under the 6 dBm peak fails} -body {
    budgetFaults 6.12e-3 9e-3
} -result {{the least CS current, 6.12 mA at ss_-40C_1.71V_wcs, is under the 6.13 mA peak of the 6 dBm swing}}

# 2 x 1.16 x 10.56 mA + 0.5 mA = 24.999 mA, and 10.57 mA gives 25.02 mA
test bias-4.12 {a supply at the OP1dB drive just inside 25 mA passes, just over fails} -body {
    list [budgetFaults 7e-3 10.56e-3] [budgetFaults 7e-3 10.57e-3]
} -result {{} {{the supply at the OP1dB drive is 25.02 mA at ff_85C_1.89V_bcs, over 25 mA}}}

test bias-4.13 {the supply is held at every corner as well} -body {
    global preset limits
    set rows [list [gridRow beta ss_-40C_1.71V_wcs 7e-3] [gridRow beta tt_27C_1.8V_typ 9e-3 tt 4.2e-3] \
        [gridRow beta ff_85C_1.89V_bcs 9.5e-3]]
    dict get [::putsizer::bias::budget $rows beta $preset $limits] faults
} -result {{the supply at the OP1dB drive is 25.08 mA at tt_27C_1.8V_typ, over 25 mA}}

# ---------------------------------------------------------------------------
# Start-up time
# ---------------------------------------------------------------------------
set release [dict get $::putsizer::bias::start release]

# Samples every 20 ns of a current that follows a function of the time
# since the release
proc samples {function {stop 20e-6}} {
    global release
    set list {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * $stop / 1000.0}]
        lappend list [list $time [apply $function [expr {max(0.0, $time - $release)}]]]
    }
    return $list
}

# A first-order rise of 1 us reaches 90 % after 1 us x ln 10 = 2.303 us.
test bias-5.1 {a first-order rise is timed as a hand calculation gives} -body {
    format %.2f [expr {[::putsizer::bias::startTime [samples {{t} {expr {7e-3 * (1 - exp(-$t / 1e-6))}}}] 7e-3] * 1e6}]
} -result 2.30

test bias-5.2 {a rise that falls back under 90 % is timed at its last rise} -body {
    set shape {{t} {expr {$t < 3e-6 ? 7e-3 : ($t < 5e-6 ? 3e-3 : 7e-3)}}}
    format %.2f [expr {[::putsizer::bias::startTime [samples $shape] 7e-3] * 1e6}]
} -result 5.01

test bias-5.3 {a current that ends under 90 % gives no time} -body {
    ::putsizer::bias::startTime [samples {{t} {expr {6e-3}}}] 7e-3
} -result -

test bias-5.4 {a garbled sample fails} -body {
    ::putsizer::bias::startTime {{0 1e-3} {1e-8 x}} 7e-3
} -returnCodes error -result {start-up sample '1e-8 x' is no pair of numbers}

test bias-5.5 {a run of one sample fails} -body {
    ::putsizer::bias::startTime {{0 1e-3}} 7e-3
} -returnCodes error -result {the start-up run holds 1 samples}

test bias-5.6 {a start-up of 9.9 us passes, one of 10.1 us fails} -body {
    list [::putsizer::bias::startFault [startRow beta tt 9.9]] [::putsizer::bias::startFault [startRow beta tt 10.1]]
} -result {{} {start-up takes 10.1 us at tt, more than 10 us}}

test bias-5.7 {a current that never reaches 90 % fails} -body {
    ::putsizer::bias::startFault [startRow beta tt -]
} -result {the CS current does not reach 90 % of its final value within 20 us at tt}

test bias-5.8 {a current that ends 2.1 % off its operating point fails, 1.9 % passes} -body {
    list [::putsizer::bias::startFault [startRow beta tt 2.0 7e-3 [expr {7e-3 * 0.979}]]] \
        [::putsizer::bias::startFault [startRow beta tt 2.0 7e-3 [expr {7e-3 * 1.019}]]]
} -result {{the CS current ends at 6.85 mA against 7 mA at tt} {}}

# ---------------------------------------------------------------------------
# Replica saturation
# ---------------------------------------------------------------------------
test bias-5.20 {a copy 4.9 % under or over its current at 0.6 V saturates} -body {
    list [::putsizer::bias::saturates {sat_XPrep 0.951}] [::putsizer::bias::saturates {sat_XPrep 1.049}]
} -result {1 1}

test bias-5.21 {a copy 5.1 % under or over its current at 0.6 V does not} -body {
    list [::putsizer::bias::saturates {sat_XPrep 0.949}] [::putsizer::bias::saturates {sat_XPrep 1.051}]
} -result {0 0}

test bias-5.22 {the worst device is found in either order} -body {
    list [lindex [::putsizer::bias::saturation {sat_XPrep 0.97 sat_XMsink 1.04}] 0] \
        [lindex [::putsizer::bias::saturation {sat_XMsink 1.02 sat_XPrep 0.96}] 0]
} -result {XMsink XPrep}

test bias-5.23 {a row without probes fails} -body {
    ::putsizer::bias::saturation {vcas 1.4}
} -returnCodes error -result {the replica row holds no saturation probe}

# The probe of a pmos copy with 0.15 V across it against a second
# operating point of the same device moved to 0.6 V. A probe whose drain
# went the wrong way, or sat at twice the voltage, reads several per cent
# off.
test bias-5.29 {a saturation probe agrees with the device moved to 0.6 V} -body {
    set run [file join $folder probe]
    file mkdir $run
    set body [list [::putsizer::bias::Fet XPrep {vcas pf vddb vddb} sg13_hv_pmos 400 2 80]]
    set model sg13_hv_pmos
    set deck [join [list "* probe against a second operating point" [modelHeader ss] ".temp 85" \
        "Vdd vddb 0 1.71" "Vg pf 0 0.95" "Vd vcas 0 1.56" {*}$body {*}[::putsizer::bias::Probes $body XPrep] \
        ".control" "op" \
        "let probe = @n.xprep.n$model\[ids\] / @n.xprepp.n$model\[ids\]" "print probe" \
        "let near = @n.xprep.n$model\[ids\]" "print near" \
        "alter Vd dc 1.11" "op" "let far = @n.xprep.n$model\[ids\]" "print far" ".endc" ".end"] \n]
    set output [ngspiceRun $run $deck]
    foreach name {probe near far} {
        regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value($name)
    }
    set second [expr {$value(near) / $value(far)}]
    list [expr {abs($value(probe) - $second) < 1e-4}] [expr {$second < 0.99}]
} -result {1 1}

proc replicaRow {point code vcas {supply 1.71} {sat 1.0}} {
    set corner [expr {$point eq "hot" ? "ss_hot" : "-"}]
    return [dict create ratio 6 point $point corner $corner vdd 1.71 supply $supply code $code vcas $vcas sat_XPrep $sat]
}

test bias-5.24 {the highest usable code saturates at every point, either order} -body {
    set first [list [replicaRow hot 0 1.40] [replicaRow hot 1 1.45] [replicaRow cold 0 1.44] [replicaRow cold 1 1.49 1.71 0.94]]
    set second [lreverse $first]
    lmap rows [list $first $second] {
        set ceiling [::putsizer::bias::ceiling $rows 6]
        list [dict get $ceiling code] [dict get $ceiling vcas] [dict get $ceiling points]
    }
} -result {{0 1.40 {hot 1.40 cold 1.44}} {0 1.40 {cold 1.44 hot 1.40}}}

test bias-5.25 {the highest usable vcas is that of ss_hot, not the least over the points} -body {
    set rows [list [replicaRow hot 0 1.40] [replicaRow hot 1 1.45] [replicaRow cold 0 1.30] [replicaRow cold 1 1.35]]
    set ceiling [::putsizer::bias::ceiling $rows 6]
    list [dict get $ceiling code] [dict get $ceiling vcas] [dict get $ceiling usable]
} -result {1 1.45 {0 1}}

test bias-5.26 {rows at other supplies do not count for the ceiling} -body {
    set rows [list [replicaRow hot 0 1.40] [replicaRow hot 1 1.45] [replicaRow hot 1 1.47 1.76 0.90]]
    dict get [::putsizer::bias::ceiling $rows 6] usable
} -result {0 1}

test bias-5.27 {no saturated code fails} -body {
    ::putsizer::bias::ceiling [list [replicaRow hot 0 1.40 1.71 0.9]] 6
} -returnCodes error -result {no cas code keeps the replica saturated at ratio 6}

test bias-5.28 {vcas against supply is the slope over the supply steps} -body {
    set rows [list [replicaRow hot 0 1.400 1.66] [replicaRow hot 0 1.405 1.71] [replicaRow hot 0 1.412 1.76]]
    format %.3f [dict get [::putsizer::bias::sensitivity $rows 6 hot] 0]
} -result 0.120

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
set evaluation [::putsizer::biasdoc::evaluate $study $tables $preset $limits]
set kept [dict get $evaluation chosen]

test bias-7.1 {the reference model agrees with its simulation at every corner} -body {
    lmap row [::putsizer::biasmodel::misses [dict get $evaluation comparison]] {
        if {![regexp {^(CS current|bias supply|vbcs)} [lindex $row 0]]} {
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

test bias-7.4 {the study kept the resistor-fed mirror, which meets its budget} -body {
    list $kept [dict get $evaluation budget $kept faults]
} -result {mirror {}}

test bias-7.5 {the study's grid, start-up and replica tables are whole} -body {
    list [llength [dict get $evaluation grid]] \
        [llength [lsort -unique [lmap row [dict get $evaluation start] {dict get $row point}]]] \
        [llength [dict get $evaluation replicas]]
} -result {243 9 240}

test bias-7.6 {the model holds no reference it was not written for} -body {
    ::putsizer::biasmodel::reference [::putsizer::biasmodel::load $tables tt $preset vgsr]
} -returnCodes error -result {the model holds no vgsr reference}

test bias-7.7 {a model of a reference that the study lacks is refused} -body {
    ::putsizer::biasmodel::load $tables tt $preset bandgap
} -returnCodes error -match glob -result {no bias reference 'bandgap', the references are *}

# The patched copy leaves the start-up device out of both self-biased
# references. The beta multiplier then leaves its held zero-current state
# by leakage alone: in time at ss_hot, late at tt and not at all at the
# slow cold point.
test bias-7.8 {the start-up time fails when the start-up device is removed} -body {
    set copy [file join $folder planted]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy < [file join $root tests cases bias_startup_removed.patch]
    set script [string map [list @COPY $copy @LIMITS $limits @PRESET [file join $root presets base.tcl] \
            @GRID [file join $study grid.tbl]] {
        lappend auto_path [file join @COPY tcl]
        package require putsizer
        set points [::putsizer::bias::grid [::putsizer::corners::load @LIMITS]]
        set preset [::putsizer::bias::studyPreset [::putsizer::preset::load @PRESET]]
        set grid [::putsizer::bias::rows @GRID]
        set ::rows {}
        set jobs {}
        foreach name {ss_hot tt ss_-40C_1.71V_wcs} {
            set point [::putsizer::bias::Point $points $name]
            set final [dict get [::putsizer::bias::GridRow $grid beta [dict get $point name]] ics]
            lappend jobs [::putsizer::bias::startJob beta $point $preset $final ::rows]
        }
        ::putsizer::runner::run [file join @COPY runs] $jobs
        foreach row [lsort -index 1 $::rows] {
            set values [dict create {*}[concat {*}[lmap name $::putsizer::bias::startColumns value $row {list $name $value}]]]
            puts [list [dict get $values point] [::putsizer::bias::startFault $values]]
        }
    }]
    set faults [exec [info nameofexecutable] << $script]
    list [string match {*XMstart*} [readFile [file join $copy tcl putsizer bias.tcl]]] \
        [lmap line [split $faults \n] {
            lassign $line point fault
            list $point [expr {$fault eq "" ? "starts" : [lindex [split $fault ,] 0]}]
        }]
} -result {0 {{ss_-40C_1.71V_wcs {the CS current does not reach 90 % of its final value within 20 us at ss_-40C_1.71V_wcs}} {ss_85C_1.71V_wcs starts} {tt_27C_1.8V_typ {start-up takes 18.2 us at tt_27C_1.8V_typ}}}}

# ---------------------------------------------------------------------------
# vcas range
# ---------------------------------------------------------------------------
set model [::putsizer::biasmodel::load $tables ff_cold $preset mirror]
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
    set hot [::putsizer::biasmodel::load $tables ss_hot $preset mirror]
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

test bias-8.7 {a vcas is held against its range, and an empty range says so} -body {
    lmap level {1.39 1.45 1.80 1.50} range {{least 1.40 greatest 1.70} {least 1.40 greatest 1.70}
            {least 1.40 greatest 1.70} {least 1.60 greatest 1.55}} {
        ::putsizer::biasdoc::Holds $level $range
    }
} -result {{no, 10 mV under} yes {no, 100 mV over} {no, the range is empty}}

test bias-8.5 {a source-bulk voltage beyond the tables fails} -body {
    ::putsizer::biasmodel::Current [dict get [::putsizer::biasmodel::load $tables ff_cold $preset beta] m2] 0.6 0.6 0.45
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
        [file join $root presets base.tcl] $limits $report} message] [string match *grid.tbl* $message] [file exists $report]
} -result {1 1 0}

test bias-9.3 {putsizer bias refuses a corner list of another kit} -body {
    set path [file join $folder nokit.toml]
    writeFile $path [string map {ihp-sg13g2 nokit} [readFile $limits]]
    set output [file join $folder nokit]
    list [catch {exec [info nameofexecutable] [file join $root bin putsizer] bias $path \
        [file join $root presets base.tcl] $output} message] \
        [string match "*kit 'nokit' is not one of ihp-sg13g2" $message] [file exists [file join $output grid.tbl]]
} -result {1 1 0}

cleanupTests
