# ---------------------------------------------------------------------------
# check_antenna.test  antenna check with the kit's KLayout deck
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python  $env(PYTHON_EXE)
set checker [file join $root layout check_antenna.py]
set drawing [file join $cases antenna_gate_wire.tcl]
set core    [file join $root build base rf_core.gds]
set folder  [runFolder check_antenna]

# check run, as {status output}, with PDK_ROOT moved when pdk is given
proc antennaCheck {arguments {pdk {}}} {
    global env python checker
    set saved $env(PDK_ROOT)
    if {$pdk ne {}} {
        set env(PDK_ROOT) $pdk
    }
    set status [catch {exec $python $checker {*}$arguments 2>@1} output]
    set env(PDK_ROOT) $saved
    return [list $status $output]
}

# deck run of one layout in its own run folder
proc layoutCheck {name layout args} {
    global folder
    return [antennaCheck [list --layout $layout --run-folder [file join $folder $name] {*}$args]]
}

# gate wire case drawn in batch Magic
proc drawCase {name ratio tie} {
    global env magicrc drawing folder
    set layout [file join $folder $name.gds]
    set env(ANTENNA_LAYOUT) $layout
    set env(ANTENNA_RATIO)  $ratio
    set env(ANTENNA_TIE)    $tie
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $drawing < /dev/null 2>@1} output]
    unset env(ANTENNA_LAYOUT) env(ANTENNA_RATIO) env(ANTENNA_TIE)
    if {$status || ![file exists $layout]} {
        error "drawing of $name failed: $output"
    }
    return $layout
}

# category and count of every violation line
proc violations {output} {
    set found {}
    foreach {line category count} [regexp -all -inline -line {^(Ant\.\S+)\s+(\d+)\s+first in } $output] {
        lappend found $category $count
    }
    return $found
}

# Stand-in for run_drc.py under a fake PDK_ROOT, next to an empty deck.
proc fakeDeck {name body} {
    global folder
    set pdk [file join $folder $name]
    set deck [file join $pdk ihp-sg13g2 libs.tech klayout tech drc]
    file mkdir [file join $deck rule_decks]
    writeFile [file join $deck rule_decks antenna.drc] ""
    writeFile [file join $deck run_drc.py] $body
    return $pdk
}

set metal1_only {Ant.b_Metal1 1 Ant.b_Metal2 1 Ant.b_Metal3 1 Ant.b_Metal4 1 Ant.b_Metal5 1 Ant.b_TopMetal1 1 Ant.b_TopMetal2 1}

# ---------------------------------------------------------------------------
# Gate on a metal1 wire
# ---------------------------------------------------------------------------
# Ant.b allows metal of 200 times the gate area on a gate net without a
# diode. The cases draw metal1 to gate area ratios of 400, 202 and 198
# (wires of 126.37, 62.02 and 60.72 um), and the deck reads 400.006 and
# 202.006 back from the two that fail.
test antenna-1.1 {a gate on a wire at twice the limit fails} -body {
    lassign [layoutCheck long [drawCase long 400 0]] status output
    list $status [violations $output] [regexp -line {^check_antenna: 7 violations .* in gate_wire,} $output]
} -result [list 1 $metal1_only 1]

test antenna-1.2 {a wire just past the limit fails} -body {
    lassign [layoutCheck past [drawCase past 202 0]] status output
    list $status [violations $output]
} -result [list 1 $metal1_only]

test antenna-1.3 {a wire just inside the limit passes} -body {
    layoutCheck inside [drawCase inside 198 0]
} -match glob -result {0 *check_antenna: gate_wire passes all 31 antenna rules*}

test antenna-1.4 {the long wire tied to a ptap passes} -body {
    layoutCheck tied [drawCase tied 400 1]
} -match glob -result {0 *check_antenna: gate_wire passes all 31 antenna rules*}

# ---------------------------------------------------------------------------
# RF core
# ---------------------------------------------------------------------------
test antenna-2.1 {the built RF core passes} -body {
    if {![file exists $core]} {
        error "no $core, run make first"
    }
    layoutCheck rf_core $core
} -match glob -result {0 *check_antenna: rf_core passes all 31 antenna rules*}

# ---------------------------------------------------------------------------
# Layouts that cannot be checked
# ---------------------------------------------------------------------------
test antenna-3.1 {a missing layout fails} -body {
    layoutCheck missing [file join $cases no_such_layout.gds]
} -match glob -result {1 *check_antenna: cannot read *no_such_layout.gds*}

test antenna-3.2 {a garbled layout fails} -setup {
    writeFile [file join $folder garbled.gds] "text in place of a GDS library\n"
} -body {
    layoutCheck garbled [file join $folder garbled.gds]
} -match glob -result {1 *check_antenna: *garbled.gds is not a readable GDS library*}

