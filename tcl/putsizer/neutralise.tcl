# ---------------------------------------------------------------------------
# neutralise.tcl  neutralisation ratio from an .sp sweep of the core
# ---------------------------------------------------------------------------
namespace eval ::putsizer::neutralise {
    namespace export ratios pick run

    # Cn over the typical Cgd, by count
    variable least  0.4
    variable step   0.1
    variable count  11

    variable corners {tt ss_hot ff_cold}

    # layer under the bottom plate of cap_cmim
    variable bottomLayer Metal5

    # diffusion between CS fingers as the kit's generator draws it, um
    variable diffusion 0.19
}

proc ::putsizer::neutralise::ratios {} {
    variable least
    variable step
    variable count
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.2f [expr {$least + $index * $step}]]
    }
    return $values
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
# Rows are {ratio s12 kmin}, s12 the greatest |S12| at the carrier over the
# corners and kmin the least K of every sweep. Of the ratios whose K stays
# above 1 the one of least |S12| is kept, the first of equal ones.
proc ::putsizer::neutralise::pick {rows} {
    set best {}
    foreach row $rows {
        lassign $row ratio s12 kmin
        foreach value [list $ratio $s12 $kmin] {
            if {![::putsizer::isNumber $value]} {
                error "neutralisation row '$row' holds '$value', no number"
            }
        }
        if {$kmin <= 1.0} {
            continue
        }
        if {$best eq {} || $s12 < [lindex $best 1]} {
            set best [list $ratio $s12 $kmin]
        }
    }
    if {$best eq {}} {
        error "no neutralisation ratio keeps K above 1 at every corner and linearizer end code"
    }
    return $best
}

# ---------------------------------------------------------------------------
# Bottom plate
# ---------------------------------------------------------------------------
# Area and edge capacitance of the bottom-plate layer to the substrate, in
# farad per um2 and per um, from the technology LEF (pF units there).
proc ::putsizer::neutralise::PlateCapacitance {lef} {
    variable bottomLayer
    set text [::putsizer::readText $lef]
    if {![regexp "LAYER $bottomLayer\\s(.*?)END $bottomLayer" $text -> block]} {
        error "$lef: no LAYER $bottomLayer"
    }
    if {![regexp {CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;} $block -> area]
            || ![regexp {EDGECAPACITANCE\s+(\S+)\s*;} $block -> edge]} {
        error "$lef: $bottomLayer has no CAPACITANCE CPERSQDIST and EDGECAPACITANCE"
    }
    foreach value [list $area $edge] {
        if {![::putsizer::isNumber $value] || $value <= 0} {
            error "$lef: $bottomLayer capacitance '$value' is no positive number"
        }
    }
    return [list [expr {$area * 1e-12}] [expr {$edge * 1e-12}]]
}

