# ---------------------------------------------------------------------------
# chardoc.tcl  characterisation report from the device tables
# ---------------------------------------------------------------------------
namespace eval ::putsizer::chardoc {
    namespace export write

    variable corners {tt ss_hot ff_cold}

    # device         short  finger_um  fingers  Vds point (index into vds_v)
    variable devices {
        sg13_lv_nmos    {lv     2.5        40       1}
        sg13_hv_nmos    {hv     5          40       3}
    }

    variable colours {
        tt       #1f5fa8
        ss_hot   #c0392b
        ff_cold  #2e8b3d
    }

    # capacitance  sum of model terms, as summed by ::putsizer::char
    variable caps {
        Cgs   {cgs + cgsol}
        Cgd   {cgd + cgdol}
        Cgg   {cgg + cgsol + cgdol + cgbol}
        Cdd   {cdd + cgdol + cjd}
    }

    variable firstRow   4
    variable rowStep    2
    variable reference  10
    variable samples    60

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------
# Every text is made in memory before the first file is written, so a
# failure leaves the previous report as it was.
proc ::putsizer::chardoc::write {folder rstPath} {
    if {[file extension $rstPath] ne ".rst"} {
        error "report $rstPath does not end in .rst, so it has no folder for its plots"
    }
    if {[catch {
        set data [Collect $folder]
        set plotFolder [file rootname $rstPath]
        set files [Texts $data [Shown $folder] [file tail $plotFolder]]
        set paths {}
        foreach {name text} $files {
            if {$name eq "rst"} {
                lappend paths $rstPath $text
            } else {
                lappend paths [file join $plotFolder $name] $text
            }
        }
        file mkdir $plotFolder
        ::putsizer::runner::writeAtomic {*}$paths
    } message]} {
        error [regsub -all {\s*\n\s*} [string trim $message] { }]
    }
    return $rstPath
}

# Folder as named in the report, relative to the project where it lies inside.
proc ::putsizer::chardoc::Shown {folder} {
    variable root
    set full [file normalize $folder]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
# The index lists what was swept, and every table it names is loaded so that
# a garbled table or a stray run fails the report even if it is not shown.
proc ::putsizer::chardoc::Index {folder} {
    variable corners
    variable devices
    set path [file join $folder index]
    set entries {}
    foreach entry [::putsizer::table::index $folder] {
        lassign $entry number device corner finger fingers name
        if {$device ne "rppd" && ![dict exists $devices $device]} {
            error "$path line $number: unknown device $device"
        }
        if {$corner ni $corners} {
            error "$path line $number: unknown corner $corner, expected one of [join $corners {, }]"
        }
        if {($device eq "rppd") != ($finger eq "-" && $fingers eq "-")} {
            error "$path line $number: only an rppd line takes - for finger width and count"
        }
        lappend entries [lrange $entry 1 end]
    }
    return $entries
}

proc ::putsizer::chardoc::Agree {what path value kept keptPath} {
    if {![::putsizer::same $value $kept]} {
        error "$path gives $what '$value' but $keptPath gives '$kept'"
    }
}

proc ::putsizer::chardoc::Collect {folder} {
    variable corners
    variable devices
    set entries [Index $folder]

    # same geometries at every corner
    set swept [dict create]
    foreach entry $entries {
        lassign $entry device corner finger fingers
        dict lappend swept "$device $corner" [list $finger $fingers]
    }
    foreach device [concat [dict keys $devices] rppd] {
        foreach corner $corners {
            if {![dict exists $swept "$device $corner"]} {
                error "no $device table at $corner in [file join $folder index]"
            }
        }
        set first [lsort [dict get $swept "$device [lindex $corners 0]"]]
        foreach corner [lrange $corners 1 end] {
            if {[lsort [dict get $swept "$device $corner"]] ne $first} {
                error "$device is swept over other finger widths or counts at $corner than at [lindex $corners 0]"
            }
        }
    }
    dict for {device row} $devices {
        lassign $row short finger fingers
        set listed 0
        foreach geometry [Geometries $entries $device] {
            incr listed [::putsizer::same $geometry [list $finger $fingers]]
        }
        if {!$listed} {
            error "no $device table of $fingers fingers of $finger um in [file join $folder index]"
        }
    }

    # every table, one run
    set data [dict create run {} tables {} sheets {} conditions {} length {} geometries {}]
    set runPath {}
    foreach entry $entries {
        lassign $entry device corner finger fingers name
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "[file join $folder index]: table $name is missing"
        }
        if {$device eq "rppd"} {
            set sheet [::putsizer::table::sheet $path]
            set header [dict remove $sheet rsh_ohm_sq rend_ohm_um]
            dict set data sheets $corner $sheet
        } else {
            set table [::putsizer::table::load $path]
            set header [dict create]
            foreach key {device corner process temp_c vdd_v length_um finger_um fingers run} {
                dict set header $key [::putsizer::table::header $table $key]
            }
            Agree "finger width" $path [dict get $header finger_um] $finger "the index"
            Agree "finger count" $path [dict get $header fingers] $fingers "the index"
            if {[dict exists [dict get $data length] $device]} {
                lassign [dict get $data length $device] length lengthPath
                Agree "length" $path [dict get $header length_um] $length $lengthPath
            } else {
                dict set data length $device [list [dict get $header length_um] $path]
            }
            lassign [dict get $devices $device] short shownFinger shownFingers
            if {[::putsizer::same [list $finger $fingers] [list $shownFinger $shownFingers]]} {
                dict set data tables $device $corner $table
            }
        }
        Agree "device" $path [dict get $header device] $device "the index"
        Agree "corner" $path [dict get $header corner] $corner "the index"

        if {$runPath eq ""} {
            dict set data run [dict get $header run]
            set runPath $path
        } elseif {[dict get $header run] ne [dict get $data run]} {
            error "$path comes from run '[dict get $header run]' but $runPath from run '[dict get $data run]'"
        }

        # one set of conditions per corner
        foreach key {process temp_c vdd_v res} {
            if {![dict exists $header $key]} {
                continue
            }
            if {[dict exists $data conditions $corner $key]} {
                lassign [dict get $data conditions $corner $key] kept keptPath
                Agree $key $path [dict get $header $key] $kept $keptPath
            } else {
                dict set data conditions $corner $key [list [dict get $header $key] $path]
            }
        }
    }

    dict for {device row} $devices {
        dict set data geometries $device [Geometries $entries $device]
    }
    return $data
}

proc ::putsizer::chardoc::Geometries {entries device} {
    set geometries {}
    foreach entry $entries {
        lassign $entry entryDevice corner finger fingers
        if {$entryDevice eq $device && [lsearch -exact $geometries [list $finger $fingers]] < 0} {
            lappend geometries [list $finger $fingers]
        }
    }
    return $geometries
}

proc ::putsizer::chardoc::Condition {data corner key} {
    return [lindex [dict get $data conditions $corner $key] 0]
}

# ---------------------------------------------------------------------------
# Device figures
# ---------------------------------------------------------------------------
# Curves run from the gm/ID peak to the top of the Vgs sweep at the
# device's Vds point, and the rows are the gm/ID steps that every corner
# reaches on that side of its peak.
proc ::putsizer::chardoc::Figures {data device} {
    variable corners
    variable devices
    variable firstRow
    variable rowStep
    variable reference
    variable samples
    set vdsIndex [lindex [dict get $devices $device] 3]

    set figures [dict create]
    set floor {}
    set ceiling {}
    foreach corner $corners {
        set table [dict get $data tables $device $corner]
        set vdsList [::putsizer::table::header $table vds_v]
        if {[llength $vdsList] <= $vdsIndex} {
            error "$device at $corner has [llength $vdsList] Vds points, the report needs point [expr {$vdsIndex + 1}]"
        }
        set vds [lindex $vdsList $vdsIndex]
        lassign [::putsizer::table::range $table vgs $vds] vgsLeast vgsGreatest
        set peak [lindex [::putsizer::table::range $table gm_id $vds] 1]
        set low [::putsizer::table::at $table gm_id $vgsGreatest $vds]
        set vgsPeak [::putsizer::table::vgsAtGmId $table $peak $vds]

        set curve {}
        for {set i 0} {$i < $samples} {incr i} {
            set vgs [expr {min($vgsGreatest, $vgsPeak + ($vgsGreatest - $vgsPeak) * $i / ($samples - 1.0))}]
            set idw [expr {[::putsizer::table::at $table id_w $vgs $vds] * 1e6}]
            if {$idw <= 0.0} {
                error "$device at $corner: ID/W is $idw uA/um at Vgs $vgs V, Vds $vds V, above the gm/ID peak"
            }
            lappend curve [list \
                [::putsizer::table::at $table gm_id $vgs $vds] $idw \
                [expr {[::putsizer::table::at $table ft $vgs $vds] / 1e9}]]
        }
        dict set figures $corner [dict create vds $vds peak $peak low $low curve $curve \
            vgs [::putsizer::table::range $table vgs]]
        if {$floor eq "" || $low > $floor} {
            set floor $low
        }
        if {$ceiling eq "" || $peak < $ceiling} {
            set ceiling $peak
        }
    }

    set rows {}
    for {set gmid $firstRow} {$gmid <= $ceiling} {incr gmid $rowStep} {
        if {$gmid >= $floor} {
            lappend rows $gmid
        }
    }
    if {[llength $rows] == 0} {
        error [format "%s: no gm/ID row of %d or more lies inside %.3g to %.3g, the span that every corner reaches" \
            $device $firstRow $floor $ceiling]
    }
    set chosen $reference
    if {$reference < $floor || $reference > $ceiling} {
        set chosen [lindex $rows [expr {[llength $rows] / 2}]]
    }
    dict set figures rows $rows
    dict set figures reference $chosen

    foreach corner $corners {
        set table [dict get $data tables $device $corner]
        set vds [dict get $figures $corner vds]
        foreach gmid [concat $rows [list $chosen]] {
            dict set figures $corner idw $gmid [expr {[::putsizer::table::atGmId $table id_w $gmid $vds] * 1e6}]
            dict set figures $corner ft $gmid [expr {[::putsizer::table::atGmId $table ft $gmid $vds] / 1e9}]
        }
    }
    return $figures
}

# Position in the corner list of the least or greatest value; ties keep the
# first.
proc ::putsizer::chardoc::Extreme {which values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        set kept [lindex $values $best]
        if {($which eq "least" && $value < $kept) || ($which eq "greatest" && $value > $kept)} {
            set best $i
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Number formats
# ---------------------------------------------------------------------------
# Significant digits in fixed point from 0.001 to 99999, else exponent form.
proc ::putsizer::chardoc::Number {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    if {$magnitude < -3 || $magnitude > 4} {
        return [format %.*e [expr {$digits - 1}] $value]
    }
    return [format %.*f [expr {max(0, $digits - 1 - $magnitude)}] $value]
}

proc ::putsizer::chardoc::Words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# ---------------------------------------------------------------------------
# Report text
# ---------------------------------------------------------------------------
proc ::putsizer::chardoc::Heading {title mark {over 0}} {
    set rule [string repeat $mark [string length $title]]
    if {$over} {
        return "$rule\n$title\n$rule\n"
    }
    return "$title\n$rule\n"
}

proc ::putsizer::chardoc::ListTable {widths rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row $rows {
        set marker "   * - "
        foreach cell $row {
            lappend lines "$marker$cell"
            set marker "     - "
        }
    }
    return "[join $lines \n]\n"
}

proc ::putsizer::chardoc::Paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc ::putsizer::chardoc::Texts {data folder plotFolder} {
    variable corners
    variable devices
    variable caps
    set notice "generated by putsizer char-report from the tables of $folder, not to be edited by hand"
    set figures [dict create]
    dict for {device row} $devices {
        dict set figures $device [Figures $data $device]
    }
    set lv [lindex [dict keys $devices] 0]
    set hv [lindex [dict keys $devices] 1]
    set parts [list ".. [string toupper [string index $notice 0]][string range $notice 1 end].\n"]

    # title and design
    lappend parts [Heading "SG13G2 device characterisation" = 1]
    lappend parts [Paragraph "The common-source pair of the driver is built from\
        $lv at L [lindex [dict get $data length $lv] 0] um and the cascode from\
        $hv at L [lindex [dict get $data length $hv] 0] um. The figures below\
        are read from the device and resistor tables of one characterisation run,\
        which is named in every table as follows."]
    lappend parts "::\n\n    [dict get $data run]\n"

    # conditions
    lappend parts [Heading "1. Conditions" =]
    lappend parts [Paragraph "Each corner sets the process of the MOS models,\
        the temperature and the supply. The resistor tables use the rppd model\
        named in the last column."]
    set rows [list {Corner Process {Temperature (C)} {Supply (V)} {rppd model}}]
    foreach corner $corners {
        lappend rows [list $corner [Condition $data $corner process] [Condition $data $corner temp_c] \
            [Condition $data $corner vdd_v] [Condition $data $corner res]]
    }
    lappend parts [ListTable {20 20 20 20 20} $rows]

    lappend parts [Paragraph "The finger widths and finger counts of the device\
        tables are listed below. Every corner has the same set of tables."]
    set rows [list {Device {L (um)} {Finger widths (um)} {Finger counts} {Tables per corner}}]
    dict for {device row} $devices {
        set geometries [dict get $data geometries $device]
        set widths [lsort -real -unique [lmap geometry $geometries {lindex $geometry 0}]]
        set counts [lsort -integer -unique [lmap geometry $geometries {lindex $geometry 1}]]
        lappend rows [list "``$device``" [lindex [dict get $data length $device] 0] \
            [Words $widths] [Words $counts] [llength $geometries]]
    }
    lappend parts [ListTable {24 12 24 20 20} $rows]

    lappend parts [Paragraph "The tables of sections 3 and 4 hold a Vgs sweep at\
        each of the Vds points below."]
    set rows [list {Device Corner {Vds points (V)} {Vgs (V)} {Vgs points}}]
    dict for {device row} $devices {
        foreach corner $corners {
            set table [dict get $data tables $device $corner]
            lassign [dict get $figures $device $corner vgs] vgsLeast vgsGreatest
            lappend rows [list "``$device``" $corner [join [::putsizer::table::header $table vds_v] {, }] \
                "[Label $vgsLeast] to [Label $vgsGreatest]" [::putsizer::table::header $table vgs_points]]
        }
    }
    lappend parts [ListTable {24 14 34 16 12} $rows]

    lappend parts [Paragraph "Every capacitance is a whole-device value in which\
        the overlap terms of the model are added to the intrinsic ones, as listed\
        below. The intrinsic terms alone would give a lower Cgg and so a higher fT."]
    set rows [list {Quantity {Sum of model terms}}]
    foreach {name sum} $caps {
        lappend rows [list $name "``$sum``"]
    }
    lappend rows [list "Cdd at 100 MHz" "Im(Ydd) / omega, gate and source held at their bias"]
    lappend rows [list fT "gm / (2 pi Cgg)"]
    lappend parts [ListTable {30 70} $rows]

    lappend parts [Paragraph "PSP reports no gate-bulk overlap, so cgbol is the\
        model's per-finger CGBOV times the finger count. The second drain column\
        comes from an AC analysis at each point of the sweep, because the gate\
        resistance feeds the drain voltage back through gm and adds to the drain\
        admittance a term that no operating-point capacitance holds."]
    lappend parts [Paragraph "The test suite checks the tables at one bias of each\
        device at tt (40 fingers of 2.5 um at Vgs 0.645 V and the second Vds point\
        for sg13_lv_nmos, 40 fingers of 5 um at Vgs 1.05 V and the fourth Vds point\
        for sg13_hv_nmos). fT is compared with the unity crossing of the AC current\
        gain and with f |h21| at 1 GHz, Cgs, Cgd, Cgg and Cdd at 100 MHz with AC\
        Y-parameters at 100 MHz, the sum of drain terms with the drain admittance\
        at Vgs = 0, and gm with a finite difference of the drain current."]

    # rppd
    lappend parts [Heading "2. rppd sheet resistance" =]
    lappend parts [Paragraph "The sheet and end resistance of rppd at each corner\
        are listed below. A resistor of drawn length L and width W, both in um,\
        has R = Rsh L/W + Rend/W."]
    set rows [list {Corner {rppd model} {Rsh (ohm/sq)} {Rend (ohm um)}}]
    foreach corner $corners {
        set sheet [dict get $data sheets $corner]
        lappend rows [list $corner [dict get $sheet res] \
            [Number [dict get $sheet rsh_ohm_sq] 4] [Number [dict get $sheet rend_ohm_um] 4]]
    }
    lappend parts [ListTable {25 25 25 25} $rows]

    # device sections
    set svgs [dict create]
    foreach {section title quantity} {
        3 "gm/ID and current density" idw
        4 "Transit frequency" ft
    } {
        lappend parts [Heading "$section. $title" =]
        set number 0
        dict for {device row} $devices {
            lassign $row short finger fingers
            set figure [dict get $figures $device]
            set table [dict get $data tables $device [lindex $corners 0]]
            incr number
            lappend parts [Heading "$section.$number $device" -]

            set points {}
            set fractions {}
            foreach corner $corners {
                set vds [dict get $figure $corner vds]
                lappend points "$vds V at $corner"
                lappend fractions [format %.2f [expr {$vds / [Condition $data $corner vdd_v]}]]
            }
            set vdsIndex [lindex $row 3]
            set place [lindex {first second third fourth fifth sixth} $vdsIndex]
            if {$place eq ""} {
                set place "number [expr {$vdsIndex + 1}]"
            }
            if {[llength [lsort -unique $fractions]] == 1} {
                set share "[lindex $fractions 0] of the supply at every corner"
            } else {
                set share "[Words $fractions] of the supply"
            }
            set width [::putsizer::table::header $table width_um]
            if {$quantity eq "idw"} {
                lappend parts [Paragraph "The device has $fingers fingers of $finger um\
                    (W $width um) and is biased at the $place Vds point of each\
                    corner, which is [Words $points] ($share). ID/W at each gm/ID is\
                    listed below, on the strong-inversion side of the gm/ID peak."]
                set unit "uA/um"
                set name ${short}_gmid_idw.svg
            } else {
                lappend parts [Paragraph "fT at each gm/ID is listed below for the same\
                    device and Vds points as in section 3.$number."]
                set unit "GHz"
                set name ${short}_ft_gmid.svg
            }

            set rows [list [concat [list "gm/ID (1/V)"] [lmap corner $corners {
                expr {$quantity eq "idw" ? "ID/W at $corner ($unit)" : "fT at $corner ($unit)"}
            }]]]
            foreach gmid [dict get $figure rows] {
                set row [list $gmid]
                foreach corner $corners {
                    lappend row [Number [dict get $figure $corner $quantity $gmid]]
                }
                lappend rows $row
            }
            lappend parts [ListTable {25 25 25 25} $rows]

            set curves {}
            foreach corner $corners {
                set line {}
                foreach point [dict get $figure $corner curve] {
                    lassign $point gmid idw ft
                    if {$quantity eq "idw"} {
                        lappend line $idw $gmid
                    } else {
                        lappend line $gmid $ft
                    }
                }
                lappend curves [list "$corner, Vds [dict get $figure $corner vds] V" $corner $line]
            }
            set geometry "$fingers x $finger um"
            if {$quantity eq "idw"} {
                set svg [Plot "gm/ID against ID/W, $device $geometry" "ID/W (uA/um)" "gm/ID (1/V)" 1 $curves $notice]
                set caption "gm/ID against ID/W of $device, $fingers fingers of $finger um."
            } else {
                set svg [Plot "fT against gm/ID, $device $geometry" "gm/ID (1/V)" "fT (GHz)" 0 $curves $notice]
                set caption "fT against gm/ID of $device, $fingers fingers of $finger um."
            }
            dict set svgs $name $svg
            lappend parts ".. figure:: $plotFolder/$name\n   :width: 90%\n\n   $caption\n"
        }
    }

    # drain capacitance
    lappend parts [Heading "5. Drain capacitance" =]
    lappend parts [Paragraph "The drain capacitance per um of width at gm/ID 10\
        and the Vds points of sections 3 and 4 is listed below, from the sum of\
        model terms and from the drain admittance at 100 MHz."]
    set rows [list {Device Corner {Cdd (fF/um)} {Cdd at 100 MHz (fF/um)} {Ratio}}]
    dict for {device row} $devices {
        set figure [dict get $figures $device]
        set gmid [dict get $figure reference]
        foreach corner $corners {
            set table [dict get $data tables $device $corner]
            set vds [dict get $figure $corner vds]
            set sum [expr {[::putsizer::table::atGmId $table cdd_w $gmid $vds] * 1e15}]
            set admittance [expr {[::putsizer::table::atGmId $table cdd_ac_w $gmid $vds] * 1e15}]
            dict set figures $device $corner drain [list $sum $admittance]
            lappend rows [list "``$device``" $corner [Number $sum] [Number $admittance] \
                [format %.2f [expr {$admittance / $sum}]]]
        }
    }
    lappend parts [ListTable {24 16 20 24 16} $rows]

    # computed observations
    lappend parts [Heading "6. Observations" =]
    dict for {device row} $devices {
        set figure [dict get $figures $device]
        set gmid [dict get $figure reference]
        set fts [lmap corner $corners {dict get $figure $corner ft $gmid}]
        set idws [lmap corner $corners {dict get $figure $corner idw $gmid}]
        set slow [Extreme least $fts]
        set fast [Extreme greatest $fts]
        set thin [Extreme least $idws]
        lappend parts [Paragraph [format "At gm/ID %s, fT of %s is least at %s (%s GHz) and\
            greatest at %s (%s GHz). ID/W at that gm/ID is least at %s (%s uA/um)." \
            $gmid $device \
            [lindex $corners $slow] [Number [lindex $fts $slow]] \
            [lindex $corners $fast] [Number [lindex $fts $fast]] \
            [lindex $corners $thin] [Number [lindex $idws $thin]]]]
        set peaks [lmap corner $corners {dict get $figure $corner peak}]
        set lowest [Extreme least $peaks]
        lappend parts [Paragraph [format "The gm/ID peak of %s at its Vds point is lowest at %s (%s),\
            so the rows of sections 3 and 4 end at %s." \
            $device [lindex $corners $lowest] [Number [lindex $peaks $lowest]] \
            [lindex [dict get $figure rows] end]]]
        set ratios [lmap corner $corners {
            lassign [dict get $figures $device $corner drain] sum admittance
            expr {$admittance / $sum}
        }]
        set most [Extreme greatest $ratios]
        lappend parts [Paragraph [format "At gm/ID %2\$s the drain admittance of %1\$s gives up to\
            %3\$.2f times the sum of model terms (%4\$s)." \
            $device $gmid [lindex $ratios $most] [lindex $corners $most]]]
    }
    set sheets [lmap corner $corners {dict get $data sheets $corner rsh_ohm_sq}]
    set high [Extreme greatest $sheets]
    set low [Extreme least $sheets]
    lappend parts [Paragraph [format "The rppd sheet resistance is greatest at %s (%s ohm/sq)\
        and least at %s (%s ohm/sq)." \
        [lindex $corners $high] [Number [lindex $sheets $high] 4] \
        [lindex $corners $low] [Number [lindex $sheets $low] 4]]]

    return [dict merge [dict create rst [join $parts \n]] $svgs]
}

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
# Tick step of 1, 2 or 5 times a power of ten for about six divisions.
proc ::putsizer::chardoc::Step {span} {
    set raw [expr {$span / 6.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} {
            return [expr {$factor * $power}]
        }
    }
}

proc ::putsizer::chardoc::Label {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

proc ::putsizer::chardoc::Escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

# Every stroked element sets stroke-opacity, because ImageMagick's own SVG
# renderer starts from an opacity of 0 and ignores the value on a group.
proc ::putsizer::chardoc::Plot {title xLabel yLabel logX curves notice} {
    variable colours
    set width  680
    set height 420
    set left   70
    set right  470
    set top    40
    set bottom 360

    # axis spans
    set xs {}
    set ys {}
    foreach curve $curves {
        foreach {x y} [lindex $curve 2] {
            lappend xs $x
            lappend ys $y
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    if {$logX} {
        set xLow [expr {floor(log10([lindex $xs 0]))}]
        set xHigh [expr {ceil(log10([lindex $xs end]))}]
        if {$xHigh <= $xLow} {
            set xHigh [expr {$xLow + 1}]
        }
        set xStep 1.0
    } else {
        set xStep [Step [lindex $xs end]]
        set xLow 0.0
        set xHigh [expr {ceil([lindex $xs end] / $xStep) * $xStep}]
    }
    set yStep [Step [lindex $ys end]]
    set yLow 0.0
    set yHigh [expr {ceil([lindex $ys end] / $yStep) * $yStep}]

    set toX [list apply {{left right low high log x} {
        if {$log} {
            set x [expr {log10($x)}]
        }
        format %.1f [expr {$left + ($right - $left) * ($x - $low) / ($high - $low)}]
    }} $left $right $xLow $xHigh $logX]
    set toY [list apply {{top bottom low high y} {
        format %.1f [expr {$bottom - ($bottom - $top) * ($y - $low) / ($high - $low)}]
    }} $top $bottom $yLow $yHigh]

    set lines [list "<!-- $notice -->"]
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines "<text x=\"[expr {($left + $right) / 2}]\" y=\"24\" text-anchor=\"middle\"\
        font-size=\"14\">[Escape $title]</text>"

    # grid and ticks
    set grid {}
    set labels {}
    if {$logX} {
        for {set decade [expr {int($xLow)}]} {$decade <= int($xHigh)} {incr decade} {
            set value [expr {10.0 ** $decade}]
            set x [{*}$toX $value]
            lappend grid "M$x $top V$bottom"
            set text [expr {$decade >= -3 && $decade <= 3 ? [Label $value] : "1e$decade"}]
            lappend labels "<text x=\"$x\" y=\"[expr {$bottom + 18}]\" text-anchor=\"middle\">$text</text>"
            if {$decade < int($xHigh)} {
                for {set factor 2} {$factor < 10} {incr factor} {
                    lappend minor "M[{*}$toX [expr {$factor * $value}]] $top V$bottom"
                }
            }
        }
    } else {
        for {set value $xLow} {$value <= $xHigh + 0.5 * $xStep} {set value [expr {$value + $xStep}]} {
            set x [{*}$toX $value]
            lappend grid "M$x $top V$bottom"
            lappend labels "<text x=\"$x\" y=\"[expr {$bottom + 18}]\" text-anchor=\"middle\">[Label $value]</text>"
        }
    }
    for {set value $yLow} {$value <= $yHigh + 0.5 * $yStep} {set value [expr {$value + $yStep}]} {
        set y [{*}$toY $value]
        lappend grid "M$left $y H$right"
        lappend labels "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[Label $value]</text>"
    }
    if {[info exists minor]} {
        lappend lines "<path d=\"[join $minor { }]\" stroke=\"#eeeeee\" stroke-opacity=\"1\" fill=\"none\"/>"
    }
    lappend lines "<path d=\"[join $grid { }]\" stroke=\"#cccccc\" stroke-opacity=\"1\" fill=\"none\"/>"
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\"\
        height=\"[expr {$bottom - $top}]\" fill=\"none\" stroke=\"black\" stroke-opacity=\"1\"/>"
    lappend lines {*}$labels

    # axis titles
    lappend lines "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$bottom + 40}]\"\
        text-anchor=\"middle\">[Escape $xLabel]</text>"
    set middle [expr {($top + $bottom) / 2}]
    lappend lines "<text x=\"22\" y=\"$middle\" text-anchor=\"middle\"\
        transform=\"rotate(-90 22 $middle)\">[Escape $yLabel]</text>"

    # curves and legend
    set entry 0
    foreach curve $curves {
        lassign $curve label corner points
        set colour [dict get $colours $corner]
        set path {}
        foreach {x y} $points {
            lappend path "[{*}$toX $x],[{*}$toY $y]"
        }
        lappend lines "<polyline points=\"[join $path { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"2\" stroke-opacity=\"1\"/>"
        set y [expr {$top + 16 + 22 * $entry}]
        lappend lines "<line x1=\"[expr {$right + 16}]\" y1=\"$y\" x2=\"[expr {$right + 40}]\" y2=\"$y\"\
            stroke=\"$colour\" stroke-width=\"2\" stroke-opacity=\"1\"/>"
        lappend lines "<text x=\"[expr {$right + 46}]\" y=\"[expr {$y + 4}]\">[Escape $label]</text>"
        incr entry
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}
