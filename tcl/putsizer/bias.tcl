# ---------------------------------------------------------------------------
# bias.tcl  CS bias references and cascode replica netlists
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    namespace export sizes label enable reference replicaSizes replica \
        referenceDeck replicaDeck referenceJob study rows spread startFault choose

    # Each reference is sized for about 7.3 mA a side at ss_hot, the
    # quiescent current of the 6 dBm point of the headroom estimate.
    variable kinds {mirror vgsr beta}
    variable labels {
        mirror "resistor-fed mirror"
        vgsr   "self-biased Vgs over R"
        beta   "beta multiplier"
    }

    # Zero-current state of the self-biased references: node and level,
    # where vddb stands for the switched supply
    variable zeroState {
        vgsr {pg vddb b 0}
        beta {pg vddb a 0 b 0}
    }

    # Diode of the CS mirror, one finger of the CS pair's finger width,
    # because narrower fingers carry visibly less current per um
    variable diode {w 2.5 ng 1 l 0.13}

    # Enable switch, 5 um fingers
    variable switchWidth 200

    # Thin-oxide device at the foot of the cascode replica
    variable replicaLv    {w 5 ng 2 l 0.13}
    variable codeBits     3
    variable defaultCode  4
}

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# Widths and lengths in um, each width the whole device of ng fingers.
# Every thick-oxide pmos has 5 um fingers, the width of its tables.
proc ::putsizer::bias::sizes {kind} {
    switch -- $kind {
        mirror {
            return {r_w 1 r_l 15}
        }
        vgsr {
            return {
                m1_w 4   m1_ng 2  m1_l 0.5
                m2_w 2   m2_ng 1  m2_l 0.5
                r_w  0.5 r_l  20
                p_w  20  p_ng 4
                out_w 95 out_ng 19
            }
        }
        beta {
            return {
                m1_w 2   m1_ng 2  m1_l 0.5
                m2_w 10  m2_ng 10 m2_l 0.5
                r_w  0.5 r_l  4.0
                p_w  40  p_ng 8
                out_w 80 out_ng 16
            }
        }
    }
    error "no bias reference '$kind', the references are [Known]"
}

proc ::putsizer::bias::Known {} {
    variable kinds
    return [::putsizer::chardoc::Words $kinds]
}

proc ::putsizer::bias::label {kind} {
    variable labels
    if {![dict exists $labels $kind]} {
        error "no bias reference '$kind', the references are [Known]"
    }
    return [dict get $labels $kind]
}

# ---------------------------------------------------------------------------
# Netlist helpers
# ---------------------------------------------------------------------------
proc ::putsizer::bias::Line {name nodes device args} {
    return [format "%-9s %-26s %s" $name [join $nodes] [join [concat $device $args]]]
}

proc ::putsizer::bias::Um {value} {
    return [format %gu $value]
}

proc ::putsizer::bias::Fet {name nodes model width length {fingers 1}} {
    set parameters [list w=[Um $width] l=[Um $length]]
    if {$fingers > 1} {
        lappend parameters ng=$fingers
    }
    return [Line $name $nodes $model {*}$parameters]
}

proc ::putsizer::bias::Rppd {name a b width length} {
    return [Line $name [list $a $b vss] rppd w=[Um $width] l=[Um $length]]
}

# ---------------------------------------------------------------------------
# Enable
# ---------------------------------------------------------------------------
# The switch carries every bias current. Thick-oxide pmos is weak, so it
# is made wide enough to drop less than 30 mV at ss_hot.
proc ::putsizer::bias::enable {} {
    variable switchWidth
    return [list \
        [Fet XPen   {enb en vdd vdd}      sg13_hv_pmos 1   0.45] \
        [Fet XNen   {enb en vss vss}      sg13_hv_nmos 0.5 0.45] \
        [Fet XPsw   {vddb enb vdd vdd}    sg13_hv_pmos $switchWidth 0.45 [expr {$switchWidth / 5}]] \
        [Fet XNsw   {vddb enb vss vss}    sg13_hv_nmos 1   0.45]]
}

