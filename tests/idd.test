# ---------------------------------------------------------------------------
# idd.test  quiescent supply bench on stand-ins of known current
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set bench [file join $root benches idd.sp]

# The bench's own deck on the stand-in of tests/cases/idd_reference.inc,
# which takes the place of bench.inc, with string maps on the stand-in's
# parameter line.
proc iddRun {name {edits {}}} {
    global bench cases
    set folder [runFolder idd-$name]
    set fixture [file join $folder idd_reference.inc]
    writeFile $fixture [string map $edits [readFile [file join $cases idd_reference.inc]]]
    set deck [string map [list {$ROOT/build/base/bench.inc} $fixture] [readFile $bench]]
    return [ngspiceRun $folder $deck]
}

proc printed {output name} {
    set values [lmap {line value} [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output] {set value}]
    if {[llength $values] == 0} {
        error "no $name printed"
    }
    return $values
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# ---------------------------------------------------------------------------
# Stand-ins of known current
# ---------------------------------------------------------------------------
test idd-1.1 {the supply current and interstage levels of the started reference} -body {
    set output [iddRun started]
    list [rounded [printed $output idd_ma]] [rounded [printed $output interstage_v]]
} -result {15.5900 {0.4500 0.4300}}

# Without its start term the reference stays at zero current from the ramp,
# where an operating point at the full supply may land in either state.
test idd-1.2 {a reference resting at zero current reads zero, not the enabled current} -body {
    set output [iddRun resting [list "start = 0.5" "start = 0"]]
    list [expr {abs([printed $output idd_ma]) < 1e-3}] [lmap value [printed $output interstage_v] {expr {abs($value) < 1e-3}}]
} -result {1 {1 1}}

# The bench's own test of settling: the last two windows of 1 us agree
# within 1 % and 1 uA. A drift of D A/s parts them by D 1 us, against
# 1 % of 15.59 mA + D 9.5 us, and 1 uA, so D = 173.37 A/s sits on the
# bound.
proc onBound {ratio} {
    set bound [expr {(0.01 * 15.59e-3 + 1e-6) / (1e-6 - 0.01 * 9.5e-6)}]
    return [format %.6g [expr {$ratio * $bound}]]
}

test idd-2.1 {a current drifting just inside the settling bound is read} -body {
    set output [iddRun drift-inside [list "drift = 0" "drift = [onBound 0.99]"]]
    format %.3f [printed $output idd_ma]
} -result [format %.3f [expr {15.59 + [onBound 0.99] * 9.5e-6 * 1e3}]]

test idd-2.2 {a current drifting just past the settling bound stops the run} -body {
    set status [catch {iddRun drift-past [list "drift = 0" "drift = [onBound 1.01]"]} message]
    list $status [regexp -line {^idd: the supply current has not settled} [readFile [file join $root build tests idd-drift-past run.out]]]
} -result {1 1}

# A reference whose time constant is as long as the run has not settled.
test idd-2.3 {a reference still starting at the end of the run stops it} -body {
    set status [catch {iddRun slow [list "cref = 1p" "cref = 20n"]} message]
    list $status [regexp -line {^idd: the supply current has not settled} [readFile [file join $root build tests idd-slow run.out]]]
} -result {1 1}

# ---------------------------------------------------------------------------
# Bench and configuration
# ---------------------------------------------------------------------------
test idd-3.1 {the supply starts from 0 V and the pins follow it} -body {
    set text [readFile $bench]
    list [regexp -line {^Vdd\s+vdd\s+0\s+pwl\(0 0 } $text] \
        [regexp -all -line {^E(?:en|lin[0-3]|cas[0-2])\s+\S+\s+0\s+vdd\s+0\s} $text]
} -result {1 8}

test idd-3.2 {the sign-off configuration runs the bench} -body {
    regexp {\[\[bench\]\]\nname = "idd"\ndeck = "benches/idd.sp"\n} [readFile [file join $root signoff driver.toml]]
} -result 1

# ---------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------
# signoff applies each patch to a copy of the project, so every patch must
# apply to a copy of the files it names without fuzz or offset, and say
# first that it is a deliberate test bug.
test idd-4.1 {every planted fault patch applies to a copy of the tree} -body {
    set copy [runFolder idd-faults]
    set results {}
    foreach path [lsort [glob [file join $root tests faults *.patch]]] {
        set text [readFile $path]
        foreach {line name} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
            file mkdir [file dirname [file join $copy $name]]
            file copy -force [file join $root $name] [file join $copy $name]
        }
        set status [catch {exec patch -p1 --dry-run -F0 -d $copy -i $path 2>@1} output]
        lappend results [file tail $path] [expr {$status == 0 && ![regexp {offset|fuzz} $output]
            && [string match "Deliberate test bug:*" $text]}]
    }
    set results
} -result {cs_mirror_halved.patch 1 cs_width_halved.patch 1 guard_ring_deleted.patch 1 interstage_short_lvs.patch 1 neutralisation_twice_cgd.patch 1}

cleanupTests
