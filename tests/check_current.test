# ---------------------------------------------------------------------------
# check_current.test  current-density check of listed layout elements
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit     [file join $env(PDK_ROOT) ihp-sg13g2]
set magicrc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
set lef     [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set layers  [file join $kit libs.tech klayout tech sg13g2.lyp]
set check   [file join $root layout check_current.py]
set folder  [runFolder check_current]

# test layout
set env(CURRENT_GDS) [file join $folder current.gds]
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $cases current_layout.tcl] < /dev/null 2>@1} output]
        || ![file exists $env(CURRENT_GDS)]} {
    error "test layout not drawn: $output"
}

# check run, as {exit_code output}; options replace the defaults
proc currentCheck {paths args} {
    global env check lef layers cases
    set options [dict create \
        --gds    $env(CURRENT_GDS) \
        --paths  [file join $cases $paths] \
        --lef    $lef \
        --layers $layers \
        --limits [file join $cases current_limits.toml] \
    ]
    set options [dict merge $options $args]
    if {[catch {exec $env(PYTHON_EXE) $check {*}$options 2>@1} output status]} {
        set code [dict get $status -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "check_current did not run: $output"
        }

        # exec adds its own line after the output of a failed child
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# capacity column of every element line
proc capacities {output} {
    set values {}
    foreach {line value} [regexp -all -inline -line {^\S+\s+(?:section|cuts)\s+\S+\s+\S+\s+(\S+)} $output] {
        lappend values $value
    }
    return $values
}

proc closing {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# copy of a file, cut at half its length
proc halfCopy {from to} {
    set channel [open $from r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set channel [open $to w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    return $to
}

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------
# One half carries 25 / 2 = 12.5 mA. Metal3 of 3 um carries 2 * 3 = 6 mA and
# TopMetal1 of 2 um 15 * 2 = 30 mA.
test current-1.1 {metal3 and TopMetal1 strips give width times the LEF figure} -body {
    lassign [currentCheck current_pair_ab.paths] code output
    list $code [capacities $output]
} -result {0 {6.000 30.000}}

test current-1.2 {the worst element comes second} -body {
    closing [lindex [currentCheck current_pair_ab.paths] 1]
} -result {check_current: 2 elements, worst hand_top, margin 16.7 %}

test current-1.3 {the worst element comes first} -body {
    closing [lindex [currentCheck current_pair_ba.paths] 1]
} -result {check_current: 2 elements, worst hand_top, margin 16.7 %}

test current-1.4 {equal margins name the first element} -body {
    closing [lindex [currentCheck current_tie.paths] 1]
} -result {check_current: 2 elements, worst tie_first, margin 47.9 %}

# 6.255 um and 6.245 um of metal3 carry 12.51 mA and 12.49 mA.
test current-1.5 {a strip just inside its limit passes} -body {
    lassign [currentCheck current_edge_inside.paths] code output
    list $code [capacities $output] [regexp -line {^edge_inside .* ok$} $output]
} -result {0 12.510 1}

test current-1.6 {a strip just past its limit fails} -body {
    lassign [currentCheck current_edge_over.paths] code output
    list $code [capacities $output] [regexp -line {^edge_over .* OVER$} $output] [closing $output]
} -result {1 12.490 1 {check_current: 1 of 1 elements over their limit}}

# Metal3 of 4 um under TopMetal1 of 2 um. Metal3 takes 4 / 0.103 of the
# total conductance 4 / 0.103 + 2 / 0.021 and reaches its 8 mA first, at
# 8 * (1 + 0.103 * 2 / (0.021 * 4)) = 27.619 mA.
test current-1.7 {a strapped section splits by sheet conductance} -body {
    capacities [lindex [currentCheck current_parallel.paths] 1]
} -result 27.619

# 2 x 2 cuts of a 1 um via2 square, and the left column of two.
test current-1.8 {cut boxes give the count times 0.4 mA} -body {
    capacities [lindex [currentCheck current_cuts.paths] 1]
} -result {1.600 0.800}

# The line crosses a 1 um strip and then a 2 um strip under its midpoint.
test current-1.9 {the piece under the midpoint sets the width, clipped to the line} -body {
    capacities [lindex [currentCheck current_split.paths] 1]
} -result {4.000 2.000}

test current-1.10 {a child cell strip is seen from the top cell and as its own top} -body {
    list [capacities [lindex [currentCheck current_child.paths] 1]] \
         [capacities [lindex [currentCheck current_child_top.paths --top current_child] 1]]
} -result {3.000 3.000}

# idd_q_ma has max 10, so 0.25 of a half is 1.25 mA.
test current-1.11 {another spec row sets the current} -body {
    lassign [currentCheck current_pair_ab.paths --spec idd_q_ma] code output
    list $code [regexp -line {^hand_metal3 +section +Metal3 +1\.250 +6\.000 } $output]
} -result {0 1}

test current-1.12 {Cont cuts take 0.3 mA each from the process specification} -body {
    capacities [lindex [currentCheck current_cont.paths] 1]
} -result 1.200

# ---------------------------------------------------------------------------
# Inputs that fail
# ---------------------------------------------------------------------------
test current-2.1 {a missing LEF fails} -body {
    currentCheck current_pair_ab.paths --lef [file join $cases no_such.lef]
} -match glob -result {2 {check_current: cannot read LEF *no_such.lef*}}

test current-2.2 {a LEF without DCCURRENTDENSITY fails} -setup {
    set bare [file join $folder nodensity.lef]
    writeFile $bare [regsub -all -line {^.*DCCURRENTDENSITY.*$} [readFile $lef] {}]
} -body {
    currentCheck current_pair_ab.paths --lef $bare
} -match glob -result {2 {check_current: no DCCURRENTDENSITY in LEF *nodensity.lef}}

test current-2.3 {a cut LEF fails} -body {
    currentCheck current_pair_ab.paths --lef [halfCopy $lef [file join $folder cut.lef]]
} -match glob -result {2 {check_current: LEF *cut.lef ends before END LIBRARY}}

test current-2.4 {a missing GDS fails} -body {
    currentCheck current_pair_ab.paths --gds [file join $cases no_such.gds]
} -match glob -result {2 {check_current: cannot read GDS *no_such.gds*}}

test current-2.5 {a garbled GDS fails} -setup {
    set garbled [file join $folder garbled.gds]
    writeFile $garbled "text in place of a GDS library\n"
} -body {
    currentCheck current_pair_ab.paths --gds $garbled
} -match glob -result {2 {check_current: cannot read GDS *garbled.gds*}}

test current-2.6 {a cut GDS fails} -body {
    currentCheck current_pair_ab.paths --gds [halfCopy $env(CURRENT_GDS) [file join $folder cut.gds]]
} -match glob -result {2 {check_current: cannot read GDS *cut.gds*}}

test current-2.7 {a missing limits file fails} -body {
    currentCheck current_pair_ab.paths --limits [file join $cases no_such.toml]
} -match glob -result {2 {check_current: cannot read limits *no_such.toml*}}

test current-2.8 {limits without idd_p1db_ma fail} -body {
    currentCheck current_pair_ab.paths --limits [file join $cases current_limits_other.toml]
} -match glob -result {2 {check_current: no spec idd_p1db_ma in *current_limits_other.toml}}

test current-2.9 {a max given as text fails} -body {
    currentCheck current_pair_ab.paths --spec idd_text_ma
} -match glob -result {2 {check_current: spec idd_text_ma in * has no numeric max}}

test current-2.10 {a short element line fails with its line number} -body {
    currentCheck current_garbled.paths
} -match glob -result {2 {check_current: *current_garbled.paths line 5: 7 fields, *}}

test current-2.11 {a section with no metal under its midpoint fails} -body {
    currentCheck current_no_metal.paths
} -result {2 {check_current: bare: no Metal3 under the section}}

test current-2.12 {a cut box without a cut fails at zero current} -body {
    currentCheck current_no_cut.paths
} -result {2 {check_current: bare: no Via2 cut in the box}}

test current-2.13 {a layer missing from the layer properties fails} -setup {
    set cut [file join $folder nocont.lyp]
    regsub {<name>Cont\.drawing</name>} [readFile $layers] {<name>Cont.unnamed</name>} text
    writeFile $cut $text
} -body {
    currentCheck current_cont.paths --layers $cut
} -result {2 {check_current: Cont is not in the layer properties}}

test current-2.13.1 {garbled layer properties fail} -setup {
    set garbled [file join $folder garbled.lyp]
    writeFile $garbled "<layer-properties><properties><name>Metal3.drawing"
} -body {
    currentCheck current_pair_ab.paths --layers $garbled
} -match glob -result {2 {check_current: layer properties *garbled.lyp is not XML:*}}

test current-2.14 {a cut layer in a section fails} -body {
    currentCheck current_cut_section.paths
} -match glob -result {2 {check_current: *line 5: Via2 is a cut layer in a section}}

test current-2.15 {a routing layer in a cuts line fails} -body {
    currentCheck current_metal_cuts.paths
} -match glob -result {2 {check_current: *line 5: Metal3 is a routing layer in a cuts line}}

test current-2.16 {a layer without a limit fails} -body {
    currentCheck current_unknown_layer.paths
} -result {2 {check_current: Metal9 has no current limit in the LEF}}

test current-2.17 {a diagonal section fails} -body {
    currentCheck current_diagonal.paths
} -match glob -result {2 {check_current: *line 5: a section must be a horizontal or vertical line}}

test current-2.18 {an element list without elements fails} -body {
    currentCheck current_empty.paths
} -match glob -result {2 {check_current: no element in *current_empty.paths}}

test current-2.19 {a missing top cell fails} -body {
    currentCheck current_pair_ab.paths --top no_such_cell
} -match glob -result {2 {check_current: no cell no_such_cell in *}}

cleanupTests
