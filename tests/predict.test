# ---------------------------------------------------------------------------
# predict.test  predicted CS operating point against ngspice
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches predict.tcl]

set folder [runFolder predict]
set bench  [file join $root benches predict.tcl]
set limits [file join $root signoff driver.limits.toml]
set core   [file join $cases predict_core.spice]

# The max of a [[spec]] row of the limits file.
proc specMax {name} {
    global limits
    foreach block [lrange [split [string map {{[[spec]]} \x01} [readFile $limits]] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$name\"" $block] && [regexp -line {^max\s*=\s*(\S+)} $block -> max]} {
            return $max
        }
    }
    error "$limits has no max for row $name"
}

# A project folder as signoff starts the bench in: build/base holds the
# bench include and the predictions, and the corner header and run folder
# sit beside it.
proc project {name {predictions {}} {include {}}} {
    global folder cases
    set path [file join $folder $name]
    file mkdir [file join $path build base] [file join $path run]
    if {$include eq ""} {
        set include [readFile [file join $cases predict_bench.inc]]
    }
    writeFile [file join $path build base bench.inc] $include
    if {$predictions ne "none"} {
        if {$predictions eq ""} {
            set predictions [readFile [file join $cases predict_predictions]]
        }
        writeFile [file join $path build base predictions] $predictions
    }
    return $path
}

