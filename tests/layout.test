# ---------------------------------------------------------------------------
# layout.test  layout scripts and the guard-ring check
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set drawing [file join $root layout rf_core.tcl]
set block   [file join $root layout bias_block.tcl]
set top     [file join $root layout driver_core.tcl]
set guard   [file join $root layout check_guard.tcl]

# batch Magic run, as {status output}
proc magicRun {script name value} {
    global env magicrc
    set env($name) $value
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    unset env($name)
    return [list $status $output]
}

# core drawn from a sizes case
proc drawCore {name sizes {script {}}} {
    global drawing
    if {$script eq {}} {
        set script $drawing
    }
    set folder [runFolder layout-$name]
    file copy $sizes [file join $folder sizes.tcl]
    lassign [magicRun $script PUTSIZER_BUILD $folder] status output
    if {$status} {
        error "layout of $name failed: $output"
    }
    return [file join $folder rf_core.gds]
}

proc guardCheck {layout} {
    global guard
    return [magicRun $guard GUARD_LAYOUT $layout]
}

# layout script without one ring call
proc withoutRing {name group} {
    global drawing
    set folder [runFolder layout-script-$name]
    set text [readFile $drawing]
    if {![regsub -line "^ *GuardRing ring\\.$group +\\\[dict get \\\$plan ${group}_ring\\\]\n" $text {} text]} {
        error "no ring call for $group in $drawing"
    }
    set script [file join $folder rf_core.tcl]
    writeFile $script $text
    file copy [file join [file dirname $drawing] draw.tcl] $folder
    return $script
}

# top cell drawn from the base sizes and a device list, with the bias block
# drawn by SCRIPT
proc drawDriver {name devices {script {}}} {
    global cases block top
    if {$script eq {}} {
        set script $block
    }
    set folder [file dirname [drawCore driver-$name [file join $cases rf_core_base_sizes.tcl]]]
    file copy $devices [file join $folder bias_block.tcl]
    foreach step [list $script $top] {
        lassign [magicRun $step PUTSIZER_BUILD $folder] status output
        if {$status} {
            error "layout of $name failed: $output"
        }
    }
    return [file join $folder driver_core.gds]
}

# bias block script of a case folder, as {status output}
proc drawBlock {folder} {
    global block
    return [magicRun $block PUTSIZER_BUILD $folder]
}

# copy of the bias block script with a patch from the cases applied
proc patchedBlock {name patch} {
    global block cases
    set folder [runFolder layout-patched-$name]
    file mkdir [file join $folder layout]
    file copy $block [file join $folder layout bias_block.tcl]
    file copy [file join [file dirname $block] draw.tcl] [file join $folder layout]
    exec patch -p1 -F0 -d $folder -i [file join $cases $patch]
    return [file join $folder layout bias_block.tcl]
}

