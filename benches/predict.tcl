# ---------------------------------------------------------------------------
# predict.tcl  predicted CS operating point against ngspice
# ---------------------------------------------------------------------------
namespace eval ::predict {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # quantity  column of the predictions  figure
    variable quantities {
        gm   cs_gm_s   gm_err_pct
        cgd  cs_cgd_f  cgd_err_pct
        id   cs_id_a   id_err_pct
    }
    variable cell   driver_core
    variable gates  {p inp n inn}
    variable saved  {gm ids cgd cgdol}
    variable needed {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
}
lappend auto_path [file join $::predict::root tcl]
package require putsizer

# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------
# The column names are the comment line that starts with "corner". Every
# row is checked, so a garbled file fails at every corner.
proc ::predict::predictions {path corner} {
    variable quantities
    set names {}
    set rows [dict create]
    foreach {number words} [::putsizer::records [::putsizer::readText $path]] {
        if {[string index [lindex $words 0] 0] eq "#"} {
            set comment [regexp -all -inline {\S+} [string trimleft [join $words] #]]
            if {[lindex $comment 0] eq "corner"} {
                set names $comment
            }
            continue
        }
        if {[llength $names] == 0} {
            error "$path:$number: row before the column line"
        }
        if {[llength $words] != [llength $names]} {
            error "$path:$number: [llength $words] values for [llength $names] columns"
        }
        set name [lindex $words 0]
        if {[dict exists $rows $name]} {
            error "$path:$number: a second row for corner '$name'"
        }
        foreach column [lrange $names 1 end] word [lrange $words 1 end] {
            if {![::putsizer::isNumber $word]} {
                error "$path:$number: $column '$word' is no number"
            }
        }
        dict set rows $name [lrange $words 1 end]
    }

    if {[llength $names] == 0} {
        error "$path holds no column line"
    }
    if {![dict exists $rows $corner]} {
        error "$path has no row for corner '$corner'"
    }

    set values [dict get $rows $corner]
    set predicted [dict create]

    # scan reads 010 as ten, where expr would read it as octal
    foreach {quantity column figure} $quantities {
        set index [lsearch -exact [lrange $names 1 end] $column]
        if {$index < 0} {
            error "$path has no column $column"
        }
        dict set predicted $quantity [scan [lindex $values $index] %g]
    }
    return $predicted
}

# ---------------------------------------------------------------------------
# CS devices
# ---------------------------------------------------------------------------
# The CS devices are the sg13_lv_nmos instances of the top cell with their
# gate on inp or inn: one for each side in the schematic, one for each
# finger in the extracted netlist. Extracted nets carry a suffix after a double
# underscore (inp__label2xt26), so a gate matches NET or NET__*.
proc ::predict::devices {text} {
    variable cell
    variable gates
    set lines {}
    foreach line [split [string tolower $text] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set sides [dict create p {} n {}]
    set found 0
    set inside 0
    foreach line $lines {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $cell}]
                incr found $inside
            }
            .ends {
                set inside 0
            }
            x* {
                if {!$inside} {
                    continue
                }
                set first [lsearch -glob $words *=*]
                set model [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]
                set nets [lrange $words 1 [expr {$first < 0 ? "end-1" : $first - 2}]]
                if {$model ne "sg13_lv_nmos" || [llength $nets] != 4} {
                    continue
                }
                regsub {__.*$} [lindex $nets 1] {} gate
                dict for {side net} $gates {
                    if {$gate eq $net} {
                        dict lappend sides $side [lindex $words 0]
                    }
                }
            }
        }
    }

