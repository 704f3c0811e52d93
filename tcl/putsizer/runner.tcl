# ---------------------------------------------------------------------------
# runner.tcl  pool of ngspice batch runs
# ---------------------------------------------------------------------------
namespace eval ::putsizer::runner {
    namespace export run cores startup prepare check writeAtomic

    # A vector that print or meas cannot find is only a warning in ngspice.
    variable errorPattern {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|vector \S+ is not available}
    variable pool
}

# ---------------------------------------------------------------------------
# Machine and run folder
# ---------------------------------------------------------------------------
proc ::putsizer::runner::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot read the core count from nproc"
    }
    return $count
}

# The kit's start-up file loads the PSP and r3_cmc models through $PDK, so
# each folder gets a copy with the thread count pinned to one.
proc ::putsizer::runner::startup {folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [::putsizer::readText [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    puts $channel "\nset num_threads=1"
    close $channel
}

proc ::putsizer::runner::prepare {folder} {
    file delete -force $folder
    file mkdir $folder
    startup $folder
}

# Takes pairs of path and text. Every file is written under a temporary
# name first and renamed only when all are written, so a failure leaves the
# earlier files as they were.
proc ::putsizer::runner::writeAtomic {args} {
    set written {}
    foreach {path text} $args {
        set temporary $path.tmp
        if {[catch {
            set channel [open $temporary w]
            lappend written $temporary $path
            puts -nonewline $channel $text
            close $channel
        } message]} {
            catch {close $channel}
            foreach {temporary other} $written {
                file delete -force $temporary
            }
            error "$path: $message"
        }
    }
    foreach {temporary path} $written {
        file rename -force $temporary $path
    }
}

# ---------------------------------------------------------------------------
# Output checks
# ---------------------------------------------------------------------------
# rows is a list of file and count: each file must hold exactly that many
# data lines, not counting one line of vector names.
proc ::putsizer::runner::check {folder output rows} {
    variable errorPattern
    foreach line [split $output \n] {
        if {[regexp $errorPattern $line]} {
            error "ngspice error: [string trim $line]"
        }
    }
    foreach {name count} $rows {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "ngspice wrote no $name"
        }
        set lines [split [string trim [::putsizer::readText $path]] \n]
        if {[regexp {^\s*[A-Za-z]} [lindex $lines 0]]} {
            set lines [lrange $lines 1 end]
        }
        set found [llength [lsearch -all -inline -not -exact $lines {}]]
        if {$found != $count} {
            error "$name holds $found rows, expected $count"
        }
    }
}

# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------
# Each job is a dict of name, deck, rows (see check) and an optional done
# command, which is called with the run folder once the run has passed.
# Workers, never more than the cores, own one folder each under base and
# take the next job when free.
# After a failure no new job starts, the runs in flight finish, and the
# first failure is raised with its folder named.
proc ::putsizer::runner::run {base jobs args} {
    variable pool
    set options [dict merge [dict create -workers [cores] -progress {}] $args]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "-workers must be a positive integer"
    }
    set workers [expr {min($workers, [cores], max([llength $jobs], 1))}]

    array unset pool
    set pool(queue)    $jobs
    set pool(total)    [llength $jobs]
    set pool(finished) 0
    set pool(active)   0
    set pool(failures) {}
    set pool(progress) [dict get $options -progress]
    set pool(wake)     0

    for {set worker 1} {$worker <= $workers} {incr worker} {
        Next [file join $base worker$worker]
    }
    while {$pool(active) > 0} {
        vwait ::putsizer::runner::pool(wake)
    }
    if {[llength $pool(failures)] > 0} {
        set failures $pool(failures)
        set more [expr {[llength $failures] > 1 ? " ([llength $failures] runs failed)" : ""}]
        error "[lindex $failures 0]$more"
    }
    return $pool(finished)
}

proc ::putsizer::runner::Next {folder} {
    variable pool
    if {[llength $pool(failures)] > 0 || [llength $pool(queue)] == 0} {
        return
    }
    set job [lindex $pool(queue) 0]
    set pool(queue) [lrange $pool(queue) 1 end]

    if {[catch {Start $folder $job} message]} {
        lappend pool(failures) "run [dict get $job name] failed in $folder: $message"
    }
}

proc ::putsizer::runner::Start {folder job} {
    variable pool
    prepare $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {open |[list env PDK=ihp-sg13g2 ngspice -b run.sp 2>@1] r} pipe]
    cd $here
    if {$failed} {
        error $pipe
    }
    fconfigure $pipe -blocking 0
    incr pool(active)
    set pool(output,$pipe) {}
    fileevent $pipe readable [list ::putsizer::runner::Read $pipe $folder $job]
}

proc ::putsizer::runner::Read {pipe folder job} {
    variable pool
    append pool(output,$pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set output $pool(output,$pipe)
    unset pool(output,$pipe)

    set channel [open [file join $folder run.out] w]
    puts -nonewline $channel $output
    close $channel

    if {$failed} {
        set status [lindex $::errorCode 0]
        if {$status eq "CHILDSTATUS"} {
            set message "ngspice exit code [lindex $::errorCode 2]"
        }
    } else {
        set failed [catch {
            check $folder $output [dict get $job rows]
            if {[dict exists $job done]} {
                {*}[dict get $job done] $folder
            }
        } message]
    }

    incr pool(active) -1
    if {$failed} {
        lappend pool(failures) "run [dict get $job name] failed in $folder: $message"
    } else {
        incr pool(finished)
        if {$pool(progress) ne ""} {
            puts "$pool(progress): $pool(finished)/$pool(total) [dict get $job name]"
            flush stdout
        }
        Next $folder
    }
    incr pool(wake)
}
