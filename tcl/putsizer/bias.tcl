# ---------------------------------------------------------------------------
# bias.tcl  CS bias references and cascode replica netlists
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    namespace export sizes label enable reference replicaSizes replica grid checkPoints \
        gridDeck startDeck replicaDeck gridJob startJob replicaJob study rows spread \
        startTime startFault choose budget peakCurrent driveSupply saturation saturates \
        ceiling sensitivity

    # The self-biased references are sized for about 7.3 mA a side at
    # ss_hot, the quiescent current of the 6 dBm point of the headroom
    # estimate. The mirror's resistor puts its least and greatest current
    # over the grid inside the spread budget.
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

    # Enable switch. The wide pmos of the kept block have 10 um fingers,
    # because the extracted block's finger count sets the benches' run
    # time, and a finger of 20 um leaves part of its active over 20 um from
    # the row's well tie (LU.a). The model scales its 5 um tables per um of
    # width, and the replica's saturation at ratio 4 read the same at 5, 10
    # and 20 um.
    variable switchWidth  600
    variable switchFinger 10

    # Thin-oxide device at the foot of the cascode replica
    variable replicaLv    {w 2 ng 2 l 0.13}
    variable codeBits     3
    variable defaultCode  4

    # Linearizer DAC: four bits, and the code of the study's decks, whose
    # DAC current flows into the replica at every code
    variable linBits      4
    variable linStudyCode 15
}

# ---------------------------------------------------------------------------
# Study pair
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    # The study runs on the first sizes' CS pair and load, because it comes
    # before the sizing step. Its currents scale with the CS width, and the
    # sizing step scales them to its own.
    variable studyPair {cs_width_um 100 cs_fingers 40 load_diff_ohm 250}
}

