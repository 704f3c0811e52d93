# ---------------------------------------------------------------------------
# pcomp_post.tcl  prints the power sweep figures from its data files
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require putsizer

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
}

if {[catch {
    set sweeps {}
    foreach name {pcomp_lin_on pcomp_lin_off} {
        set path [file join $folder $name.dat]
        set rows [::putsizer::pcomp::read $path]
        if {[catch {::putsizer::pcomp::summary $rows} summary]} {
            error "$path: $summary"
        }
        lappend sweeps $summary
    }
    set figures [::putsizer::pcomp::figures {*}$sweeps]
} message]} {
    puts stderr "pcomp_post: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
