# ---------------------------------------------------------------------------
# corners.tcl  reads the corner tables of a limits file
# ---------------------------------------------------------------------------
namespace eval ::putsizer::corners {
    namespace export load forProcess sections

    # key  {type required}
    variable keys {
        name     {string  1}
        process  {string  1}
        vdd      {number  1}
        temp     {number  1}
        res      {string  0}
        cap      {string  0}
        params   {inline  0}
    }
}

# ---------------------------------------------------------------------------
# Kit sections
# ---------------------------------------------------------------------------
# The names after .LIB in one of the kit's corner files, less the prefix.
proc ::putsizer::corners::sections {file prefix} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set text [::putsizer::readText [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $file]]
    set names {}
    foreach {whole name} [regexp -all -inline -line -nocase "^\\.lib\\s+${prefix}_(\\w+)\\s*$" $text] {
        lappend names $name
    }
    return $names
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
# Only the top-level kit line and the [[corner]] tables are read. Lines of
# other tables are skipped whole, and a line that cannot be read inside a
# corner table fails.
proc ::putsizer::corners::load {path} {
    variable keys
    set text [::putsizer::readText $path]

    set kit {}
    set corners {}
    set section top
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*(\w+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            if {$section eq "corner"} {
                lappend corners $corner
            }
            set section [expr {$name eq "corner" && [string match {\[\[*} $line] ? "corner" : "other"}]
            set corner [dict create line $number]
            continue
        }
        if {$section eq "other"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {$section eq "top"} {
            if {$key eq "kit"} {
                set kit [Value $path $number string $value]
            }
            continue
        }
        if {![dict exists $keys $key]} {
            error "$path line $number: unknown corner key '$key'"
        }
        if {[dict exists $corner $key]} {
            error "$path line $number: corner key '$key' given twice"
        }
        dict set corner $key [Value $path $number [lindex [dict get $keys $key] 0] $value]
    }
    if {$section eq "corner"} {
        lappend corners $corner
    }
    return [Check $path $kit $corners]
}

proc ::putsizer::corners::Value {path number type text} {
    switch -- $type {
        string {
            if {![regexp {^"([^"\\]*)"$} $text -> value]} {
                error "$path line $number: '$text' is no quoted string"
            }
            return $value
        }
        number {
            if {![::putsizer::isNumber $text]} {
                error "$path line $number: '$text' is no number"
            }
            return $text
        }
        inline {
            if {![regexp {^\{[^{}]*\}$} $text]} {
                error "$path line $number: '$text' is no inline table"
            }
            return $text
        }
    }
}

# ---------------------------------------------------------------------------
# Checks against the kit
# ---------------------------------------------------------------------------
proc ::putsizer::corners::Check {path kit corners} {
    variable keys
    if {$kit eq ""} {
        error "$path: no kit line"
    }
    if {$kit ni $::putsizer::preset::kits} {
        error "$path: kit '$kit' is not one of [join $::putsizer::preset::kits {, }]"
    }
    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] table"
    }

    set processes [Common [sections cornerMOSlv.lib mos] [sections cornerMOShv.lib mos]]
    set passives  [dict create res [sections cornerRES.lib res] cap [sections cornerCAP.lib cap]]
    set names {}
    set result {}
    foreach corner $corners {
        set number [dict get $corner line]
        dict for {key form} $keys {
            if {[lindex $form 1] && ![dict exists $corner $key]} {
                error "$path line $number: corner has no '$key'"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "$path line $number: corner '$name' given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni $processes} {
            error "$path line $number: the kit has no process '[dict get $corner process]' in cornerMOSlv and cornerMOShv"
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            }
            if {[dict get $corner $key] ni [dict get $passives $key]} {
                error "$path line $number: the kit has no $key corner '[dict get $corner $key]'"
            }
        }
        lappend result [dict remove $corner line params]
    }
    return [dict create kit $kit corners $result]
}

proc ::putsizer::corners::Common {first second} {
    set both {}
    foreach name $first {
        if {$name in $second && ![string match *_* $name]} {
            lappend both $name
        }
    }
    return $both
}

# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------
proc ::putsizer::corners::forProcess {list process} {
    set matches {}
    foreach corner [dict get $list corners] {
        if {[dict get $corner process] eq $process} {
            lappend matches $corner
        }
    }
    switch [llength $matches] {
        0 { error "no corner of process '$process'" }
        1 { return [lindex $matches 0] }
        default { error "[llength $matches] corners of process '$process'" }
    }
}

# ---------------------------------------------------------------------------
# Named corners
# ---------------------------------------------------------------------------
# The corners of the given names, in the limits file's order
proc ::putsizer::corners::named {path names} {
    set found {}
    foreach corner [dict get [load $path] corners] {
        if {[dict get $corner name] in $names} {
            lappend found $corner
        }
    }
    if {[llength $found] != [llength $names]} {
        error "$path lacks one of the corners [join $names {, }]"
    }
    return $found
}

# ---------------------------------------------------------------------------
# Bench parameters
# ---------------------------------------------------------------------------
# The params inline table of every corner, as {name {key value ...}}
proc ::putsizer::corners::parameters {path} {
    set result [dict create]
    set name {}
    set values {}
    foreach line [concat [split [::putsizer::readText $path] \n] {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line]} {
            if {$name ne {}} {
                dict set result $name $values
            }
            set name {}
            set values {}
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"$} $line -> found]} {
            set name $found
        } elseif {[regexp {^params\s*=\s*\{([^{}]*)\}$} $line -> inline]} {
            foreach pair [split $inline ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value] || ![::putsizer::isNumber $value]} {
                    error "$path: cannot read the parameter '[string trim $pair]'"
                }
                dict set values $key $value
            }
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------
# The min or max of the one [[spec]] table of a name
proc ::putsizer::corners::bound {path name key} {
    if {$key ni {min max}} {
        error "bound '$key' is neither min nor max"
    }
    set found {}
    set table {}
    set section top
    set number 0
    foreach line [concat [split [::putsizer::readText $path] \n] {{[[end]]}}] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> next]} {
            if {$section eq "spec" && [dict exists $table name] && [dict get $table name] eq "\"$name\""} {
                lappend found $table
            }
            set section $next
            set table {}
            continue
        }
        if {$section ne "spec"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> word value]} {
            error "$path line $number: cannot read '$line'"
        }
        dict set table $word $value
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] specification rows named '$name'"
    }
    set table [lindex $found 0]
    if {![dict exists $table $key]} {
        error "$path: the row '$name' has no $key"
    }
    set value [dict get $table $key]
    if {![::putsizer::isNumber $value]} {
        error "$path: the $key of '$name' is '$value', no number"
    }
    return $value
}
