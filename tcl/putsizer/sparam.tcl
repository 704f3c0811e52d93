# ---------------------------------------------------------------------------
# sparam.tcl  two-port figures from ngspice wrdata files
# ---------------------------------------------------------------------------
namespace eval ::putsizer::sparam {
    namespace export read rollett delta figures

    # sweeps of the sp bench that stability is taken over: the chosen
    # codes, then both DACs' end codes, cas bus first
    variable sweeps {sp_sweep sp_sweep_end00 sp_sweep_end01 sp_sweep_end10 sp_sweep_end11}
}

# ---------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ---------------------------------------------------------------------------
proc ::putsizer::sparam::Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::putsizer::sparam::Sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::putsizer::sparam::Abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc ::putsizer::sparam::Phase {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}]
}

proc ::putsizer::sparam::Db {a} {
    set magnitude [Abs $a]
    if {$magnitude <= 0.0} {
        error "magnitude of zero has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
# wrdata writes one line per frequency, holding "frequency re im" for each
# vector in the order asked. The result is a list of rows
# {frequency {{re im} {re im} ...}}.
proc ::putsizer::sparam::read {path count} {
    set text [::putsizer::readText $path]

    set rows {}
    foreach {number words} [::putsizer::records $text] {
        if {[llength $words] != 3 * $count} {
            error "$path line $number: [llength $words] columns, expected [expr {3 * $count}]"
        }
        foreach word $words {
            if {![::putsizer::isNumber $word]} {
                error "$path line $number: '$word' is no number"
            }
        }
        set frequency [lindex $words 0]
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $words [expr {3 * $index}]] != $frequency} {
                error "$path line $number: the vectors disagree on the frequency"
            }
            lappend values [lrange $words [expr {3 * $index + 1}] [expr {3 * $index + 2}]]
        }
        lappend rows [list $frequency $values]
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------------
proc ::putsizer::sparam::delta {s11 s21 s12 s22} {
    return [Abs [Sub [Mul $s11 $s22] [Mul $s12 $s21]]]
}

proc ::putsizer::sparam::rollett {s11 s21 s12 s22} {
    set determinant [delta $s11 $s21 $s12 $s22]
    set loop [Abs [Mul $s12 $s21]]
    if {$loop <= 0.0} {
        error "S12 S21 is zero, so K is undefined"
    }
    set a11 [Abs $s11]
    set a22 [Abs $s22]
    return [expr {(1.0 - $a11 * $a11 - $a22 * $a22 + $determinant * $determinant) / (2.0 * $loop)}]
}

# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
# Each sweep and the carrier hold S11 S21 S12 S22, drains holds v(outp) and
# v(outn) at the carrier. K and delta are taken over every sweep.
proc ::putsizer::sparam::figures {sweeps carrier drains} {
    set kMin {}
    set deltaMax {}
    foreach row [concat {*}$sweeps] {
        lassign [lindex $row 1] s11 s21 s12 s22
        set k [rollett $s11 $s21 $s12 $s22]
        set d [delta $s11 $s21 $s12 $s22]
        if {$kMin eq "" || $k < $kMin} {
            set kMin $k
        }
        if {$deltaMax eq "" || $d > $deltaMax} {
            set deltaMax $d
        }
    }

    if {[llength $carrier] != 1 || [llength $drains] != 1} {
        error "the carrier files must hold exactly one frequency"
    }
    lassign [lindex $carrier 0 1] s11 s21
    lassign [lindex $drains 0 1] outp outn
    set phase [expr {[Phase $outp] - [Phase $outn] - 180.0}]
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]

    return [dict create \
        s21_db        [Db $s21] \
        s11_db        [Db $s11] \
        k_min         $kMin \
        delta_max     $deltaMax \
        amp_imb_db    [expr {abs([Db $outp] - [Db $outn])}] \
        phase_imb_deg [expr {abs($phase)}]]
}
