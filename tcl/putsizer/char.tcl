# ---------------------------------------------------------------------------
# char.tcl  device and resistor characterisation in ngspice
# ---------------------------------------------------------------------------
namespace eval ::putsizer::char {
    namespace export plan deck run

    # name  model  instance  length  library  vgs span  vds points
    # The spans and points are fractions of the corner's supply, and those
    # of the pmos are source-gate and source-drain voltages.
    variable forms {
        lv  {sg13_lv_nmos nsg13_lv_nmos 0.13 cornerMOSlv.lib 0.8 {0.1 0.25 0.4 0.55 0.7}}
        hv  {sg13_hv_nmos nsg13_hv_nmos 0.45 cornerMOShv.lib 1.0 {0.1 0.25 0.5 0.75 1.0 1.5}}
        hvp {sg13_hv_pmos nsg13_hv_pmos 0.45 cornerMOShv.lib 1.0 {0.01 0.05 0.1 0.25 0.5 0.75 1.0}}
    }
    variable devices      {lv hv}
    variable fingerWidths {1 2.5 5}
    variable fingerCounts {2 10 40}
    variable vgsSteps     96
    variable acFrequency  1e8
    variable processes    {tt ss ff}

    # body-bias families, um and V
    # family   form  length  finger  finger counts  vsb
    variable families {
        ref     {lv   0.5   1    {2 10}   {0 0.15 0.3}}
        cascode {hv   0.45  2.5  {10 40}  {0 0.3 0.6 0.9}}
        pmos    {hvp  0.45  5    {10}     {0}}
        feed    {hvp  2.0   5    {10}     {0}}
    }

    # rppd test resistors, um
    variable rppdWidth    1
    variable rppdLengths  {5 20}
    variable rppdVolts    0.1