proc ::putsizer::bias::studyPreset {preset} {
    variable studyPair
    return [dict merge $preset $studyPair]
}

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# Widths and lengths in um, each width the whole device of ng fingers.
# Every thick-oxide pmos of the self-biased references has 5 um fingers,
# the width of its tables.
proc ::putsizer::bias::sizes {kind} {
    switch -- $kind {
        mirror {
            return {r_w 1 r_l 17.25}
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
# is made wide enough to drop about 15 mV at ss_hot, because the replica
# feed above vcas has little headroom to give.
proc ::putsizer::bias::enable {} {
    variable switchWidth
    variable switchFinger
    return [list \
        [Fet XPen   {enb en vdd vdd}      sg13_hv_pmos 1   0.45] \
        [Fet XNen   {enb en vss vss}      sg13_hv_nmos 0.5 0.45] \
        [Fet XPsw   {vddb enb vdd vdd}    sg13_hv_pmos $switchWidth 0.45 [expr {$switchWidth / $switchFinger}]] \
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
# A sink on vbcs draws a scaled copy of the CS current from a wide, long
# pmos diode, and a pmos copy of a fifth of that feeds the replica: a
# diode-connected cascode, an rppd ladder and a diode-connected thin-oxide
# foot. vcas is two gate-source voltages and a ladder drop above vss, so it
# tracks the main stack and not the supply. A cas bit of 1 puts its ladder
# section in series, so vcas rises with the code. The bypass switches are
# scaled as 4, 2 and 1 so that their on-resistance keeps the steps binary.
# The pmos pair runs deep in weak inversion at L 2 um, so the copy stays
# saturated to within about 0.15 V of the switched rail. The resistor in
# the sink's drain keeps its drain near 0.6 V over supply and corners.
proc ::putsizer::bias::replicaSizes {cascodeRatio} {
    if {![string is integer -strict $cascodeRatio] || $cascodeRatio < 1} {
        error "cascode ratio '$cascodeRatio' is no whole number of replica fingers"
    }
    return [dict create \
        sink_w   2    sink_ng  2    sink_l   0.13 drop_l 10 \
        feed_l   2    diode_w  2000 diode_ng 200 \
        copy_w   400  copy_ng  40 \
        hv_w     [expr {2.5 * $cascodeRatio}] hv_ng $cascodeRatio \
        base_l   0.5  unit_w 1 unit_l 1 \
        switch_w 80   switch_ng 32]
}

# Linearizer DAC on the replica's interstage level xr. A pmos copy on pf
# drives a constant current down an rppd ladder into xr, so vlin sits a
# code's worth of unit drops above the interstage level. Each bit's
# section has a transmission-gate bypass, because its ends range from
# about 0.45 to 1.2 V. The current reaches xr at every code, code 0
# included, so the code never moves vcas. At code 0 the output gate opens
# and a pull-down holds vlin at vss.
proc ::putsizer::bias::linSizes {} {
    return [dict create \
        copy_w 80 copy_ng 8 copy_l 2 \
        unit_w 0.5 unit_l 12.6 \
        bypass_nw 40 bypass_nng 4 bypass_pw 80 bypass_png 8 \
        gate_w 2 stack_w 2]
}

proc ::putsizer::bias::lindac {} {
    variable linBits
    set s [linSizes]
    set body {}

    # bit inverters and the code-0 detector, a NOR of the four bits
    for {set bit 0} {$bit < $linBits} {incr bit} {
        lappend body \
            [Fet XPlinv$bit [list linb$bit lin$bit vddb vddb] sg13_hv_pmos 1   0.45] \
            [Fet XNlinv$bit [list linb$bit lin$bit vss vss]   sg13_hv_nmos 0.5 0.45]
    }
    set from vddb
    for {set bit [expr {$linBits - 1}]} {$bit >= 0} {incr bit -1} {
        set to [expr {$bit == 0 ? "linz" : "lz$bit"}]
        lappend body [Fet XPnor$bit [list $to lin$bit $from vddb] sg13_hv_pmos [dict get $s stack_w] 0.45]
        set from $to
    }
    for {set bit 0} {$bit < $linBits} {incr bit} {
        lappend body [Fet XNnor$bit [list linz lin$bit vss vss] sg13_hv_nmos 0.5 0.45]
    }
    lappend body \
        [Fet XPlinz {linnz linz vddb vddb} sg13_hv_pmos 1   0.45] \
        [Fet XNlinz {linnz linz vss vss}   sg13_hv_nmos 0.5 0.45]

    # current into the ladder's top
    lappend body [Fet XPlin {ltop pf vddb vddb} sg13_hv_pmos [dict get $s copy_w] [dict get $s copy_l] [dict get $s copy_ng]]

    # ladder from xr upwards, bit 0 lowest
    set bottom xr
    for {set bit 0} {$bit < $linBits} {incr bit} {
        set top [expr {$bit == $linBits - 1 ? "ltop" : "ld[expr {$bit + 1}]"}]
        set units [expr {1 << $bit}]
        set from $bottom
        for {set unit 1} {$unit <= $units} {incr unit} {
            set to [expr {$unit == $units ? $top : "ld${bit}u$unit"}]
            lappend body [Rppd XRlin${bit}u$unit $to $from [dict get $s unit_w] [dict get $s unit_l]]
            set from $to
        }
        lappend body \
            [Fet XNlbyp$bit [list $top linb$bit $bottom vss] sg13_hv_nmos [dict get $s bypass_nw] 0.45 [dict get $s bypass_nng]] \
            [Fet XPlbyp$bit [list $top lin$bit $bottom vddb] sg13_hv_pmos [dict get $s bypass_pw] 0.45 [dict get $s bypass_png]]
        set bottom $top
    }

    # output gate, code-0 and enable pull-downs
    lappend body \
        [Fet XNlout {vlin linnz ltop vss} sg13_hv_nmos [dict get $s gate_w] 0.45] \
        [Fet XPlout {vlin linz ltop vddb} sg13_hv_pmos [dict get $s gate_w] 0.45] \
        [Fet XNlzero {vlin linz vss vss}  sg13_hv_nmos 1 0.45] \
        [Fet XNvlin  {vlin enb vss vss}   sg13_hv_nmos 1 0.45]
    return $body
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

    # feed
    lappend body \
        [Fet  XMsink {sd vbcs vss vss}   sg13_lv_nmos [dict get $s sink_w] [dict get $s sink_l] [dict get $s sink_ng]] \
        [Rppd XRsink pf sd [dict get $s unit_w] [dict get $s drop_l]] \
        [Fet  XPfeed {pf pf vddb vddb}   sg13_hv_pmos [dict get $s diode_w] [dict get $s feed_l] [dict get $s diode_ng]] \
        [Fet  XPrep  {vcas pf vddb vddb} sg13_hv_pmos [dict get $s copy_w] [dict get $s feed_l] [dict get $s copy_ng]]

    # replica stack
    lappend body \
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
    return [concat $body [lindac]]
}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    # Order of the processes in tables and reports
    variable processOrder {tt ss ff}

    # The slow low-supply points are those of the slow process at the
    # least supply, at the least and greatest temperature.
    variable slowProcess ss
}

# Every crossing of the values that the corner list gives to process,
# temperature, supply and passive corner. A point that is one of the
# corners carries that corner's name.
proc ::putsizer::bias::grid {cornerList} {
    variable processOrder
    set corners [dict get $cornerList corners]
    foreach key {process temp vdd res} {
        set values($key) [lsort -unique [lmap corner $corners {dict get $corner $key}]]
    }
    set values(process) [lsort -command [list ::putsizer::bias::Rank $processOrder] $values(process)]
    set values(temp) [lsort -real $values(temp)]
    set values(vdd) [lsort -real $values(vdd)]
    set values(res) [lsort -command [list ::putsizer::bias::Rank {wcs typ bcs}] $values(res)]

    set points {}
    foreach process $values(process) {
        foreach temp $values(temp) {
            foreach vdd $values(vdd) {
                foreach res $values(res) {
                    set point [dict create name [PointName $process $temp $vdd $res] \
                        process $process temp $temp vdd $vdd res $res corner -]
                    foreach corner $corners {
                        if {[dict get $corner process] eq $process && [dict get $corner res] eq $res
                                && [::putsizer::same [dict get $corner temp] $temp]
                                && [::putsizer::same [dict get $corner vdd] $vdd]} {
                            dict set point corner [dict get $corner name]
                        }
                    }
                    lappend points $point
                }
            }
        }
    }
    return $points
}

proc ::putsizer::bias::Rank {order first second} {
    set a [lsearch -exact $order $first]
    set b [lsearch -exact $order $second]
    if {$a < 0 || $b < 0} {
        return [string compare $first $second]
    }
    return [expr {$a - $b}]
}

proc ::putsizer::bias::PointName {process temp vdd res} {
    return [format "%s_%gC_%gV_%s" $process $temp $vdd $res]
}

proc ::putsizer::bias::Point {points name} {
    foreach point $points {
        if {[dict get $point name] eq $name || [dict get $point corner] eq $name} {
            return $point
        }
    }
    error "no grid point '$name'"
}

# The corners, then the slow low-supply points with every passive corner
proc ::putsizer::bias::checkPoints {points} {
    variable slowProcess
    set chosen {}
    foreach point $points {
        if {[dict get $point corner] ne "-"} {
            lappend chosen $point
        }
    }
    set temps [lsort -real -unique [lmap point $points {dict get $point temp}]]
    set least [lindex [lsort -real -unique [lmap point $points {dict get $point vdd}]] 0]
    foreach point $points {
        if {[dict get $point process] eq $slowProcess
                && [::putsizer::same [dict get $point vdd] $least]
                && ([::putsizer::same [dict get $point temp] [lindex $temps 0]]
                    || [::putsizer::same [dict get $point temp] [lindex $temps end]])
                && $point ni $chosen} {
            lappend chosen $point
        }
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
proc ::putsizer::bias::Head {title point} {
    set models [::putsizer::char::Models]
    set process [dict get $point process]
    set res [expr {[dict exists $point res] ? [dict get $point res] : "typ"}]
    return [list \
        "* $title" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".temp [dict get $point temp]" \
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

proc ::putsizer::bias::CodeSources {code vdd} {
    variable codeBits
    variable linBits
    variable linStudyCode
    set lines {}
    for {set bit 0} {$bit < $codeBits} {incr bit} {
        lappend lines "Vcas$bit cas$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    for {set bit 0} {$bit < $linBits} {incr bit} {
        lappend lines "Vlin$bit lin$bit 0 [expr {($linStudyCode >> $bit) & 1 ? $vdd : 0}]"
    }
    return $lines
}

proc ::putsizer::bias::Supplies {vdd en} {
    return [list "Vdd  vdd 0 $vdd" "Ven  en  0 $en" "Vss  vss 0 0" "Vcs  xcs 0 0.45"]
}

# Values of one analysis are kept in variables, because ngspice numbers
# its plots across analyses. Written then to a plot of their own, whose
# first vector is its scale, so wrdata writes one row of named values.
proc ::putsizer::bias::Keep {names} {
    return [lmap name $names {string cat "set keep_$name = \"\$&$name\""}]
}

proc ::putsizer::bias::Write {file names} {
    set lines [list "setplot new" "let point = 0"]
    foreach name $names {
        lappend lines "let $name = \$keep_$name"
    }
    lappend lines "wrdata $file [join $names]"
    return $lines
}

# The whole bias block at one grid point: the operating point with en set
# and the supply with en cleared. The replica is in at the default code,
# so the supply holds every bias current.
proc ::putsizer::bias::gridDeck {kind point preset} {
    variable defaultCode
    variable gridRatio
    set vdd [dict get $point vdd]
    set lines [Head "bias reference $kind at [dict get $point name]" $point]
    lappend lines {*}[Supplies $vdd $vdd] {*}[CodeSources $defaultCode $vdd] "" \
        {*}[enable] {*}[reference $kind] {*}[replica $gridRatio] {*}[CsPair $preset] "" \
        ".control" "set wr_vecnames" "set wr_singlescale" "" \
        "* en set" \
        "op" \
        "let ics = -i(Vcs)/2" \
        "let idd = -i(Vdd)" \
        "let vbcs = v(vbcs)" \
        "let vcas = v(vcas)" \
        {*}[Keep {ics idd vbcs vcas}] \
        "" \
        "* en cleared" \
        "alter Ven dc 0" \
        "op" \
        "let idd_off = -i(Vdd)" \
        {*}[Keep {idd_off}] \
        {*}[Write op.txt {ics idd vbcs vcas idd_off}] \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Start-up from a held zero-current state. A self-biased reference is held
# there by bench switches with en set, as a solved DC point, and released
# at the start time. The mirror has no such state, so en is set at that
# time instead. uic is not used, because its first step kicks the nodes.
namespace eval ::putsizer::bias {
    variable start {
        release  1e-8
        edge     1e-9
        stop     2e-5
        step     1e-8
        bound    1e-5
        final    0.9
        settled  0.02
    }
}

proc ::putsizer::bias::startDeck {kind point preset} {
    variable start
    variable zeroState
    variable defaultCode
    variable gridRatio
    set vdd [dict get $point vdd]
    dict with start {}
    set open [expr {$release + $edge}]

    set lines [Head "start-up of bias reference $kind at [dict get $point name]" $point]
    if {[dict exists $zeroState $kind]} {
        lappend lines {*}[Supplies $vdd $vdd] \
            "Vhold hold 0 pwl(0 1 $release 1 $open 0)" \
            ".model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12"
        foreach {node level} [dict get $zeroState $kind] {
            set target [expr {$level eq "vddb" ? "vddb" : "vss"}]
            lappend lines "Sclamp_$node $node $target hold 0 clamp"
        }
    } else {
        lappend lines {*}[Supplies $vdd "pwl(0 0 $release 0 $open $vdd)"]
    }
    lappend lines {*}[CodeSources $defaultCode $vdd] "" \
        {*}[enable] {*}[reference $kind] {*}[replica $gridRatio] {*}[CsPair $preset] "" \
        ".control" "set wr_vecnames" "set wr_singlescale" \
        "tran $step $stop 0 $step" \
        "linearize" \
        "let ics = -i(Vcs)/2" \
        "wrdata start.txt ics" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::putsizer::bias::StartRows {} {
    variable start
    return [expr {int(round([dict get $start stop] / [dict get $start step])) + 1}]
}

# One deck per point and cascode ratio: the replica and one side of the
# main stack at every cas code and supply, with the main cascode's drain
# at the supply. Each device of the replica that must be saturated has a
# probe beside it, a copy whose gate, source and bulk follow its own and
# whose drain sits 0.6 V from its source.
proc ::putsizer::bias::replicaDeck {kind cascodeRatio point preset {supplies {}}} {
    variable codeBits
    set vdd [dict get $point vdd]
    if {$supplies eq {}} {
        set supplies [list $vdd]
    }
    set csWidth  [dict get $preset cs_width_um]
    set csFinger [expr {$csWidth / [dict get $preset cs_fingers]}]
    set hvWidth  [expr {$cascodeRatio * $csWidth}]
    set hvFingers [expr {int(round($hvWidth / $csFinger))}]
    set body [concat [enable] [reference $kind] [replica $cascodeRatio]]

    set lines [Head "cascode replica at ratio $cascodeRatio, [dict get $point name]" $point]
    lappend lines "Vdd  vdd 0 $vdd" "Ven  en  0 $vdd" "Vss  vss 0 0" "Vout out 0 $vdd" \
        {*}[CodeSources 0 $vdd] "" {*}$body \
        [Fet XMmain {xm vbcs vss vss} sg13_lv_nmos $csWidth [dict get $preset cs_length_um] [dict get $preset cs_fingers]] \
        [Fet XNmain {out vcas xm vss} sg13_hv_nmos $hvWidth 0.45 $hvFingers] \
        "" "* saturation probes" {*}[Probes $body [concat $::putsizer::bias::saturated $::putsizer::bias::diodes]] \
        "" ".control" "set wr_vecnames" "set wr_singlescale"

    set names [ReplicaNames]
    set codes [expr {1 << $codeBits}]
    set index 0
    foreach supply $supplies {
        lappend lines "" "* supply $supply V" "alter Vdd dc $supply" "alter Ven dc $supply" "alter Vout dc $supply"
        for {set code 0} {$code < $codes} {incr code} {
            lappend lines "* code $code"
            for {set bit 0} {$bit < $codeBits} {incr bit} {
                lappend lines "alter Vcas$bit dc [expr {($code >> $bit) & 1 ? $supply : 0}]"
            }
            lappend lines "op" "let supply = $supply" "let code = $code" \
                "let vcas = v(vcas)" "let vxr = v(xr)" "let vxl = v(xl)" "let vxm = v(xm)" \
                "let idd = -i(Vdd)" "let imain = -i(Vout)"
            foreach {prefix devices} [list sat $::putsizer::bias::saturated diode $::putsizer::bias::diodes] {
                foreach device $devices {
                    set model [ProbeModel $body $device]
                    lappend lines "let ${prefix}_$device = @n.[string tolower $device].n$model\[ids\] / @n.[string tolower $device]p.n$model\[ids\]"
                }
            }
            foreach name $names {
                lappend lines "set keep_${name}_$index = \"\$&$name\""
            }
            incr index
        }
    }
    lappend lines "" "setplot new" "compose row values [::putsizer::char::Count $index]"
    foreach name $names {
        set values [lmap row [::putsizer::char::Count $index] {string cat \$keep_ ${name} _ $row}]
        lappend lines "compose $name values [join $values]"
    }
    lappend lines "wrdata replica.txt [join $names]" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::putsizer::bias::ReplicaNames {} {
    variable saturated
    variable diodes
    return [concat {supply code vcas vxr vxl vxm idd imain} [lmap device $saturated {string cat sat_ $device}] \
        [lmap device $diodes {string cat diode_ $device}]]
}

proc ::putsizer::bias::DeviceLine {body device} {
    set line [lsearch -inline -regexp $body "^$device\\s"]
    if {$line eq ""} {
        error "the bias block has no device $device"
    }
    return [regexp -all -inline {\S+} $line]
}

proc ::putsizer::bias::ProbeModel {body device} {
    return [lindex [DeviceLine $body $device] 5]
}

proc ::putsizer::bias::Probes {body devices} {
    variable probeVolts
    set lines {}
    foreach device $devices {
        set words [DeviceLine $body $device]
        lassign $words name drain gate source bulk model
        set sense [expr {$model eq "sg13_hv_pmos" ? "-" : "+"}]
        set probe ${device}p
        lappend lines \
            "B${probe}g ${probe}_g 0 v='v($gate)'" \
            "B${probe}s ${probe}_s 0 v='v($source)'" \
            "B${probe}b ${probe}_b 0 v='v($bulk)'" \
            "B${probe}d ${probe}_d 0 v='v($source) $sense $probeVolts'" \
            [Line $probe [list ${probe}_d ${probe}_g ${probe}_s ${probe}_b] $model {*}[lrange $words 6 end]]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    variable cascodeRatios {4 6 8}

    # Cascode ratio of the replica in the grid and start-up decks. Its
    # current does not depend on the ratio.
    variable gridRatio 6

    # Saturation rule: within 5 % of the current at 0.6 V across it
    variable probeVolts     0.6
    variable saturationLimit 0.05

    # Replica devices held to the rule. A diode-connected device is
    # saturated by construction, and the bypass switches are switches. The
    # diodes are probed all the same, for the report.
    variable saturated {XPrep XMsink}
    variable diodes    {XNrep XMrep}

    # Supply steps of the ss_hot sensitivity, V
    variable supplyStep 0.05

    variable gridColumns    {kind point corner process temp vdd res ics idd vbcs vcas idd_off}
    variable startColumns   {kind point corner start_us ics_end ics}
}

proc ::putsizer::bias::ReplicaColumns {} {
    return [concat {kind ratio point corner vdd} [ReplicaNames]]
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

# Rows of values written by wrdata
proc ::putsizer::bias::Read {path} {
    return [Records $path {} 0]
}

proc ::putsizer::bias::GridRow {rows kind point} {
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [dict get $row point] eq $point} {
            return $row
        }
    }
    error "no grid run of the $kind reference at $point"
}

proc ::putsizer::bias::rows {path} {
    return [Records $path {kind point corner process res} 1]
}

proc ::putsizer::bias::Rounded {values columns} {
    return [lmap column $columns {
        set value [dict get $values $column]
        expr {[::putsizer::isNumber $value] ? [::putsizer::char::Round $value] : $value}
    }]
}

proc ::putsizer::bias::PointValues {point} {
    return [dict create point [dict get $point name] corner [dict get $point corner] \
        process [dict get $point process] temp [dict get $point temp] \
        vdd [dict get $point vdd] res [dict get $point res]]
}

proc ::putsizer::bias::GridDone {kind point rowsVariable folder} {
    variable gridColumns
    upvar #0 $rowsVariable rows
    set values [dict merge [lindex [Read [file join $folder op.txt]] 0] \
        [dict create kind $kind] [PointValues $point]]
    lappend rows [Rounded $values $gridColumns]
}

proc ::putsizer::bias::gridJob {kind point preset rowsVariable} {
    return [dict create name ${kind}_[dict get $point name] \
        deck [gridDeck $kind $point $preset] rows {op.txt 1} \
        done [list ::putsizer::bias::GridDone $kind $point $rowsVariable]]
}

# Time from the release to the last rise of the CS current through the
# given fraction of its final value, or "-" where it ends below.
proc ::putsizer::bias::startTime {samples final} {
    variable start
    if {[llength $samples] < 2} {
        error "the start-up run holds [llength $samples] samples"
    }
    if {$final <= 0} {
        error "no final CS current to time the start-up against"
    }
    set level [expr {[dict get $start final] * $final}]
    set release [dict get $start release]
    set previous {}
    set crossing -
    foreach sample $samples {
        lassign $sample time current
        if {![::putsizer::isNumber $time] || ![::putsizer::isNumber $current]} {
            error "start-up sample '$sample' is no pair of numbers"
        }
        if {$previous ne {}} {
            lassign $previous before was
            if {$was < $level && $current >= $level} {
                set crossing [expr {$before + ($level - $was) / ($current - $was) * ($time - $before)}]
            } elseif {$current < $level} {
                set crossing -
            }
        } elseif {$current >= $level} {
            set crossing $time
        }
        set previous $sample
    }
    if {$crossing eq "-"} {
        return -
    }
    return [expr {max(0.0, $crossing - $release)}]
}

proc ::putsizer::bias::StartDone {kind point final rowsVariable folder} {
    variable startColumns
    upvar #0 $rowsVariable rows
    set samples [lmap row [Read [file join $folder start.txt]] {
        list [dict get $row time] [dict get $row ics]
    }]
    set time [startTime $samples $final]
    set values [dict merge [dict create kind $kind] [PointValues $point] [dict create \
        start_us [expr {$time eq "-" ? "-" : $time * 1e6}] \
        ics_end [lindex $samples end 1] ics $final]]
    lappend rows [Rounded $values $startColumns]
}

proc ::putsizer::bias::startJob {kind point preset final rowsVariable} {
    return [dict create name start_${kind}_[dict get $point name] \
        deck [startDeck $kind $point $preset] rows [list start.txt [StartRows]] \
        done [list ::putsizer::bias::StartDone $kind $point $final $rowsVariable]]
}

proc ::putsizer::bias::ReplicaDone {kind ratio point supplies rowsVariable folder} {
    variable codeBits
    upvar #0 $rowsVariable rows
    set found [Read [file join $folder replica.txt]]
    set expected [expr {(1 << $codeBits) * max(1, [llength $supplies])}]
    if {[llength $found] != $expected} {
        error "replica.txt holds [llength $found] rows, expected $expected"
    }
    foreach values $found {
        dict set values code [expr {int([dict get $values code])}]
        set values [dict merge [dict create kind $kind ratio $ratio] [PointValues $point] $values]
        lappend rows [Rounded $values [ReplicaColumns]]
    }
}

proc ::putsizer::bias::replicaJob {kind ratio point preset rowsVariable {supplies {}}} {
    variable codeBits
    set count [expr {(1 << $codeBits) * max(1, [llength $supplies])}]
    set tag [expr {[llength $supplies] > 1 ? "_supply" : ""}]
    return [dict create name replica_${ratio}_[dict get $point name]$tag \
        deck [replicaDeck $kind $ratio $point $preset $supplies] \
        rows [list replica.txt $count] \
        done [list ::putsizer::bias::ReplicaDone $kind $ratio $point $supplies $rowsVariable]]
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
# Least and greatest CS current of a reference over the grid, with their
# points, and the ratio of the two
proc ::putsizer::bias::spread {rows kind} {
    set least {}
    set greatest {}
    foreach row $rows {
        if {[dict get $row kind] ne $kind} {
            continue
        }
        set current [dict get $row ics]
        if {$least eq {} || $current < [dict get $least ics]} {
            set least $row
        }
        if {$greatest eq {} || $current > [dict get $greatest ics]} {
            set greatest $row
        }
    }
    if {$least eq {}} {
        error "no grid run of the $kind reference"
    }
    if {[dict get $least ics] <= 0} {
        error "the $kind reference gives no CS current at [dict get $least point]"
    }
    return [dict create least $least greatest $greatest \
        ratio [expr {[dict get $greatest ics] / [dict get $least ics]}]]
}

# Empty when the reference starts in time, else the first reason it does
# not, from its start-up rows
proc ::putsizer::bias::startFault {row} {
    variable start
    set point [dict get $row point]
    set bound [expr {[dict get $start bound] * 1e6}]
    set time [dict get $row start_us]
    if {$time eq "-"} {
        return [format "the CS current does not reach %.0f %% of its final value within %.0f us at %s" \
            [expr {[dict get $start final] * 100}] [expr {[dict get $start stop] * 1e6}] $point]
    }
    if {$time > $bound} {
        return [format "start-up takes %.3g us at %s, more than %.0f us" $time $point $bound]
    }
    set error [expr {abs([dict get $row ics_end] / [dict get $row ics] - 1.0)}]
    if {$error > [dict get $start settled]} {
        return [format "the CS current ends at %.3g mA against %.3g mA at %s" \
            [expr {[dict get $row ics_end] * 1e3}] [expr {[dict get $row ics] * 1e3}] $point]
    }
    return ""
}

proc ::putsizer::bias::StartFaults {startRows kind} {
    set faults {}
    set count 0
    foreach row $startRows {
        if {[dict get $row kind] eq $kind} {
            incr count
            set fault [startFault $row]
            if {$fault ne ""} {
                lappend faults $fault
            }
        }
    }
    if {$count == 0} {
        lappend faults "no start-up run of the $kind reference"
    }
    return $faults
}

# The reference of least ratio over the grid among those that start in
# time at every start-up point
proc ::putsizer::bias::choose {gridRows startRows} {
    variable kinds
    set present [lsort -unique [lmap row [concat $gridRows $startRows] {dict get $row kind}]]
    foreach kind $present {
        if {$kind ni $kinds} {
            error "no bias reference '$kind', the references are [Known]"
        }
    }
    set best {}
    foreach kind $kinds {
        if {$kind ni $present || [llength [StartFaults $startRows $kind]] > 0} {
            continue
        }
        set ratio [dict get [spread $gridRows $kind] ratio]
        if {$best eq {} || $ratio < [lindex $best 1]} {
            set best [list $kind $ratio]
        }
    }
    if {$best eq {}} {
        error "no bias reference starts in time at every point"
    }
    return [lindex $best 0]
}

# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------
namespace eval ::putsizer::bias {
    # Least loss of the output balun at the locked Q and coupling
    variable balunLossDb 0.72
}

# Peak drain current a side of the class-A swing that delivers a power
# through the balun into the differential load
proc ::putsizer::bias::peakCurrent {powerDbm loadOhm} {
    variable balunLossDb
    set watts [expr {1e-3 * pow(10.0, ($powerDbm + $balunLossDb) / 10.0)}]
    return [expr {sqrt(2.0 * $watts / $loadOhm)}]
}

# Supply at the OP1dB drive of a grid row: the CS pair raised by the
# class-A rise, and every bias current
proc ::putsizer::bias::driveSupply {row} {
    return [expr {2.0 * $::putsizer::biasmodel::classARise * [dict get $row ics] + [dict get $row idd]}]
}

# The least CS current against the swing of the OP1dB row, and the supply
# at the OP1dB drive against the supply row at the greatest-current point
# and at every corner. faults lists what misses.
proc ::putsizer::bias::budget {gridRows kind preset limitsPath} {
    set power [::putsizer::corners::bound $limitsPath op1db_dbm min]
    set limit [expr {[::putsizer::corners::bound $limitsPath idd_p1db_ma max] * 1e-3}]
    set spread [spread $gridRows $kind]
    set least [dict get $spread least]
    set required [peakCurrent $power [dict get $preset load_diff_ohm]]
    set faults {}
    if {[dict get $least ics] < $required} {
        lappend faults [format "the least CS current, %.3g mA at %s, is under the %.3g mA peak of the %g dBm swing" \
            [expr {[dict get $least ics] * 1e3}] [dict get $least point] [expr {$required * 1e3}] $power]
    }
    set checked [list [dict get $spread greatest]]
    foreach row $gridRows {
        if {[dict get $row kind] eq $kind && [dict get $row corner] ne "-"} {
            lappend checked $row
        }
    }
    set supplies {}
    foreach row $checked {
        set supply [driveSupply $row]
        lappend supplies [list [dict get $row point] [dict get $row corner] $supply]
        if {$supply > $limit} {
            lappend faults [format "the supply at the OP1dB drive is %.4g mA at %s, over %g mA" \
                [expr {$supply * 1e3}] [dict get $row point] [expr {$limit * 1e3}]]
        }
    }
    return [dict create required $required limit $limit power $power load [dict get $preset load_diff_ohm] least $least \
        greatest [dict get $spread greatest] ratio [dict get $spread ratio] \
        supplies $supplies faults [lsort -unique $faults]]
}

# Deviation from the current at the probe voltage, and the device that
# has it, of a replica row
proc ::putsizer::bias::saturation {row} {
    set worst {}
    dict for {name ratio} $row {
        if {![string match sat_* $name]} {
            continue
        }
        set device [string range $name 4 end]
        if {$ratio <= 0} {
            error "the probe of $device reads no current"
        }
        set deviation [expr {abs($ratio - 1.0)}]
        if {$worst eq {} || $deviation > [lindex $worst 1]} {
            set worst [list $device $deviation]
        }
    }
    if {$worst eq {}} {
        error "the replica row holds no saturation probe"
    }
    return $worst
}

proc ::putsizer::bias::saturates {row} {
    variable saturationLimit
    return [expr {[lindex [saturation $row] 1] <= $saturationLimit}]
}

# Replica rows at the point's own supply
proc ::putsizer::bias::Nominal {rows} {
    return [lmap row $rows {
        expr {[::putsizer::same [dict get $row supply] [dict get $row vdd]] ? $row : [continue]}
    }]
}

# Usable codes of a ratio are those whose probed devices all saturate at
# every point, so a code that fails at one point is usable at none. The
# highest usable vcas is the one that the highest usable code gives at
# ss_hot, where the sizing step holds vcas against its headroom range, and
# that code's vcas is listed at every point as well.
proc ::putsizer::bias::ceiling {rows ratio} {
    set failing {}
    set codes {}
    set byPoint [dict create]
    foreach row [Nominal $rows] {
        if {[dict get $row ratio] != $ratio} {
            continue
        }
        lappend codes [dict get $row code]
        dict set byPoint [dict get $row point] [dict get $row code] $row
        if {![saturates $row]} {
            lappend failing [dict get $row code]
        }
    }
    if {[llength $codes] == 0} {
        error "no replica run at ratio $ratio"
    }
    set usable [lmap code [lsort -integer -unique $codes] {expr {$code in $failing ? [continue] : $code}}]
    if {[llength $usable] == 0} {
        error "no cas code keeps the replica saturated at ratio $ratio"
    }
    set top [lindex $usable end]
    set points [dict create]
    set hot {}
    dict for {point byCode} $byPoint {
        if {![dict exists $byCode $top]} {
            error "the replica at ratio $ratio has no run of code $top at $point"
        }
        set row [dict get $byCode $top]
        dict set points $point [dict get $row vcas]
        if {[dict get $row corner] eq "ss_hot"} {
            set hot [dict get $row vcas]
        }
    }
    if {$hot eq {}} {
        error "no ss_hot run of the replica at ratio $ratio"
    }
    return [dict create code $top usable $usable vcas $hot points $points]
}

# vcas against supply at each code, V/V, from the rows of several supplies
proc ::putsizer::bias::sensitivity {rows ratio point} {
    set result [dict create]
    set found [dict create]
    foreach row $rows {
        if {[dict get $row ratio] == $ratio && [dict get $row point] eq $point} {
            dict lappend found [dict get $row code] [list [dict get $row supply] [dict get $row vcas]]
        }
    }
    if {[dict size $found] == 0} {
        error "no supply runs of the replica at ratio $ratio and $point"
    }
    dict for {code pairs} $found {
        set pairs [lsort -real -index 0 $pairs]
        if {[llength $pairs] < 2} {
            error "one supply only at code $code"
        }
        lassign [lindex $pairs 0] low lowVcas
        lassign [lindex $pairs end] high highVcas
        dict set result $code [expr {($highVcas - $lowVcas) / ($high - $low)}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The references run over the whole grid first, then from the held
# zero-current state at the check points and at each reference's own
# least-current point. The replica then runs with the kept reference at
# the check points, and at ss_hot at its supply and a step either side.
# The result names the kept reference and counts the runs of each part.
proc ::putsizer::bias::study {limitsPath presetPath output args} {
    variable kinds
    variable cascodeRatios
    variable gridColumns
    variable startColumns
    variable supplyStep
    set cornerList [::putsizer::corners::load $limitsPath]
    set preset [studyPreset [::putsizer::preset::load $presetPath]]
    set output [file normalize $output]
    file mkdir $output
    file delete [file join $output replica.tbl]
    set stamp [::putsizer::char::Stamp bias]
    set points [grid $cornerList]
    set checks [checkPoints $points]

    # grid
    set ::putsizer::bias::gridRows {}
    set jobs {}
    foreach kind $kinds {
        foreach point $points {
            lappend jobs [gridJob $kind $point $preset ::putsizer::bias::gridRows]
        }
    }
    set counts [dict create grid [llength $jobs]]
    ::putsizer::runner::run [file join $output runs] $jobs -progress grid {*}$args
    ::putsizer::runner::writeAtomic [file join $output grid.tbl] \
        [Table "bias reference grid" $gridColumns $::putsizer::bias::gridRows $stamp]
    set gridRows [rows [file join $output grid.tbl]]

    # start-up
    set ::putsizer::bias::startRows {}
    set jobs {}
    foreach kind $kinds {
        set least [dict get [spread $gridRows $kind] least point]
        set chosen $checks
        if {[lsearch -exact [lmap point $checks {dict get $point name}] $least] < 0} {
            lappend chosen [Point $points $least]
        }
        foreach point $chosen {
            set final [dict get [GridRow $gridRows $kind [dict get $point name]] ics]
            lappend jobs [startJob $kind $point $preset $final ::putsizer::bias::startRows]
        }
    }
    dict set counts start-up [llength $jobs]
    ::putsizer::runner::run [file join $output runs] $jobs -progress start {*}$args
    ::putsizer::runner::writeAtomic [file join $output start.tbl] \
        [Table "bias reference start-up" $startColumns $::putsizer::bias::startRows $stamp]
    set chosen [choose $gridRows [rows [file join $output start.tbl]]]

    # replica
    set ::putsizer::bias::replicaRows {}
    set jobs {}
    set vdd [dict get [Point $points ss_hot] vdd]
    set supplies [list [expr {$vdd - $supplyStep}] $vdd [expr {$vdd + $supplyStep}]]
    foreach ratio $cascodeRatios {
        foreach point $checks {
            set steps [expr {[dict get $point corner] eq "ss_hot" ? $supplies : {}}]
            lappend jobs [replicaJob $chosen $ratio $point $preset ::putsizer::bias::replicaRows $steps]
        }
    }
    dict set counts replica [llength $jobs]
    ::putsizer::runner::run [file join $output runs] $jobs -progress replica {*}$args
    ::putsizer::runner::writeAtomic [file join $output replica.tbl] \
        [Table "cascode replica study" [ReplicaColumns] $::putsizer::bias::replicaRows $stamp]
    return [dict create chosen $chosen runs $counts]
}
