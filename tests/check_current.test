# ---------------------------------------------------------------------------
# check_current.test  current density of listed nets and elements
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

# fields of an element's table row after its name
proc row {output name} {
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name} {
            return [lrange $fields 1 end]
        }
    }
    return {}
}

proc worstLine {output} {
    return [lindex [regexp -inline -line {^worst: .*$} $output] 0]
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
# One half carries 25 / 2 = 12.5 mA, so share 0.25 is 3.125 mA and share 2.0
# is 25 mA. Metal3 of 3 um carries 2 * 3 = 6 mA (margin 47.9 %) and
# TopMetal1 of 2 um 15 * 2 = 30 mA (margin 16.7 %).
test current-1.1 {metal3 and TopMetal1 strips give width times the LEF figure} -body {
    lassign [currentCheck current_pair_ab.paths] code output
    list $code [row $output hand_metal3] [row $output hand_top]
} -result {0 {region Metal3 3.125 6.000 47.9 ok} {region TopMetal1 25.000 30.000 16.7 ok}}

test current-1.2 {the worst element comes second} -body {
    closing [lindex [currentCheck current_pair_ab.paths] 1]
} -result {check_current: 2 elements and 0 idle boxes, worst hand_top, margin 16.7 %}

test current-1.3 {the worst element comes first} -body {
    closing [lindex [currentCheck current_pair_ba.paths] 1]
} -result {check_current: 2 elements and 0 idle boxes, worst hand_top, margin 16.7 %}

test current-1.4 {equal margins name the first element} -body {
    set output [lindex [currentCheck current_tie.paths] 1]
    list [worstLine $output] [closing $output]
} -result {{worst: tie_first, margin 47.9 %} {check_current: 2 elements and 0 idle boxes, worst tie_first, margin 47.9 %}}

# 6.255 um and 6.245 um of metal3 carry 12.51 mA and 12.49 mA.
test current-1.5 {a strip just inside its limit passes} -body {
    lassign [currentCheck current_edge_inside.paths] code output
    list $code [row $output edge_inside]
} -result {0 {region Metal3 12.500 12.510 0.1 ok}}

test current-1.6 {a strip just past its limit fails} -body {
    lassign [currentCheck current_edge_over.paths] code output
    list $code [row $output edge_over] [closing $output]
} -result {1 {region Metal3 12.500 12.490 -0.1 OVER} {check_current: 1 of 1 elements over their limit}}

# Metal5 of 4 um under TopMetal1 of 2 um, joined at each end by 3 x 2
# TopVia1 cuts of 1.4 mA (8.4 mA). Metal5 has the figures of Metal3 and
# takes 4 / 0.103 of the total conductance 4 / 0.103 + 2 / 0.021, so it
# reaches its 8 mA first, at 8 * (1 + 0.103 * 2 / (0.021 * 4)) = 27.619 mA.
# Share 0.5 is 6.25 mA.
test current-1.7 {a strapped region splits by sheet conductance} -body {
    set output [lindex [currentCheck current_parallel.paths] 1]
    list [row $output strap_run] [row $output strap_west] [row $output strap_east]
} -result {{region Metal5,TopMetal1 6.250 27.619 77.4 ok} {cuts TopVia1 6.250 8.400 25.6 ok} {cuts TopVia1 6.250 8.400 25.6 ok}}

# 2 x 2 cuts of a 1 um via2 square, and the left column of two. The 1 um
# landings are unlisted and held at the net's 1.25 mA against 2 mA.
test current-1.8 {cut boxes give the count times 0.4 mA} -body {
    lassign [currentCheck current_cuts.paths] code output
    list $code [row $output via_whole] [row $output via_half] \
        [row $output via_square.unlisted.Metal2] [row $output via_square.unlisted.Metal3]
} -result {0 {cuts Via2 1.250 1.600 21.9 ok} {cuts Via2 0.625 0.800 21.9 ok} {unlisted Metal2 1.250 2.000 37.5 ok} {unlisted Metal3 1.250 2.000 37.5 ok}}

# One strip holds the west end of the box and the other the east end, and
# they meet only in a loop outside it.
test current-1.9 {strips joined only outside their box fail} -body {
    currentCheck current_split.paths
} -result {2 {check_current: offset_strips: Metal3 does not join its two ends}}

# A 1 um strip runs end to end. A 2 um strip beside it is joined to it in
# the middle but stops 4 um short of either end, so 2 * 1 = 2 mA.
test current-1.9.1 {the narrow strip joining the ends sets the width} -body {
    row [lindex [currentCheck current_narrow.paths] 1] narrow_path
} -result {region Metal3 1.250 2.000 37.5 ok}

test current-1.10 {a child cell strip is seen from the top cell and as its own top} -body {
    list [row [lindex [currentCheck current_child.paths] 1] child] \
         [row [lindex [currentCheck current_child_top.paths --top current_child] 1] child]
} -result {{region Metal3 1.250 3.000 58.3 ok} {region Metal3 1.250 3.000 58.3 ok}}

# idd_q_ma has max 10, so 0.25 of a half is 1.25 mA.
test current-1.11 {another spec row sets the current} -body {
    lassign [currentCheck current_pair_ab.paths --spec idd_q_ma] code output
    list $code [row $output hand_metal3]
} -result {0 {region Metal3 1.250 6.000 79.2 ok}}

test current-1.12 {Cont cuts take 0.3 mA each from the process specification} -body {
    row [lindex [currentCheck current_cont.paths] 1] contacts
} -result {cuts Cont 0.625 1.200 47.9 ok}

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

test current-2.3.1 {a LEF layer closed by another name fails} -setup {
    set garbled [file join $folder garbled.lef]
    writeFile $garbled "VERSION 5.8 ;\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal2\nEND LIBRARY\n"
} -body {
    currentCheck current_pair_ab.paths --lef $garbled
} -result {2 {check_current: LEF layer Metal1 is not closed by END Metal1}}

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

test current-2.9.1 {limits that are not TOML fail} -setup {
    set garbled [file join $folder garbled.toml]
    writeFile $garbled "\[\[spec\]\nname = idd_p1db_ma\n"
} -body {
    currentCheck current_pair_ab.paths --limits $garbled
} -match glob -result {2 {check_current: limits *garbled.toml is not TOML:*}}

test current-2.10 {a short element line fails with its line number} -body {
    currentCheck current_garbled.paths
} -match glob -result {2 {check_current: *current_garbled.paths line 6: 9 fields, expected region NAME NET SHARE LAYERS AXIS X0 Y0 X1 Y1}}

test current-2.11 {a region over another net's metal fails} -body {
    currentCheck current_no_metal.paths
} -result {2 {check_current: bare: no Metal3 of net strip3 in its box}}

test current-2.12 {a cut box over another net's cuts fails} -body {
    currentCheck current_no_cut.paths
} -result {2 {check_current: bare: no Cont cut of net via_square in the box}}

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

test current-2.13.2 {missing layer properties fail} -body {
    currentCheck current_pair_ab.paths --layers [file join $cases no_such.lyp]
} -match glob -result {2 {check_current: cannot read layer properties *no_such.lyp*}}

test current-2.13.3 {cut layer properties fail} -body {
    currentCheck current_pair_ab.paths --layers [halfCopy $layers [file join $folder cut.lyp]]
} -match glob -result {2 {check_current: layer properties *cut.lyp is not XML:*}}

test current-2.14 {a cut layer in a region fails} -body {
    currentCheck current_cut_region.paths
} -match glob -result {2 {check_current: *line 6: Via2 is a cut layer in a region}}

test current-2.15 {a routing layer in a cuts line fails} -body {
    currentCheck current_metal_cuts.paths
} -match glob -result {2 {check_current: *line 6: Metal3 is a routing layer in a cuts line}}

test current-2.16 {a layer without a limit fails} -body {
    currentCheck current_unknown_layer.paths
} -result {2 {check_current: Metal9 has no current limit in the LEF}}

test current-2.17 {a box drawn as a line fails} -body {
    currentCheck current_flat_box.paths
} -match glob -result {2 {check_current: *line 6: the box has no area}}

test current-2.18 {an element list with a net line and no element fails} -body {
    currentCheck current_empty.paths
} -match glob -result {2 {check_current: no element in *current_empty.paths}}

test current-2.19 {a missing top cell fails} -body {
    currentCheck current_pair_ab.paths --top no_such_cell
} -match glob -result {2 {check_current: no cell no_such_cell in *}}

test current-2.20 {an element naming a net without a net line fails} -body {
    currentCheck current_no_net.paths
} -match glob -result {2 {check_current: *line 7: net nowhere has no net line}}

test current-2.21 {a net probed on bare field fails} -body {
    currentCheck current_probe_off.paths
} -result {2 {check_current: net bare: no Metal3 at (10, 8)}}

# Metal5 and TopMetal1 of the strap are joined through TopVia1.
test current-2.22 {two net lines on one net fail} -body {
    currentCheck current_one_net.paths
} -result {2 {check_current: nets strap_metal5 and strap_top are one net}}

test current-2.23 {a line in the old section format fails} -body {
    currentCheck current_section.paths
} -match glob -result {2 {check_current: *line 6: kind section is not one of net, region, cuts, idle}}

test current-2.24 {a region along no axis fails} -body {
    currentCheck current_bad_axis.paths
} -match glob -result {2 {check_current: *line 6: axis z is neither x nor y}}

test current-2.25 {an idle box over another net's metal fails} -body {
    currentCheck current_idle_bare.paths
} -result {2 {check_current: bare: no Metal3 of net strip3 in its box}}

# ---------------------------------------------------------------------------
# Region widths
# ---------------------------------------------------------------------------
# The metal3 plate is 25.88 um wide and carries its current 20 um from
# bottom to top, so 2 * 25.88 = 51.76 mA. A slot leaving a 4 um bridge
# brings it to 2 * 4 = 8 mA.
test current-3.1 {a plate shorter than it is wide gives its whole width} -body {
    lassign [currentCheck current_plate.paths] code output
    list $code [row $output plate_whole]
} -result {0 {region Metal3 12.500 51.760 75.9 ok}}

test current-3.2 {a slot across the plate leaves the bridge as its width} -body {
    lassign [currentCheck current_slot.paths] code output
    list $code [row $output slotted_whole]
} -result {1 {region Metal3 12.500 8.000 -56.2 OVER}}

# A 12 um TopMetal1 tab of 1.64 um carries 15 * 1.64 = 24.6 mA. A 0.82 um
# neck 1 um above its lower end brings it to 12.3 mA.
test current-3.3 {a TopMetal1 tab gives its whole width} -body {
    lassign [currentCheck current_tab.paths] code output
    list $code [row $output tab_whole]
} -result {0 {region TopMetal1 12.500 24.600 49.2 ok}}

test current-3.4 {a neck near the end of a tab sets its width} -body {
    lassign [currentCheck current_tab_neck.paths] code output
    list $code [row $output tab_neck_whole]
} -result {1 {region TopMetal1 12.500 12.300 -1.6 OVER}}

# ---------------------------------------------------------------------------
# Unlisted shapes
# ---------------------------------------------------------------------------
# The 40 um TopMetal1 plates are 2 um tall on nets of share 2.0 (25 mA), and
# only their 5 um ends are listed, at 15 * 2 = 30 mA each. The middle of the
# plate is held at 25 mA, against 30 mA, or against 15 * 0.8 = 12 mA where
# it has a 0.8 um neck.
test current-4.1 {an unlisted plate middle is held at the net's current} -body {
    lassign [currentCheck current_long.paths] code output
    list $code [row $output long_west] [row $output long.unlisted.TopMetal1]
} -result {0 {region TopMetal1 25.000 30.000 16.7 ok} {unlisted TopMetal1 25.000 30.000 16.7 ok}}

test current-4.2 {a neck in an unlisted plate middle fails} -body {
    lassign [currentCheck current_long_neck.paths] code output
    list $code [row $output long_neck.unlisted.TopMetal1] [closing $output]
} -result {1 {unlisted TopMetal1 25.000 12.000 -108.3 OVER} {check_current: 1 of 3 elements over their limit}}

test current-4.3 {an idle box over the middle takes it out of the check} -body {
    lassign [currentCheck current_long_idle.paths] code output
    list $code [row $output neck_middle] [regexp -line {^\S+\s+unlisted\s} $output] [closing $output]
} -result {0 {idle TopMetal1 0.000 - - idle} 0 {check_current: 2 elements and 1 idle boxes, worst neck_west, margin 16.7 %}}

test current-4.4 {an idle box given a share fails} -body {
    currentCheck current_idle_share.paths
} -match glob -result {2 {check_current: *line 8: an idle box carries no current, not a share of 1.0}}

# Share 1.0 (12.5 mA) needs 12.5 / 2 = 6.25 um of metal3. The 8 um heads
# are listed at 2 * 8 = 16 mA, and the leads of 6.255 um and 6.245 um beyond
# them are not, at 12.51 mA and 12.49 mA.
test current-4.5 {an unlisted lead just inside the net's limit passes} -body {
    lassign [currentCheck current_lead_inside.paths] code output
    list $code [row $output lead_inside_head] [row $output lead_inside.unlisted.Metal3]
} -result {0 {region Metal3 12.500 16.000 21.9 ok} {unlisted Metal3 12.500 12.510 0.1 ok}}

test current-4.6 {an unlisted lead just past the net's limit fails} -body {
    lassign [currentCheck current_lead_over.paths] code output
    list $code [row $output lead_over_head] [row $output lead_over.unlisted.Metal3]
} -result {1 {region Metal3 12.500 16.000 21.9 ok} {unlisted Metal3 12.500 12.490 -0.1 OVER}}

# Only the left column of the via2 array is listed. One cut of 0.4 mA is
# held at the net's 1.25 mA.
test current-4.7 {a cut outside every box is held at the net's current} -body {
    lassign [currentCheck current_cut_outside.paths] code output
    list $code [row $output via_half] [row $output via_square.unlisted.Via2]
} -result {1 {cuts Via2 0.625 0.800 21.9 ok} {unlisted Via2 1.250 0.400 -212.5 OVER}}

# Boxes along the four sides of the 25.88 x 20 um plate leave its middle
# outside every box. The plate's 20 um height bounds it, 20 * 2 = 40 mA.
test current-4.8 {metal inside a ring of boxes is held at the net's current} -body {
    row [lindex [currentCheck current_rim.paths] 1] plate.unlisted.Metal3
} -result {unlisted Metal3 12.500 40.000 68.8 ok}

# Necks of 0.8 um and 1.2 um lie outside every box. The narrower one sets
# the row at 0.8 * 15 = 12 mA, whichever comes first along the plate.
test current-4.9 {the narrower of two unlisted necks is picked when it comes first} -body {
    lassign [currentCheck current_necks_ab.paths] code output
    list $code [row $output necks_ab.unlisted.TopMetal1]
} -result {1 {unlisted TopMetal1 25.000 12.000 -108.3 OVER}}

test current-4.10 {the narrower of two unlisted necks is picked when it comes second} -body {
    lassign [currentCheck current_necks_ba.paths] code output
    list $code [row $output necks_ba.unlisted.TopMetal1]
} -result {1 {unlisted TopMetal1 25.000 12.000 -108.3 OVER}}

cleanupTests