test antenna-3.3 {a cut layout fails} -setup {
    set channel [open [file join $folder long.gds] r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set channel [open [file join $folder cut.gds] w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
} -body {
    layoutCheck cut [file join $folder cut.gds]
} -match glob -result {1 *check_antenna: *cut.gds is not a readable GDS library*}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
set past_report  [file join $folder past past_gate_wire_antenna.lyrdb]
set clean_report [file join $folder inside inside_gate_wire_antenna.lyrdb]

test antenna-4.1 {the reader alone gives the violations of a report} -body {
    lassign [antennaCheck [list --report $past_report]] status output
    list $status [violations $output]
} -result [list 1 $metal1_only]

test antenna-4.2 {the reader alone passes a clean report} -body {
    antennaCheck [list --report $clean_report]
} -match glob -result {0 *check_antenna: no violation of 31 antenna rules*}

test antenna-4.3 {a truncated report fails} -setup {
    set text [readFile $past_report]
    writeFile [file join $folder truncated.lyrdb] [string range $text 0 [expr {[string length $text] / 2}]]
} -body {
    antennaCheck [list --report [file join $folder truncated.lyrdb]]
} -match glob -result {1 *check_antenna: cannot read report *truncated.lyrdb*}

test antenna-4.4 {an empty report fails} -setup {
    writeFile [file join $folder empty.lyrdb] ""
} -body {
    antennaCheck [list --report [file join $folder empty.lyrdb]]
} -match glob -result {1 *check_antenna: cannot read report *empty.lyrdb*}

test antenna-4.5 {a clean report without the last antenna rule fails} -setup {
    set text [readFile $clean_report]
    if {![regexp {\n  <category>\n   <name>Ant.i</name>.*?</category>} $text block]} {
        error "no Ant.i category in $clean_report"
    }
    writeFile [file join $folder no_ant_i.lyrdb] [string map [list $block {}] $text]
} -body {
    antennaCheck [list --report [file join $folder no_ant_i.lyrdb]]
} -match glob -result {1 *check_antenna: report *no_ant_i.lyrdb lacks 1 antenna rules (Ant.i*}

test antenna-4.6 {a report from another deck fails} -setup {
    writeFile [file join $folder other.lyrdb] [string map {antenna.drc density.drc} [readFile $clean_report]]
} -body {
    antennaCheck [list --report [file join $folder other.lyrdb]]
} -match glob -result {1 *check_antenna: report *other.lyrdb was not written by antenna.drc*}

# ---------------------------------------------------------------------------
# Deck failures
# ---------------------------------------------------------------------------
set layout [file join $folder inside.gds]

test antenna-5.1 {a missing deck fails} -setup {
    file mkdir [file join $folder no_kit]
} -body {
    antennaCheck [list --layout $layout --run-folder [file join $folder no_deck]] [file join $folder no_kit]
} -match glob -result {1 *check_antenna: antenna deck missing: *run_drc.py*}

test antenna-5.2 {a deck that stops without a report fails} -body {
    set pdk [fakeDeck crash "import sys\nsys.exit(3)\n"]
    antennaCheck [list --layout $layout --run-folder [file join $folder crash]] $pdk
} -match glob -result {1 *check_antenna: antenna deck exited with 3 and left no report*}

test antenna-5.3 {a deck that exits with 1 on a clean report fails} -body {
    set pdk [fakeDeck error [join [list \
        "import shutil, sys" \
        "from pathlib import Path" \
        "options = dict(word\[2:\].split('=', 1) for word in sys.argv\[1:\] if '=' in word)" \
        "name = Path(options\['path'\]).stem + '_' + options\['topcell'\] + '_antenna.lyrdb'" \
        "shutil.copy('$clean_report', Path(options\['run_dir'\]) / name)" \
        "sys.exit(1)"] \n]]
    antennaCheck [list --layout $layout --run-folder [file join $folder error]] $pdk
} -match glob -result {1 *check_antenna: antenna deck exited with 1 on a clean report*}

test antenna-5.4 {a clean report left by an earlier run is not read} -setup {
    file mkdir [file join $folder stale]
    file copy -force $clean_report [file join $folder stale inside_gate_wire_antenna.lyrdb]
} -body {
    set pdk [fakeDeck silent "import sys\nsys.exit(0)\n"]
    antennaCheck [list --layout $layout --run-folder [file join $folder stale]] $pdk
} -match glob -result {1 *check_antenna: no report *stale*inside_gate_wire_antenna.lyrdb*}

test antenna-5.5 {a deck past the time limit fails} -body {
    layoutCheck slow $core --time-limit 1
} -match glob -result {1 *check_antenna: antenna deck stopped at the 1 s time limit*}

cleanupTests
