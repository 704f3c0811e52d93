# ---------------------------------------------------------------------------
# dac.tcl  linearizer DAC output at every code and corner
# ---------------------------------------------------------------------------
namespace eval ::putsizer::dac {
    namespace export deck read model compare run text

    variable corners {tt ss_hot ff_cold}
    variable columns {code vlin xr xp}
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# The written top cell at one corner with the drains on the supply and the
# inputs left to the core's own bias: one operating point a lin code, at
# the cas code that the tool chose.
proc ::putsizer::dac::deck {corner core casCode} {
    variable columns
    set vdd [dict get $corner vdd]
    set codes [expr {1 << $::putsizer::bias::linBits}]
    set lines [::putsizer::neutralise::Head $corner]
    lset lines 0 "* linearizer DAC at [dict get $corner name]"
    lappend lines ".include $core" \
        "Vdd  vdd 0 $vdd" "Ven  en  0 $vdd" \
        "Xdut inp inn vdd vdd vdd 0 en lin3 lin2 lin1 lin0 cas2 cas1 cas0 driver_core"
    foreach {name bits value} [list cas $::putsizer::bias::codeBits $casCode lin $::putsizer::bias::linBits 0] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "V$name$bit $name$bit 0 [expr {($value >> $bit) & 1 ? $vdd : 0}]"
        }
    }
    lappend lines ".control" "set wr_vecnames" "set wr_singlescale"
    for {set code 0} {$code < $codes} {incr code} {
        for {set bit 0} {$bit < $::putsizer::bias::linBits} {incr bit} {
            lappend lines "alter Vlin$bit dc [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "op" \
            "set keep_vlin_$code = \"\$&v(xdut.vlin)\"" \
            "set keep_xr_$code = \"\$&v(xdut.xr)\"" \
            "set keep_xp_$code = \"\$&v(xdut.xp)\""
    }
    set indices [::putsizer::char::Count $codes]
    lappend lines "setplot new" "compose code values [join $indices]"
    foreach name [lrange $columns 1 end] {
        lappend lines "compose $name values [join [lmap code $indices {string cat \$keep_ $name _ $code}]]"
    }
    lappend lines "wrdata dac.txt [join [lrange $columns 1 end]]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Rows of code, vlin, xr and xp from a run's dac.txt, one a code
proc ::putsizer::dac::read {path} {
    variable columns
    set codes [expr {1 << $::putsizer::bias::linBits}]
    set rows {}
    set named 0
    foreach {number words} [::putsizer::records [::putsizer::readText $path]] {
        if {!$named} {
            if {$words ne $columns} {
                error "$path line $number: header '[join $words]', expected '$columns'"
            }
            set named 1
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$path line $number: [llength $words] columns, expected [llength $columns]"
        }
        foreach word $words {
            if {![::putsizer::isNumber $word]} {
                error "$path line $number: '$word' is no number"
            }
        }
        set values [lmap word $words {scan $word %g}]
        if {[lindex $values 0] != [llength $rows]} {
            error "$path line $number: code [lindex $words 0], expected [llength $rows]"
        }
        lappend rows [lrange $values 1 end]
    }
    if {[llength $rows] != $codes} {
        error "$path: [llength $rows] codes, expected $codes"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
# The tool's vlin of every code at one corner, from the bias models of the
# sizing step
proc ::putsizer::dac::model {tables corner sizing} {
    set pair [dict create cs_width_um [dict get $sizing width] cs_fingers [dict get $sizing fingers] \
        cs_length_um 0.13 load_diff_ohm [dict get $sizing load]]
    set model [::putsizer::biasmodel::load $tables $corner $pair [dict get $sizing kind]]
    set reference [::putsizer::biasmodel::reference $model]
    set replica [::putsizer::biasmodel::replica $model $reference [dict get $sizing ratio] [dict get $sizing code]]
    set result {}
    for {set code 0} {$code < (1 << $::putsizer::bias::linBits)} {incr code} {
        lappend result [::putsizer::biasmodel::vlin $model $replica $code]
    }
    return [dict create vlin $result xr [dict get $replica source]]
}

# Model against simulation at one corner: the largest |error| of vlin over
# the codes, and the simulated step and its largest departure from the mean
# step over codes 1 to 15, in steps
proc ::putsizer::dac::compare {modelled simulated} {
    set worst 0.0
    set at 0
    foreach value [dict get $modelled vlin] row $simulated code [::putsizer::char::Count [llength $simulated]] {
        set error [expr {$value - [lindex $row 0]}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set at $code
        }
    }
    set last [expr {[llength $simulated] - 1}]
    set step [expr {([lindex $simulated $last 0] - [lindex $simulated 1 0]) / double($last - 1)}]
    if {$step <= 0} {
        error "vlin does not rise from code 1 to code $last"
    }
    set departure 0.0
    for {set code 2} {$code <= $last} {incr code} {
        set rise [expr {([lindex $simulated $code 0] - [lindex $simulated [expr {$code - 1}] 0]) / $step - 1.0}]
        if {abs($rise) > abs($departure)} {
            set departure $rise
        }
    }
    return [dict create error $worst at $at step $step departure $departure]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
proc ::putsizer::dac::Done {corner rowsVariable folder} {
    upvar #0 $rowsVariable rows
    dict set rows $corner [read [file join $folder dac.txt]]
}

# The step that the model gives at tt, which the preset's LSB must match
# to within this part of it
namespace eval ::putsizer::dac {
    variable stepTolerance 0.05
}

proc ::putsizer::dac::ModelStep {modelled} {
    set values [dict get $modelled vlin]
    return [expr {([lindex $values end] - [lindex $values 1]) / double([llength $values] - 2)}]
}

proc ::putsizer::dac::checkStep {modelled lsb} {
    variable stepTolerance
    set step [ModelStep $modelled]
    if {abs($step / $lsb - 1.0) > $stepTolerance} {
        error [format "the DAC's modelled step at tt is %.1f mV, not the preset's %.1f mV" \
            [expr {1e3 * $step}] [expr {1e3 * $lsb}]]
    }
    return $step
}

proc ::putsizer::dac::run {preset build tables limitsPath args} {
    variable corners
    set build [file normalize $build]
    set sizing [::putsizer::writer::readResult [file join $build swept.tcl] swept]
    set core [file join $build driver_core.spice]
    if {![file readable $core]} {
        error "cannot read $core, which the write step leaves"
    }
    set cornerList [::putsizer::corners::named $limitsPath $corners]
    set folder [file join $build dac]
    file delete -force $folder

    set ::putsizer::dac::rows [dict create]
    set jobs {}
    foreach corner $cornerList {
        set name [dict get $corner name]
        lappend jobs [dict create name $name deck [deck $corner $core [dict get $sizing code]] \
            rows [list dac.txt [expr {1 << $::putsizer::bias::linBits}]] \
            done [list ::putsizer::dac::Done $name ::putsizer::dac::rows]]
    }
    ::putsizer::runner::run [file join $folder runs] $jobs {*}$args

    checkStep [model $tables tt $sizing] [dict get $preset lin_lsb_v]
    set result [dict create stamp [::putsizer::char::Stamp dac] corners {}]
    foreach name $corners {
        set simulated [dict get $::putsizer::dac::rows $name]
        set modelled [model $tables $name $sizing]
        set figures [compare $modelled $simulated]
        dict set result corners $name [dict create simulated $simulated modelled $modelled figures $figures]
        if {abs([dict get $figures error]) > $::putsizer::biasmodel::voltageTolerance} {
            error [format "the model misses vlin by %.1f mV at code %d at %s, more than %.0f mV" \
                [expr {1e3 * [dict get $figures error]}] [dict get $figures at] $name \
                [expr {1e3 * $::putsizer::biasmodel::voltageTolerance}]]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
proc ::putsizer::dac::text {result} {
    set lines [list "# dac.tbl  generated by putsizer dac, do not edit" "# [dict get $result stamp]" \
        [format "# %-8s %-5s %-10s %-10s %-10s %-10s %s" corner code vlin_v xr_v xp_v model_v error_mv]]
    dict for {corner entry} [dict get $result corners] {
        foreach row [dict get $entry simulated] value [dict get $entry modelled vlin] \
                code [::putsizer::char::Count [llength [dict get $entry simulated]]] {
            lassign $row vlin xr xp
            lappend lines [format "%-10s %-5d %-10.4f %-10.4f %-10.4f %-10.4f %.1f" $corner $code \
                $vlin $xr $xp $value [expr {1e3 * ($value - $vlin)}]]
        }
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc ::putsizer::dac::Millivolts {value} {
    return [format %.1f [expr {1e3 * $value}]]
}

proc ::putsizer::dac::reportText {result} {
    variable corners
    set s [::putsizer::bias::linSizes]
    set lines [list \
        ".. linearizer_dac.rst  generated by putsizer dac-report, do not edit" "" \
        "=====================" \
        "Linearizer DAC" \
        "=====================" "" \
        "The cold FET's gate ``vlin`` comes from a 4-bit rppd ladder that sits on" \
        "the cascode replica's interstage node ``xr``. A pmos copy on the replica" \
        "feed (``XPlin``, [dict get $s copy_w] um at L [dict get $s copy_l] um) drives a constant current down" \
        "fifteen units of rppd ([dict get $s unit_w] um by [dict get $s unit_l] um) into ``xr``, and each bit's" \
        "section of 1, 2, 4 or 8 units has a thick-oxide transmission gate across" \
        "it that closes when the bit is 0. vlin therefore sits a whole number of" \
        "unit drops above the replica's interstage level, which follows the main" \
        "stack's own over process and temperature. The current reaches ``xr`` at" \
        "every code, so the lin code never moves ``vcas``. At code 0 a NOR of the" \
        "bits opens the output gate and a pull-down holds vlin at ``vss``, and" \
        "with ``en`` cleared a second pull-down does the same." "" \
        "The run that made this page: [dict get $result stamp], on the written" \
        "schematic of ``driver_core`` at the chosen cas code. The model is the" \
        "sizing tool's, from the device and rppd tables, with the bypass gates'" \
        "drops left out." "" \
        "The step, the largest departure of one step from the mean step over" \
        "codes 1 to 15, and the model's largest error are listed below." "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 20 20 20 20 20" "" \
        "   * - Corner" "     - Mean step (mV)" "     - Largest departure (steps)" \
        "     - Model error (mV)" "     - At code"]
    foreach corner $corners {
        set figures [dict get $result corners $corner figures]
        lappend lines "   * - $corner" "     - [Millivolts [dict get $figures step]]" \
            "     - [format %+.3f [dict get $figures departure]]" \
            "     - [format %+.1f [expr {1e3 * [dict get $figures error]}]]" "     - [dict get $figures at]"
    }
    lappend lines "" "The simulated and modelled vlin of every code are listed below (V)." "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 10 15 15 15 15 15 15" "" \
        "   * - Code"
    foreach corner $corners {
        lappend lines "     - $corner" "     - $corner model"
    }
    for {set code 0} {$code < (1 << $::putsizer::bias::linBits)} {incr code} {
        lappend lines "   * - $code"
        foreach corner $corners {
            set entry [dict get $result corners $corner]
            lappend lines "     - [format %.4f [lindex [dict get $entry simulated] $code 0]]" \
                "     - [format %.4f [lindex [dict get $entry modelled vlin] $code]]"
        }
    }
    lappend lines "" "The replica's interstage level ``xr`` is listed below at code 15 (V)." "" \
        ".. list-table::" "   :header-rows: 1" "   :widths: 30 35 35" "" \
        "   * - Corner" "     - Simulated" "     - Model"
    foreach corner $corners {
        set entry [dict get $result corners $corner]
        lappend lines "   * - $corner" "     - [format %.4f [lindex [dict get $entry simulated] end 1]]" \
            "     - [format %.4f [dict get $entry modelled xr]]"
    }
    return "[join $lines \n]\n"
}

proc ::putsizer::dac::report {build rstPath} {
    set result [::putsizer::writer::readResult [file join $build dac.tcl] dac]
    ::putsizer::runner::writeAtomic $rstPath [reportText $result]
}
