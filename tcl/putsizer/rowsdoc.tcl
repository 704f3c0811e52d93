# ---------------------------------------------------------------------------
# rowsdoc.tcl  specification rows on the schematic netlist
# ---------------------------------------------------------------------------
namespace eval ::putsizer::rowsdoc {
    namespace export benches limits values judge text write
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# Names of the [[bench]] tables of a sign-off configuration
proc ::putsizer::rowsdoc::benches {path} {
    set names {}
    set inside 0
    foreach line [split [::putsizer::readText $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> table]} {
            set inside [expr {$line eq {[[bench]]}}]
            continue
        }
        if {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path names no bench"
    }
    return $names
}

# Every [[spec]] row of a limits file as {name {figure min max unit stretch about}}
proc ::putsizer::rowsdoc::limits {path} {
    set rows [dict create]
    set table {}
    set inside 0
    foreach line [concat [split [::putsizer::readText $path] \n] {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line]} {
            if {$inside} {
                if {![dict exists $table name] || ![dict exists $table figure]} {
                    error "$path: a spec row without a name or figure"
                }
                dict set rows [dict get $table name] $table
            }
            set inside [expr {$line eq {[[spec]]}}]
            set table {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        regexp {^"(.*)"$} $value -> value
        dict set table $key $value
    }
    return $rows
}

# The values.csv of a simulation as a list of {row where value unit netlist}
proc ::putsizer::rowsdoc::values {path} {
    set lines [split [string trim [::putsizer::readText $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the first line is not the column line of a values file"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        if {![::putsizer::isNumber [lindex $fields 2]]} {
            error "$path: '[lindex $fields 2]' of [lindex $fields 0] is no number"
        }
        lappend result $fields
    }
    return $result
}

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
# The worst value of each row against its limit, as rows of
# {name limit worst unit where status}. Rows without a value are not
# measured.
proc ::putsizer::rowsdoc::judge {limits values} {
    set result {}
    dict for {name row} $limits {
        set worst {}
        foreach value $values {
            lassign $value found where number
            if {$found ne $name} {
                continue
            }
            if {[dict exists $row min]} {
                set better [expr {$worst eq {} || $number < [lindex $worst 0]}]
            } else {
                set better [expr {$worst eq {} || $number > [lindex $worst 0]}]
            }
            if {$better} {
                set worst [list $number $where]
            }
        }
        if {[dict exists $row min]} {
            set limit "at least [dict get $row min]"
        } elseif {[dict exists $row max]} {
            set limit "at most [dict get $row max]"
        } else {
            error "spec row $name has neither min nor max"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        if {$worst eq {}} {
            set status "not measured"
            set worst {{} {}}
        } else {
            set number [lindex $worst 0]
            if {[dict exists $row min]} {
                set met [expr {$number >= [dict get $row min]}]
            } else {
                set met [expr {$number <= [dict get $row max]}]
            }
            set status [expr {$met ? "met" : "missed"}]
        }
        if {$stretch} {
            append status " (stretch)"
        }
        lappend result [list $name $limit {*}$worst $unit $status]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc ::putsizer::rowsdoc::Cell {text} {
    return [expr {$text eq "" ? "-" : $text}]
}

proc ::putsizer::rowsdoc::text {judged benches stamp} {
    set lines [list \
        ".. schematic_rows.rst  generated by putsizer schematic-rows, do not edit" "" \
        "===========================" \
        "Rows on the schematic" \
        "===========================" "" \
        "Every bench of the sign-off configuration ([join $benches {, }]) ran on" \
        "the schematic netlist at the three corners, without mismatch samples," \
        "as ``signoff sim signoff/driver.toml BENCH --schematic``. Each row is" \
        "listed below with its worst value over the corners." "" \
        "The run that made this page: $stamp." "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 24 18 16 10 14 18" "" \
        "   * - Row" "     - Limit" "     - Worst" "     - Unit" "     - Corner" "     - Status"]
    foreach row $judged {
        lassign $row name limit worst where unit status
        lappend lines "   * - ``$name``" "     - $limit" "     - [Cell $worst]" "     - [Cell $unit]" \
            "     - [Cell $where]" "     - $status"
    }
    return "[join $lines \n]\n"
}

# Runs every bench on the schematic, one after another, and writes the
# report. Each simulation names the folder it leaves its values in.
proc ::putsizer::rowsdoc::write {config limitsPath report} {
    set benches [benches $config]
    set limits [limits $limitsPath]
    set values {}
    foreach bench $benches {
        if {[catch {exec signoff sim $config $bench --schematic --samples 0 2>@1} output]} {
            error "signoff sim of $bench on the schematic failed: [lindex [split $output \n] end]"
        }
        if {![regexp -line {runs in (\S+)$} $output -> folder]} {
            error "signoff sim of $bench names no run folder"
        }
        set rows [values [file join $folder values.csv]]
        foreach row $rows {
            if {[lindex $row 4] ne "schematic"} {
                error "signoff sim of $bench gave a value of [lindex $row 0] on the [lindex $row 4] netlist"
            }
        }
        lappend values {*}$rows
    }
    set judged [judge $limits $values]
    set stamp [::putsizer::char::Stamp schematic-rows]
    ::putsizer::runner::writeAtomic $report [text $judged $benches $stamp]
    return $judged
}
