# ---------------------------------------------------------------------------
# char.test  device tables and their cross-checks in ngspice
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder  [runFolder char]
set tables  [file join $root build char]
set limits  [file join $root signoff driver.limits.toml]
set corners [::putsizer::corners::load $limits]
set plan    [::putsizer::char::plan $corners]

proc planned {name} {
    global plan
    foreach table $plan {
        if {[dict get $table name] eq $name} {
            return $table
        }
    }
    error "no table $name in the plan"
}

# True when value lies within a fraction tolerance of reference.
proc agree {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# Plan and decks
# ---------------------------------------------------------------------------
proc familyPlan {family} {
    global plan
    lmap table $plan {if {![string match $family/* [dict get $table folder]]} continue; set table}
}

set mainPlan      [lmap table $plan {if {[dict get $table folder] ne ""} continue; set table}]
set referencePlan [familyPlan ref]

test char-1.1 {two devices, three corners, nine geometries and an rppd table each} -body {
    list [llength $mainPlan] \
        [llength [lsearch -all -index 1 $mainPlan device]] \
        [lsort -unique [lmap table $mainPlan {dict get $table corner name}]]
} -result {57 54 {ff_cold ss_hot tt}}

test char-1.2 {Vds points and the Vgs span follow the corner's supply} -body {
    set table [planned lv_ss_hot_w2.5_ng40]
    list [dict get $table vds_v] [dict get $table vgs_stop] [dict get [planned hv_ff_cold_w5_ng2] vds_v]
} -result {{0.171 0.4275 0.684 0.9405 1.197} 1.368 {0.189 0.4725 0.945 1.4175 1.89 2.835}}

test char-1.3 {each deck runs at its corner's temperature and sections} -body {
    set device [::putsizer::char::deck [planned hv_ss_hot_w1_ng10]]
    set resistor [::putsizer::char::deck [planned rppd_ff_cold]]
    list [regexp -line {^\.lib \S+/cornerMOShv\.lib mos_ss$} $device] \
        [regexp -line {^\.temp 85$} $device] \
        [regexp -line {^Xdut d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=10$} $device] \
        [regexp -line {^\.lib \S+/cornerRES\.lib res_bcs$} $resistor] \
        [regexp -line {^\.temp -40$} $resistor]
} -result {1 1 1 1 1}

test char-1.4 {the reference device at three source-bulk voltages, three corners and two finger counts} -body {
    set shapes [lsort -unique [lmap table $referencePlan {
        list [dict get $table model] [dict get $table length_um] [dict get $table finger_um] [dict get $table fingers]
    }]]
    set listed [lmap table $referencePlan {
        if {[dict get $table folder] ne "ref/vsb0.15" || [dict get $table corner name] ne "ss_hot"} continue
        dict get $table name
    }]
    list [llength $referencePlan] [lsort -unique [lmap table $referencePlan {dict get $table folder}]] \
        [lsort -unique [lmap table $referencePlan {dict get $table corner name}]] $shapes $listed
} -result {18 {ref/vsb0 ref/vsb0.15 ref/vsb0.3} {ff_cold ss_hot tt} {{sg13_lv_nmos 0.5 1 10} {sg13_lv_nmos 0.5 1 2}} {ref_ss_hot_w1_ng2_vsb0.15 ref_ss_hot_w1_ng10_vsb0.15}}

test char-1.5 {reference tables take the sweep of the lv device at their corner} -body {
    set reference [planned ref_ss_hot_w1_ng2_vsb0.3]
    set lv [planned lv_ss_hot_w1_ng2]
    lmap key {vds_v vgs_stop vgs_points vsb_v} {
        list [dict get $reference $key] [expr {[dict get $reference $key] eq [dict get $lv $key]}]
    }
} -result {{{0.171 0.4275 0.684 0.9405 1.197} 1} {1.368 1} {97 1} {0.3 0}}

test char-1.6 {a reference deck drives the bulk vsb below the source, a main deck ties it} -body {
    set reference [::putsizer::char::deck [planned ref_ff_cold_w1_ng10_vsb0.15]]
    set lv [::putsizer::char::deck [planned lv_ff_cold_w1_ng10]]
    list [regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_ff$} $reference] \
        [regexp -line {^\.temp -40$} $reference] \
        [regexp -line {^Xdut d g 0 b sg13_lv_nmos w=10u l=0.5u ng=10$} $reference] \
        [regexp -all -line {^Vb\s+b 0 -0\.15$} $reference] \
        [regexp -line {^Xdut d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10$} $lv] \
        [regexp -line {^Vb} $lv]
} -result {1 1 1 1 1 0}

test char-1.7 {the cascode at four source-bulk voltages and the pmos at one, each at three corners} -body {
    lmap family {cascode pmos} {
        set planned [familyPlan $family]
        list [llength $planned] [lsort -unique [lmap table $planned {dict get $table folder}]] \
            [lsort -unique [lmap table $planned {
                list [dict get $table model] [dict get $table length_um] [dict get $table finger_um] [dict get $table fingers]
            }]] \
            [lsort -unique [lmap table $planned {dict get $table corner name}]]
    }
} -result {{24 {cascode/vsb0 cascode/vsb0.3 cascode/vsb0.6 cascode/vsb0.9} {{sg13_hv_nmos 0.45 2.5 10} {sg13_hv_nmos 0.45 2.5 40}} {ff_cold ss_hot tt}} {3 pmos/vsb0 {{sg13_hv_pmos 0.45 5 10}} {ff_cold ss_hot tt}}}

test char-1.8 {the cascode takes the hv sweep, the pmos its own with low source-drain points} -body {
    set cascode [planned cascode_ss_hot_w2.5_ng40_vsb0.9]
    set hv [planned hv_ss_hot_w2.5_ng40]
    set pmos [planned pmos_tt_w5_ng10_vsb0]
    list [lmap key {vds_v vgs_stop vgs_points} {expr {[dict get $cascode $key] eq [dict get $hv $key]}}] \
        [dict get $cascode vsb_v] \
        [lmap key {vds_v vgs_stop vgs_points vsb_v} {dict get $pmos $key}] \
        [dict get [planned pmos_ff_cold_w5_ng10_vsb0] vds_v]
} -result {{1 1 1} 0.9 {{0.018 0.09 0.18 0.45 0.9 1.35 1.8} 1.8 97 0} {0.0189 0.0945 0.189 0.4725 0.945 1.4175 1.89}}

# The pmos gate and drain sources are turned round, so the same sweep puts
# both below the grounded source.
test char-1.9 {a cascode deck drives its bulk below the source, a pmos deck its gate and drain} -body {
    set cascode [::putsizer::char::deck [planned cascode_tt_w2.5_ng10_vsb0.6]]
    set pmos [::putsizer::char::deck [planned pmos_ss_hot_w5_ng10_vsb0]]
    list [regexp -line {^\.lib \S+/cornerMOShv\.lib mos_tt$} $cascode] \
        [regexp -line {^Xdut d g 0 b sg13_hv_nmos w=25u l=0.45u ng=10$} $cascode] \
        [regexp -line {^Vb\s+b 0 -0\.6$} $cascode] \
        [regexp -line {^Vg\s+g 0 0$} $cascode] \
        [regexp -line {^\.lib \S+/cornerMOShv\.lib mos_ss$} $pmos] \
        [regexp -line {^\.temp 85$} $pmos] \
        [regexp -line {^Xdut d g 0 b sg13_hv_pmos w=50u l=0.45u ng=10$} $pmos] \
        [regexp -line {^Vb\s+b 0 0$} $pmos] \
        [regexp -line {^Vg\s+0 g 0$} $pmos] \
        [regexp -line {^Vd\s+0 d dc 0 ac 1$} $pmos] \
        [regexp -line {^dc Vg 0 1\.71 0\.0178125$} $pmos]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------
test char-2.1 {the index names every planned table and each one reads whole} -body {
    set lines [split [string trim [readFile [file join $tables index]]] \n]
    set bad {}
    foreach line $lines {
        set path [file join $tables [lindex $line end]]
        if {[lindex $line 0] eq "rppd"} {
            set failed [catch {::putsizer::table::sheet $path} message]
        } else {
            set failed [catch {::putsizer::table::load $path} message]
        }
        if {$failed} {
            lappend bad $message
        }
    }
    list [llength $lines] $bad
} -result {57 {}}

test char-2.2 {table headers carry the corner of the limits file} -body {
    set table [::putsizer::table::load [file join $tables lv_ff_cold_w1_ng2.tbl]]
    lmap key {corner process temp_c vdd_v width_um vsb_v} {::putsizer::table::header $table $key}
} -result {ff_cold ff -40 1.89 2 0}

test char-2.3 {each reference folder has an index of six tables at its own vsb} -body {
    set results {}
    foreach vsb {0 0.15 0.3} {
        set reference [::putsizer::table::familyFolder $tables ref $vsb]
        set entries [::putsizer::table::index $reference]
        set bad {}
        foreach entry $entries {
            set path [file join $reference [lindex $entry end]]
            if {[catch {::putsizer::table::load $path} table]} {
                lappend bad $table
                continue
            }
            foreach key {vsb_v length_um finger_um} expected [list $vsb 0.5 1] {
                if {[::putsizer::table::header $table $key] != $expected} {
                    lappend bad "[file tail $path]: $key [::putsizer::table::header $table $key]"
                }
            }
        }
        lappend results [list [file tail $reference] [llength $entries] $bad]
    }
    set results
} -result {{vsb0 6 {}} {vsb0.15 6 {}} {vsb0.3 6 {}}}

test char-2.4 {find reads a reference folder given vsb as 1.5e-1} -body {
    file tail [::putsizer::table::find [::putsizer::table::familyFolder $tables ref 1.5e-1] sg13_lv_nmos ss_hot 1 10]
} -result ref_ss_hot_w1_ng10_vsb0.15.tbl

# Modification times in nanoseconds, read through stat because file mtime
# gives whole seconds only.
proc written {path} {
    return [exec stat -c %.9Y $path]
}

test char-2.5 {each index is newer than its tables, and the main index newest} -body {
    set late {}
    set mainIndex [written [file join $tables index]]
    foreach {family vsb} {ref 0 ref 0.15 ref 0.3 cascode 0 cascode 0.3 cascode 0.6 cascode 0.9 pmos 0} {
        set sub [::putsizer::table::familyFolder $tables $family $vsb]
        set index [written [file join $sub index]]
        foreach path [glob -directory $sub *.tbl] {
            if {[written $path] > $index} {
                lappend late [file tail $path]
            }
        }
        if {$index > $mainIndex} {
            lappend late $family/[file tail $sub]/index
        }
    }
    foreach path [glob -directory $tables *.tbl] {
        if {[written $path] > $mainIndex} {
            lappend late [file tail $path]
        }
    }
    set late
} -result {}

test char-2.6 {each cascode and pmos folder has an index of its tables at its own vsb} -body {
    set results {}
    foreach {family vsb device length finger} {
        cascode 0   sg13_hv_nmos 0.45 2.5
        cascode 0.3 sg13_hv_nmos 0.45 2.5
        cascode 0.6 sg13_hv_nmos 0.45 2.5
        cascode 0.9 sg13_hv_nmos 0.45 2.5
        pmos    0   sg13_hv_pmos 0.45 5
    } {
        set sub [::putsizer::table::familyFolder $tables $family $vsb]
        set entries [::putsizer::table::index $sub]
        set bad {}
        foreach entry $entries {
            set path [file join $sub [lindex $entry end]]
            if {[catch {::putsizer::table::load $path} table]} {
                lappend bad $table
                continue
            }
            foreach key {device vsb_v length_um finger_um} expected [list $device $vsb $length $finger] {
                if {![::putsizer::same [::putsizer::table::header $table $key] $expected]} {
                    lappend bad "[file tail $path]: $key [::putsizer::table::header $table $key]"
                }
            }
        }
        lappend results [list $family/[file tail $sub] [llength $entries] $bad]
    }
    set results
} -result {{cascode/vsb0 6 {}} {cascode/vsb0.3 6 {}} {cascode/vsb0.6 6 {}} {cascode/vsb0.9 6 {}} {pmos/vsb0 3 {}}}

test char-2.7 {find reads a cascode folder given vsb as 6e-1 and the pmos folder} -body {
    list [file tail [::putsizer::table::find [::putsizer::table::familyFolder $tables cascode 6e-1] sg13_hv_nmos ss_hot 2.5 40]] \
        [file tail [::putsizer::table::find [::putsizer::table::familyFolder $tables pmos 0] sg13_hv_pmos ff_cold 5 10]]
} -result {cascode_ss_hot_w2.5_ng40_vsb0.6.tbl pmos_ff_cold_w5_ng10_vsb0.tbl}

# ---------------------------------------------------------------------------
# Cross-checks against AC and operating-point runs
# ---------------------------------------------------------------------------
# Three copies of the device at one bias: the gate driven for the current
# gain and Cgg, the drain driven for Cgd and Cdd, and the source driven for
# Cgs with the bulk held apart. Two more sit 1 mV either side in Vgs for a
# finite difference of the drain current, and one at Vgs = 0 has its drain
# driven for Cdd with no gm.
proc crossDeck {model instance width fingers length process library temp vgs vds} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set device "$model w=${width}u l=${length}u ng=$fingers"
    set point  @n.x1.$instance
    return [join [list \
        "* cross-check of $model tables" \
        ".lib [file join $models $library] mos_$process" \
        ".temp $temp" \
        "X1  d1 g1 0  0  $device" \
        "Vg1 g1 0 dc $vgs ac 1" \
        "Vd1 d1 0 dc $vds" \
        "X2  d2 g2 0  0  $device" \
        "Vg2 g2 0 dc $vgs" \
        "Vd2 d2 0 dc $vds ac 1" \
        "X3  d3 g3 s3 b3 $device" \
        "Vg3 g3 0 dc $vgs" \
        "Vd3 d3 0 dc $vds" \
        "Vs3 s3 0 dc 0 ac 1" \
        "Vb3 b3 0 dc 0" \
        "X4  d4 g4 0  0  $device" \
        "Vg4 g4 0 dc [expr {$vgs + 0.001}]" \
        "Vd4 d4 0 dc $vds" \
        "X5  d5 g5 0  0  $device" \
        "Vg5 g5 0 dc [expr {$vgs - 0.001}]" \
        "Vd5 d5 0 dc $vds" \
        "X6  d6 g6 0  0  $device" \
        "Vg6 g6 0 dc 0" \
        "Vd6 d6 0 dc $vds ac 1" \
        ".control" \
        "op" \
        "let gm_fd = (i(vd5) - i(vd4))/0.002" \
        "echo \"gm_fd = \$&gm_fd\"" \
        "foreach name cgs cgsol cgd cgdol cgg cdd cjd lp_cgbov" \
        "  let value = $point\[\$name\]" \
        "  echo \"op_\$name = \$&value\"" \
        "end" \
        "ac lin 1 100e6 100e6" \
        "let omega = 2*pi*frequency" \
        "let cgg_y = imag(-i(vg1))/omega" \
        "let cgd_y = imag(i(vg2))/omega" \
        "let cdd_y = imag(-i(vd2))/omega" \
        "let cgs_y = imag(i(vg3))/omega" \
        "let cdd_off_y = imag(-i(vd6))/omega" \
        "echo \"cgg_y = \$&cgg_y\"" \
        "echo \"cgd_y = \$&cgd_y\"" \
        "echo \"cdd_y = \$&cdd_y\"" \
        "echo \"cgs_y = \$&cgs_y\"" \
        "echo \"cdd_off_y = \$&cdd_off_y\"" \
        "ac dec 50 1e9 1e12" \
        "let h21 = mag(i(vd1)/i(vg1))" \
        "meas ac ft_unity when h21=1" \
        "meas ac h21_1g find h21 at=1e9" \
        ".endc" \
        ".end"] \n]\n
}

proc figures {output} {
    set figures [dict create]
    foreach {whole name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    return $figures
}

# Reads the table at one of its own grid points and runs the deck there.
proc crossCheck {name vgs vdsIndex} {
    global tables folder
    set table [::putsizer::table::load [file join $tables $name.tbl]]
    set vds [lindex [::putsizer::table::header $table vds_v] $vdsIndex]
    set row [dict create]
    foreach quantity {gm cgs cgd cgg cdd cdd_ac ft} {
        dict set row $quantity [::putsizer::table::at $table $quantity $vgs $vds]
    }
    dict set row cdd_off [::putsizer::table::at $table cdd 0 $vds]
    set plan [planned $name]
    set corner [dict get $plan corner]
    set deck [crossDeck [dict get $plan model] [dict get $plan instance] \
        [dict get $plan width_um] [dict get $plan fingers] [dict get $plan length_um] \
        [dict get $corner process] [dict get $plan library] [dict get $corner temp] $vgs $vds]
    set run [file join $folder $name]
    file mkdir $run
    return [list $row [figures [ngspiceRun $run $deck]]]
}

# The CS device near its bias (Vds 0.45 V) and the cascode device in
# saturation (Vds 1.35 V), both at tt.
set name(lv) lv_tt_w2.5_ng40
set name(hv) hv_tt_w5_ng40
lassign [crossCheck $name(lv) 0.645 1] lvTable lvRun
lassign [crossCheck $name(hv) 1.05 3] hvTable hvRun

# Each case gives the table value, then the table value doubled, halved and
# without the overlap term, which must all disagree.
foreach device {lv hv} {
    set row [set ${device}Table]
    set run [set ${device}Run]

    # The unity crossing of the current gain sits above gm / (2 pi Cgg),
    # because the feed-forward through Cgd and the gate resistance act there.
    # At these biases the table reads 11 % (lv) and 18 % (hv) under the
    # crossing and the intrinsic-only value 176 % and 22 % over it, so for
    # hv the 20 % band separates them only narrowly. The check at 1 GHz
    # below is the tight one.
    set intrinsic [expr {[dict get $row gm] / (2 * acos(-1) * [dict get $run op_cgg])}]
    test char-3.1.$device "$device fT from the table against the unity current gain" -body {
        set reference [dict get $run ft_unity]
        set value [dict get $row ft]
        list [agree $value $reference 0.20] [agree [expr {2 * $value}] $reference 0.20] \
            [agree [expr {$value / 2}] $reference 0.20] [agree $intrinsic $reference 0.20]
    } -result {1 0 0 0}

    # At 1 GHz the current gain still falls at 20 dB a decade, so f |h21|
    # is fT as the table defines it.
    test char-3.2.$device "$device fT from the table against f |h21| at 1 GHz" -body {
        set reference [expr {1e9 * [dict get $run h21_1g]}]
        set value [dict get $row ft]
        list [agree $value $reference 0.03] [agree [expr {2 * $value}] $reference 0.03] \
            [agree [expr {$value / 2}] $reference 0.03] [agree $intrinsic $reference 0.03]
    } -result {1 0 0 0}

    test char-3.3.$device "$device Cgs from the table against the source-driven Y-parameter" -body {
        set reference [dict get $run cgs_y]
        set value [dict get $row cgs]
        list [agree $value $reference 0.02] [agree [expr {2 * $value}] $reference 0.02] \
            [agree [expr {$value / 2}] $reference 0.02] \
            [agree [expr {$value - [dict get $run op_cgsol]}] $reference 0.02]
    } -result {1 0 0 0}

    test char-3.4.$device "$device Cgd from the table against the drain-driven Y-parameter" -body {
        set reference [dict get $run cgd_y]
        set value [dict get $row cgd]
        list [agree $value $reference 0.02] [agree [expr {2 * $value}] $reference 0.02] \
            [agree [expr {$value / 2}] $reference 0.02] \
            [agree [expr {$value - [dict get $run op_cgdol]}] $reference 0.02]
    } -result {1 0 0 0}

    # The gate-bulk overlap is 1.5 % of Cgg for the thick-oxide device and
    # nil for the thin one, so this tolerance is the tightest.
    test char-3.5.$device "$device Cgg from the table against the gate-driven Y-parameter" -body {
        set reference [dict get $run cgg_y]
        set value [dict get $row cgg]
        set cgbol [expr {[dict get $run op_lp_cgbov] * [dict get [planned $name($device)] fingers]}]
        list [agree $value $reference 0.005] [agree [expr {2 * $value}] $reference 0.005] \
            [agree [expr {$value / 2}] $reference 0.005] \
            [agree [expr {$value - [dict get $run op_cgsol]}] $reference 0.005] \
            [agree [expr {$value - [dict get $run op_cgdol]}] $reference 0.005] \
            [agree [expr {$value - $cgbol}] $reference 0.005]
    } -result [dict get {lv {1 0 0 0 0 1} hv {1 0 0 0 0 0}} $device]

    test char-3.6.$device "$device Cdd at 100 MHz from the table against the drain-driven Y-parameter" -body {
        set reference [dict get $run cdd_y]
        set value [dict get $row cdd_ac]
        list [agree $value $reference 0.02] [agree [expr {2 * $value}] $reference 0.02] \
            [agree [expr {$value / 2}] $reference 0.02] \
            [agree [expr {$value - [dict get $run op_cgdol]}] $reference 0.02] \
            [agree [expr {$value - [dict get $run op_cjd]}] $reference 0.02]
    } -result {1 0 0 0 0}

    # With the device off nothing is fed back through gm, so the sum of the
    # reported drain terms must equal the drain admittance.
    test char-3.8.$device "$device Cdd at Vgs = 0 from the table against the drain-driven Y-parameter" -body {
        set reference [dict get $run cdd_off_y]
        set value [dict get $row cdd_off]
        list [agree $value $reference 0.01] [agree [expr {2 * $value}] $reference 0.01] \
            [agree [expr {$value / 2}] $reference 0.01] \
            [agree [expr {$value - [dict get $run op_cjd]}] $reference 0.01]
    } -result {1 0 0 0}

    test char-3.7.$device "$device gm from the table against a finite difference of ID" -body {
        set reference [dict get $run gm_fd]
        set value [dict get $row gm]
        list [agree $value $reference 0.02] [agree [expr {2 * $value}] $reference 0.02] \
            [agree [expr {$value / 2}] $reference 0.02]
    } -result {1 0 0}
}

# ---------------------------------------------------------------------------
# rppd against the kit's sheet and head resistance
# ---------------------------------------------------------------------------
# The typical corner gives 260 ohm a square of effective width, which is
# 6 nm wider than drawn, and 35 ohm um at each head: at 1 um drawn width
# 258.45 ohm a square and 70 ohm um for both heads.
test char-4.1 {rppd sheet and end resistance at tt against the kit's values} -body {
    set sheet [::putsizer::table::sheet [file join $tables rppd_tt.tbl]]
    set rsh [dict get $sheet rsh_ohm_sq]
    set rend [dict get $sheet rend_ohm_um]
    list [agree $rsh 258.45 0.02] [agree [expr {2 * $rsh}] 258.45 0.02] \
        [agree $rend 70 0.02] [agree [expr {$rend / 2}] 70 0.02]
} -result {1 0 1 0}

test char-4.2 {rppd is highest at the slow corner and lowest at the fast one} -body {
    lmap corner {ss_hot tt ff_cold} {
        format %.0f [dict get [::putsizer::table::sheet [file join $tables rppd_$corner.tbl]] rsh_ohm_sq]
    }
} -match regexp -result {^2[89]\d 25\d 2[23]\d$}

# ---------------------------------------------------------------------------
# Planted bug
# ---------------------------------------------------------------------------
# A copy of the package with the source overlap left out of Cgs must fail
# the Y-parameter cross-check at the same bias.
test char-5.1 {a Cgs without its overlap is caught by the cross-check} -body {
    set copy [file join $folder planted]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy < [file join $root tests cases char_cgs_without_overlap.patch]
    set script [string map [list @COPY $copy @LIMITS $limits] {
        lappend auto_path [file join @COPY tcl]
        package require putsizer
        set corners [::putsizer::corners::load @LIMITS]
        set table [lsearch -inline -index 3 [::putsizer::char::plan $corners] lv_tt_w2.5_ng40]
        set job [::putsizer::char::Job $table stamp @COPY]
        ::putsizer::runner::run [file join @COPY runs] [list $job] -workers 1
    }]
    exec [info nameofexecutable] << $script
    set planted [::putsizer::table::load [file join $copy lv_tt_w2.5_ng40.tbl]]
    set value [::putsizer::table::at $planted cgs 0.645 [lindex [::putsizer::table::header $planted vds_v] 1]]
    list [agree $value [dict get $lvRun cgs_y] 0.02] [agree [dict get $lvTable cgs] [dict get $lvRun cgs_y] 0.02]
} -result {0 1}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
test char-6.1 {putsizer char refuses a corner list of another kit and writes no index} -body {
    set path [file join $folder nokit.toml]
    writeFile $path [string map {ihp-sg13g2 nokit} [readFile $limits]]
    set output [file join $folder nokit]
    list [catch {exec [info nameofexecutable] [file join $root bin putsizer] char $path $output} message] \
        [string match "*kit 'nokit' is not one of ihp-sg13g2" $message] [file exists [file join $output index]]
} -result {1 1 0}

# A run stopped after its first finished table leaves whole tables only and
# no index.
test char-6.2 {an interrupted putsizer char leaves no half table} -body {
    set output [file join $folder interrupted]
    set channel [open |[list [info nameofexecutable] [file join $root bin putsizer] char $limits $output 2>@1] r]
    gets $channel
    exec kill [pid $channel]
    catch {close $channel}
    set broken {}
    foreach path [glob -nocomplain -directory $output *.tbl */vsb*/*.tbl] {
        if {[string match rppd_* [file tail $path]]} {
            set failed [catch {::putsizer::table::sheet $path}]
        } else {
            set failed [catch {::putsizer::table::load $path}]
        }
        if {$failed} {
            lappend broken [file tail $path]
        }
    }
    list [file exists [file join $output index]] [glob -nocomplain -directory $output */vsb*/index] $broken
} -result {0 {} {}}

# ---------------------------------------------------------------------------
# Reference device against its own operating point
# ---------------------------------------------------------------------------
# One sg13_lv_nmos of 10 fingers of 1 um at L 0.5 um with its bulk held
# below the grounded source, two more 1 mV either side in Vgs and two 5 mV
# either side in Vds for finite differences of the drain current.
proc bodyDeck {corner vgs vds bulk} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set device "sg13_lv_nmos w=10u l=0.5u ng=10"
    return [join [list \
        "* reference device with its bulk at $bulk V" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "X1  d1 g1 0 b $device" \
        "Vg1 g1 0 dc $vgs" \
        "Vd1 d1 0 dc $vds" \
        "X2  d2 g2 0 b $device" \
        "Vg2 g2 0 dc [expr {$vgs + 0.001}]" \
        "Vd2 d2 0 dc $vds" \
        "X3  d3 g3 0 b $device" \
        "Vg3 g3 0 dc [expr {$vgs - 0.001}]" \
        "Vd3 d3 0 dc $vds" \
        "X4  d4 g4 0 b $device" \
        "Vg4 g4 0 dc $vgs" \
        "Vd4 d4 0 dc [expr {$vds + 0.005}]" \
        "X5  d5 g5 0 b $device" \
        "Vg5 g5 0 dc $vgs" \
        "Vd5 d5 0 dc [expr {$vds - 0.005}]" \
        "Vb  b  0 dc $bulk" \
        ".control" \
        "op" \
        "let id = -i(vd1)" \
        "let gm_fd = (i(vd3) - i(vd2))/0.002" \
        "let gds_fd = (i(vd5) - i(vd4))/0.01" \
        "echo \"id = \$&id\"" \
        "echo \"gm_fd = \$&gm_fd\"" \
        "echo \"gds_fd = \$&gds_fd\"" \
        ".endc" \
        ".end"] \n]\n
}

# The 51st Vgs point (0.75 V at tt, gm/ID near 4.5) and the third Vds
# point (0.72 V), where the body effect at vsb 0.3 V takes about 15 % off ID.
proc bodyPoint {tables vsb} {
    set path [file join [::putsizer::table::familyFolder $tables ref $vsb] ref_tt_w1_ng10_vsb$vsb.tbl]
    set table [::putsizer::table::load $path]
    set vgs [lindex [dict get $table vgs] 50]
    set vds [lindex [dict get $table vds] 2]
    return [dict create vgs $vgs vds $vds \
        id  [::putsizer::table::at $table id $vgs $vds] \
        gm  [::putsizer::table::at $table gm $vgs $vds] \
        gds [::putsizer::table::at $table gds $vgs $vds]]
}

set body(0.3) [bodyPoint $tables 0.3]
set body(0)   [bodyPoint $tables 0]
set bodyRun [file join $folder body]
file mkdir $bodyRun
set bodyOp [figures [ngspiceRun $bodyRun [bodyDeck [::putsizer::corners::forProcess $corners tt] \
    [dict get $body(0.3) vgs] [dict get $body(0.3) vds] -0.3]]]

# Each case gives the vsb 0.3 table value, then the vsb 0 one, which must
# disagree.
test char-7.1 {ID at vsb 0.3 from the table against an operating point with the bulk at -0.3 V} -body {
    set reference [dict get $bodyOp id]
    list [dict get $body(0.3) vgs] [dict get $body(0.3) vds] \
        [agree [dict get $body(0.3) id] $reference 0.01] [agree [dict get $body(0) id] $reference 0.01]
} -result {0.75 0.72 1 0}

test char-7.2 {gm at vsb 0.3 from the table against a finite difference of ID} -body {
    set reference [dict get $bodyOp gm_fd]
    list [agree [dict get $body(0.3) gm] $reference 0.02] [agree [dict get $body(0) gm] $reference 0.02]
} -result {1 0}

test char-7.3 {gds at vsb 0.3 from the table against a finite difference of ID} -body {
    set reference [dict get $bodyOp gds_fd]
    list [agree [dict get $body(0.3) gds] $reference 0.02] [agree [dict get $body(0) gds] $reference 0.02]
} -result {1 0}

# A bulk source of the wrong sign forward-biases the source junction and
# raises ID, which this case catches.
test char-7.4 {ID at vsb 0.3 is at least 5 % under ID at vsb 0} -body {
    expr {[dict get $body(0.3) id] <= 0.95 * [dict get $body(0) id]}
} -result 1

test char-7.5 {ID falls from vsb 0 to 0.15 to 0.3 at every corner and finger count} -body {
    set unordered {}
    foreach corner {tt ss_hot ff_cold} {
        foreach fingers {2 10} {
            set currents {}
            foreach vsb {0 0.15 0.3} {
                set table [::putsizer::table::load [::putsizer::table::find \
                    [::putsizer::table::familyFolder $tables ref $vsb] sg13_lv_nmos $corner 1 $fingers]]
                set vgs [lindex [dict get $table vgs] 50]
                lappend currents [::putsizer::table::at $table id $vgs [lindex [dict get $table vds] 2]]
            }
            lassign $currents low middle high
            if {!($low > $middle && $middle > $high)} {
                lappend unordered "$corner $fingers: $currents"
            }
        }
    }
    set unordered
} -result {}

# A copy of the package with the bulk source at +vsb_v must fail both the
# operating-point check and the 5 % drop.
test char-7.6 {a bulk source of the wrong sign is caught} -body {
    set copy [file join $folder planted_bulk]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy < [file join $root tests cases char_bulk_sign_swapped.patch]
    set script [string map [list @COPY $copy @LIMITS $limits] {
        lappend auto_path [file join @COPY tcl]
        package require putsizer
        set corners [::putsizer::corners::load @LIMITS]
        set table [lsearch -inline -index 3 [::putsizer::char::plan $corners] ref_tt_w1_ng10_vsb0.3]
        file mkdir [file join @COPY [dict get $table folder]]
        set job [::putsizer::char::Job $table stamp @COPY]
        ::putsizer::runner::run [file join @COPY runs] [list $job] -workers 1
    }]
    exec [info nameofexecutable] << $script
    set planted [bodyPoint $copy 0.3]
    list [agree [dict get $planted id] [dict get $bodyOp id] 0.01] \
        [expr {[dict get $planted id] <= 0.95 * [dict get $body(0) id]}]
} -result {0 0}

# ---------------------------------------------------------------------------
# Cascode and pmos families against their own operating point
# ---------------------------------------------------------------------------
# One device at one bias with each terminal driven from ground, and four
# more 1 mV either side in gate voltage and 5 mV either side in drain
# voltage for finite differences of the drain current. The drain of the
# first is driven for Cdd and its own vdss is read. polarity is 1 for nmos
# and -1 for pmos, whose gate and drain sit below its source.
proc currentDeck {corner library device polarity source gate drain bulk} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list \
        "* $device with its source at $source V and its bulk at $bulk V" \
        ".lib [file join $models $library] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "Vs s 0 dc $source" \
        "Vb b 0 dc $bulk"]
    foreach index {1 2 3 4 5} gateShift {0 0.001 -0.001 0 0} drainShift {0 0 0 0.005 -0.005} {
        lappend lines \
            "X$index  d$index g$index s b $device" \
            "Vg$index g$index 0 dc [expr {$gate + $polarity * $gateShift}]" \
            "Vd$index d$index 0 dc [expr {$drain + $polarity * $drainShift}][expr {$index == 1 ? " ac 1" : ""}]"
    }
    lappend lines \
        ".control" \
        "op" \
        "let id = -($polarity) * i(vd1)" \
        "let gm_fd = ($polarity) * (i(vd3) - i(vd2))/0.002" \
        "let gds_fd = ($polarity) * (i(vd5) - i(vd4))/0.01" \
        "echo \"id = \$&id\"" \
        "echo \"gm_fd = \$&gm_fd\"" \
        "echo \"gds_fd = \$&gds_fd\"" \
        "let vdss = @n.x1.n[lindex $device 0]\[vdss\]" \
        "echo \"vdss = \$&vdss\"" \
        "ac lin 1 100e6 100e6" \
        "let cdd_y = imag(-i(vd1))/(2*pi*frequency)" \
        "echo \"cdd_y = \$&cdd_y\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Table values at one grid point, given by the indices of its Vgs and Vds.
proc gridPoint {path vgsIndex vdsIndex} {
    set table [::putsizer::table::load $path]
    set vgs [lindex [dict get $table vgs] $vgsIndex]
    set vds [lindex [dict get $table vds] $vdsIndex]
    set point [dict create vgs $vgs vds $vds]
    foreach quantity {id gm gds cdd cdd_ac vdsat} {
        dict set point $quantity [::putsizer::table::at $table $quantity $vgs $vds]
    }
    return $point
}

proc familyTable {family vsb name} {
    global tables
    return [file join [::putsizer::table::familyFolder $tables $family $vsb] $name.tbl]
}

set ttCorner [::putsizer::corners::forProcess $corners tt]
set vdd      [dict get $ttCorner vdd]

# The pmos runs with source and bulk at the supply, the way it sits in the
# bias block, and not as the table deck has it. Point A is the 65th Vgs
# point (1.2 V) at the fifth source-drain point (0.9 V), the switch point
# the top of the Vgs span at the lowest one (18 mV). The gate and drain
# swapped are read at the same voltages the other way round.
set pmosDevice "sg13_hv_pmos w=50u l=0.45u ng=10"
set pmosPath   [familyTable pmos 0 pmos_tt_w5_ng10_vsb0]
set pmosTable  [::putsizer::table::load $pmosPath]
foreach {point vgsIndex vdsIndex} {strong 64 4 switch 96 0} {
    set pmosAt($point) [gridPoint $pmosPath $vgsIndex $vdsIndex]
    set vsg [dict get $pmosAt($point) vgs]
    set vsd [dict get $pmosAt($point) vds]
    set pmosSwapped($point) [::putsizer::table::at $pmosTable id $vsd $vsg]
    set run [file join $folder pmos_$point]
    file mkdir $run
    set pmosOp($point) [figures [ngspiceRun $run [currentDeck $ttCorner cornerMOShv.lib $pmosDevice -1 \
        $vdd [expr {$vdd - $vsg}] [expr {$vdd - $vsd}] $vdd]]]
}

test char-8.1 {pmos |ID| at A from the table against an operating point, and the gate and drain swapped} -body {
    set reference [dict get $pmosOp(strong) id]
    list [dict get $pmosAt(strong) vgs] [dict get $pmosAt(strong) vds] \
        [agree [dict get $pmosAt(strong) id] $reference 0.01] [agree $pmosSwapped(strong) $reference 0.01]
} -result {1.2 0.9 1 0}

test char-8.2 {pmos |ID| at the switch point from the table against an operating point, and the gate and drain swapped} -body {
    set reference [dict get $pmosOp(switch) id]
    list [dict get $pmosAt(switch) vgs] [dict get $pmosAt(switch) vds] \
        [agree [dict get $pmosAt(switch) id] $reference 0.01] [agree $pmosSwapped(switch) $reference 0.01]
} -result {1.8 0.018 1 0}

# The second value of each pair is read at the other point, which must
# disagree.
test char-8.3 {pmos gm at A from the table against a finite difference of ID} -body {
    set reference [dict get $pmosOp(strong) gm_fd]
    list [agree [dict get $pmosAt(strong) gm] $reference 0.02] [agree [dict get $pmosAt(switch) gm] $reference 0.02]
} -result {1 0}

test char-8.4 {pmos gds at both points from the table against a finite difference of ID} -body {
    lmap {point other} {strong switch switch strong} {
        set reference [dict get $pmosOp($point) gds_fd]
        list [agree [dict get $pmosAt($point) gds] $reference 0.02] [agree [dict get $pmosAt($other) gds] $reference 0.02]
    }
} -result {{1 0} {1 0}}

# At A the gate resistance fed back through gm adds 12 % to the drain
# admittance, so the operating-point sum must miss it.
test char-8.5 {pmos Cdd at 100 MHz at A from the table against the drain-driven Y-parameter} -body {
    set reference [dict get $pmosOp(strong) cdd_y]
    list [agree [dict get $pmosAt(strong) cdd_ac] $reference 0.02] [agree [dict get $pmosAt(strong) cdd] $reference 0.02]
} -result {1 0}

# A sign slip or a gate swapped with the drain leaves ID flat or falling
# somewhere on the grid.
test char-8.6 {pmos ID rises with Vgs and with Vds at every point at tt} -body {
    set currents [dict get $pmosTable data id]
    set vgsGrid [dict get $pmosTable vgs]
    set vdsGrid [dict get $pmosTable vds]
    set falls {}
    for {set k 0} {$k < [llength $vdsGrid]} {incr k} {
        for {set j 0} {$j < [llength $vgsGrid]} {incr j} {
            set value [lindex $currents $k $j]
            if {$j > 0 && $value <= [lindex $currents $k $j-1]} {
                lappend falls "vgs [lindex $vgsGrid $j] V at vds [lindex $vdsGrid $k] V"
            }
            if {$k > 0 && $value <= [lindex $currents $k-1 $j]} {
                lappend falls "vds [lindex $vdsGrid $k] V at vgs [lindex $vgsGrid $j] V"
            }
        }
    }
    list [llength $vdsGrid] [llength $vgsGrid] $falls
} -result {7 97 {}}

# The cascode runs with its source 0.6 V above the grounded bulk, the way
# it sits in the driver. The point is the 51st Vgs point (0.9375 V) at the
# third Vds point (0.9 V), where vsb 0.6 V takes half of ID.
set cascodeDevice "sg13_hv_nmos w=100u l=0.45u ng=40"
foreach vsb {0 0.6 0.9} {
    set cascodeAt($vsb) [gridPoint [familyTable cascode $vsb cascode_tt_w2.5_ng40_vsb$vsb] 50 2]
}
set run [file join $folder cascode]
file mkdir $run
set cascodeOp [figures [ngspiceRun $run [currentDeck $ttCorner cornerMOShv.lib $cascodeDevice 1 \
    0.6 [expr {0.6 + [dict get $cascodeAt(0.6) vgs]}] [expr {0.6 + [dict get $cascodeAt(0.6) vds]}] 0]]]

test char-8.7 {cascode ID at vsb 0.6 from the table against an operating point with the source 0.6 V up} -body {
    set reference [dict get $cascodeOp id]
    list [dict get $cascodeAt(0.6) vgs] [dict get $cascodeAt(0.6) vds] \
        [agree [dict get $cascodeAt(0.6) id] $reference 0.01] [agree [dict get $cascodeAt(0) id] $reference 0.01] \
        [agree [dict get $cascodeAt(0.9) id] $reference 0.01]
} -result {0.9375 0.9 1 0 0}

test char-8.8 {cascode ID at vsb 0.9 is at least 5 % under ID at vsb 0} -body {
    expr {[dict get $cascodeAt(0.9) id] <= 0.95 * [dict get $cascodeAt(0) id]}
} -result 1

test char-8.9 {cascode ID falls with each step of vsb at every corner and finger count} -body {
    set unordered {}
    foreach corner {tt ss_hot ff_cold} {
        foreach fingers {10 40} {
            set currents {}
            foreach vsb {0 0.3 0.6 0.9} {
                set table [::putsizer::table::load [::putsizer::table::find \
                    [::putsizer::table::familyFolder $tables cascode $vsb] sg13_hv_nmos $corner 2.5 $fingers]]
                lappend currents [::putsizer::table::at $table id [lindex [dict get $table vgs] 50] \
                    [lindex [dict get $table vds] 2]]
            }
            foreach high [lrange $currents 0 end-1] low [lrange $currents 1 end] {
                if {$low >= $high} {
                    lappend unordered "$corner $fingers: $currents"
                    break
                }
            }
        }
    }
    set unordered
} -result {}

# A copy of the package that sweeps the pmos with the nmos signs puts gate
# and drain above the source, where ID reaches zero, so the run must fail.
test char-8.10 {a pmos swept with the nmos signs is refused} -body {
    set copy [file join $folder planted_pmos]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy < [file join $root tests cases char_pmos_sign_swapped.patch]
    set script [string map [list @COPY $copy @LIMITS $limits] {
        lappend auto_path [file join @COPY tcl]
        package require putsizer
        set corners [::putsizer::corners::load @LIMITS]
        set table [lsearch -inline -index 3 [::putsizer::char::plan $corners] pmos_tt_w5_ng10_vsb0]
        file mkdir [file join @COPY [dict get $table folder]]
        set job [::putsizer::char::Job $table stamp @COPY]
        ::putsizer::runner::run [file join @COPY runs] [list $job] -workers 1
    }]
    list [catch {exec [info nameofexecutable] << $script} message] \
        [regexp {run pmos_tt_w5_ng10_vsb0 failed .*: ID is \S+ A at Vgs} $message] \
        [file exists [file join $copy pmos vsb0 pmos_tt_w5_ng10_vsb0.tbl]]
} -result {1 1 0}

test char-8.11 {pmos vdsat at A from the table against PSP's vdss with the source at the supply} -body {
    set reference [dict get $pmosOp(strong) vdss]
    list [expr {[dict get $pmosAt(strong) vdsat] > 0}] \
        [agree [dict get $pmosAt(strong) vdsat] $reference 0.01] [agree [dict get $pmosAt(switch) vdsat] $reference 0.01]
} -result {1 1 0}

test char-8.12 {cascode vdsat at vsb 0.6 from the table against PSP's vdss with the source 0.6 V up} -body {
    set reference [dict get $cascodeOp vdss]
    list [agree [dict get $cascodeAt(0.6) vdsat] $reference 0.01] [agree [dict get $cascodeAt(0) vdsat] $reference 0.01] \
        [agree [dict get $cascodeAt(0.9) vdsat] $reference 0.01]
} -result {1 0 0}

# ---------------------------------------------------------------------------
# Saturation voltage
# ---------------------------------------------------------------------------
# One device at one bias with PSP's vdss and vth and the drain current and
# gm for 2 ID / gm.
proc saturationDeck {corner model instance width length fingers library vgs vds} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set point @n.x1.$instance
    return [join [list \
        "* saturation voltage of $model" \
        ".lib [file join $models $library] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "X1  d1 g1 0 0 $model w=${width}u l=${length}u ng=$fingers" \
        "Vg1 g1 0 dc $vgs" \
        "Vd1 d1 0 dc $vds" \
        ".control" \
        "op" \
        "let id = -i(vd1)" \
        "let gm = $point\[gm\]" \
        "let vdss = $point\[vdss\]" \
        "let vth = $point\[vth\]" \
        "echo \"id = \$&id\"" \
        "echo \"gm = \$&gm\"" \
        "echo \"vdss = \$&vdss\"" \
        "echo \"vth = \$&vth\"" \
        ".endc" \
        ".end"] \n]\n
}

# Vgs points from the gm/ID peak up at which vdsat does not rise, at the
# Vds point of index k.
proc vdsatFlat {table k} {
    set curve [lindex [dict get $table data vdsat] $k]
    set gmId [lindex [dict get $table data gm_id] $k]
    set peak 0
    for {set i 1} {$i < [llength $gmId]} {incr i} {
        if {[lindex $gmId $i] > [lindex $gmId $peak]} {
            set peak $i
        }
    }
    set flat {}
    for {set i [expr {$peak + 1}]} {$i < [llength $curve]} {incr i} {
        if {[lindex $curve $i] <= [lindex $curve $i-1]} {
            lappend flat [lindex [dict get $table vgs] $i]
        }
    }
    return $flat
}

# The CS device at the 65th Vgs point (0.96 V at tt, gm/ID near 3.5) and
# the second Vds point (0.45 V), where 2 ID / gm reads 47 % over vdss.
set saturationPlan  [planned lv_tt_w2.5_ng40]
set saturationTable [::putsizer::table::load [file join $tables lv_tt_w2.5_ng40.tbl]]
set saturationVgs   [lindex [dict get $saturationTable vgs] 64]
set saturationVds   [lindex [dict get $saturationTable vds] 1]
set run [file join $folder saturation]
file mkdir $run
set saturationOp [figures [ngspiceRun $run [saturationDeck [dict get $saturationPlan corner] \
    [dict get $saturationPlan model] [dict get $saturationPlan instance] [dict get $saturationPlan width_um] \
    [dict get $saturationPlan length_um] [dict get $saturationPlan fingers] [dict get $saturationPlan library] \
    $saturationVgs $saturationVds]]]

# The table value, then 2 ID / gm and Vth at the same bias, which must
# both disagree.
test char-9.1 {lv vdsat at tt from the table against PSP's vdss} -body {
    set reference [dict get $saturationOp vdss]
    set value [::putsizer::table::at $saturationTable vdsat $saturationVgs $saturationVds]
    list $saturationVgs $saturationVds [agree $value $reference 0.01] \
        [agree [expr {2 * [dict get $saturationOp id] / [dict get $saturationOp gm]}] $reference 0.01] \
        [agree [dict get $saturationOp vth] $reference 0.01]
} -result {0.96 0.45 1 0 0}

test char-9.2 {lv vdsat at tt rises with Vgs from the gm/ID peak at the second Vds point} -body {
    vdsatFlat $saturationTable 1
} -result {}

test char-9.3 {vdsat is positive and rises from the gm/ID peak at every Vds point of every device table} -body {
    set folders [list $tables]
    foreach {family shape} $::putsizer::char::families {
        foreach vsb [lindex $shape end] {
            lappend folders [::putsizer::table::familyFolder $tables $family $vsb]
        }
    }
    set count 0
    set bad {}
    foreach tableFolder $folders {
        foreach entry [::putsizer::table::index $tableFolder] {
            if {[lindex $entry 1] eq "rppd"} {
                continue
            }
            set table [::putsizer::table::load [file join $tableFolder [lindex $entry end]]]
            incr count
            set least [lindex [::putsizer::table::range $table vdsat] 0]
            if {$least <= 0} {
                lappend bad "[lindex $entry end]: vdsat down to $least V"
            }
            for {set k 0} {$k < [llength [dict get $table vds]]} {incr k} {
                if {[llength [vdsatFlat $table $k]] > 0} {
                    lappend bad "[lindex $entry end]: flat at vds [lindex [dict get $table vds] $k] V"
                }
            }
        }
    }
    list $count $bad
} -result {102 {}}

# A copy of the package that fills vdsat from PSP's vth must fail both
# the operating-point check and the rise with Vgs.
test char-9.4 {a vdsat taken from vth is caught} -body {
    set copy [file join $folder planted_vdsat]
    file mkdir $copy
    file copy -force [file join $root tcl] $copy
    exec patch -s -p1 -d $copy < [file join $root tests cases char_vdsat_from_vth.patch]
    set script [string map [list @COPY $copy @LIMITS $limits] {
        lappend auto_path [file join @COPY tcl]
        package require putsizer
        set corners [::putsizer::corners::load @LIMITS]
        set table [lsearch -inline -index 3 [::putsizer::char::plan $corners] lv_tt_w2.5_ng40]
        set job [::putsizer::char::Job $table stamp @COPY]
        ::putsizer::runner::run [file join @COPY runs] [list $job] -workers 1
    }]
    exec [info nameofexecutable] << $script
    set planted [::putsizer::table::load [file join $copy lv_tt_w2.5_ng40.tbl]]
    set value [::putsizer::table::at $planted vdsat $saturationVgs $saturationVds]
    list [agree $value [dict get $saturationOp vdss] 0.01] [expr {[llength [vdsatFlat $planted 1]] > 0}]
} -result {0 1}

cleanupTests
