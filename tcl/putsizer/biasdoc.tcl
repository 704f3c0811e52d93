# ---------------------------------------------------------------------------
# biasdoc.tcl  bias study report from the study and the tables
# ---------------------------------------------------------------------------
namespace eval ::putsizer::biasdoc {
    namespace export write evaluate worst

    variable corners {tt ss_hot ff_cold}

    # Ratio of the replica tables shown code by code
    variable shownRatio 8
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc ::putsizer::biasdoc::Stamp {path} {
    foreach line [split [::putsizer::readText $path] \n] {
        if {[regexp {^#\s*run\s+(.+)$} $line -> stamp]} {
            return [string trim $stamp]
        }
    }
    error "$path names no run"
}

proc ::putsizer::biasdoc::Find {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {![dict exists $row $key] || ![::putsizer::same [dict get $row $key] $value]} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "the study holds [llength $found] rows of $args, expected one"
    }
    return [lindex $found 0]
}

# Replica rows at the point's own supply
proc ::putsizer::biasdoc::Replica {rows args} {
    return [Find [::putsizer::bias::Nominal $rows] {*}$args]
}

# Study, budget, model and their comparison at every corner, as one dict
proc ::putsizer::biasdoc::evaluate {studyFolder tablesFolder preset limitsPath} {
    variable corners
    set grid [::putsizer::bias::rows [file join $studyFolder grid.tbl]]
    set start [::putsizer::bias::rows [file join $studyFolder start.tbl]]
    set replicas [::putsizer::bias::rows [file join $studyFolder replica.tbl]]
    set chosen [::putsizer::bias::choose $grid $start]
    set ratios [lsort -integer -unique [lmap row $replicas {dict get $row ratio}]]
    set codes [expr {1 << $::putsizer::bias::codeBits}]
    set default $::putsizer::bias::defaultCode

    set result [dict create chosen $chosen ratios $ratios grid $grid start $start replicas $replicas \
        stamp [Stamp [file join $studyFolder grid.tbl]] \
        tables [dict get [::putsizer::table::sheet [file join $tablesFolder rppd_tt.tbl]] run]]
    foreach kind $::putsizer::bias::kinds {
        dict set result budget $kind [::putsizer::bias::budget $grid $kind $preset $limitsPath]
    }
    foreach ratio $ratios {
        dict set result ceiling $ratio [::putsizer::bias::ceiling $replicas $ratio]
        dict set result sensitivity $ratio [::putsizer::bias::sensitivity $replicas $ratio \
            [dict get [Find $grid kind $chosen corner ss_hot] point]]
    }

    set items {}
    foreach corner $corners {
        set model [::putsizer::biasmodel::load $tablesFolder $corner $preset $chosen]
        set reference [::putsizer::biasmodel::reference $model]
        dict set result model $corner reference $reference
        set simulated [Find $grid kind $chosen corner $corner]
        foreach ratio $ratios {
            for {set code 0} {$code < $codes} {incr code} {
                set replica [::putsizer::biasmodel::replica $model $reference $ratio $code]
                dict set result model $corner replica $ratio $code $replica
                set row [Replica $replicas ratio $ratio corner $corner code $code]
                lappend items \
                    [list "vcas, ratio $ratio, code $code, $corner" [dict get $replica vcas] [dict get $row vcas] voltage] \
                    [list "interstage, ratio $ratio, code $code, $corner" [dict get $replica interstage] [dict get $row vxm] voltage]
            }
            set replica [dict get $result model $corner replica $ratio $default]
            dict set result model $corner supply $ratio [::putsizer::biasmodel::supply $reference $replica]
            dict set result model $corner range $ratio \
                [::putsizer::biasmodel::vcasRange $model $reference $ratio [dict get $replica interstage]]
        }

        # the grid's supply holds the replica at its own ratio and the default code
        set gridReplica [dict get $result model $corner replica $::putsizer::bias::gridRatio $default]
        lappend items \
            [list "CS current, $corner" [dict get $reference ics] [dict get $simulated ics] current] \
            [list "bias supply, $corner" [dict get $gridReplica idd] [dict get $simulated idd] current] \
            [list "vbcs, $corner" [dict get $reference vbcs] [dict get $simulated vbcs] voltage]
    }
    dict set result comparison [::putsizer::biasmodel::compare $items]
    return $result
}

# The error of greatest magnitude among comparison rows, and whether every
# row agrees
proc ::putsizer::biasdoc::worst {rows} {
    if {[llength $rows] == 0} {
        error "no comparison rows to take the worst of"
    }
    set kept {}
    set agrees yes
    foreach row $rows {
        lassign $row what model simulated error limit
        if {$kept eq {} || abs($error) > abs($kept)} {
            set kept $error
        }
        if {abs($error) > $limit} {
            set agrees no
        }
    }
    return [list $kept $agrees]
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------
proc ::putsizer::biasdoc::write {studyFolder tablesFolder presetPath limitsPath rstPath} {
    set preset [::putsizer::bias::studyPreset [::putsizer::preset::load $presetPath]]
    set data [evaluate $studyFolder $tablesFolder $preset $limitsPath]
    ::putsizer::runner::writeAtomic $rstPath [Text $data $studyFolder $tablesFolder]
    return $data
}

# ---------------------------------------------------------------------------
# Text helpers
# ---------------------------------------------------------------------------
proc ::putsizer::biasdoc::Milli {value} {
    return [::putsizer::chardoc::Number [expr {$value * 1e3}]]
}

proc ::putsizer::biasdoc::Volts {value} {
    return [format %.3f $value]
}

proc ::putsizer::biasdoc::Heading {title mark} {
    return [::putsizer::chardoc::Heading $title $mark]
}

proc ::putsizer::biasdoc::Table {widths rows} {
    return [::putsizer::chardoc::ListTable $widths $rows]
}

proc ::putsizer::biasdoc::Paragraph {text} {
    return [::putsizer::chardoc::Paragraph $text]
}

# A grid point in words, such as "ss, -40 C, 1.71 V, wcs"
proc ::putsizer::biasdoc::Where {row} {
    set text [format "%s, %g C, %g V, %s" [dict get $row process] [dict get $row temp] \
        [dict get $row vdd] [dict get $row res]]
    if {[dict get $row corner] ne "-"} {
        append text " ([dict get $row corner])"
    }
    return $text
}

# A point named in a study table, in words, from the grid row of that point
proc ::putsizer::biasdoc::PointWords {grid name} {
    foreach row $grid {
        if {[dict get $row point] eq $name} {
            return [Where $row]
        }
    }
    error "the grid holds no point '$name'"
}

proc ::putsizer::biasdoc::Sizes {lines} {
    set rows [list {Device Model W L Fingers}]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set model [lsearch -inline -regexp $words {^(sg13_|rppd$)}]
        set width [set length "-"]
        set fingers 1
        foreach word $words {
            regexp {^w=(.+)u$} $word -> width
            regexp {^l=(.+)u$} $word -> length
            regexp {^ng=(\d+)$} $word -> fingers
        }
        lappend rows [list "``$name``" "``$model``" $width $length $fingers]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc ::putsizer::biasdoc::Text {data studyFolder tablesFolder} {
    variable corners
    variable shownRatio
    set chosen [dict get $data chosen]
    set ratios [dict get $data ratios]
    set default $::putsizer::bias::defaultCode
    set codes [expr {1 << $::putsizer::bias::codeBits}]
    set grid [dict get $data grid]
    set start [dict get $data start]
    set replicas [dict get $data replicas]
    set kept [dict get $data budget $chosen]
    set startBound [expr {[dict get $::putsizer::bias::start bound] * 1e6}]
    set limitText [::putsizer::chardoc::Number [expr {[dict get $kept limit] * 1e3}]]
    set text {}

    append text ".. Generated by putsizer bias-report from the study in [file tail [file dirname $studyFolder]]/[file tail $studyFolder] and the tables in [file tail [file dirname $tablesFolder]]/[file tail $tablesFolder], not to be edited by hand.\n\n"
    set title "Bias reference study"
    append text [string repeat = [string length $title]] \n $title \n [string repeat = [string length $title]] \n\n

    append text [Paragraph "The CS pair of the driver is biased from a diode-connected\
        sg13_lv_nmos (one finger of the CS finger width) fed by a reference\
        current, and the cascode gate ``vcas`` comes from a replica stack that\
        carries a scaled copy of the CS current. Every path from ``vdd`` runs\
        through one thick-oxide pmos switch, opened when ``en`` is cleared, and\
        pull-downs take the switched rail ``vddb``, ``vbcs`` and ``vcas`` to\
        ``vss``. Three references were simulated on the schematic over the\
        whole range of the specification, and the one with the least ratio of\
        greatest to least CS current that starts in time at every point is\
        kept. The run that made every simulated figure is named below."] \n
    append text "::\n\n    [dict get $data stamp]\n\n"
    append text [Paragraph "The model figures are computed by the sizing tool from the device\
        and rppd tables of the following run."] \n
    append text "::\n\n    [dict get $data tables]\n\n"

    # conditions
    append text [Heading "1. Conditions" =] \n
    append text [Paragraph "The grid crosses the values that the specification's corners give\
        to process ([::putsizer::chardoc::Words [lsort -unique [lmap row $grid {dict get $row process}]]]),\
        temperature ([::putsizer::chardoc::Words [lsort -real -unique [lmap row $grid {dict get $row temp}]]] C),\
        supply ([::putsizer::chardoc::Words [lsort -real -unique [lmap row $grid {dict get $row vdd}]]] V) and\
        passive corner ([::putsizer::chardoc::Words [lsort -unique [lmap row $grid {dict get $row res}]]]),\
        [llength [lsort -unique [lmap row $grid {dict get $row point}]]] points in all. At each point\
        every reference drives the CS pair of the base preset, whose drains are\
        held at 0.45 V, the interstage level of the headroom estimate, and the\
        replica of cascode ratio $::putsizer::bias::gridRatio at the default code\
        $default. One operating point is taken with ``en`` set and one with\
        ``en`` cleared, so the supply current holds every bias current of the\
        block."] \n
    append text [Paragraph [format "Start-up is timed from a held zero-current state. A self-biased\
        reference is held there by bench switches with ``en`` set, as a solved\
        DC point, and released after %.0f ns. The resistor-fed mirror has no such\
        state, so ``en`` is set at that time instead. The start-up time runs\
        from the release to the last rise of the CS current through %.0f %% of\
        its operating-point value, and must be within %.0f us. It is taken at\
        the corners, at the slow process at the least supply at both ends of\
        the temperature range with every passive corner, and at each\
        reference's own least-current point." \
        [expr {[dict get $::putsizer::bias::start release] * 1e9}] \
        [expr {[dict get $::putsizer::bias::start final] * 100}] $startBound]] \n
    append text [Paragraph [format "A replica device is saturated when its current lies within %.0f %%\
        of the current it carries with %.1f V across it, at the same gate,\
        source and bulk voltages. Each such device has a probe beside it in\
        the testbench, a copy whose terminals follow its own through\
        behavioural sources. The rule is applied to [::putsizer::chardoc::Words [lmap device $::putsizer::bias::saturated {string cat ``$device``}]].\
        It is not applied to the diode-connected devices, which are saturated\
        by construction, nor to the ladder's bypass switches, which work in\
        the linear region. The diodes are probed all the same. Over the\
        replica runs the current of the thick-oxide diode ``XNrep`` lies\
        %+.1f to %+.1f %% from its current at 0.6 V, through its output\
        conductance at its own drain voltage, so the rule as a fixed voltage\
        would fail it. That of the thin-oxide foot ``XMrep`` lies %+.1f to\
        %+.1f %% from it." \
        [expr {$::putsizer::bias::saturationLimit * 100}] $::putsizer::bias::probeVolts \
        {*}[Deviations $replicas diode_XNrep] {*}[Deviations $replicas diode_XMrep]]] \n

    # references
    append text [Heading "2. References" =] \n
    append text [Paragraph "The least and greatest CS current of each reference over the grid\
        are listed below with their points, with the greatest supply current\
        with ``en`` cleared and the start-up result."] \n
    set rows [list {Reference "Least CS current (mA)" "At" "Greatest CS current (mA)" "At" Ratio "Greatest supply, en cleared (nA)" "Starts in time"}]
    foreach kind $::putsizer::bias::kinds {
        set budget [dict get $data budget $kind]
        set least [dict get $budget least]
        set greatest [dict get $budget greatest]
        set off 0.0
        foreach row $grid {
            if {[dict get $row kind] eq $kind} {
                set off [expr {max($off, [dict get $row idd_off])}]
            }
        }
        set faults [::putsizer::bias::StartFaults $start $kind]
        lappend rows [list [::putsizer::bias::label $kind] [Milli [dict get $least ics]] [Where $least] \
            [Milli [dict get $greatest ics]] [Where $greatest] [format %.3f [dict get $budget ratio]] \
            [::putsizer::chardoc::Number [expr {$off * 1e9}]] \
            [expr {[llength $faults] == 0 ? "yes" : "no: [lindex $faults 0]"}]]
    }
    append text [Table "14 10 18 10 18 8 10 12" $rows] \n
    append text [Paragraph "The [::putsizer::bias::label $chosen] is kept. A self-biased\
        reference sets its current by a device and a resistor whose\
        temperature and process terms cancel only where the corners tie slow\
        to hot and fast to cold, and the grid crosses them apart. The mirror's\
        current follows the supply less the diode's gate voltage, so its\
        extremes fall at the supply's ends."] \n
    append text [Paragraph "The sizes of the kept reference are listed below (um)."] \n
    append text [Table "22 22 16 16 24" [Sizes [::putsizer::bias::reference $chosen]]] \n

    # budget
    append text [Heading "3. Spread budget" =] \n
    append text [Paragraph [format "The least CS current must carry the class-A peak of the %g dBm\
        OP1dB row, and the supply at the OP1dB drive must stay within the\
        %s mA row at the greatest-current point and at every corner. The peak\
        is the current a side that delivers the row's power plus %.2f dB of\
        balun loss into the %g ohm differential load, %s mA. The supply at the\
        OP1dB drive is the CS pair raised by %.0f %%, the rise of a class-A\
        stage at compression in the headroom estimate, plus every bias current\
        of the grid's operating point. Each reference is held against both\
        below." [dict get $kept power] $limitText $::putsizer::bias::balunLossDb \
        [dict get $kept load] [Milli [dict get $kept required]] \
        [expr {($::putsizer::biasmodel::classARise - 1.0) * 100}]]] \n
    set rows [list {Reference "Least CS current (mA)" "Greatest supply at the OP1dB drive (mA)" "At" "Meets the budget"}]
    foreach kind $::putsizer::bias::kinds {
        set budget [dict get $data budget $kind]
        set worst [lindex [lsort -real -decreasing -index 2 [dict get $budget supplies]] 0]
        set faults [dict get $budget faults]
        lappend rows [list [::putsizer::bias::label $kind] [Milli [dict get $budget least ics]] \
            [Milli [lindex $worst 2]] [PointWords $grid [lindex $worst 0]] \
            [expr {[llength $faults] == 0 ? "yes" : "no: [join $faults {; }]"}]]
    }
    append text [Table "18 14 18 22 28" $rows] \n
    append text [Paragraph "The supply of the kept reference at the OP1dB drive is listed below\
        at its greatest-current point and at every corner."] \n
    set rows [list {Point "CS current (mA)" "Bias currents (mA)" "Supply at the OP1dB drive (mA)" "Margin (mA)"}]
    foreach entry [dict get $kept supplies] {
        lassign $entry point corner supply
        set row [Find $grid kind $chosen point $point]
        lappend rows [list [Where $row] [Milli [dict get $row ics]] [Milli [dict get $row idd]] \
            [Milli $supply] [::putsizer::chardoc::Number [expr {([dict get $kept limit] - $supply) * 1e3}]]]
    }
    append text [Table "30 16 16 22 16" $rows] \n
    if {[llength [dict get $kept faults]] == 0} {
        append text [Paragraph [format "The kept reference meets the budget. Its least current is %s mA\
            against the %s mA peak. The bias currents include the linearizer\
            DAC's." \
            [Milli [dict get $kept least ics]] [Milli [dict get $kept required]]]] \n
    } else {
        append text [Paragraph "The kept reference misses the budget:\
            [join [dict get $kept faults] {; }]. The miss is listed on\
            ``signoff/pending``."] \n
    }

    # start-up
    append text [Heading "4. Start-up" =] \n
    append text [Paragraph "The start-up times are listed below (us)."] \n
    set points [lsort -unique [lmap row $start {dict get $row point}]]
    set header [list Point]
    foreach kind $::putsizer::bias::kinds {
        lappend header [::putsizer::bias::label $kind]
    }
    set rows [list $header]
    foreach point $points {
        set row [list [PointWords $grid $point]]
        foreach kind $::putsizer::bias::kinds {
            set cell "-"
            foreach each $start {
                if {[dict get $each kind] eq $kind && [dict get $each point] eq $point} {
                    set time [dict get $each start_us]
                    set cell [expr {$time eq "-" ? "none" : [::putsizer::chardoc::Number $time]}]
                }
            }
            lappend row $cell
        }
        lappend rows $row
    }
    append text [Table "34 22 22 22" $rows] \n
    append text [Paragraph [format "A point that a reference was not run at is marked with a dash,\
        and a start that does not reach %.0f %% within %.0f us is marked none. The kit's\
        models let a self-biased core leave its zero-current state by leakage\
        alone, slowly at the slow cold points, so the removal of a start-up\
        device shows as a time past the bound and not as a reference that\
        never starts." [expr {[dict get $::putsizer::bias::start final] * 100}] \
        [expr {[dict get $::putsizer::bias::start stop] * 1e6}]]] \n

    # replica
    append text [Heading "5. Cascode replica" =] \n
    append text [Paragraph "A sink on ``vbcs`` draws a scaled copy of the CS current from a\
        wide sg13_hv_pmos diode of 2 um length, and a copy of a fifth of it\
        feeds a diode-connected sg13_hv_nmos, an rppd ladder and a\
        diode-connected sg13_lv_nmos. The pmos pair runs in weak inversion, so\
        the copy stays saturated close to the switched rail. The three ``cas``\
        bits put binary-weighted ladder sections in series, so ``vcas`` rises\
        with the code. The linearizer DAC's ladder feeds its own copy of the\
        current into the replica's interstage node at every lin code, so the\
        replica runs with the DAC in place. The main stack in the testbench is one CS device of the\
        base preset under a cascode of the given ratio, drain at the supply.\
        The simulated ``vcas`` and interstage level of every code are listed\
        below for the ratio $shownRatio."] \n
    set header [list Code]
    foreach corner $corners {
        lappend header "vcas, $corner (V)"
    }
    foreach corner $corners {
        lappend header "interstage, $corner (V)"
    }
    set rows [list $header]
    for {set code 0} {$code < $codes} {incr code} {
        set row [list $code]
        foreach name {vcas vxm} {
            foreach corner $corners {
                lappend row [Volts [dict get [Replica $replicas ratio $shownRatio corner $corner code $code] $name]]
            }
        }
        lappend rows $row
    }
    append text [Table "10 15 15 15 15 15 15" $rows] \n
    append text [Paragraph "The least saturation margin over the codes is listed below for\
        every ratio and point, with the device and code that set it. The margin\
        is the limit less the deviation, so a negative margin breaks the rule."] \n
    set rows [list {"Cascode ratio" Point "Least margin (%)" Device Code}]
    foreach ratio $ratios {
        foreach point [lsort -unique [lmap row $replicas {dict get $row point}]] {
            set worst {}
            foreach row [::putsizer::bias::Nominal $replicas] {
                if {[dict get $row ratio] != $ratio || [dict get $row point] ne $point} {
                    continue
                }
                lassign [::putsizer::bias::saturation $row] device deviation
                if {$worst eq {} || $deviation > [lindex $worst 1]} {
                    set worst [list $device $deviation [dict get $row code]]
                }
            }
            lappend rows [list $ratio [PointWords $grid $point] \
                [format %+.1f [expr {($::putsizer::bias::saturationLimit - [lindex $worst 1]) * 100}]] \
                "``[lindex $worst 0]``" [lindex $worst 2]]
        }
    }
    append text [Table "14 34 18 18 16" $rows] \n
    append text [Paragraph "The usable codes of each ratio, the highest usable ``vcas`` (that of\
        the highest usable code at ss_hot) and the same code's ``vcas`` at its\
        least point are listed below, with the model's value at ss_hot."] \n
    set rows [list {"Cascode ratio" "Usable codes" "Highest usable vcas at ss_hot (V)" "Model (V)" "Least over the points (V)" "At"}]
    foreach ratio $ratios {
        set ceiling [dict get $data ceiling $ratio]
        set least [lindex [lsort -real -stride 2 -index 1 [dict get $ceiling points]] 1]
        set where {}
        dict for {point value} [dict get $ceiling points] {
            if {$value == $least && $where eq {}} {
                set where $point
            }
        }
        lappend rows [list $ratio [::putsizer::chardoc::Words [dict get $ceiling usable]] \
            [Volts [dict get $ceiling vcas]] \
            [Volts [dict get $data model ss_hot replica $ratio [dict get $ceiling code] vcas]] \
            [Volts $least] [PointWords $grid $where]]
    }
    append text [Table "12 20 18 14 18 18" $rows] \n
    set point [dict get [Find $grid kind $chosen corner ss_hot] point]
    set vdd [dict get [Find $grid kind $chosen corner ss_hot] vdd]
    append text [Paragraph [format "The sensitivity of ``vcas`` to the supply at ss_hot, from %g V to\
        %g V, is listed below (V/V). It comes mostly from the CS current,\
        which the replica's feed copies, and which rises with the supply in\
        the resistor-fed mirror." [expr {$vdd - $::putsizer::bias::supplyStep}] \
        [expr {$vdd + $::putsizer::bias::supplyStep}]]] \n
    set header [list "Cascode ratio"]
    for {set code 0} {$code < $codes} {incr code} {
        lappend header "Code $code"
    }
    set rows [list $header]
    foreach ratio $ratios {
        set row [list $ratio]
        for {set code 0} {$code < $codes} {incr code} {
            lappend row [format %.3f [dict get $data sensitivity $ratio $code]]
        }
        lappend rows $row
    }
    append text [Table "16 10 10 10 10 10 10 10 10" $rows] \n

    # vcas range
    append text [Heading "6. vcas range" =] \n
    append text [Paragraph "At each of ss_hot and ff_cold the ``vcas`` range of the sizing\
        method runs from the least value that keeps the CS device saturated at\
        the peak current of the OP1dB drive (twice quiescent), with the\
        interstage above the CS saturation voltage plus its own swing, to the\
        greatest value that keeps the cascode saturated at the drain's lowest\
        point. The drain swing is the quiescent current times half the\
        differential load, and a saturation voltage is the model's own, read\
        from the tables at the peak current. The range is computed from the\
        tables, and the simulated ``vcas`` of the default code $default is held\
        against it below."] \n
    set rows [list {"Cascode ratio" Corner "Least vcas (V)" "Greatest vcas (V)" "vcas, default code (V)" "Holds"}]
    foreach each $ratios {
        foreach corner {ss_hot ff_cold} {
            set range [dict get $data model $corner range $each]
            set value [dict get [Replica $replicas ratio $each corner $corner code $default] vcas]
            lappend rows [list $each $corner [Volts [dict get $range least]] [Volts [dict get $range greatest]] \
                [Volts $value] [::putsizer::biasdoc::Holds $value $range]]
        }
    }
    append text [Table "14 14 16 18 20 18" $rows] \n

    # model
    append text [Heading "7. Model against simulation" =] \n
    set comparison [dict get $data comparison]
    append text [Paragraph [format "The sizing tool models the kept reference and the replica from\
        the tables at every corner. A current must agree with the simulation\
        within %.0f %% and a voltage within %.0f mV. The bias supply is that of\
        the grid's operating point, the reference with the replica at ratio %d\
        and code %d. The reference is compared below." \
        [expr {$::putsizer::biasmodel::currentTolerance * 100}] \
        [expr {$::putsizer::biasmodel::voltageTolerance * 1e3}] \
        $::putsizer::bias::gridRatio $default]] \n
    set rows [list {Figure Model Simulation Error Agrees}]
    foreach row $comparison {
        lassign $row what model simulated error limit
        if {[string match "vcas*" $what] || [string match "interstage*" $what]} {
            continue
        }
        if {[string match "vbcs*" $what]} {
            set shown [list [Volts $model] [Volts $simulated] [format "%+.1f mV" [expr {$error * 1e3}]]]
        } else {
            set shown [list "[Milli $model] mA" "[Milli $simulated] mA" [format "%+.1f %%" [expr {$error * 100}]]]
        }
        lappend rows [list $what {*}$shown [expr {abs($error) <= $limit ? "yes" : "no"}]]
    }
    append text [Table "34 18 18 16 14" $rows] \n
    append text [Paragraph "The worst ``vcas`` and interstage errors over the eight codes\
        are listed below for every ratio and corner."] \n
    set rows [list {"Cascode ratio" Corner "Worst vcas error (mV)" "Worst interstage error (mV)" Agrees}]
    foreach each $ratios {
        foreach corner $corners {
            set row [list $each $corner]
            set agrees yes
            foreach name {vcas interstage} {
                set rowsOf [lsearch -all -inline -glob -index 0 $comparison "$name, ratio $each, code *, $corner"]
                lassign [worst $rowsOf] error agree
                lappend row [format %+.1f [expr {$error * 1e3}]]
                if {$agree eq "no"} {
                    set agrees no
                }
            }
            lappend rows [list {*}$row $agrees]
        }
    }
    append text [Table "16 16 24 26 18" $rows] \n
    set misses [::putsizer::biasmodel::misses $comparison]
    if {[llength $misses] == 0} {
        append text [Paragraph "Every figure agrees within its tolerance."] \n
    } else {
        append text [Paragraph "[llength $misses] of [llength $comparison] figures miss their\
            tolerance. They are listed on ``signoff/pending`` as misses."] \n
    }
    return [string trimright $text \n]\n
}

# Least and greatest deviation of a probe column from its current at the
# probe voltage, in per cent
proc ::putsizer::biasdoc::Deviations {rows column} {
    set values [lsort -real [lmap row [::putsizer::bias::Nominal $rows] {dict get $row $column}]]
    if {[llength $values] == 0} {
        error "no replica rows of $column"
    }
    return [list [expr {([lindex $values 0] - 1.0) * 100}] [expr {([lindex $values end] - 1.0) * 100}]]
}

proc ::putsizer::biasdoc::Holds {value range} {
    set least [dict get $range least]
    set greatest [dict get $range greatest]
    if {$least > $greatest} {
        return "no, the range is empty"
    }
    if {$value < $least} {
        return [format "no, %.0f mV under" [expr {($least - $value) * 1e3}]]
    }
    if {$value > $greatest} {
        return [format "no, %.0f mV over" [expr {($value - $greatest) * 1e3}]]
    }
    return yes
}
