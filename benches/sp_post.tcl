# ---------------------------------------------------------------------------
# sp_post.tcl  prints the sp bench figures from its data files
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
    foreach name $::putsizer::sparam::sweeps {
        lappend sweeps [::putsizer::sparam::read [file join $folder $name.dat] 4]
    }
    set carrier [::putsizer::sparam::read [file join $folder sp_carrier.dat] 4]
    set drains  [::putsizer::sparam::read [file join $folder ac_carrier.dat] 2]
    set figures [::putsizer::sparam::figures $sweeps $carrier $drains]
} message]} {
    puts stderr "sp_post: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