# ---------------------------------------------------------------------------
# References
# ---------------------------------------------------------------------------
proc ::putsizer::bias::reference {kind} {
    variable diode
    set s [sizes $kind]
    set body {}

    # CS mirror diode and its pull-down
    lappend body \
        [Fet XMdiode {vbcs vbcs vss vss} sg13_lv_nmos [dict get $diode w] [dict get $diode l] [dict get $diode ng]] \
        [Fet XNbcs   {vbcs enb vss vss}  sg13_hv_nmos 1 0.45]

    switch -- $kind {
        mirror {
            lappend body [Rppd XRref vddb vbcs [dict get $s r_w] [dict get $s r_l]]
        }
        vgsr - beta {
            # pmos mirror, output branch to the diode
            lappend body \
                [Fet XPdiode {pg pg vddb vddb}   sg13_hv_pmos [dict get $s p_w] 0.45 [dict get $s p_ng]] \
                [Fet XPcopy  {a pg vddb vddb}    sg13_hv_pmos [dict get $s p_w] 0.45 [dict get $s p_ng]] \
                [Fet XPout   {vbcs pg vddb vddb} sg13_hv_pmos [dict get $s out_w] 0.45 [dict get $s out_ng]]

            # core
            if {$kind eq "vgsr"} {
                lappend body \
                    [Fet XM1 {a b vss vss}  sg13_lv_nmos [dict get $s m1_w] [dict get $s m1_l] [dict get $s m1_ng]] \
                    [Fet XM2 {pg a b vss}   sg13_lv_nmos [dict get $s m2_w] [dict get $s m2_l] [dict get $s m2_ng]]
            } else {
                lappend body \
                    [Fet XM1 {a a vss vss}  sg13_lv_nmos [dict get $s m1_w] [dict get $s m1_l] [dict get $s m1_ng]] \
                    [Fet XM2 {pg a b vss}   sg13_lv_nmos [dict get $s m2_w] [dict get $s m2_l] [dict get $s m2_ng]]
            }
            lappend body [Rppd XRref b vss [dict get $s r_w] [dict get $s r_l]]

            # start-up: a weak pull-up arms it, the running core disarms it
            # through a thin-oxide sense device behind a thick-oxide cascode
            set sense [expr {$kind eq "vgsr" ? "b" : "a"}]
            lappend body \
                [Fet XParm   {arm vss vddb vddb}  sg13_hv_pmos 0.3 10] \
                [Fet XNprot  {arm vddb sense vss} sg13_hv_nmos 1 0.45] \
                [Fet XMsense [list sense $sense vss vss] sg13_lv_nmos 2 0.5] \
                [Fet XMstart {pg arm vss vss}     sg13_hv_nmos 0.3 5] \
                [Fet XNa     {a enb vss vss}      sg13_hv_nmos 1 0.45]
        }
    }
    return $body
}

# ---------------------------------------------------------------------------
# Cascode replica
# ---------------------------------------------------------------------------
# An eighth of the reference current runs down the diode-connected replica
# cascode, an rppd ladder and a diode-connected thin-oxide device, so vcas
# is two gate-source voltages and a ladder drop above vss and does not
# follow the supply. A cas bit of 1 puts its ladder section in series, so
# vcas rises with the code. The bypass switches are scaled as 4, 2 and 1
# so that their on-resistance keeps the steps binary. The copy is kept
# small so that its pmos leaves saturation only near the top codes at
# ss_hot.
proc ::putsizer::bias::replicaSizes {cascodeRatio} {
    if {![string is integer -strict $cascodeRatio] || $cascodeRatio < 1} {
        error "cascode ratio '$cascodeRatio' is no whole number of replica fingers"
    }
    return [dict create \
        copy_w   10  copy_ng 2 \
        hv_w     [expr {2.5 * $cascodeRatio}] hv_ng $cascodeRatio \
        base_l   0.5 unit_w  1 unit_l 4 \
        switch_w 20  switch_ng 8]
}