    if {$found == 0} {
        error "the netlist holds no subcircuit $cell"
    }
    dict for {side net} $gates {
        if {[llength [dict get $sides $side]] == 0} {
            error "no CS device found in $cell: no sg13_lv_nmos has its gate on $net"
        }
    }
    return $sides
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
proc ::predict::vector {instance name} {
    return "@n.xdut.$instance.nsg13_lv_nmos\[$name\]"
}

# The header comes after the bench values, so the corner's values win. The
# core biases itself from its pins at the tool's codes, the drains sit at
# vdd as behind the bench's balun, and the inputs take their DC level from
# the core's own feed resistors.
proc ::predict::deck {corner header include netlist sides} {
    variable cell
    variable saved
    set lines [list \
        "* predict  CS operating point of $cell at $corner" \
        ".include $include" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "Vdd   vdd  0    {vdd}" \
        "Ven   en   0    {vdd}" \
        "Vlin3 lin3 0    {vdd*lin_b3}" \
        "Vlin2 lin2 0    {vdd*lin_b2}" \
        "Vlin1 lin1 0    {vdd*lin_b1}" \
        "Vlin0 lin0 0    {vdd*lin_b0}" \
        "Vcas2 cas2 0    {vdd*cas_b2}" \
        "Vcas1 cas1 0    {vdd*cas_b1}" \
        "Vcas0 cas0 0    {vdd*cas_b0}" \
        "Vop   outp vdd  0" \
        "Von   outn vdd  0" \
        "Xdut  inp  inn  outp outn vdd  0    en   lin3 lin2 lin1 lin0 cas2 cas1 cas0 $cell" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op"]
    dict for {side instances} $sides {
        foreach instance $instances {
            lappend lines "print [join [lmap name $saved {vector $instance $name}]]"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
proc ::predict::simulate {folder text} {
    ::putsizer::runner::startup $folder
    set channel [open [file join $folder predict.sp] w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b predict.sp 2>@1} output]
    cd $here
    set log [file join $folder predict.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel

    if {[catch {::putsizer::runner::check $folder $output {}} message]} {
        error "$message, see $log"
    }
    if {$failed} {
        error "ngspice failed, see $log"
    }
    return $output
}

# Cgd is the PSP intrinsic term plus the drain overlap, as in the device
# tables of the sizing tool.
proc ::predict::simulated {output sides} {
    variable saved
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(@\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set printed $name $value
        }
    }

    set sums [dict create]
    dict for {side instances} $sides {
        dict set sums $side [dict create gm 0.0 cgd 0.0 id 0.0]
        foreach instance $instances {
            foreach name $saved {
                set vector [vector $instance $name]
                if {![dict exists $printed $vector]} {
                    error "ngspice printed no $vector"
                }
                set word [dict get $printed $vector]
                if {![::putsizer::isNumber $word]} {
                    error "$vector '$word' is no number"
                }
                set reading($name) [scan $word %g]
            }
            dict with sums $side {
                set gm  [expr {$gm + $reading(gm)}]
                set cgd [expr {$cgd + $reading(cgd) + $reading(cgdol)}]
                set id  [expr {$id + $reading(ids)}]
            }
        }
    }
    return $sums
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
proc ::predict::errorPercent {predicted simulated} {
    if {$simulated <= 0} {
        error "simulated value [format %.4g $simulated] is not positive, so no relative error"
    }
    return [expr {100.0 * abs($predicted / $simulated - 1.0)}]
}

# The largest error over both sides, for each quantity.
proc ::predict::figures {predicted sums} {
    variable quantities
    set figures [dict create]
    foreach {quantity column figure} $quantities {
        set worst 0.0
        dict for {side values} $sums {
            if {[catch {errorPercent [dict get $predicted $quantity] [dict get $values $quantity]} percent]} {
                error "side $side $quantity: $percent"
            }
            set worst [expr {max($worst, $percent)}]
        }
        dict set figures $figure $worst
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The command starts in the project root, so build/ is taken from there.
proc ::predict::main {} {
    global env
    variable needed
    variable quantities
    foreach name $needed {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set base [file join [pwd] build base]
    set include [file join $base bench.inc]
    if {![file isfile $include]} {
        error "$include: file missing"
    }

    set predicted [predictions [file join $base predictions] $corner]
    set sides [devices [::putsizer::readText $env(SIGNOFF_NETLIST)]]
    set text [deck $corner $env(SIGNOFF_HEADER) $include $env(SIGNOFF_NETLIST) $sides]
    set sums [simulated [simulate $env(SIGNOFF_DIR) $text] $sides]
    set figures [figures $predicted $sums]

    puts "corner $corner, $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
    puts [format "%-5s %-9s %-12s %-12s %s" side quantity predicted simulated "error %"]
    dict for {side instances} $sides {
        foreach {quantity column figure} $quantities {
            set value [dict get $sums $side $quantity]
            set estimate [dict get $predicted $quantity]
            puts [format "%-5s %-9s %-12.5g %-12.5g %.3f" $side $quantity $estimate $value \
                [errorPercent $estimate $value]]
        }
        puts "side $side CS devices ([llength $instances]): [join $instances]"
    }
    dict for {figure value} $figures {
        puts [format "%s = %.3f" $figure $value]
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::predict::main} message]} {
        puts stderr "predict: $message"
        exit 1
    }
}