# current check of a layout against an element list, the base core's by
# default
proc currentCheck {layout {paths {}}} {
    global env root base
    if {$paths eq {}} {
        set paths [file join [file dirname $base] rf_core.paths]
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set status [catch {exec $env(PYTHON_EXE) [file join $root layout check_current.py] \
        --gds $layout --paths $paths \
        --lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        --layers [file join $kit libs.tech klayout tech sg13g2.lyp] \
        --limits [file join $root signoff driver.limits.toml] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# copy of the base core with one deliberate test bug drawn over it
proc probeCore {name} {
    global base cases
    set folder [runFolder layout-probe-$name]
    foreach view [glob [file join [file dirname $base] *.mag]] {
        file copy -force $view $folder
    }
    lassign [magicRun [file join $cases current_probe_$name.tcl] PROBE_FOLDER $folder] status output
    if {$status} {
        error "probe $name failed: $output"
    }
    return [file join $folder rf_core.gds]
}

set base [drawCore base [file join $cases rf_core_base_sizes.tcl]]

# ---------------------------------------------------------------------------
# Layout script
# ---------------------------------------------------------------------------
test layout-1.1 {the base sizes give the GDS and the Magic view} -body {
    list [file exists $base] [file exists [file join [file dirname $base] rf_core.mag]]
} -result {1 1}

test layout-1.2 {every port and inner net is labelled in the top cell} -body {
    set text [readFile [file join [file dirname $base] rf_core.mag]]
    lsort [regexp -all -inline -line {(?:inp|inn|outp|outn|vbcs|vcas|vlin|vss|xp|xn)$} $text]
} -result {inn inp outn outp vbcs vcas vlin vss xn xp}

test layout-1.3 {odd finger counts and small caps are drawn} -body {
    file exists [drawCore odd [file join $cases rf_core_odd_sizes.tcl]]
} -result 1

test layout-1.4 {a finger just under the least width fails} -setup {
    set folder [runFolder layout-narrow-case]
    set text [readFile [file join $cases rf_core_base_sizes.tcl]]
    writeFile [file join $folder narrow.tcl] [string map {"100.000" "53.900"} $text]
} -body {
    drawCore narrow [file join $folder narrow.tcl]
} -returnCodes error -match glob -result {*cs finger width 1.3475 um is below 1.35 um*}

test layout-1.5 {a missing sizes file fails} -setup {
    set folder [runFolder layout-nosizes]
} -body {
    magicRun $drawing PUTSIZER_BUILD $folder
} -match glob -result {1 *cannot read sizes*}

# ---------------------------------------------------------------------------
# Current paths
# ---------------------------------------------------------------------------
# element lines of the base core, as {kind name share layers}, and net
# lines as {net name share layer}
proc elements {} {
    global base
    set lines {}
    foreach line [split [readFile [file join [file dirname $base] rf_core.paths]] \n] {
        if {[regexp {^(region|cuts|idle)\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)} $line -> kind name share layers]} {
            lappend lines [list $kind $name $share $layers]
        } elseif {[regexp {^(net)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> kind name share layer]} {
            lappend lines [list $kind $name $share $layer]
        }
    }
    return $lines
}

test layout-3.1 {the element list holds one region for every stripe of each device} -body {
    set counts [dict create]
    foreach element [elements] {
        lassign $element kind name
        if {$kind eq "region" && [regexp {^(M\w+)\.(source|drain)\.\d+$} $name -> device]} {
            dict incr counts $device
        }
    }
    lsort -stride 2 $counts
} -result {Mcasn 31 Mcasp 31 Mcsn 41 Mcsp 41 Mlin 5}

# Hand calculation: an inner CS source stripe serves 2 of 40 fingers, and
# its section at the bus edge 0.3 um below the finger centre carries the
# part collected over 1.25 + 0.3 of the 2.5 um finger. An end drain stripe
# serves one finger, and an inner cascode drain stripe 2 of 30 fingers
# over 2.5 + 0.3 of 5 um.
test layout-3.2 {stripe shares match a hand calculation} -body {
    set shares [dict create]
    foreach element [elements] {
        dict set shares [lindex $element 1] [lindex $element 2]
    }
    list [dict get $shares Mcsp.source.1] [dict get $shares Mcsp.source.1.via2] \
         [dict get $shares Mcsp.drain.0] [dict get $shares Mcasp.drain.2] \
         [dict get $shares Mcasp.drain.2.via2] [dict get $shares Mlin.source.1]
} -result [list [format %.6f [expr {2.0 / 40 * 1.55 / 2.5}]] [format %.6f [expr {2.0 / 40}]] \
                [format %.6f [expr {1.0 / 40 * 1.55 / 2.5}]] [format %.6f [expr {2.0 / 30 * 2.8 / 5.0}]] \
                [format %.6f [expr {2.0 / 30}]] 0.000000]

test layout-3.3 {each half's whole current path to vss and to its output is listed} -body {
    set whole {}
    foreach element [elements] {
        lassign $element kind name share
        if {$kind ne "net" && $share == 1.0} {
            lappend whole $name
        }
    }
    lsort $whole
} -result [lsort {vss.left.bus vss.right.bus vss.left.gap vss.right.gap xp.plate xn.plate
    Mcsp.vss.via3 Mcsp.vss.via4 Mcsp.vss.topvia1 Mcsn.vss.via3 Mcsn.vss.via4 Mcsn.vss.topvia1
    Mcasp.out.via3 Mcasp.out.via4 Mcasp.out.topvia1 Mcasp.out.strap Mcasp.out.tab
    Mcasn.out.via3 Mcasn.out.via4 Mcasn.out.topvia1 Mcasn.out.strap Mcasn.out.tab}]

test layout-3.4 {vss carries both halves and each other DC net one} -body {
    set nets {}
    foreach element [elements] {
        lassign $element kind name share layer
        if {$kind eq "net"} {
            lappend nets $name $share $layer
        }
    }
    lsort -stride 3 $nets
} -result {outn 1.000000 TopMetal1 outp 1.000000 TopMetal1 vss 2.000000 TopMetal1 xn 1.000000 Metal3 xp 1.000000 Metal3}

test layout-3.5 {the built core passes the current check with no unlisted metal} -body {
    lassign [currentCheck $base] status output
    list $status [regexp -line {^\S+\s+unlisted\s} $output] [regexp -inline -line {^check_current: .*$} $output]
} -result {0 0 {{check_current: 620 elements and 22 idle boxes, worst Mcasp.source.1, margin 17.0 %}}}

# A 4 um bridge of Metal3 carries 4 * 2 = 8 mA.
test layout-3.6 {a slot across the xp plate fails on the plate} -body {
    lassign [currentCheck [probeCore slot]] status output
    list $status [regexp -all -inline -line {^\S+(?=\s.*OVER$)} $output] \
        [regexp -inline -line {^xp\.plate\s.*$} $output]
} -result {1 xp.plate {{xp.plate              region  Metal3                                                      12.500        8.000     -56.2  OVER}}}

# 0.82 um of TopMetal1 carries 0.82 * 15 = 12.3 mA.
test layout-3.7 {a neck in the output tab below its old section line fails on the tab} -body {
    lassign [currentCheck [probeCore tab_neck]] status output
    list $status [regexp -all -inline -line {^\S+(?=\s.*OVER$)} $output] \
        [regexp -inline -line {^Mcasp\.out\.tab\s+region\s+TopMetal1\s+12\.500\s+12\.300\s} $output]
} -result {1 Mcasp.out.tab {{Mcasp.out.tab         region  TopMetal1                                                   12.500       12.300 }}}

test layout-3.8 {a neck in the vss plate between the halves fails on both gaps} -body {
    lassign [currentCheck [probeCore vss_neck]] status output
    list $status [regexp -all -inline -line {^\S+(?=\s.*OVER$)} $output]
} -result {1 {vss.left.gap vss.right.gap}}

# ---------------------------------------------------------------------------
# Guard-ring check
# ---------------------------------------------------------------------------
test layout-2.1 {the clean layout passes} -body {
    guardCheck $base
} -match glob -result {0 *check_guard: 5 transistors inside closed ptap rings*}

test layout-2.2 {the odd-finger layout passes} -body {
    guardCheck [file join $root build tests layout-odd rf_core.gds]
} -match glob -result {0 *check_guard: 5 transistors inside closed ptap rings*}

test layout-2.3 {without the cascode ring both cascodes fail and no other device} -body {
    lassign [guardCheck [drawCore nocascode [file join $cases rf_core_base_sizes.tcl] [withoutRing cascode cas]]] status output
    list $status [lsort [regexp -all -inline {guard ring missing: \S+} $output]]
} -result {1 {{guard ring missing: Mcasn} {guard ring missing: Mcasp}}}

test layout-2.4 {without the cold-FET ring only the cold FET fails} -body {
    lassign [guardCheck [drawCore nolin [file join $cases rf_core_base_sizes.tcl] [withoutRing lin lin]]] status output
    list $status [regexp -all -inline {guard ring missing: \S+} $output]
} -result {1 {{guard ring missing: Mlin}}}

test layout-2.5 {a missing layout fails} -body {
    guardCheck [file join $cases no_such_layout.gds]
} -match glob -result {1 *check_guard: cannot read *no_such_layout.gds*}

test layout-2.6 {a garbled layout fails} -setup {
    set folder [runFolder layout-garbled]
    writeFile [file join $folder rf_core_garbled.gds] "text in place of a GDS library\n"
} -body {
    guardCheck [file join $folder rf_core_garbled.gds]
} -match glob -result {1 *check_guard: *rf_core_garbled.gds is not a whole GDS library*}

test layout-2.7 {a cut layout fails} -setup {
    set folder [runFolder layout-cut]
    set channel [open $base r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set cut [file join $folder rf_core.gds]
    set channel [open $cut w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
} -body {
    guardCheck $cut
} -match glob -result {1 *check_guard: *is not a whole GDS library*}

test layout-2.8 {a layout without transistors fails} -setup {
    set folder [runFolder layout-caponly]
    set script [file join $folder caponly.tcl]
    writeFile $script [join [list \
        "cellname rename (UNNAMED) caponly" \
        "getcell \[magic::gencell_makecell sg13g2::cap_cmim w 5 l 5\] child 0 0" \
        "gds write [file join $folder caponly.gds]" \
        "quit -noprompt"] \n]
    magicRun $script PUTSIZER_BUILD $folder
} -body {
    guardCheck [file join $folder caponly.gds]
} -match glob -result {1 *check_guard: no transistor in *caponly.gds*}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
set driver [drawDriver base [file join $cases layout_bias_block.tcl]]

# top cells of a GDS, by KLayout
proc topCells {layout} {
    global env
    return [exec $env(PYTHON_EXE) -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(" ".join(cell.name for cell in layout.top_cells()))
} $layout]
}

test layout-5.1 {the top cell is the only top cell of its GDS} -body {
    topCells $driver
} -result driver_core

test layout-5.2 {the ports are in the schematic's order and the inner nets are labelled} -body {
    set text [readFile [file join [file dirname $driver] driver_core.mag]]
    set ports {}
    set labels {}
    foreach {- name index} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$(?:\nport (\d+) .*$)?} $text] {
        if {$index ne {}} {
            lappend ports $index $name
        } else {
            lappend labels $name
        }
    }
    list [dict values [lsort -integer -stride 2 $ports]] [lsort $labels]
} -result {{inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0} {vbcs vcas vlin xn xp}}

test layout-5.3 {the bias block follows the finger count of its device list} -setup {
    set folder [runFolder layout-block-fingers]
    set text [readFile [file join $cases layout_bias_block.tcl]]
    regsub {(XMdiode +\{nodes \{vbcs vbcs vss vss\} model sg13_lv_nmos ng) 1 } $text {\1 2 } text
    writeFile [file join $folder bias_block.tcl] $text
} -body {
    lassign [drawBlock $folder] status output
    set paths [readFile [file join $folder bias_block.paths]]
    list $status [llength [regexp -all -inline -line {^region\s+XMdiode\.(?:drain|source)\.\d+\s} $paths]]
} -result {0 3}

test layout-5.4 {a device on nodes the block does not route fails} -setup {
    set folder [runFolder layout-block-nodes]
    set text [readFile [file join $cases layout_bias_block.tcl]]
    set text [string map {"{sd vbcs vss vss}" "{sd vcas vss vss}"} $text]
    writeFile [file join $folder bias_block.tcl] $text
} -body {
    drawBlock $folder
} -match glob -result {1 *bias_block.tcl: device XMsink has nodes {sd vcas vss vss}, the layout routes {sd vbcs vss vss}*}

test layout-5.5 {a device the block does not know fails} -setup {
    set folder [runFolder layout-block-unknown]
    set text [readFile [file join $cases layout_bias_block.tcl]]
    regsub {\n\}\s*$} $text "\n    XCextra {nodes {vlin vss} model cap_cmim ng 1 w 5 l 5}\n\}\n" text
    writeFile [file join $folder bias_block.tcl] $text
} -body {
    drawBlock $folder
} -match glob -result {1 *bias_block.tcl: device XCextra is not in the bias block's topology*}

test layout-5.6 {a missing device list fails} -setup {
    set folder [runFolder layout-block-nolist]
} -body {
    drawBlock $folder
} -match glob -result {1 *bias_block.tcl: cannot read device list *bias_block.tcl*}

test layout-5.7 {the top cell passes the guard check} -body {
    guardCheck $driver
} -match glob -result {0 *check_guard: 66 transistors inside closed ptap rings*}

test layout-5.8 {without the switch ring only the switch devices fail} -body {
    set script [patchedBlock noswitch guard_bias_ring_deleted.patch]
    lassign [guardCheck [drawDriver noswitch [file join $cases layout_bias_block.tcl] $script]] status output
    list $status [lsort [regexp -all -inline {guard ring missing: \S+} $output]]
} -result {1 {{guard ring missing: bias/XPen} {guard ring missing: bias/XPsw}}}

test layout-5.9 {the top cell passes the current check with no unlisted metal} -body {
    lassign [currentCheck $driver [file join [file dirname $driver] driver_core.paths]] status output
    list $status [regexp -line {^\S+\s+unlisted\s} $output] [regexp -line {^check_current: \d+ elements and \d+ idle boxes} $output]
} -result {0 0 1}

test layout-5.10 {a bypass cap added to the topology is drawn in its group} -setup {
    set folder [runFolder layout-block-cap]
    set text [readFile [file join $cases layout_bias_block.tcl]]
    regsub {\n\}\s*$} $text "\n    XCvlin {nodes {vlin vss} model cap_cmim ng 1 w 10 l 10}\n\}\n" text
    writeFile [file join $folder bias_block.tcl] $text
} -body {
    lassign [magicRun [patchedBlock cap layout_bias_cap.patch] PUTSIZER_BUILD $folder] status output
    set view  [readFile [file join $folder bias_block.mag]]
    set paths [readFile [file join $folder bias_block.paths]]
    list $status [regexp -line {^use cap_cmim_\S+ +XCvlin$} $view] \
        [regexp -all -inline -line {^idle\s+XCvlin\.\S+} $paths]
} -result {0 1 {{idle    XCvlin.plate} {idle    XCvlin.bottom.4} {idle    XCvlin.bottom.3} {idle    XCvlin.bottom.2} {idle    XCvlin.bottom.riser}}}

# ---------------------------------------------------------------------------
# Planted faults
# ---------------------------------------------------------------------------
# signoff applies each patch to a copy of the project, so a patch that no
# longer applies there fails the whole fault check.
test layout-4.1 {every planted fault patch applies to the tree without fuzz or offset} -body {
    set results {}
    foreach path [lsort [glob [file join $root tests faults *.patch]]] {
        set status [catch {exec patch -p1 --dry-run -F0 -d $root -i $path 2>@1} output]
        lappend results [file tail $path] [expr {$status == 0 && ![regexp {offset|fuzz} $output]}]
    }
    set results
} -result {cs_mirror_halved.patch 1 cs_width_halved.patch 1 guard_ring_deleted.patch 1 interstage_short_lvs.patch 1 neutralisation_twice_cgd.patch 1}

cleanupTests
