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
test char-1.1 {two devices, three corners, nine geometries and an rppd table each} -body {
    list [llength $plan] \
        [llength [lsearch -all -index 1 $plan device]] \
        [lsort -unique [lmap table $plan {dict get $table corner name}]]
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
    lmap key {corner process temp_c vdd_v width_um} {::putsizer::table::header $table $key}
} -result {ff_cold ff -40 1.89 2}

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
    foreach path [glob -nocomplain -directory $output *.tbl] {
        if {[string match rppd_* [file tail $path]]} {
            set failed [catch {::putsizer::table::sheet $path}]
        } else {
            set failed [catch {::putsizer::table::load $path}]
        }
        if {$failed} {
            lappend broken [file tail $path]
        }
    }
    list [file exists [file join $output index]] $broken
} -result {0 {}}

cleanupTests
