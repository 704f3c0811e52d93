# ---------------------------------------------------------------------------
# biasdoc.tcl  bias study report from the study and the tables
# ---------------------------------------------------------------------------
namespace eval ::putsizer::biasdoc {
    namespace export write evaluate

    variable corners {tt ss_hot ff_cold}

    # The supply-current row of the specification, mA
    variable supplyLimit 25.0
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

# Model, simulation and their comparison at every corner, as one dict
proc ::putsizer::biasdoc::evaluate {studyFolder tablesFolder preset} {
    variable corners
    set references [::putsizer::bias::rows [file join $studyFolder references.tbl]]
    set replicas [::putsizer::bias::rows [file join $studyFolder replica.tbl]]
    set chosen [::putsizer::bias::choose $references]
    if {$chosen ne "beta"} {
        error "the study chose the $chosen reference, but the model is of the beta multiplier"
    }
    set ratios [lsort -integer -unique [lmap row $replicas {dict get $row ratio}]]
    set codes [expr {1 << $::putsizer::bias::codeBits}]
    set default $::putsizer::bias::defaultCode

    set result [dict create chosen $chosen ratios $ratios references $references replicas $replicas \
        stamp [Stamp [file join $studyFolder references.tbl]] \
        tables [dict get [::putsizer::table::sheet [file join $tablesFolder rppd_tt.tbl]] run]]
    set items {}
    foreach corner $corners {
        set model [::putsizer::biasmodel::load $tablesFolder $corner $preset]
        set reference [::putsizer::biasmodel::reference $model]
        dict set result model $corner reference $reference
        set simulated [Find $references kind $chosen corner $corner]
        lappend items \
            [list "CS current, $corner" [dict get $reference ics] [dict get $simulated ics] current] \
            [list "reference supply, $corner" [dict get $reference idd] [dict get $simulated idd] current] \
            [list "vbcs, $corner" [dict get $reference vbcs] [dict get $simulated vbcs] voltage]
        foreach ratio $ratios {
            for {set code 0} {$code < $codes} {incr code} {
                set replica [::putsizer::biasmodel::replica $model $reference $ratio $code]
                dict set result model $corner replica $ratio $code $replica
                set row [Find $replicas ratio $ratio corner $corner code $code]
                lappend items \
                    [list "vcas, ratio $ratio, code $code, $corner" [dict get $replica vcas] [dict get $row vcas] voltage] \
                    [list "interstage, ratio $ratio, code $code, $corner" [dict get $replica interstage] [dict get $row vxm] voltage]
            }
            set replica [dict get $result model $corner replica $ratio $default]
            dict set result model $corner supply $ratio [::putsizer::biasmodel::supply $reference $replica]
            dict set result model $corner range $ratio \
                [::putsizer::biasmodel::vcasRange $model $reference $ratio [dict get $replica interstage]]
        }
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
proc ::putsizer::biasdoc::write {studyFolder tablesFolder presetPath rstPath} {
    set preset [::putsizer::preset::load $presetPath]
    set data [evaluate $studyFolder $tablesFolder $preset]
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

proc ::putsizer::biasdoc::Sizes {kind} {
    set rows [list {Device Model W L Fingers}]
    set s [::putsizer::bias::sizes $kind]
    foreach line [::putsizer::bias::reference $kind] {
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
    variable supplyLimit
    set chosen [dict get $data chosen]
    set ratios [dict get $data ratios]
    set default $::putsizer::bias::defaultCode
    set codes [expr {1 << $::putsizer::bias::codeBits}]
    set references [dict get $data references]
    set replicas [dict get $data replicas]
    set study [dict get $data stamp]
    set tables [dict get $data tables]
    set text {}

    append text ".. Generated by putsizer bias-report from the study in [file tail [file dirname $studyFolder]]/[file tail $studyFolder] and the tables in [file tail [file dirname $tablesFolder]]/[file tail $tablesFolder], not to be edited by hand.\n\n"
    set title "Bias reference study"
    append text [string repeat = [string length $title]] \n $title \n [string repeat = [string length $title]] \n\n

    append text [Paragraph "The CS pair of the driver is biased from a diode-connected\
        sg13_lv_nmos (one finger of the CS finger width) fed by a reference\
        current, and the cascode gate ``vcas`` comes from a replica stack\
        that carries a copy of the reference current. Every path from\
        ``vdd`` runs through one thick-oxide pmos switch, opened when ``en``\
        is cleared, and pull-downs take the switched rail ``vddb``, ``vbcs``\
        and ``vcas`` to ``vss``. Three references were simulated on the\
        schematic at the three locked corners, and the one with the least\
        spread of CS current that starts at every corner is kept. The run\
        that made every simulated figure is named below."] \n
    append text "::\n\n    $study\n\n"
    append text [Paragraph "The model figures are computed by the sizing tool from the device\
        and rppd tables of the following run."] \n
    append text "::\n\n    $tables\n\n"

    # conditions
    append text [Heading "1. Conditions" =] \n
    append text [Paragraph "Each reference drives the CS pair of the base preset, whose\
        drains are held at 0.45 V, the interstage level of the headroom estimate.\
        The operating point is taken with ``en`` set and again with ``en``\
        cleared. The start-up transient ramps ``vdd`` from 0 V over 1 ms with\
        ``en`` set, holds for 0.1 ms, clears ``en`` for 0.1 ms and sets it\
        again. The CS current is averaged over the last 20 us before the clear\
        and before the end. A self-biased reference is also held in its\
        zero-current state by clamps in the testbench (``pg`` at ``vddb``, the\
        core gates at ``vss``), and the current that its start-up device\
        draws from ``pg`` is taken. A reference starts when both transient\
        currents lie within 2 % of the operating point at every corner and\
        its start-up device draws at least 1 uA in the zero-current state."] \n
    append text [Paragraph "The references are sized for about 7.3 mA a side at ss_hot, the\
        quiescent current of the 6 dBm point of the headroom estimate (16.9 mA\
        of supply at the OP1dB drive, 16 % above quiescent)."] \n

    # references
    append text [Heading "2. References" =] \n
    append text [Paragraph "The figures of the three references are listed below. The\
        supply current is the reference's own, output branch included, and\
        the CS current is a side."] \n
    set rows [list {Reference Corner "CS current (mA)" "Supply (mA)" "Supply, en cleared (nA)" "Start-up current (uA)" "After ramp (mA)" "After en set again (mA)"}]
    foreach kind $::putsizer::bias::kinds {
        foreach corner $corners {
            set row [Find $references kind $kind corner $corner]
            set start [dict get $row start]
            lappend rows [list [::putsizer::bias::label $kind] $corner [Milli [dict get $row ics]] \
                [Milli [dict get $row idd]] [::putsizer::chardoc::Number [expr {[dict get $row idd_off] * 1e9}]] \
                [expr {$start eq "-" ? "none needed" : [::putsizer::chardoc::Number [expr {$start * 1e6}]]}] \
                [Milli [dict get $row ics_ramp]] [Milli [dict get $row ics_again]]]
        }
    }
    append text [Table "16 9 11 10 12 12 14 16" $rows] \n
    append text [Paragraph "The spread is the CS current at ff_cold over the one at ss_hot.\
        Each reference's spread and start-up result are listed below."] \n
    set rows [list {Reference Spread "Starts at every corner"}]
    foreach kind $::putsizer::bias::kinds {
        set fault ""
        foreach corner $corners {
            if {$fault eq ""} {
                set fault [::putsizer::bias::startFault [Find $references kind $kind corner $corner]]
            }
        }
        lappend rows [list [::putsizer::bias::label $kind] [format %.3f [::putsizer::bias::spread $references $kind]] \
            [expr {$fault eq "" ? "yes" : "no: $fault"}]]
    }
    append text [Table "30 20 50" $rows] \n
    append text [Paragraph "The [::putsizer::bias::label $chosen] is kept. Its current is set\
        by its resistor and the mobility of sg13_lv_nmos, and the two move in\
        opposite senses between ss_hot and ff_cold. Note that the kit's models\
        let both self-biased cores leave their zero-current state without a\
        start-up device, so the start-up device is checked by the current it\
        draws in that state and not by the ramp alone."] \n
    append text [Paragraph "The sizes of the kept reference are listed below (um)."] \n
    append text [Table "22 22 16 16 24" [Sizes $chosen]] \n

    # supply and spread budget
    append text [Heading "3. Supply current and spread budget" =] \n
    set ratio [lindex $ratios [expr {[llength $ratios] / 2}]]
    append text [Paragraph "The supply current of the driver with the kept reference is\
        listed below for a cascode of $ratio times the CS width at the default\
        cascode code $default. It is the model's CS pair current, raised by 16 %\
        at the OP1dB drive as in the headroom estimate, plus every current of\
        the reference and the replica. The linearizer DAC is not drawn yet,\
        so its current is not included, and the margin left for it is listed."] \n
    set rows [list {Corner "CS pair, quiescent (mA)" "CS pair at the OP1dB drive (mA)" "Reference and replica (mA)" "Total at the OP1dB drive (mA)" "Margin to 25 mA (mA)"}]
    foreach corner $corners {
        set supply [dict get $data model $corner supply $ratio]
        set pair [expr {[dict get $supply quiescent] - [dict get $supply bias]}]
        lappend rows [list $corner [Milli $pair] [Milli [expr {[dict get $supply drive] - [dict get $supply bias]}]] \
            [Milli [dict get $supply bias]] [Milli [dict get $supply drive]] \
            [::putsizer::chardoc::Number [expr {$supplyLimit - [dict get $supply drive] * 1e3}]]]
    }
    append text [Table "14 18 20 18 16 14" $rows] \n
    set ss [dict get $data model ss_hot supply $ratio drive]
    set ff [dict get $data model ff_cold supply $ratio drive]
    set budget [expr {$supplyLimit / ($ss * 1e3)}]
    append text [Paragraph [format "The bias spread of the supply current at the OP1dB drive, ff_cold\
        over ss_hot, is %.3f. The budget is 25 mA over the ss_hot supply current\
        that gives 6 dBm. The reference is sized for the 6 dBm point of the\
        headroom estimate, so that current is taken as the ss_hot total above,\
        which makes the budget %.2f, and the kept reference %s it. The ff_cold\
        supply current at the OP1dB drive is %s mA against the 25 mA row." \
        [expr {$ff / $ss}] $budget [expr {$ff / $ss <= $budget ? "meets" : "misses"}] [Milli $ff]]] \n

    # replica
    append text [Heading "4. Cascode replica" =] \n
    append text [Paragraph "An eighth of the reference current runs down a diode-connected\
        sg13_hv_nmos, an rppd ladder and a diode-connected sg13_lv_nmos. The\
        three ``cas`` bits put binary-weighted ladder sections in series, so\
        ``vcas`` rises with the code and does not follow the supply. The main\
        stack in the testbench is one CS device of the base preset under a\
        cascode of the given ratio, drain at the supply. The simulated\
        ``vcas`` and interstage level of every code are listed below for the\
        ratio $ratio."] \n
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
        foreach corner $corners {
            lappend row [Volts [dict get [Find $replicas ratio $ratio corner $corner code $code] vcas]]
        }
        foreach corner $corners {
            lappend row [Volts [dict get [Find $replicas ratio $ratio corner $corner code $code] vxm]]
        }
        lappend rows $row
    }
    append text [Table "10 15 15 15 15 15 15" $rows] \n
    append text [Paragraph "The highest ``vcas`` of each ratio at the ss_hot supply, code\
        [expr {$codes - 1}], is listed below with the interstage level it gives."] \n
    set rows [list {"Cascode ratio" "Highest vcas at ss_hot (V)" "Interstage (V)" "Model vcas (V)"}]
    foreach each $ratios {
        set row [Find $replicas ratio $each corner ss_hot code [expr {$codes - 1}]]
        lappend rows [list $each [Volts [dict get $row vcas]] [Volts [dict get $row vxm]] \
            [Volts [dict get $data model ss_hot replica $each [expr {$codes - 1}] vcas]]]
    }
    append text [Table "25 25 25 25" $rows] \n

    # vcas range
    append text [Heading "5. vcas range" =] \n
    append text [Paragraph "At each of ss_hot and ff_cold the ``vcas`` range of the sizing\
        method runs from the least value that keeps the CS device saturated at\
        the peak current of the OP1dB drive (twice quiescent), with the\
        interstage above the CS saturation voltage plus its own swing, to the\
        greatest value that keeps the cascode saturated at the drain's lowest\
        point. The drain swing is the quiescent current times half the\
        differential load, and a saturation voltage is the model's own, read from\
        the tables at the peak current. The range is computed from the tables,\
        and the simulated\
        ``vcas`` of the default code $default is held against it below."] \n
    set rows [list {"Cascode ratio" Corner "Least vcas (V)" "Greatest vcas (V)" "vcas, code default (V)" "Holds"}]
    foreach each $ratios {
        foreach corner {ss_hot ff_cold} {
            set range [dict get $data model $corner range $each]
            set value [dict get [Find $replicas ratio $each corner $corner code $default] vcas]
            set least [dict get $range least]
            set greatest [dict get $range greatest]
            if {$value < $least} {
                set holds [format "no, %.0f mV under" [expr {($least - $value) * 1e3}]]
            } elseif {$value > $greatest} {
                set holds [format "no, %.0f mV over" [expr {($value - $greatest) * 1e3}]]
            } else {
                set holds "yes"
            }
            lappend rows [list $each $corner [Volts $least] [Volts $greatest] [Volts $value] $holds]
        }
    }
    append text [Table "14 14 16 18 20 18" $rows] \n

    # model
    append text [Heading "6. Model against simulation" =] \n
    set comparison [dict get $data comparison]
    append text [Paragraph [format "The sizing tool models the kept reference and the replica from\
        the tables at every corner. A current must agree with the simulation\
        within %.0f %% and a voltage within %.0f mV. The reference is compared\
        below." [expr {$::putsizer::biasmodel::currentTolerance * 100}] \
        [expr {$::putsizer::biasmodel::voltageTolerance * 1e3}]]] \n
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