# The corner's part of the header that signoff writes, and the variables
# it sets, less those named in without.
proc runBench {path netlist {corner tt} {without {}}} {
    global env bench
    lassign [dict get {
        tt      {tt 27 1.8}
        ss_hot  {ss 85 1.71}
        ff_cold {ff -40 1.89}
    } $corner] process temp vdd
    set header [file join $path header.spice]
    writeFile $header [join [list "* $corner" [modelHeader $process] ".option seed=1" \
        ".temp $temp" ".param vdd=$vdd"] \n]\n
    array set env [list \
        SIGNOFF_CORNER  $corner \
        SIGNOFF_PROCESS $process \
        SIGNOFF_VDD     $vdd \
        SIGNOFF_TEMP    $temp \
        SIGNOFF_SEED    {} \
        SIGNOFF_HEADER  $header \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR     [file join $path run]]
    foreach name $without {
        unset env($name)
    }

    set here [pwd]
    cd $path
    set status [catch {exec [info nameofexecutable] $bench 2>@1} output]
    cd $here
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Error arithmetic
# ---------------------------------------------------------------------------
test predict-1.1 {the error is relative to the simulated value, either way} -body {
    lmap pair {{1.1 1.0} {0.9 1.0} {1.0 0.8}} {
        format %.3f [::predict::errorPercent {*}$pair]
    }
} -result {10.000 10.000 25.000}

# Each quantity takes the side with the larger error, and the order of the
# sides does not matter.
set predicted [dict create gm 1.0 cgd 2.0 id 3.0]
set sideP     [dict create gm 0.8 cgd 2.1 id 3.0]
set sideN     [dict create gm 1.1 cgd 1.6 id 3.3]

test predict-1.2 {the larger error is taken, side p first} -body {
    dict map {name value} [::predict::figures $predicted [dict create p $sideP n $sideN]] {
        format %.3f $value
    }
} -result {gm_err_pct 25.000 cgd_err_pct 25.000 id_err_pct 9.091}

test predict-1.3 {the larger error is taken, side n first} -body {
    dict map {name value} [::predict::figures $predicted [dict create n $sideN p $sideP]] {
        format %.3f $value
    }
} -result {gm_err_pct 25.000 cgd_err_pct 25.000 id_err_pct 9.091}

test predict-1.4 {errors just past and just inside the limit} -body {
    set limit [specMax gm_err_pct]
    lmap value {1.2001 1.1999 0.7999 0.8001} {
        expr {[::predict::errorPercent $value 1.0] > $limit}
    }
} -result {1 0 1 0}

test predict-1.5 {a zero simulated value fails} -body {
    ::predict::figures $predicted [dict create p $sideP n [dict replace $sideN id 0.0]]
} -returnCodes error -result {side n id: simulated value 0 is not positive, so no relative error}

# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------
test predict-2.1 {the corner's row is read by column name} -body {
    ::predict::predictions [file join $cases predict_predictions] ss_hot
} -result {gm 0.03837 cgd 4.387e-14 id 0.006866}

test predict-2.2 {a missing predictions file fails} -body {
    runBench [project missing none] $core
} -match glob -result {1 {predict: */build/base/predictions: file missing or unreadable*}}

test predict-2.3 {a missing corner row fails} -body {
    set text [regsub -line {^ss_hot .*$} [readFile [file join $cases predict_predictions]] {}]
    runBench [project noRow $text] $core ss_hot
} -match glob -result {1 {predict: */predictions has no row for corner 'ss_hot'*}}

test predict-2.4 {a garbled value fails} -body {
    set text [string map {0.04527 0.0452x7} [readFile [file join $cases predict_predictions]]]
    runBench [project garbled $text] $core
} -match glob -result {1 {predict: */predictions:6: cs_gm_s '0.0452x7' is no number*}}

test predict-2.5 {a row with a value missing fails} -body {
    set text [string map {{0.4792 } {}} [readFile [file join $cases predict_predictions]]]
    runBench [project short $text] $core
} -match glob -result {1 {predict: */predictions:6: 6 values for 7 columns*}}

test predict-2.6 {a file without its column line fails} -body {
    set text [regsub -line {^# corner .*$} [readFile [file join $cases predict_predictions]] {}]
    runBench [project noColumns $text] $core
} -match glob -result {1 {predict: */predictions:6: row before the column line*}}

# ---------------------------------------------------------------------------
# CS devices
# ---------------------------------------------------------------------------
test predict-3.1 {one CS device a side in the schematic} -body {
    ::predict::devices [readFile $core]
} -result {p xmcsp n xmcsn}

# Extracted fingers, one with its terminals swapped and one continued on a
# second line. The linearizer, the cascodes and a gate on a net that only
# begins with inp are not CS devices.
test predict-3.2 {one CS device a finger in an extracted netlist} -body {
    ::predict::devices [join {
        "X9 vss inp vss vss sg13_lv_nmos w=2.5u l=0.13u"
        ".subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0"
        "X2 vss__label8xt139 inn__label3xt31 xn__label1xt17 vss__label8xt138 sg13_lv_nmos ad=0.475p w=2.5u l=0.13u"
        "X3 xp__label0xt21 inp__label2xt26 vss__label8xt22 vss__label8xt23 sg13_lv_nmos ad=0.475p w=2.5u l=0.13u"
        "X4 xp__label0xt19 INP vss__label8xt19"
        "+ vss__label8xt18 sg13_lv_nmos w = 2.5u l=0.13u"
        "X5 xn__label1xt1 inn__label3xt5 vss vss sg13_lv_nmos w=2.5u l=0.13u"
        "X18 xn__label1xt15 vlin__label9xt0 xp__label0xt38 vss sg13_lv_nmos w=5u l=0.13u"
        "X0 outp__label6xt12 inp__label5xt35 xp__label0xt2 vss sg13_hv_nmos w=5u l=0.45u"
        "X7 xp inp_bias vss vss sg13_lv_nmos w=2.5u l=0.13u"
        ".ends"} \n]
} -result {p {x3 x4} n {x2 x5}}

test predict-3.3 {a side without a CS device fails} -body {
    ::predict::devices [string map {{XMcsn  xn   inn} {XMcsn  xn   inp}} [readFile $core]]
} -returnCodes error -result {no CS device found in driver_core: no sg13_lv_nmos has its gate on inn}

test predict-3.4 {a netlist without driver_core fails} -body {
    ::predict::devices [string map {driver_core rf_core} [readFile $core]]
} -returnCodes error -result {the netlist holds no subcircuit driver_core}

# ---------------------------------------------------------------------------
# Simulated values
# ---------------------------------------------------------------------------
proc printed {values} {
    set lines {}
    foreach {instance gm ids cgd cgdol} $values {
        foreach name {gm ids cgd cgdol} {
            lappend lines "[::predict::vector $instance $name] = [set $name]"
        }
    }
    return [join $lines \n]
}

# Two fingers a side: every quantity is summed, and Cgd holds the overlap.
test predict-4.1 {fingers are summed and Cgd holds the overlap} -body {
    set output [printed {
        x2 1.0e-03 2.0e-04 1.0e-16 1.0e-15
        x3 1.5e-03 3.0e-04 2.0e-16 2.0e-15
        x4 1.1e-03 2.2e-04 1.0e-16 1.1e-15
        x5 1.2e-03 2.4e-04 1.0e-16 1.2e-15}]
    dict map {side values} [::predict::simulated $output {p {x2 x3} n {x4 x5}}] {
        dict map {name value} $values {format %.4g $value}
    }
} -result {p {gm 0.0025 cgd 3.3e-15 id 0.0005} n {gm 0.0023 cgd 2.5e-15 id 0.00046}}

test predict-4.2 {a value that ngspice did not print fails} -body {
    set output [printed {x2 1.0e-03 2.0e-04 1.0e-16 1.0e-15}]
    ::predict::simulated $output {p {x2} n {x4}}
} -returnCodes error -result {ngspice printed no @n.xdut.x4.nsg13_lv_nmos[gm]}

test predict-4.3 {a garbled value fails} -body {
    set output [printed {x2 1.0e-03 nan 1.0e-16 1.0e-15}]
    ::predict::simulated $output {p {x2}}
} -returnCodes error -result {@n.xdut.x2.nsg13_lv_nmos[ids] 'nan' is no number}

# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------
# The fixture's predictions are the op values of this netlist to four
# digits.
test predict-5.1 {the schematic agrees with its own predictions at every corner} -body {
    set path [project schematic]
    lmap corner {tt ss_hot ff_cold} {
        lassign [runBench $path $core $corner] status output
        if {$status} {
            error $output
        }
        expr {[figure $output gm_err_pct] < 1 && [figure $output cgd_err_pct] < 1
            && [figure $output id_err_pct] < 1}
    }
} -result {1 1 1}

# Twice the CS width at the same gate voltage gives about twice the current
# and gm, an error near 50 %.
test predict-5.2 {CS devices of twice the width fail gm and id} -body {
    set path [project resized]
    file copy -force $core $path
    exec patch -s -p1 -d $path < [file join $cases predict_cs_resized.patch]
    lassign [runBench $path [file join $path predict_core.spice]] status output
    if {$status} {
        error $output
    }
    set limit [specMax gm_err_pct]
    list [expr {[figure $output gm_err_pct] > 2 * $limit}] [expr {[figure $output id_err_pct] > 2 * $limit}]
} -result {1 1}

# A bench include without the code bits, as the generated one was before
# the bias block, leaves the pin sources without their values.
test predict-5.3 {an ngspice error fails} -body {
    set path [project noCodes {} ".param f0 = 1.85e9\n"]
    lassign [runBench $path $core] status output
    list $status $output [regexp {Undefined parameter \[cas_b0\]} [readFile [file join $path run predict.log]]]
} -match glob -result {1 {predict: ngspice error: ERROR: fatal error in ngspice*, see */run/predict.log} 1}

test predict-5.4 {a missing netlist fails} -body {
    runBench [project noNetlist] [file join $folder none.spice]
} -match glob -result {1 {predict: */none.spice: file missing or unreadable}}

test predict-5.5 {a missing variable of signoff fails} -body {
    runBench [project noVariable] $core tt SIGNOFF_HEADER
} -result {1 {predict: SIGNOFF_HEADER is not set}}

cleanupTests
