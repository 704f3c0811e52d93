# ---------------------------------------------------------------------------
# biasmodel.tcl  table model of the bias reference and cascode replica
# ---------------------------------------------------------------------------
namespace eval ::putsizer::biasmodel {
    namespace export load reference replica supply vcasRange compare vlin

    # Steps of the solvers, by count
    variable bisections 40

    # Agreement with the study's simulation
    variable currentTolerance 0.08
    variable voltageTolerance 0.025

    # Interstage level at which the study holds the CS drains
    variable interstage 0.45

    # Class-A drive at the 1 dB point: the drain current swings from near
    # zero to twice its quiescent value.
    variable peakFactor 2.0
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
# A device is a dict of width (um) and the tables of one geometry, keyed by
# source-bulk voltage. Devices without body-bias tables have one at 0 V.
proc ::putsizer::biasmodel::Device {width tables} {
    return [dict create width $width tables $tables]
}

proc ::putsizer::biasmodel::Plain {folder device corner finger fingers width} {
    set path [::putsizer::table::find $folder $device $corner $finger $fingers]
    return [Device $width [dict create 0 [::putsizer::table::cached $path]]]
}

# A family's tables of one geometry, one for each tabulated source-bulk
# voltage. pmos tables hold magnitudes: source-gate, source-drain and
# drain current.
proc ::putsizer::biasmodel::Family {folder family device corner finger fingers} {
    set tables [dict create]
    foreach vsb [lindex [dict get $::putsizer::char::families $family] end] {
        set sub [::putsizer::table::familyFolder $folder $family $vsb]
        dict set tables $vsb [::putsizer::table::cached [::putsizer::table::find $sub $device $corner $finger $fingers]]
    }
    return [Device 1.0 $tables]
}

proc ::putsizer::biasmodel::Sized {device width} {
    return [dict replace $device width $width]
}

# Everything the models of a reference and the replica read at one
# corner. Each device is read from the table of its own finger width.
proc ::putsizer::biasmodel::load {folder corner preset kind} {
    variable ::putsizer::bias::diode
    variable ::putsizer::bias::replicaLv
    if {$kind ni $::putsizer::bias::kinds} {
        error "no bias reference '$kind', the references are [::putsizer::bias::Known]"
    }
    set csFinger [expr {double([dict get $preset cs_width_um]) / [dict get $preset cs_fingers]}]
    set feed [::putsizer::bias::replicaSizes 1]
    set lvTable [::putsizer::table::cached [::putsizer::table::find $folder sg13_lv_nmos $corner 1 2]]
    set pmos [Family $folder pmos sg13_hv_pmos $corner 5 10]
    set long [Family $folder feed sg13_hv_pmos $corner 5 10]
    set cascode [Family $folder cascode sg13_hv_nmos $corner 2.5 40]
    set model [dict create \
        kind      $kind \
        corner    $corner \
        vdd       [::putsizer::table::header $lvTable vdd_v] \
        sheet     [::putsizer::table::sheet [file join $folder rppd_$corner.tbl]] \
        preset    $preset \
        cs        [Plain $folder sg13_lv_nmos $corner $csFinger 40 [dict get $preset cs_width_um]] \
        diode     [Plain $folder sg13_lv_nmos $corner $csFinger 2 [dict get $diode w]] \
        foot      [Plain $folder sg13_lv_nmos $corner 1 2 [dict get $replicaLv w]] \
        sink      [Plain $folder sg13_lv_nmos $corner 1 2 [dict get $feed sink_w]] \
        feed      [Sized $long [dict get $feed diode_w]] \
        copy      [Sized $long [dict get $feed copy_w]] \
        dac       [Sized $long [dict get [::putsizer::bias::linSizes] copy_w]] \
        pmos      $pmos \
        switch    [Sized $pmos $::putsizer::bias::switchWidth] \
        cascode   $cascode \
        replicaHv [Family $folder cascode sg13_hv_nmos $corner 2.5 10]]
    if {$kind eq "beta"} {
        set reference [::putsizer::bias::sizes beta]
        dict set model m1 [Sized [Family $folder ref sg13_lv_nmos $corner 1 2] [dict get $reference m1_w]]
        dict set model m2 [Sized [Family $folder ref sg13_lv_nmos $corner 1 10] [dict get $reference m2_w]]
    }
    return $model
}

# ---------------------------------------------------------------------------
# Device equations
# ---------------------------------------------------------------------------
proc ::putsizer::biasmodel::Resistor {sheet width length} {
    return [expr {[dict get $sheet rsh_ohm_sq] * $length / $width + [dict get $sheet rend_ohm_um] / $width}]
}

# A per-width quantity at a bias times the width, linear in the source-bulk
# voltage between the tabulated ones. A voltage beyond them fails.
proc ::putsizer::biasmodel::Value {device quantity vgs vds vsb} {
    set tables [dict get $device tables]
    set points [dict keys $tables]
    set least [lindex $points 0]
    set greatest [lindex $points end]
    if {[llength $points] == 1} {
        if {abs($vsb) > 1e-9} {
            error "source-bulk voltage [format %.3g $vsb] V, but only 0 V is tabulated"
        }
        set perWidth [::putsizer::table::at [dict get $tables $least] $quantity $vgs $vds]
    } else {
        if {$vsb < $least - 1e-9 || $vsb > $greatest + 1e-9} {
            error [format "source-bulk voltage %.3g V is outside %g to %g V" $vsb $least $greatest]
        }
        set low $least
        foreach point $points {
            if {$point <= $vsb} {
                set low $point
            }
        }
        set index [lsearch -exact $points $low]
        set high [lindex $points [expr {min($index + 1, [llength $points] - 1)}]]
        set lowValue [::putsizer::table::at [dict get $tables $low] $quantity $vgs $vds]
        if {$high == $low} {
            set perWidth $lowValue
        } else {
            set highValue [::putsizer::table::at [dict get $tables $high] $quantity $vgs $vds]
            set fraction [expr {($vsb - $low) / ($high - $low)}]
            set perWidth [expr {$lowValue + $fraction * ($highValue - $lowValue)}]
        }
    }
    return [expr {$perWidth * [dict get $device width]}]
}

proc ::putsizer::biasmodel::Current {device vgs vds vsb} {
    return [Value $device id_w $vgs $vds $vsb]
}

proc ::putsizer::biasmodel::Grid {device} {
    set table [lindex [dict values [dict get $device tables]] 0]
    return [list [lindex [dict get $table vgs] 0] [lindex [dict get $table vgs] end] \
        [lindex [dict get $table vds] 0] [lindex [dict get $table vds] end]]
}

# Gate-source voltage that carries a current. vds is a number, or "gate"
# for a diode-connected device.
proc ::putsizer::biasmodel::Gate {device current vds {vsb 0} {what device}} {
    variable bisections
    lassign [Grid $device] low high vdsLow vdsHigh
    if {$vds eq "gate"} {
        set low [expr {max($low, $vdsLow)}]
        set high [expr {min($high, $vdsHigh)}]
    }
    set at [list apply {{device vds vsb vgs} {
        ::putsizer::biasmodel::Current $device $vgs [expr {$vds eq "gate" ? $vgs : $vds}] $vsb
    }} $device $vds $vsb]
    set lowCurrent [{*}$at $low]
    set highCurrent [{*}$at $high]
    if {$current < $lowCurrent || $current > $highCurrent} {
        error [format "%s: %.4g A lies outside %.4g to %.4g A on its table" \
            $what $current $lowCurrent $highCurrent]
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$at $middle] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Drain-source voltage that carries a current at a gate-source voltage.
# Below the least tabulated one the device is a resistor of its conductance
# at zero drain voltage, found from the square law as 2 ID / VDS - gds at
# that point.
proc ::putsizer::biasmodel::Conductance {device vgs vsb} {
    lassign [Grid $device] -> -> low
    set chord [expr {[Current $device $vgs $low $vsb] / $low}]
    return [expr {max($chord, 2.0 * $chord - [Value $device gds_w $vgs $low $vsb])}]
}

# Drain current at any drain-source voltage from zero up
proc ::putsizer::biasmodel::Linear {device vgs vds vsb} {
    lassign [Grid $device] -> -> low
    if {$vds < $low} {
        return [expr {max(0.0, $vds) * [Conductance $device $vgs $vsb]}]
    }
    return [Current $device $vgs $vds $vsb]
}

proc ::putsizer::biasmodel::Drain {device current vgs {vsb 0} {what device}} {
    variable bisections
    lassign [Grid $device] -> -> low high
    if {$current <= [Current $device $vgs $low $vsb]} {
        return [expr {$current / [Conductance $device $vgs $vsb]}]
    }
    if {$current > [Current $device $vgs $high $vsb]} {
        error [format "%s: %.4g A is more than it carries at %.3g V" $what $current $high]
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Current $device $vgs $middle $vsb] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---------------------------------------------------------------------------
# Beta multiplier
# ---------------------------------------------------------------------------
# The core current sets the diode's gate-source voltage equal to the wide
# device's plus the drop across the resistor, whose top lifts the wide
# device's source off the substrate. The pmos diode sets the wide device's
# drain, and the pmos copy feeds the diode at its own drain voltage.
proc ::putsizer::biasmodel::Core {model vddb} {
    variable bisections
    set s [::putsizer::bias::sizes beta]
    set resistance [Resistor [dict get $model sheet] [dict get $s r_w] [dict get $s r_l]]
    set pmos [Sized [dict get $model pmos] [dict get $s p_w]]
    set m1 [dict get $model m1]
    set m2 [dict get $model m2]
    set greatestVsb [lindex [dict keys [dict get $m2 tables]] end]

    set balance [list apply {{m1 m2 pmos resistance vddb current} {
        set drop [expr {$current * $resistance}]
        set vsg [::putsizer::biasmodel::Gate $pmos $current gate 0 "pmos diode"]
        set pg [expr {$vddb - $vsg}]
        set second [::putsizer::biasmodel::Gate $m2 $current [expr {$pg - $drop}] $drop "beta multiplier wide device"]
        set fed $current
        for {set pass 0} {$pass < 3} {incr pass} {
            set first [::putsizer::biasmodel::Gate $m1 $fed gate 0 "beta multiplier diode"]
            set fed [::putsizer::biasmodel::Current $pmos $vsg [expr {$vddb - $first}] 0]
        }
        return [list [expr {$first - $second - $drop}] $fed $vsg]
    }} $m1 $m2 $pmos $resistance $vddb]

    set low 1e-5
    set high [expr {0.999 * $greatestVsb / $resistance}]
    if {[lindex [{*}$balance $low] 0] <= 0 || [lindex [{*}$balance $high] 0] >= 0} {
        error "the beta multiplier has no operating point between [format %.3g $low] and [format %.3g $high] A"
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [{*}$balance $middle] 0] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set current [expr {sqrt($low * $high)}]
    lassign [{*}$balance $current] -> fed vsg
    return [dict create core $current fed $fed vsg $vsg]
}

# Reference current into the CS mirror diode and the reference's own
# supply current, at a switched rail
proc ::putsizer::biasmodel::Beta {model vddb} {
    set s [::putsizer::bias::sizes beta]
    set out [Sized [dict get $model pmos] [dict get $s out_w]]
    set core [Core $model $vddb]
    set iref [expr {[dict get $core core] * [dict get $s out_w] / double([dict get $s p_w])}]
    for {set inner 0} {$inner < 4} {incr inner} {
        set vbcs [Gate [dict get $model diode] $iref gate 0 "CS mirror diode"]
        set iref [Current $out [dict get $core vsg] [expr {$vddb - $vbcs}] 0]
    }
    return [dict create iref $iref vbcs $vbcs own [expr {[dict get $core core] + [dict get $core fed] + $iref}]]
}

# The resistor's current is the one that the diode's gate voltage leaves
# across it.
proc ::putsizer::biasmodel::Mirror {model vddb} {
    variable bisections
    set s [::putsizer::bias::sizes mirror]
    set resistance [Resistor [dict get $model sheet] [dict get $s r_w] [dict get $s r_l]]
    set diode [dict get $model diode]
    set low 1e-6
    set high [expr {$vddb / $resistance}]
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$vddb - [Gate $diode $middle gate 0 "CS mirror diode"] > $middle * $resistance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set iref [expr {($low + $high) / 2.0}]
    return [dict create iref $iref vbcs [Gate $diode $iref gate 0 "CS mirror diode"] own $iref]
}

# CS current a side, reference current, diode voltage, the reference's own
# supply current and the switched rail. The rail is found in three passes,
# with the replica feed's current through the switch as well.
proc ::putsizer::biasmodel::reference {model} {
    variable interstage
    set kind [dict get $model kind]
    set procedures {beta Beta mirror Mirror}
    if {![dict exists $procedures $kind]} {
        error "the model holds no $kind reference"
    }
    set feed [::putsizer::bias::replicaSizes 1]
    set copies [expr {[dict get $feed copy_w] + [dict get [::putsizer::bias::linSizes] copy_w]}]
    set share [expr {1.0 + double($copies) / [dict get $feed diode_w]}]
    set vddb [dict get $model vdd]
    for {set pass 0} {$pass < 3} {incr pass} {
        set own [[dict get $procedures $kind] $model $vddb]
        set sink [dict get [Feed $model [dict create vddb $vddb vbcs [dict get $own vbcs]]] sink]
        set total [expr {[dict get $own own] + $share * $sink}]
        set vddb [expr {[dict get $model vdd] - [Drain [dict get $model switch] $total [dict get $model vdd] 0 "enable switch"]}]
    }
    set ics [Current [dict get $model cs] [dict get $own vbcs] $interstage 0]
    return [dict create iref [dict get $own iref] vbcs [dict get $own vbcs] ics $ics \
        idd [dict get $own own] vddb $vddb]
}

# ---------------------------------------------------------------------------
# Cascode replica
# ---------------------------------------------------------------------------
# Drop across the ladder at a current, from its foot upwards. A section
# whose bit is 0 is bypassed by its switch, whose gate sits at the
# switched rail and whose source sits on the section below.
proc ::putsizer::biasmodel::Ladder {model code current foot vddb ratio} {
    set s [::putsizer::bias::replicaSizes $ratio]
    set sheet [dict get $model sheet]
    set unit [Resistor $sheet [dict get $s unit_w] [dict get $s unit_l]]
    set bits $::putsizer::bias::codeBits
    set node $foot
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set units [expr {1 << $bit}]
        if {($code >> $bit) & 1} {
            set node [expr {$node + $current * $units * $unit}]
        } else {
            set width [expr {[dict get $s switch_w] / double($units)}]
            set switch [Sized [dict get $model replicaHv] $width]
            set node [expr {$node + [Drain $switch $current [expr {$vddb - $node}] $node "bypass switch $bit"]}]
        }
    }
    set base [Resistor $sheet [dict get $s unit_w] [dict get $s base_l]]
    return [expr {$node + $current * $base - $foot}]
}

# Current of the sink on vbcs and the source-gate voltage of the pmos
# diode it loads. The sink's drain sits below the diode by the drop across
# its resistor, so the two are found in a few passes.
proc ::putsizer::biasmodel::Feed {model reference} {
    set s [::putsizer::bias::replicaSizes 1]
    set resistance [Resistor [dict get $model sheet] [dict get $s unit_w] [dict get $s drop_l]]
    set vddb [dict get $reference vddb]
    set drain 0.6
    for {set pass 0} {$pass < 6} {incr pass} {
        set current [Current [dict get $model sink] [dict get $reference vbcs] $drain 0]
        set vsg [Gate [dict get $model feed] $current gate 0 "replica feed diode"]
        set drain [expr {$vddb - $vsg - $current * $resistance}]
    }
    return [dict create sink $current vsg $vsg drain $drain]
}

# vcas of a code and the interstage level it gives the main stack, whose
# cascode is ratio times the CS width. The pmos copy's current falls as
# vcas nears the switched rail, so it is solved with vcas.
proc ::putsizer::biasmodel::replica {model reference ratio code} {
    variable bisections
    set codes [expr {1 << $::putsizer::bias::codeBits}]
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "cas code '$code' is not one of 0 to [expr {$codes - 1}]"
    }
    set r [::putsizer::bias::replicaSizes $ratio]
    set copyDevice [dict get $model copy]
    set hv [Sized [dict get $model replicaHv] [dict get $r hv_w]]
    set vddb [dict get $reference vddb]
    set feed [Feed $model $reference]
    set vsg [dict get $feed vsg]

    # The linearizer DAC's current joins the copy's below xr at every code.
    set dac [Dac $model $vsg $vddb]
    set stack [list apply {{model hv code vddb ratio dac copy} {
        set below [expr {$copy + $dac}]
        set foot [::putsizer::biasmodel::Gate [dict get $model foot] $below gate 0 "replica foot"]
        set source [expr {$foot + [::putsizer::biasmodel::Ladder $model $code $below $foot $vddb $ratio]}]
        set vcas [expr {$source + [::putsizer::biasmodel::Gate $hv $copy gate $source "replica cascode"]}]
        return [list $vcas $source $foot]
    }} $model $hv $code $vddb $ratio $dac]

    set low 1e-8
    set high [expr {1.5 * [Linear $copyDevice $vsg [expr {$vddb - [lindex [{*}$stack $low] 0]}] 0]}]
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set vcas [lindex [{*}$stack $middle] 0]
        if {$middle > [Linear $copyDevice $vsg [expr {$vddb - $vcas}] 0]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set copy [expr {($low + $high) / 2.0}]
    lassign [{*}$stack $copy] vcas source foot

    # main stack, drain at the supply, three passes for the interstage level
    set preset [dict get $model preset]
    set main [dict replace [dict get $model cascode] width [expr {$ratio * [dict get $preset cs_width_um]}]]
    set level [expr {$vcas / 3.0}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set current [Current [dict get $model cs] [dict get $reference vbcs] $level 0]
        set level [expr {$vcas - [Gate $main $current [expr {[dict get $model vdd] - $level}] $level "main cascode"]}]
    }
    return [dict create copy $copy vcas $vcas source $source foot $foot interstage $level \
        sink [dict get $feed sink] dac $dac \
        idd [expr {[dict get $reference idd] + [dict get $feed sink] + $copy + $dac}]]
}

# ---------------------------------------------------------------------------
# Linearizer DAC
# ---------------------------------------------------------------------------
# Current of the DAC's pmos copy, taken with the ladder's top at mid-scale
# above a 0.5 V interstage level. The copy runs in weak inversion at L 2 um,
# so its current hardly moves over the codes.
proc ::putsizer::biasmodel::Dac {model vsg vddb} {
    set s [::putsizer::bias::linSizes]
    set unit [Resistor [dict get $model sheet] [dict get $s unit_w] [dict get $s unit_l]]
    set current [Current [dict get $model dac] $vsg 0.6 0]
    for {set pass 0} {$pass < 3} {incr pass} {
        set top [expr {0.5 + $current * $unit * ((1 << $::putsizer::bias::linBits) - 1) / 2.0}]
        set current [Current [dict get $model dac] $vsg [expr {$vddb - $top}] 0]
    }
    return $current
}

# vlin of a code above the replica's interstage level. The bypass gates'
# drops, about 2 mV each in simulation, are left out.
proc ::putsizer::biasmodel::vlin {model replica code} {
    set codes [expr {1 << $::putsizer::bias::linBits}]
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "lin code '$code' is not one of 0 to [expr {$codes - 1}]"
    }
    if {$code == 0} {
        return 0.0
    }
    set s [::putsizer::bias::linSizes]
    set unit [Resistor [dict get $model sheet] [dict get $s unit_w] [dict get $s unit_l]]
    return [expr {[dict get $replica source] + $code * [dict get $replica dac] * $unit}]
}

# ---------------------------------------------------------------------------
# Supply current
# ---------------------------------------------------------------------------
namespace eval ::putsizer::biasmodel {
    # Rise of a class-A stage's average current at the 1 dB point, from
    # the headroom estimate's power sweep
    variable classARise 1.16
}

# Quiescent and OP1dB-drive supply currents with every bias current of
# the reference and the replica
proc ::putsizer::biasmodel::supply {reference replica} {
    variable classARise
    set pair [expr {2.0 * [dict get $reference ics]}]
    set bias [dict get $replica idd]
    return [dict create bias $bias quiescent [expr {$pair + $bias}] \
        drive [expr {$classARise * $pair + $bias}]]
}

# ---------------------------------------------------------------------------
# vcas range
# ---------------------------------------------------------------------------
proc ::putsizer::biasmodel::Saturation {device vgs vds vsb} {
    return [Value [Sized $device 1.0] vdsat $vgs $vds $vsb]
}

# Lower end: at the peak current of the OP1dB drive the interstage, vcas
# less the cascode's gate-source voltage at that current, must stay above
# the CS saturation voltage. Its fall from the quiescent level is the
# interstage swing. Upper end: at the drain's lowest point, which comes
# with the peak current, the cascode must stay saturated. Saturation
# voltages are the model's own, from the tables. 2 / (gm/ID) would read
# about 1.6 times higher for the short-channel CS device. A cascode gate
# voltage is read in saturation, at the table's least drain voltage where
# the drain has less.
#
# Without a swing the drive is the class-A limit of the quiescent current,
# as the bias study takes it. With a swing (V a side) the current swings by
# that over half the load, as at the OP1dB target of the sizing step.
proc ::putsizer::biasmodel::vcasRange {model reference ratio level {swing {}}} {
    variable peakFactor
    set preset [dict get $model preset]
    set vdd [dict get $model vdd]
    set cs [dict get $model cs]
    set main [Sized [dict get $model cascode] [expr {$ratio * [dict get $preset cs_width_um]}]]
    set least [lindex [Grid $main] 2]

    set quiescent [Current $cs [dict get $reference vbcs] $level 0]
    set half [expr {[dict get $preset load_diff_ohm] / 2.0}]
    if {$swing eq {}} {
        set peak [expr {$peakFactor * $quiescent}]
        set swing [expr {$quiescent * $half}]
    } else {
        set peak [expr {$quiescent + $swing / $half}]
    }
    set bottom [expr {$vdd - $swing}]

    # CS at the peak current
    set csGate [Gate $cs $peak $level 0 "CS device at the peak current"]
    set csSaturation [Saturation $cs $csGate $level 0]
    set drain [expr {max($least, $bottom - $csSaturation)}]
    set lowGate [Gate $main $peak $drain $csSaturation "main cascode at the peak current"]
    set lowest [expr {$csSaturation + $lowGate}]

    # cascode at the drain's lowest point
    set drain [expr {max($least, $vdd - $level)}]
    set quietGate [Gate $main $quiescent $drain $level "main cascode"]
    set drain [expr {max($least, $bottom - $level)}]
    set peakGate [Gate $main $peak $drain $level "main cascode at the drain's lowest point"]
    set hvSaturation [Saturation $main $peakGate $drain $level]
    set greatest [expr {$bottom - $hvSaturation + $peakGate}]

    return [dict create least $lowest greatest $greatest swing $swing \
        cs_saturation $csSaturation hv_saturation $hvSaturation \
        interstage_swing [expr {$peakGate - $quietGate}]]
}

# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------
# Each item is {what model simulated kind}, kind current or voltage. The
# result lists {what model simulated error limit} of every item, error
# relative for currents and in volts for voltages.
proc ::putsizer::biasmodel::compare {items} {
    variable currentTolerance
    variable voltageTolerance
    set result {}
    foreach item $items {
        if {[llength $item] != 4} {
            error "comparison item '$item' is not {what model simulated kind}"
        }
        lassign $item what model simulated kind
        foreach value [list $model $simulated] {
            if {![string is double -strict $value]} {
                error "$what: '$value' is no number"
            }
        }
        switch -- $kind {
            current {
                if {$simulated == 0} {
                    error "$what: the simulated current is zero"
                }
                set error [expr {$model / $simulated - 1.0}]
                set limit $currentTolerance
            }
            voltage {
                set error [expr {$model - $simulated}]
                set limit $voltageTolerance
            }
            default {
                error "$what: kind '$kind' is neither current nor voltage"
            }
        }
        lappend result [list $what $model $simulated $error $limit]
    }
    return $result
}

# The items of a comparison that miss their limit
proc ::putsizer::biasmodel::misses {comparison} {
    set found {}
    foreach row $comparison {
        lassign $row what model simulated error limit
        if {abs($error) > $limit} {
            lappend found $row
        }
    }
    return $found
}