proc ::putsizer::neutralise::PlateFarad {plate side} {
    lassign $plate area edge
    return [expr {$area * $side * $side + 4.0 * $edge * $side}]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
proc ::putsizer::neutralise::Head {corner} {
    set models [::putsizer::char::Models]
    set process [dict get $corner process]
    return [list \
        "* neutralisation sweep at [dict get $corner name]" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]"]
}

# A bench deck for the tool's own runs: the include pointed at the
# candidate's files, the corner's models and core before the body, and the
# corner's supply and passive values set after the bench's defaults line.
proc ::putsizer::neutralise::Bench {bench corner parameters include core} {
    set lines [split [string map [list {$ROOT/build/base/bench.inc} $include] $bench] \n]
    set settings [list "vdd = [dict get $corner vdd]"]
    dict for {key value} $parameters {
        lappend settings "$key = $value"
    }
    set result [list [lindex $lines 0] {*}[Head $corner] ".include $core"]
    set found 0
    foreach line [lrange $lines 1 end] {
        lappend result $line
        if {!$found && [string match ".param vdd = *" $line]} {
            set found 1
            lappend result ".param [join $settings {  }]"
        }
    }
    if {!$found} {
        error "the bench has no '.param vdd = ...' defaults line for the corner's values to follow"
    }
    return $result
}

proc ::putsizer::neutralise::Deck {bench corner parameters include core fingers} {
    set result {}
    set seen 0
    foreach line [Bench $bench $corner $parameters $include $core] {
        lappend result $line
        if {$line eq "op" && !$seen} {
            set seen 1
            lappend result "let cgd_total = [CgdExpression $fingers]" \
                {echo "cgd_total = $&cgd_total"}
        }
    }
    if {!$seen} {
        error "the sp bench runs no op"
    }
    return "[join $result \n]\n"
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------
# The CS pair as the layout draws it and extraction reports it: a device a
# finger in the kit's post-layout form. Its Cgd is about 13 % above that of
# the schematic's multi-finger device, which would leave the extracted core
# under-neutralised, so the ratio is taken against it.
proc ::putsizer::neutralise::DrawnPair {sizes} {
    variable diffusion
    set fingers [dict get $sizes cs_ng]
    set finger [expr {[dict get $sizes cs_w] / $fingers}]
    set area [format %.4gp [expr {$finger * $diffusion}]]
    set perimeter [format %.4gu [expr {$finger + 2.0 * $diffusion}]]
    set lines {}
    foreach {name drain gate} {XMcsp xp inp XMcsn xn inn} {
        for {set index 1} {$index <= $fingers} {incr index} {
            lappend lines [format "%s_%d %s %s vss vss sg13_lv_nmos w=%gu l=%su ng=1 ad=%s as=%s pd=%s ps=%s pre_layout=0" \
                $name $index $drain $gate $finger [dict get $sizes cs_l] $area $area $perimeter $perimeter]
        }
    }
    return $lines
}

proc ::putsizer::neutralise::CgdExpression {fingers} {
    set terms {}
    for {set index 1} {$index <= $fingers} {incr index} {
        set device @n.xdut.xmcsp_$index.nsg13_lv_nmos
        lappend terms "$device\[cgd\]" "$device\[cgdol\]"
    }
    return [join $terms " + "]
}

# Core schematic of one ratio with the bottom-plate capacitance of each
# neutralisation cap on its interstage node, and the bench include
proc ::putsizer::neutralise::Candidate {folder preset sizing ratio cgd plate} {
    set sizes [::putsizer::writer::sizes $preset $sizing [dict create ratio $ratio cgd $cgd]]
    set farad [PlateFarad $plate [dict get $sizes cn_w]]
    set core {}
    foreach line [split [::putsizer::writer::Core $sizes [::putsizer::writer::BiasDevices $sizing]] \n] {
        if {[regexp {^XMcs[pn]\s} $line]} {
            continue
        }
        if {[string match ".ends*" $line]} {
            lappend core {*}[DrawnPair $sizes] \
                [format "Cbpp   xp   vss  %.4g" $farad] [format "Cbpn   xn   vss  %.4g" $farad]
        }
        lappend core $line
    }
    set core [join $core \n]
    set match [::putsizer::writer::match $preset $sizing $sizes]
    file mkdir $folder
    set corePath [file join $folder core.spice]
    set includePath [file join $folder bench.inc]
    ::putsizer::writer::Put $corePath $core
    ::putsizer::writer::Put $includePath [::putsizer::writer::Params bench.inc $match]
    return [list $includePath $corePath $farad]
}

proc ::putsizer::neutralise::Done {ratio corner rowsVariable folder} {
    upvar #0 $rowsVariable rows
    set output [::putsizer::readText [file join $folder run.out]]
    if {![regexp -line {^cgd_total = (\S+)} $output -> cgd] || ![::putsizer::isNumber $cgd]} {
        error "the run printed no Cgd of the CS device"
    }
    set kmin {}
    foreach name $::putsizer::sparam::sweeps {
        foreach row [::putsizer::sparam::read [file join $folder $name.dat] 4] {
            set k [::putsizer::sparam::rollett {*}[lindex $row 1]]
            if {$kmin eq {} || $k < $kmin} {
                set kmin $k
            }
        }
    }
    set carrier [::putsizer::sparam::read [file join $folder sp_carrier.dat] 4]
    set s12 [::putsizer::sparam::Abs [lindex $carrier 0 1 2]]
    lappend rows [dict create ratio $ratio corner $corner cgd $cgd s12 $s12 kmin $kmin]
}

proc ::putsizer::neutralise::Jobs {folder bench preset sizing corners parameters ratios cgd plate rowsVariable} {
    set jobs {}
    foreach ratio $ratios {
        lassign [Candidate [file join $folder candidate_$ratio] $preset $sizing $ratio $cgd $plate] include core
        foreach corner $corners {
            set name [dict get $corner name]
            lappend jobs [dict create name ${name}_$ratio \
                deck [Deck $bench $corner [dict get $parameters $name] $include $core [dict get $sizing fingers]] \
                rows {sp_carrier.dat 1} \
                done [list ::putsizer::neutralise::Done $ratio $name $rowsVariable]]
        }
    }
    return $jobs
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The CS Cgd is read from the operating point at each corner, with the cap
# at the ratio the tables give. The sweep then runs every ratio of the
# typical Cgd at every corner.
proc ::putsizer::neutralise::run {preset build limitsPath lefPath benchPath args} {
    variable corners
    set build [file normalize $build]
    set sizing [::putsizer::writer::readResult [file join $build swept.tcl] swept]
    set bench [::putsizer::readText $benchPath]
    set plate [PlateCapacitance $lefPath]
    set cornerList [::putsizer::corners::named $limitsPath $corners]
    set parameters [::putsizer::corners::parameters $limitsPath]
    set folder [file join $build neutralise]
    file delete -force $folder

    # Cgd at each corner
    set ::putsizer::neutralise::rows {}
    set estimate [dict get $sizing corners tt cgd]
    set jobs [Jobs [file join $folder op] $bench $preset $sizing $cornerList $parameters 1.00 $estimate $plate \
        ::putsizer::neutralise::rows]
    ::putsizer::runner::run [file join $folder op runs] $jobs {*}$args
    set cgds [dict create]
    foreach row $::putsizer::neutralise::rows {
        dict set cgds [dict get $row corner] [dict get $row cgd]
    }
    set cgd [dict get $cgds tt]

    # sweep
    set ::putsizer::neutralise::rows {}
    set jobs [Jobs [file join $folder sweep] $bench $preset $sizing $cornerList $parameters [ratios] $cgd $plate \
        ::putsizer::neutralise::rows]
    ::putsizer::runner::run [file join $folder sweep runs] $jobs {*}$args
    set table {}
    foreach ratio [ratios] {
        set s12 {}
        set kmin {}
        foreach row $::putsizer::neutralise::rows {
            if {[dict get $row ratio] != $ratio} {
                continue
            }
            if {$s12 eq {} || [dict get $row s12] > $s12} {
                set s12 [dict get $row s12]
            }
            if {$kmin eq {} || [dict get $row kmin] < $kmin} {
                set kmin [dict get $row kmin]
            }
        }
        lappend table [list $ratio $s12 $kmin]
    }
    lassign [pick $table] ratio s12 kmin
    set side [::putsizer::writer::CmimSide [expr {$ratio * $cgd}]]
    return [dict create ratio $ratio cgd $cgd cgd_corners $cgds s12 $s12 kmin $kmin \
        plate [PlateFarad $plate $side] table $table runs [expr {[llength [ratios]] * [llength $corners] + [llength $corners]}]]
}
