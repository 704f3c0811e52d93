# ---------------------------------------------------------------------------
# common.tcl  shared set-up of the test files
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require putsizer

set cases [file join $root tests cases]

# One run folder per test file, emptied first.
proc runFolder {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
# Runs a deck in its folder with the kit's start-up file and one thread. An
# exit code or an error line fails the caller, as in the runner's pool.
proc ngspiceRun {folder deck} {
    global env
    ::putsizer::runner::startup $folder
    writeFile [file join $folder run.sp] $deck

    set here [pwd]
    cd $folder
    set env(PDK) ihp-sg13g2
    set failed [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    writeFile [file join $folder run.out] $output
    if {$failed} {
        error "ngspice failed in $folder: exit code"
    }
    if {[catch {::putsizer::runner::check $folder $output {}} message]} {
        error "ngspice failed in $folder: $message"
    }
    return $output
}

proc modelHeader {process} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set passive [dict get {tt typ ss wcs ff bcs} $process]
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerCAP.lib cap_$passive" \
        ".lib $models/cornerRES.lib res_$passive"] \n]
}
