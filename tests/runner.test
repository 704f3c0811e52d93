# ---------------------------------------------------------------------------
# runner.test  ngspice pool, run folders and failure paths
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [runFolder runner]

# A divider whose output has one row per point of its sweep.
proc dividerDeck {points {extra {}}} {
    set stop [expr {$points - 1}]
    return [join [list \
        "* divider" \
        "V1 a 0 0" \
        "R1 a b 1k" \
        "R2 b 0 1k" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc V1 0 $stop 1" \
        "wrdata out.txt v(b)" \
        {*}$extra \
        ".endc" \
        ".end"] \n]\n
}

proc dividerJob {name points args} {
    return [dict create name $name deck [dividerDeck $points {*}$args] rows [list out.txt $points]]
}

# Copies the output of a passed run to a table beside the pool.
proc keepTable {target folder} {
    ::putsizer::runner::writeAtomic $target [readFile [file join $folder out.txt]]
}

# ---------------------------------------------------------------------------
# Passing runs
# ---------------------------------------------------------------------------
test runner-1.1 {five runs on two workers, one folder each, all tables kept} -body {
    set base [file join $folder pool]
    set jobs {}
    foreach index {1 2 3 4 5} {
        set job [dividerJob run$index 4]
        dict set job done [list keepTable [file join $folder table$index.txt]]
        lappend jobs $job
    }
    list [::putsizer::runner::run $base $jobs -workers 2] \
        [lsort [glob -tails -directory $base *]] \
        [llength [glob -directory $folder table*.txt]]
} -result {5 {worker1 worker2} 5}

test runner-1.2 {each run folder pins ngspice to one thread} -body {
    set init [readFile [file join $folder pool worker1 .spiceinit]]
    list [string match "*osdi*" $init] [lindex [split [string trim $init] \n] end]
} -result {1 {set num_threads=1}}

test runner-1.3 {a progress line per finished run} -body {
    set channel [open |[list [info nameofexecutable] << [string map [list @ROOT $root @DECK [dividerDeck 2]] {
        lappend auto_path [file join @ROOT tcl]
        package require putsizer
        set job [dict create deck {@DECK} rows {out.txt 2}]
        set jobs [list [dict set job name first] [dict set job name second]]
        ::putsizer::runner::run [file join @ROOT build tests runner progress] $jobs -workers 1 -progress divider
    }] 2>@1] r]
    set output [read $channel]
    close $channel
    string trim $output
} -result "divider: 1/2 first\ndivider: 2/2 second"

test runner-1.4 {the worker count is capped at the job count} -body {
    set base [file join $folder capped]
    ::putsizer::runner::run $base [list [dividerJob only 3]] -workers 8
    glob -tails -directory $base *
} -result worker1

# GNU nproc reads OMP_NUM_THREADS, which stands in for a two-core machine.
test runner-1.5 {the worker count is capped at the cores} -setup {
    set env(OMP_NUM_THREADS) 2
} -body {
    set base [file join $folder cores]
    ::putsizer::runner::run $base [lmap index {1 2 3 4 5} {dividerJob run$index 3}] -workers 8
    lsort [glob -tails -directory $base *]
} -cleanup {
    unset env(OMP_NUM_THREADS)
} -result {worker1 worker2}

# ---------------------------------------------------------------------------
# Failing runs
# ---------------------------------------------------------------------------
test runner-2.1 {a non-zero exit fails and names the run folder} -body {
    ::putsizer::runner::run [file join $folder exit] [list [dividerJob quits 3 {{quit 3}}]] -workers 1
} -returnCodes error -match glob -result "run quits failed in */runner/exit/worker1: ngspice exit code 3"

test runner-2.2 {an ngspice error line fails although ngspice exits 0} -body {
    ::putsizer::runner::run [file join $folder error] [list [dividerJob missing 3 {{wrdata other.txt v(nowhere)}}]] -workers 1
} -returnCodes error -match glob -result "run missing failed in */runner/error/worker1: ngspice error: Error: no such vector nowhere"

test runner-2.3 {a vector that print cannot find fails} -body {
    ::putsizer::runner::run [file join $folder warning] [list [dividerJob missing 3 {{print v(nowhere)}}]] -workers 1
} -returnCodes error -match glob -result "run missing failed in */runner/warning/worker1: ngspice error: Warning from checkvalid: vector nowhere is not available or has zero length."

test runner-2.4 {a table one row short fails} -body {
    set job [dividerJob short 3]
    dict set job rows {out.txt 4}
    ::putsizer::runner::run [file join $folder short] [list $job] -workers 1
} -returnCodes error -match glob -result "run short failed in */runner/short/worker1: out.txt holds 3 rows, expected 4"

test runner-2.5 {a table one row long fails} -body {
    set job [dividerJob long 5]
    dict set job rows {out.txt 4}
    ::putsizer::runner::run [file join $folder long] [list $job] -workers 1
} -returnCodes error -match glob -result "run long failed in */runner/long/worker1: out.txt holds 5 rows, expected 4"

test runner-2.6 {a table that was never written fails} -body {
    set job [dividerJob absent 3]
    dict set job rows {other.txt 3}
    ::putsizer::runner::run [file join $folder absent] [list $job] -workers 1
} -returnCodes error -match glob -result "run absent failed in */runner/absent/worker1: ngspice wrote no other.txt"

test runner-2.7 {a failed run stops the queue and leaves no table} -body {
    set base [file join $folder stop]
    set bad [dividerJob bad 3 {{quit 2}}]
    set good [dividerJob good 3]
    dict set good done [list keepTable [file join $folder stop_table.txt]]
    set result [catch {::putsizer::runner::run $base [list $bad $good] -workers 1} message]
    list $result [file exists [file join $folder stop_table.txt]] [string match "run bad failed*" $message]
} -result {1 0 1}

test runner-2.8 {a run in flight finishes and the first failure is named} -body {
    set base [file join $folder flight]
    set good [dividerJob good 3]
    dict set good done [list keepTable [file join $folder flight_table.txt]]
    set result [catch {::putsizer::runner::run $base [list [dividerJob bad 3 {{quit 2}}] $good] -workers 2} message]
    list $result [file exists [file join $folder flight_table.txt]] $message
} -match glob -result {1 1 {run bad failed in * exit code 2}}

# The search path holds env and nproc only.
test runner-2.9 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set bare [file join $folder bare]
    file mkdir $bare
    foreach tool {env nproc} {
        file link -symbolic [file join $bare $tool] [lindex [auto_execok $tool] 0]
    }
    set env(PATH) $bare
} -body {
    ::putsizer::runner::run [file join $folder nongspice] [list [dividerJob none 3]] -workers 1
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result "run none failed in *: ngspice exit code 127"

test runner-2.10 {a bad worker count fails} -body {
    ::putsizer::runner::run [file join $folder zero] [list [dividerJob none 3]] -workers 0
} -returnCodes error -result {-workers must be a positive integer}

# ---------------------------------------------------------------------------
# Tables written whole or not at all
# ---------------------------------------------------------------------------
test runner-3.1 {a done command that fails leaves neither table nor temporary} -body {
    set job [dividerJob broken 3]
    set target [file join $folder broken.txt]
    dict set job done [list apply {{target folder} {
        ::putsizer::runner::writeAtomic $target [readFile [file join $folder nothing.txt]]
    }} $target]
    set result [catch {::putsizer::runner::run [file join $folder broken] [list $job] -workers 1}]
    list $result [glob -nocomplain -tails -directory $folder broken.txt*]
} -result {1 {}}

test runner-3.2 {a write that cannot finish leaves no table} -body {
    set target [file join $folder nofolder table.txt]
    list [catch {::putsizer::runner::writeAtomic $target text}] [file exists $target]
} -result {1 0}

test runner-3.3 {files written together are all kept or none} -body {
    set first [file join $folder together_first.txt]
    set second [file join $folder nofolder together_second.txt]
    list [catch {::putsizer::runner::writeAtomic $first one $second two}] \
        [glob -nocomplain -tails -directory $folder together_first.txt*]
} -result {1 {}}

cleanupTests
