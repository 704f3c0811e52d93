# ---------------------------------------------------------------------------
# preset.tcl  reads and checks a preset file
# ---------------------------------------------------------------------------
namespace eval ::putsizer::preset {
    namespace export load check keys

    # key  type  least  greatest
    variable keys {
        kit                 word    {}      {}
        cell                word    {}      {}
        frequency_hz        number  1e8     1e10
        vdd_v               number  1.0     2.0
        op1db_margin_db     number  0.0     6.0
        class_factor        number  1.0     2.0
        interstage_v        number  0.2     1.0
        cs_length_um        number  0.13    1.0
        cs_finger_um        number  1.35    10
        cascode_length_um   number  0.45    2.0
        cascode_finger_um   number  1.35    20
        cascode_ratio_least integer 1       10
        lin_width_um        number  0.5     200
        lin_fingers         integer 1       50
        lin_length_um       number  0.13    1.0
        lin_widths_um       numbers 0.5     200
        lin_lsb_v           number  0.01    0.2
        lin_margin_db       number  0.0     3.0
        feed_width_um       number  0.5     5.0
        feed_length_um      number  0.5     100
        bypass_side_um      number  2.0     30
    }
    variable kits {ihp-sg13g2}
}

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
# Tcl reads nan and inf as numbers, and ngspice can write them, so a plain
# decimal pattern decides.
proc ::putsizer::isNumber {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# Lists equal word by word, as numbers where both words are numbers. scan
# reads 010 as ten, where expr would read it as octal.
proc ::putsizer::same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {[::putsizer::isNumber $a] && [::putsizer::isNumber $b]} {
            scan $a %g a
            scan $b %g b
            if {$a != $b} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
proc ::putsizer::readText {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Number and words of each line that is not blank, as a flat list.
proc ::putsizer::records {text} {
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend records $number [regexp -all -inline {\S+} $line]
        }
    }
    return $records
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
# A preset is a script of "preset KEY VALUE" lines, run in a safe interpreter
# so that a preset can hold comments but no other code.
proc ::putsizer::preset::load {path} {
    set text [::putsizer::readText $path]

    set reader [interp create -safe]
    $reader eval {set ::values {}}
    $reader alias preset ::putsizer::preset::Collect $reader
    set failed [catch {$reader eval $text} message]
    set values [$reader eval {set ::values}]
    interp delete $reader
    if {$failed} {
        error "preset $path: $message"
    }
    return [check $values $path]
}

proc ::putsizer::preset::Collect {reader args} {
    if {[llength $args] != 2} {
        error "preset line must be 'preset KEY VALUE', got 'preset $args'"
    }
    lassign $args key value
    set values [$reader eval {set ::values}]
    if {[dict exists $values $key]} {
        error "key $key is given twice"
    }
    dict set values $key $value
    $reader eval [list set ::values $values]
    return
}

# ---------------------------------------------------------------------------
# Checking
# ---------------------------------------------------------------------------
proc ::putsizer::preset::check {values {where preset}} {
    variable keys
    variable kits
    if {[dict exists $values kit] && [dict get $values kit] ni $kits} {
        error "$where: key kit names [dict get $values kit], but only $kits is supported"
    }

    set known [dict create]
    foreach {key type least greatest} $keys {
        dict set known $key 1
        if {![dict exists $values $key]} {
            error "$where: key $key is missing"
        }
        set value [dict get $values $key]
        switch -- $type {
            word {
                if {![regexp {^[A-Za-z][A-Za-z0-9_-]*$} $value]} {
                    error "$where: key $key has the value '$value', which is no name"
                }
            }
            integer {
                if {![string is entier -strict $value]} {
                    error "$where: key $key has the value '$value', which is no whole number"
                }
            }
            number {
                if {![::putsizer::isNumber $value]} {
                    error "$where: key $key has the value '$value', which is no number"
                }
            }
            numbers {
                if {[catch {llength $value} count] || $count == 0} {
                    error "$where: key $key has the value '$value', which is no list of numbers"
                }
                foreach item $value {
                    if {![::putsizer::isNumber $item]} {
                        error "$where: key $key holds '$item', which is no number"
                    }
                }
            }
        }
        if {$type in {number integer} && ($value < $least || $value > $greatest)} {
            error "$where: key $key = $value lies outside $least to $greatest"
        }
        if {$type eq "numbers"} {
            foreach item $value {
                if {$item < $least || $item > $greatest} {
                    error "$where: key $key holds $item, outside $least to $greatest"
                }
            }
        }
    }
    dict for {key value} $values {
        if {![dict exists $known $key]} {
            error "$where: key $key is not a preset key"
        }
    }
    return $values
}
