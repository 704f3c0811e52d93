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
proc ::putsizer::neutralise::Least {rows} {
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
    return $best
}

proc ::putsizer::neutralise::pick {rows} {
    set best [Least $rows]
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
# Search
# ---------------------------------------------------------------------------
# Rows are dicts of ratio, corner, s12 and kmin. The table holds each ratio
# of the list that has run as {ratio s12 kmin corners}, the greatest |S12|
# and least K over the corners it has run at.
proc ::putsizer::neutralise::Table {rows ratios} {
    set table {}
    foreach ratio $ratios {
        set s12 {}
        set kmin {}
        set run {}
        foreach row $rows {
            if {[dict get $row ratio] != $ratio} {
                continue
            }
            foreach key {s12 kmin} {
                if {![::putsizer::isNumber [dict get $row $key]]} {
                    error "neutralisation run at [dict get $row corner] holds '[dict get $row $key]' for $key, no number"
                }
            }
            lappend run [dict get $row corner]
            if {$s12 eq {} || [dict get $row s12] > $s12} {
                set s12 [dict get $row s12]
            }
            if {$kmin eq {} || [dict get $row kmin] < $kmin} {
                set kmin [dict get $row kmin]
            }
        }
        if {$s12 ne {}} {
            lappend table [list $ratio $s12 $kmin $run]
        }
    }
    return $table
}

# evaluate is a command prefix called with a list of ratios and a list of
# corners that returns the rows of those runs. Every ratio runs at the
# first corner, and those whose K stays above 1 there run at the others,
# least |S12| first. A ratio's greatest |S12| is never below its first
# corner's, so the sweep stops at the first ratio whose |S12| there exceeds
# the least greatest |S12| found so far.
proc ::putsizer::neutralise::search {ratios corners evaluate} {
    set first [lindex $corners 0]
    set rows [{*}$evaluate $ratios [list $first]]
    set runs [llength $ratios]
    set screened [Table $rows $ratios]
    foreach ratio $ratios {
        if {[lsearch -exact -index 0 $screened $ratio] < 0} {
            error "neutralisation ratio $ratio has no run at $first"
        }
    }
    set order {}
    foreach row $screened {
        if {[lindex $row 2] > 1.0} {
            lappend order $row
        }
    }
    set order [lsort -real -index 1 $order]

    set best {}
    set confirmed {}
    foreach row $order {
        lassign $row ratio s12
        if {$best ne {} && $s12 > [lindex $best 1]} {
            break
        }
        lappend rows {*}[{*}$evaluate [list $ratio] [lrange $corners 1 end]]
        incr runs [expr {[llength $corners] - 1}]
        lappend confirmed $ratio
        set complete [Table $rows [lsort -real $confirmed]]
        foreach entry $complete {
            set missing [lmap corner $corners {expr {$corner in [lindex $entry 3] ? [continue] : $corner}}]
            if {[llength $missing] > 0} {
                error "neutralisation ratio [lindex $entry 0] has no run at [join $missing {, }]"
            }
        }
        set best [Least $complete]
    }
    return [dict create best [pick [Table $rows [lsort -real $confirmed]]] rows $rows \
        table [Table $rows $ratios] runs $runs]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
proc ::putsizer::neutralise::Evaluate {contextVariable ratios names} {
    upvar #0 $contextVariable context
    set ::putsizer::neutralise::rows {}
    set corners [lmap corner [dict get $context corners] {
        expr {[dict get $corner name] in $names ? $corner : [continue]}
    }]
    set folder [file join [dict get $context folder] sweep]
    set jobs [Jobs $folder [dict get $context bench] [dict get $context preset] [dict get $context sizing] \
        $corners [dict get $context parameters] $ratios [dict get $context cgd] [dict get $context plate] \
        ::putsizer::neutralise::rows]
    ::putsizer::runner::run [file join $folder runs] $jobs {*}[dict get $context options]
    return $::putsizer::neutralise::rows
}

# The CS Cgd is read from the operating point at tt, with the cap at the
# ratio the tables give, and the ratios are taken of it. The Cgd of the
# other corners is read from the sweep's own runs.
proc ::putsizer::neutralise::run {preset build limitsPath lefPath benchPath args} {
    variable corners
    set start [::putsizer::linearize::cpuSeconds]
    set build [file normalize $build]
    set sizing [::putsizer::writer::readResult [file join $build swept.tcl] swept]
    set bench [::putsizer::readText $benchPath]
    set plate [PlateCapacitance $lefPath]
    set cornerList [::putsizer::corners::named $limitsPath $corners]
    set parameters [::putsizer::corners::parameters $limitsPath]
    set folder [file join $build neutralise]
    file delete -force $folder

    # Cgd at tt
    set ::putsizer::neutralise::rows {}
    set typical [lmap corner $cornerList {expr {[dict get $corner name] eq "tt" ? $corner : [continue]}}]
    set jobs [Jobs [file join $folder op] $bench $preset $sizing $typical $parameters 1.00 \
        [dict get $sizing corners tt cgd] $plate ::putsizer::neutralise::rows]
    ::putsizer::runner::run [file join $folder op runs] $jobs {*}$args
    set cgd [dict get [lindex $::putsizer::neutralise::rows 0] cgd]

    # sweep
    set ::putsizer::neutralise::context [dict create folder $folder bench $bench preset $preset \
        sizing $sizing corners $cornerList parameters $parameters cgd $cgd plate $plate options $args]
    set found [search [ratios] $corners [list ::putsizer::neutralise::Evaluate ::putsizer::neutralise::context]]
    set cgds [dict create tt $cgd]
    foreach row [dict get $found rows] {
        if {[dict get $row corner] ne "tt"} {
            dict set cgds [dict get $row corner] [dict get $row cgd]
        }
    }
    lassign [dict get $found best] ratio s12 kmin
    set side [::putsizer::writer::CmimSide [expr {$ratio * $cgd}]]
    return [dict create ratio $ratio cgd $cgd cgd_corners $cgds s12 $s12 kmin $kmin \
        plate [PlateFarad $plate $side] table [dict get $found table] runs [expr {[dict get $found runs] + [llength $jobs]}] \
        cpu [expr {[::putsizer::linearize::cpuSeconds] - $start}]]
}