proc ::putsizer::bias::replica {cascodeRatio} {
    variable replicaLv
    variable codeBits
    set s [replicaSizes $cascodeRatio]
    set body {}

    # code bit inverters
    for {set bit 0} {$bit < $codeBits} {incr bit} {
        lappend body \
            [Fet XPcas$bit [list casb$bit cas$bit vddb vddb] sg13_hv_pmos 1   0.45] \
            [Fet XNcas$bit [list casb$bit cas$bit vss vss]   sg13_hv_nmos 0.5 0.45]
    }

    # copy of the reference current and the replica stack
    lappend body \
        [Fet XPrep  {vcas pg vddb vddb} sg13_hv_pmos [dict get $s copy_w] 0.45 [dict get $s copy_ng]] \
        [Fet XNrep  {vcas vcas xr vss}  sg13_hv_nmos [dict get $s hv_w] 0.45 [dict get $s hv_ng]] \
        [Fet XMrep  {xl xl vss vss}     sg13_lv_nmos [dict get $replicaLv w] [dict get $replicaLv l] [dict get $replicaLv ng]] \
        [Fet XNvcas {vcas enb vss vss}  sg13_hv_nmos 1 0.45]

    # ladder, base section then one section per bit
    lappend body [Rppd XRbase xr t0 [dict get $s unit_w] [dict get $s base_l]]
    set top t0
    for {set bit 0} {$bit < $codeBits} {incr bit} {
        set bottom [expr {$bit == $codeBits - 1 ? "xl" : "t[expr {$bit + 1}]"}]
        set units [expr {1 << $bit}]
        set from $top
        for {set unit 1} {$unit <= $units} {incr unit} {
            set to [expr {$unit == $units ? $bottom : "t${bit}u$unit"}]
            lappend body [Rppd XRlad${bit}u$unit $from $to [dict get $s unit_w] [dict get $s unit_l]]
            set from $to
        }
        set width [expr {[dict get $s switch_w] / double($units)}]
        set fingers [expr {max(1, [dict get $s switch_ng] / $units)}]
        lappend body [Fet XNbyp$bit [list $top casb$bit $bottom vss] sg13_hv_nmos $width 0.45 $fingers]
        set top $bottom
    }
    return $body
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
proc ::putsizer::bias::Head {title corner} {
    set models [::putsizer::char::Models]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    return [list \
        "* $title" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".temp [dict get $corner temp]" \
        ""]
}

# The CS pair with its drains held at the interstage level of the
# headroom estimate
proc ::putsizer::bias::CsPair {preset} {
    set width  [dict get $preset cs_width_um]
    set length [dict get $preset cs_length_um]
    set fingers [dict get $preset cs_fingers]
    return [list \
        [Fet XMcsp {xcs vbcs vss vss} sg13_lv_nmos $width $length $fingers] \
        [Fet XMcsn {xcs vbcs vss vss} sg13_lv_nmos $width $length $fingers]]
}

# Results go to a plot of their own, whose first vector is its scale, so
# wrdata writes one row of named values. ngspice numbers its plots across
# analyses, so the values travel through variables, not plot names.
proc ::putsizer::bias::Save {file names} {
    set lines {}
    foreach name $names {
        lappend lines "set keep_$name = \"\$&$name\""
    }
    lappend lines "setplot new" "let point = 0"
    foreach name $names {
        lappend lines "let $name = \$keep_$name"
    }
    lappend lines "wrdata $file [join $names]"
    return $lines
}

variable ::putsizer::bias::ramp {
    rise     1e-3
    settle   1e-4
    off      1e-4
    window   2e-5
    edge     1e-8
    step     1e-6
}

# One deck per reference and corner: the operating point, the supply with
# en cleared, the start-up current from the zero-current state, and a
# transient from a slow supply ramp through an en clear and set.
proc ::putsizer::bias::referenceDeck {kind corner preset} {
    variable ramp
    variable zeroState
    set vdd [dict get $corner vdd]
    dict with ramp {}
    set up     $rise
    set down   [expr {$rise + $settle}]
    set again  [expr {$down + $off}]
    set stop   [expr {$again + $settle}]

    set lines [Head "bias reference $kind at [dict get $corner name]" $corner]
    lappend lines \
        "Vdd  vdd 0 dc $vdd pwl(0 0 $up $vdd)" \
        "Ven  en  0 dc $vdd pwl(0 0 $up $vdd $down $vdd [expr {$down + $edge}] 0 $again 0 [expr {$again + $edge}] $vdd)" \
        "Vss  vss 0 0" \
        "Vcs  xcs 0 0.45" \
        "" {*}[enable] {*}[reference $kind] {*}[CsPair $preset] ""

    # zero-state clamps, open until altered
    set clamps {}
    if {[dict exists $zeroState $kind]} {
        lappend lines "* zero-current state clamps, 1 Tohm until altered"
        foreach {node level} [dict get $zeroState $kind] {
            set target [expr {$level eq "vddb" ? "vddb" : "vss"}]
            lappend lines "Rclamp_$node $node clamp_$node 1e12" "Vclamp_$node clamp_$node $target 0"
            lappend clamps $node
        }
        lappend lines ""
    }

    lappend lines ".control" "set wr_vecnames" "set wr_singlescale" "" \
        "* operating point" \
        "op" \
        "let ics = -i(Vcs)/2" \
        "let idd = -i(Vdd)" \
        "let vbcs = v(vbcs)" \
        {*}[Save op.txt {ics idd vbcs}] \
        "" \
        "* en cleared" \
        "alter Ven dc 0" \
        "op" \
        "let idd_off = -i(Vdd)" \
        {*}[Save off.txt {idd_off}] \
        "alter Ven dc $vdd"
    set plot 3
    if {[llength $clamps] > 0} {
        lappend lines "" "* zero-current state"
        foreach node $clamps {
            lappend lines "alter Rclamp_$node 1"
        }
        lappend lines "op" "let start = -i(Vclamp_pg)" {*}[Save zero.txt {start}]
        foreach node $clamps {
            lappend lines "alter Rclamp_$node 1e12"
        }
    }
    lappend lines "" \
        "* supply ramp, en cleared and set" \
        "tran $step $stop 0 $step" \
        "meas tran cs_ramp avg i(Vcs) from=[expr {$down - $window}] to=$down" \
        "meas tran dd_off avg i(Vdd) from=[expr {$again - $window}] to=$again" \
        "meas tran cs_again avg i(Vcs) from=[expr {$stop - $window}] to=$stop" \
        "let ics_ramp = -cs_ramp/2" \
        "let idd_off_ramp = -dd_off" \
        "let ics_again = -cs_again/2" \
        {*}[Save ramp.txt {ics_ramp idd_off_ramp ics_again}] \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# One deck per corner and cascode ratio: the replica and one side of the
# main stack at every cas code, with the main cascode's drain at the supply.
proc ::putsizer::bias::replicaDeck {kind cascodeRatio corner preset} {
    variable codeBits
    set vdd [dict get $corner vdd]
    set csWidth  [dict get $preset cs_width_um]
    set csFinger [expr {$csWidth / [dict get $preset cs_fingers]}]
    set hvWidth  [expr {$cascodeRatio * $csWidth}]
    set hvFingers [expr {int(round($hvWidth / $csFinger))}]

    set lines [Head "cascode replica at ratio $cascodeRatio, [dict get $corner name]" $corner]
    lappend lines \
        "Vdd  vdd 0 $vdd" \
        "Ven  en  0 $vdd" \
        "Vss  vss 0 0" \
        "Vout out 0 $vdd"
    for {set bit 0} {$bit < $codeBits} {incr bit} {
        lappend lines "Vcas$bit cas$bit 0 0"
    }
    lappend lines "" {*}[enable] {*}[reference $kind] {*}[replica $cascodeRatio] \
        [Fet XMmain {xm vbcs vss vss} sg13_lv_nmos $csWidth [dict get $preset cs_length_um] [dict get $preset cs_fingers]] \
        [Fet XNmain {out vcas xm vss} sg13_hv_nmos $hvWidth 0.45 $hvFingers] \
        "" ".control" "set wr_vecnames" "set wr_singlescale"

    set names {vcas vxr vxl vxm idd imain}
    set codes [expr {1 << $codeBits}]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "" "* code $code"
        for {set bit 0} {$bit < $codeBits} {incr bit} {
            lappend lines "alter Vcas$bit dc [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "op" \
            "let vcas = v(vcas)" "let vxr = v(xr)" "let vxl = v(xl)" "let vxm = v(xm)" \
            "let idd = -i(Vdd)" "let imain = -i(Vout)"
        foreach name $names {
            lappend lines "set keep_${name}_$code = \"\$&$name\""
        }
    }
    lappend lines "" "setplot new" "compose code values [::putsizer::char::Count $codes]"
    foreach name $names {
        set values [lmap code [::putsizer::char::Count $codes] {string cat \$keep_ ${name} _ $code}]
        lappend lines "compose $name values [join $values]"
    }
    lappend lines "wrdata replica.txt [join $names]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    variable cascodeRatios {4 6 8}
    variable processes     {tt ss ff}

    # start-up: the ramp and restart currents within 2 % of the operating
    # point, and at least 1 uA drawn from pg in the zero-current state
    variable startAgreement 0.02
    variable startCurrent   1e-6

    variable referenceColumns {kind corner ics idd vbcs idd_off start ics_ramp idd_off_ramp ics_again}
    variable replicaColumns   {kind ratio corner code vcas vxr vxl vxm idd imain}
}

# Rows of named columns under one line of names, as dicts. Comment and
# blank lines are skipped. Every value is a number but those of the text
# columns, and "-" stands for none where dashes are allowed.
proc ::putsizer::bias::Records {path text dashes} {
    set lines [split [string trim [::putsizer::readText $path]] \n]
    set body [lsearch -all -inline -not -regexp $lines {^\s*(#|$)}]
    if {[llength $body] < 2} {
        error "$path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $body 0]]
    set rows {}
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path: '[string trim $line]' has [llength $words] values for [llength $names] columns"
        }
        set row {}
        foreach name $names word $words {
            if {$name ni $text && !($dashes && $word eq "-") && ![::putsizer::isNumber $word]} {
                error "$path: $name '$word' is no number"
            }
            dict set row $name $word
        }
        lappend rows $row
    }
    return $rows
}

# One row of values written by wrdata
proc ::putsizer::bias::Read {path} {
    return [Records $path {} 0]
}

# Collects the figures of one reference run into a row of the table.
proc ::putsizer::bias::ReferenceDone {kind corner rowsVariable folder} {
    upvar #0 $rowsVariable rows
    set values [dict create kind $kind corner [dict get $corner name]]
    foreach file {op off ramp} {
        set values [dict merge $values [lindex [Read [file join $folder $file.txt]] 0]]
    }
    if {[file exists [file join $folder zero.txt]]} {
        set values [dict merge $values [lindex [Read [file join $folder zero.txt]] 0]]
    } else {
        dict set values start -
    }
    variable referenceColumns
    lappend rows [lmap column $referenceColumns {
        expr {[string is double -strict [dict get $values $column]] ? [::putsizer::char::Round [dict get $values $column]] : [dict get $values $column]}
    }]
}

# One run of a reference at a corner, whose row goes to rowsVariable
proc ::putsizer::bias::referenceJob {kind corner preset rowsVariable} {
    variable zeroState
    set rows {op.txt 1 off.txt 1 ramp.txt 1}
    if {[dict exists $zeroState $kind]} {
        lappend rows zero.txt 1
    }
    return [dict create name ${kind}_[dict get $corner name] \
        deck [referenceDeck $kind $corner $preset] rows $rows \
        done [list ::putsizer::bias::ReferenceDone $kind $corner $rowsVariable]]
}

proc ::putsizer::bias::ReplicaDone {kind ratio corner rowsVariable folder} {
    upvar #0 $rowsVariable rows
    set codes [Read [file join $folder replica.txt]]
    if {[llength $codes] != (1 << [set [namespace current]::codeBits])} {
        error "replica.txt holds [llength $codes] codes"
    }
    foreach values $codes {
        lappend rows [list $kind $ratio [dict get $corner name] [expr {int([dict get $values code])}] \
            {*}[lmap name {vcas vxr vxl vxm idd imain} {::putsizer::char::Round [dict get $values $name]}]]
    }
}

proc ::putsizer::bias::Table {title columns rows stamp} {
    set lines [list "# $title  generated by putsizer bias, do not edit" "# run $stamp" [join $columns]]
    foreach row [lsort -dictionary $rows] {
        lappend lines [join $row]
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
# Spread is the ratio of the CS current at ff_cold to the one at ss_hot.
proc ::putsizer::bias::spread {rows kind} {
    set currents {}
    foreach row $rows {
        if {[dict get $row kind] eq $kind} {
            dict set currents [dict get $row corner] [dict get $row ics]
        }
    }
    foreach corner {ss_hot ff_cold} {
        if {![dict exists $currents $corner]} {
            error "no $corner run of the $kind reference"
        }
    }
    if {[dict get $currents ss_hot] <= 0} {
        error "the $kind reference gives no CS current at ss_hot"
    }
    return [expr {[dict get $currents ff_cold] / [dict get $currents ss_hot]}]
}

# Empty when the reference starts, else the first reason it does not.
proc ::putsizer::bias::startFault {row} {
    variable startAgreement
    variable startCurrent
    set corner [dict get $row corner]
    set ics [dict get $row ics]
    if {$ics <= 0} {
        return "no CS current at $corner"
    }
    foreach {name what} {ics_ramp "after the supply ramp" ics_again "after en was cleared and set"} {
        set error [expr {abs([dict get $row $name] / $ics - 1.0)}]
        if {$error > $startAgreement} {
            return [format "CS current %s is %.3g mA against %.3g mA at %s" \
                $what [expr {[dict get $row $name] * 1e3}] [expr {$ics * 1e3}] $corner]
        }
    }
    set start [dict get $row start]
    if {$start ne "-" && $start < $startCurrent} {
        return [format "the start-up device draws %.3g uA from pg in the zero-current state at %s" \
            [expr {$start * 1e6}] $corner]
    }
    return ""
}

# The least spread among the references of the rows that start at every
# corner
proc ::putsizer::bias::choose {rows} {
    variable kinds
    set best {}
    set present [lsort -unique [lmap row $rows {dict get $row kind}]]
    foreach kind $present {
        if {$kind ni $kinds} {
            error "no bias reference '$kind', the references are [Known]"
        }
    }
    foreach kind [lmap kind $kinds {expr {$kind in $present ? $kind : [continue]}}] {
        set fault ""
        foreach row $rows {
            if {[dict get $row kind] eq $kind && $fault eq ""} {
                set fault [startFault $row]
            }
        }
        if {$fault ne ""} {
            continue
        }
        set value [spread $rows $kind]
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $kind $value]
        }
    }
    if {$best eq {}} {
        error "no bias reference starts at every corner"
    }
    return [lindex $best 0]
}

proc ::putsizer::bias::rows {path} {
    return [Records $path {kind corner} 1]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The references run first, at every corner. The replica then runs with
# the chosen reference at every corner, cascode ratio and code.
proc ::putsizer::bias::study {limitsPath presetPath output args} {
    variable kinds
    variable processes
    variable cascodeRatios
    variable referenceColumns
    variable replicaColumns
    set cornerList [::putsizer::corners::load $limitsPath]
    set preset [::putsizer::preset::load $presetPath]
    set output [file normalize $output]
    file mkdir $output
    file delete [file join $output replica.tbl]
    set stamp [::putsizer::char::Stamp bias]

    set ::putsizer::bias::referenceRows {}
    set jobs {}
    foreach kind $kinds {
        foreach process $processes {
            set corner [::putsizer::corners::forProcess $cornerList $process]
            lappend jobs [referenceJob $kind $corner $preset ::putsizer::bias::referenceRows]
        }
    }
    ::putsizer::runner::run [file join $output runs] $jobs -progress bias {*}$args
    set referenceText [Table "bias reference study" $referenceColumns $::putsizer::bias::referenceRows $stamp]
    ::putsizer::runner::writeAtomic [file join $output references.tbl] $referenceText
    set chosen [choose [rows [file join $output references.tbl]]]

    set ::putsizer::bias::replicaRows {}
    set jobs {}
    foreach ratio $cascodeRatios {
        foreach process $processes {
            set corner [::putsizer::corners::forProcess $cornerList $process]
            lappend jobs [dict create name replica_${ratio}_[dict get $corner name] \
                deck [replicaDeck $chosen $ratio $corner $preset] \
                rows {replica.txt 8} \
                done [list ::putsizer::bias::ReplicaDone $chosen $ratio $corner ::putsizer::bias::replicaRows]]
        }
    }
    ::putsizer::runner::run [file join $output runs] $jobs -progress replica {*}$args
    ::putsizer::runner::writeAtomic [file join $output replica.tbl] \
        [Table "cascode replica study" $replicaColumns $::putsizer::bias::replicaRows $stamp]
    return $chosen
}