    variable columns {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd cdd_ac ft vdsat}
    variable saved   {ids gm gds cgs cgsol cgd cgdol cgg cdd cjd lp_cgbov vdss}
}

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
proc ::putsizer::char::Round {value} {
    return [format %.6g $value]
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
# One device table for each device, corner, finger width and finger count,
# and one rppd table for each corner, all in the tables folder. Then one
# table of each body-bias family for each source-bulk voltage, corner and
# finger count, in the family's sub-folder of that voltage.
proc ::putsizer::char::plan {cornerList} {
    variable forms
    variable devices
    variable fingerWidths
    variable fingerCounts
    variable processes
    variable families
    set tables {}
    foreach process $processes {
        set corner [::putsizer::corners::forProcess $cornerList $process]
        foreach short $devices {
            set form [dict get $forms $short]
            set length [lindex $form 2]
            foreach fingerWidth $fingerWidths {
                foreach fingers $fingerCounts {
                    lappend tables [DeviceTable ${short}_[dict get $corner name]_w${fingerWidth}_ng$fingers \
                        $corner $form $length $fingerWidth $fingers]
                }
            }
        }
        lappend tables [dict create kind resistor name rppd_[dict get $corner name] corner $corner folder {}]
    }

    # body-bias families
    foreach {family shape} $families {
        lassign $shape short length fingerWidth counts voltages
        set form [dict get $forms $short]
        foreach vsb $voltages {
            set folder [::putsizer::table::familyFolder {} $family $vsb]
            foreach process $processes {
                set corner [::putsizer::corners::forProcess $cornerList $process]
                foreach fingers $counts {
                    set name ${family}_[dict get $corner name]_w${fingerWidth}_ng${fingers}_vsb$vsb
                    lappend tables [DeviceTable $name $corner $form $length $fingerWidth $fingers $vsb $folder]
                }
            }
        }
    }
    return $tables
}

# Family tables drive the bulk from a source of their own at bulk_v, below
# the source for nmos and above it for pmos, and the others tie it to the
# source.
proc ::putsizer::char::DeviceTable {name corner form length fingerWidth fingers {vsb 0} {folder {}}} {
    variable vgsSteps
    lassign $form model instance -> library span fractions
    set vdd [dict get $corner vdd]
    set polarity [expr {[string match *_pmos $model] ? -1 : 1}]
    return [dict create kind device \
        name        $name \
        corner      $corner \
        folder      $folder \
        model       $model \
        instance    $instance \
        library     $library \
        polarity    $polarity \
        length_um   $length \
        finger_um   $fingerWidth \
        fingers     $fingers \
        width_um    [Round [expr {$fingerWidth * $fingers}]] \
        vgs_stop    [Round [expr {$span * $vdd}]] \
        vgs_points  [expr {$vgsSteps + 1}] \
        vds_v       [lmap fraction $fractions {Round [expr {$fraction * $vdd}]}] \
        vsb_v       $vsb \
        bulk_v      [expr {$folder eq "" ? "" : [Round [expr {-$polarity * $vsb}]]}]]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
proc ::putsizer::char::Models {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

proc ::putsizer::char::deck {table} {
    if {[dict get $table kind] eq "resistor"} {
        return [ResistorDeck $table]
    }
    variable saved
    variable acFrequency
    set corner   [dict get $table corner]
    set instance @n.xdut.[dict get $table instance]
    set stop     [dict get $table vgs_stop]
    set step     [expr {$stop / ([dict get $table vgs_points] - 1)}]
    set grid     [lmap index [Count [dict get $table vgs_points]] {Round [expr {$index * $step}]}]
    if {[dict get $table bulk_v] eq ""} {
        set bulk       0
        set bulkSource {}
    } else {
        set bulk       b
        set bulkSource [list "Vb   b 0 [dict get $table bulk_v]"]
    }

    # The pmos gate and drain sources are turned round, so the swept values
    # are the source-gate and source-drain voltages and -i(Vd) is still the
    # current into the drain per volt of drain swing. PSP reports ids, gm,
    # gds and vdss of a pmos as magnitudes, so the rows need no change of
    # sign.
    if {[dict get $table polarity] < 0} {
        set gate  "0 g"
        set drain "0 d"
    } else {
        set gate  "g 0"
        set drain "d 0"
    }

    set lines [list \
        "* [dict get $table name]  [dict get $table model] tables" \
        ".lib [file join [Models] [dict get $table library]] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "" \
        "Xdut d g 0 $bulk [dict get $table model] w=[dict get $table width_um]u l=[dict get $table length_um]u ng=[dict get $table fingers]" \
        "Vg   $gate 0" \
        "Vd   $drain dc 0 ac 1" \
        {*}$bulkSource \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set vectors = ( [join [lmap name $saved {string cat $instance \[ $name \]}]] )" \
        "save \$vectors vd#branch" \
        "" \
        "* operating point over Vgs"]
    set index 0
    foreach vds [dict get $table vds_v] {
        incr index
        lappend lines \
            "alter Vd dc = $vds" \
            "dc Vg 0 $stop [Round $step]" \
            "wrdata vds$index.txt \$vectors"
    }

    # The drain admittance also holds the gate resistance fed back through
    # gm, which no operating-point capacitance reports.
    lappend lines "" "* drain admittance at each point" "unset wr_vecnames" "set appendwrite"
    set index 0
    foreach vds [dict get $table vds_v] {
        incr index
        lappend lines \
            "alter Vd dc = $vds" \
            "foreach vgs $grid" \
            "  alter Vg dc = \$vgs" \
            "  ac lin 1 $acFrequency $acFrequency" \
            "  let cdd_ac = imag(-i(Vd))/(2*pi*frequency)" \
            "  wrdata cdd$index.txt cdd_ac" \
            "  destroy" \
            "end"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::putsizer::char::Count {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

proc ::putsizer::char::ResistorDeck {table} {
    variable rppdWidth
    variable rppdLengths
    variable rppdVolts
    set corner [dict get $table corner]
    set lines [list \
        "* [dict get $table name]  rppd sheet and end resistance" \
        ".lib [file join [Models] cornerRES.lib] res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ""]
    set index 0
    foreach length $rppdLengths {
        incr index
        lappend lines \
            "Xr$index r$index 0 0 rppd w=${rppdWidth}u l=${length}u" \
            "Vr$index r$index 0 $rppdVolts"
    }
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "op" \
        "wrdata rppd.txt [join [lmap index {1 2} {string cat i(Vr $index )}]]" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
proc ::putsizer::char::Read {path {names 1}} {
    set lines [split [string trim [::putsizer::readText $path]] \n]
    set rows {}
    foreach line [lrange $lines $names end] {
        set words [regexp -all -inline {\S+} $line]
        foreach word $words {
            if {![::putsizer::isNumber $word]} {
                error "$path: '$word' is no number"
            }
        }
        lappend rows $words
    }
    return $rows
}

proc ::putsizer::char::Header {table stamp} {
    set corner [dict get $table corner]
    set lines [list "# putsizer [expr {[dict get $table kind] eq "device" ? "device" : "resistor"}] table"]
    set fields [list \
        device  [expr {[dict get $table kind] eq "device" ? [dict get $table model] : "rppd"}] \
        corner  [dict get $corner name] \
        process [dict get $corner process]]
    if {[dict get $table kind] eq "device"} {
        lappend fields \
            temp_c     [dict get $corner temp] \
            vdd_v      [dict get $corner vdd] \
            length_um  [dict get $table length_um] \
            finger_um  [dict get $table finger_um] \
            fingers    [dict get $table fingers] \
            width_um   [dict get $table width_um] \
            vds_v      [dict get $table vds_v] \
            vgs_points [dict get $table vgs_points] \
            vsb_v      [dict get $table vsb_v]
    } else {
        lappend fields res [dict get $corner res] temp_c [dict get $corner temp]
    }
    lappend fields run $stamp
    foreach {key value} $fields {
        lappend lines [format "# %-11s %s" $key $value]
    }
    return $lines
}

# Each capacitance holds its overlap terms, which PSP reports apart from the
# intrinsic ones, and Cdd holds the drain junction for the output resonance.
# PSP reports no gate-bulk overlap, so it is taken from the per-finger
# parameter CGBOV.
proc ::putsizer::char::Row {vds values admittance width fingers} {
    variable saved
    lassign [lrange $values 1 end] {*}$saved
    set cgbol    [expr {$fingers * $lp_cgbov}]
    set cgsTotal [expr {$cgs + $cgsol}]
    set cgdTotal [expr {$cgd + $cgdol}]
    set cggTotal [expr {$cgg + $cgsol + $cgdol + $cgbol}]
    set cddTotal [expr {$cdd + $cgdol + $cjd}]
    if {$ids <= 0} {
        error "ID is [Round $ids] A at Vgs [lindex $values 0] V and Vds $vds V, so gm/ID is undefined"
    }
    set gmId     [expr {$gm / $ids}]
    set ft       [expr {$gm / (2.0 * acos(-1) * $cggTotal)}]
    return [lmap value [list $vds [lindex $values 0] $ids $gm $gds $gmId \
        [expr {$ids / $width}] $cgsTotal $cgdTotal $cggTotal $cddTotal [lindex $admittance 1] $ft \
        $vdss] {Round $value}]
}

proc ::putsizer::char::Write {table stamp target folder} {
    variable columns
    set lines [Header $table $stamp]
    if {[dict get $table kind] eq "resistor"} {
        variable rppdWidth
        variable rppdLengths
        variable rppdVolts
        set row [lindex [Read [file join $folder rppd.txt]] 0]
        lassign [lmap current [lrange $row 1 end] {expr {$rppdVolts / abs($current)}}] short long
        lassign $rppdLengths shortLength longLength
        set sheet [expr {($long - $short) * $rppdWidth / ($longLength - $shortLength)}]
        set ends  [expr {($short - $sheet * $shortLength / $rppdWidth) * $rppdWidth}]
        lappend lines [format "%-13s %s" rsh_ohm_sq [Round $sheet]] \
            [format "%-13s %s" rend_ohm_um [Round $ends]]
    } else {
        lappend lines [join $columns]
        set index 0
        foreach vds [dict get $table vds_v] {
            incr index
            foreach values [Read [file join $folder vds$index.txt]] admittance [Read [file join $folder cdd$index.txt] 0] {
                lappend lines [join [Row $vds $values $admittance [dict get $table width_um] [dict get $table fingers]]]
            }
        }
    }
    ::putsizer::runner::writeAtomic $target "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
proc ::putsizer::char::Stamp {{command char}} {
    if {[catch {exec ngspice -v} version] || ![regexp {ngspice-\d+} $version release]} {
        error "cannot read the ngspice version"
    }
    set time [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "putsizer $command $time, $release, kit ihp-sg13g2"
}

proc ::putsizer::char::Job {table stamp output} {
    set name [dict get $table name]
    if {[dict get $table kind] eq "resistor"} {
        set rows {rppd.txt 1}
    } else {
        set rows {}
        set index 0
        foreach vds [dict get $table vds_v] {
            incr index
            lappend rows vds$index.txt [dict get $table vgs_points] cdd$index.txt [dict get $table vgs_points]
        }
    }
    return [dict create name $name deck [deck $table] rows $rows \
        done [list ::putsizer::char::Write $table $stamp [file join $output [dict get $table folder] $name.tbl]]]
}

proc ::putsizer::char::IndexLine {table} {
    if {[dict get $table kind] eq "resistor"} {
        set key "rppd [dict get $table corner name] - -"
    } else {
        set key "[dict get $table model] [dict get $table corner name] [dict get $table finger_um] [dict get $table fingers]"
    }
    return "$key [dict get $table name].tbl"
}

# Tables are written as runs finish and each index after them, so a folder
# with an index holds every table it names. The main index goes last, so it
# stands for the sub-folders too.
proc ::putsizer::char::run {limitsPath output args} {
    set cornerList [::putsizer::corners::load $limitsPath]
    set tables [plan $cornerList]
    set output [file normalize $output]
    set folders {}
    foreach table $tables {
        set folder [dict get $table folder]
        if {$folder ne "" && $folder ni $folders} {
            lappend folders $folder
        }
    }
    file mkdir $output
    file delete [file join $output index]
    foreach folder $folders {
        file mkdir [file join $output $folder]
        file delete [file join $output $folder index]
    }
    set stamp [Stamp]

    set jobs {}
    foreach table $tables {
        lappend jobs [Job $table $stamp $output]
    }
    ::putsizer::runner::run [file join $output runs] $jobs -progress char {*}$args

    foreach folder [concat $folders [list {}]] {
        set lines {}
        foreach table $tables {
            if {[dict get $table folder] eq $folder} {
                lappend lines [IndexLine $table]
            }
        }
        ::putsizer::runner::writeAtomic [file join $output $folder index] "[join $lines \n]\n"
    }
    return [llength $tables]
}
