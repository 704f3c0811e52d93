# ---------------------------------------------------------------------------
# check_guard.test  guard-ring check on drawn test layouts
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set guard   [file join $root layout check_guard.tcl]
set folder  [runFolder check_guard]

# batch Magic run with its environment, as {status output}
proc magicRun {script settings} {
    global env magicrc
    dict for {name value} $settings {
        set env($name) $value
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    dict for {name value} $settings {
        unset env($name)
    }
    return [list $status $output]
}

# GDS drawn by a guard_*.tcl case
proc drawCase {name {variant {}}} {
    global cases folder
    set layout [file join $folder [string trimright guard_${name}_$variant _].gds]
    set settings [dict create GUARD_OUTPUT $layout GUARD_VARIANT $variant]
    lassign [magicRun [file join $cases guard_$name.tcl] $settings] status output
    if {$status || ![file exists $layout]} {
        error "drawing guard_$name $variant failed: $output"
    }
    return $layout
}

# status and the lines of the check itself
proc guardCheck {layout} {
    global guard
    lassign [magicRun $guard [dict create GUARD_LAYOUT $layout]] status output
    return [list $status [regexp -all -inline -line {^(?:check_guard:|guard ring missing:) .*$} $output]]
}

set pass   {0 {{check_guard: 1 transistors inside closed ptap rings}}}
set lonely {check_guard: 1 of 1 transistors lack a closed ptap ring}

# ---------------------------------------------------------------------------
# Ring shape
# ---------------------------------------------------------------------------
test check_guard-1.1 {a whole kit ring passes} -body {
    guardCheck [drawCase corner whole]
} -result $pass

test check_guard-1.2 {a kit ring short of one corner square fails} -body {
    guardCheck [drawCase corner corner]
} -result [list 1 [list {guard ring missing: M1} $lonely]]

test check_guard-1.3 {a whole ring of the least diffusion width passes} -body {
    guardCheck [drawCase gap whole]
} -result $pass

test check_guard-1.4 {the same ring cut by one grid unit fails} -body {
    guardCheck [drawCase gap gap]
} -result [list 1 [list {guard ring missing: M1} $lonely]]

# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------
test check_guard-2.1 {an unringed transistor one level down fails by its path} -body {
    guardCheck [drawCase subcell bare]
} -result [list 1 [list {guard ring missing: core/M1} $lonely]]

test check_guard-2.2 {a ring inside the subcell passes} -body {
    guardCheck [drawCase subcell inner]
} -result $pass

test check_guard-2.3 {a ring in the top cell around the subcell passes} -body {
    guardCheck [drawCase subcell outer]
} -result $pass

test check_guard-2.4 {an unringed transistor two levels down fails by its path} -body {
    guardCheck [drawCase deep bare]
} -result [list 1 [list {guard ring missing: block/core/M1} $lonely]]

test check_guard-2.5 {a ring two levels down passes} -body {
    guardCheck [drawCase deep inner]
} -result $pass

test check_guard-2.6 {a ring in the top cell around two levels passes} -body {
    guardCheck [drawCase deep outer]
} -result $pass

# ---------------------------------------------------------------------------
# Two transistors
# ---------------------------------------------------------------------------
test check_guard-3.1 {with the ringed one placed first only the other fails} -body {
    guardCheck [drawCase pair ringed_first]
} -result {1 {{guard ring missing: Mbare} {check_guard: 1 of 2 transistors lack a closed ptap ring}}}

test check_guard-3.2 {with the unringed one placed first only it fails} -body {
    guardCheck [drawCase pair bare_first]
} -result {1 {{guard ring missing: Mbare} {check_guard: 1 of 2 transistors lack a closed ptap ring}}}

# ---------------------------------------------------------------------------
# Layouts the check cannot decide
# ---------------------------------------------------------------------------
test check_guard-4.1 {gate paint beside instances fails} -body {
    guardCheck [drawCase mixed beside]
} -result {1 {{check_guard: gate paint beside instances in cell core}}}

test check_guard-4.2 {gate paint in the top cell fails} -body {
    guardCheck [drawCase mixed flat]
} -result {1 {{check_guard: gate paint in top cell top}}}

test check_guard-4.3 {a transistor centred on ptap fails} -body {
    guardCheck [drawCase covered]
} -result {1 {{check_guard: centre of Mtie lies on ptap, its ring is undecided}}}

test check_guard-4.4 {an array of transistors fails} -body {
    guardCheck [drawCase array]
} -result {1 {{check_guard: cannot resolve instance M1[0] in cell top (arrays are not checked)}}}

cleanupTests
