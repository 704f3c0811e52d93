# ---------------------------------------------------------------------------
# all.tcl  runs every test file and prints the closing count
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------
# A failing case named by a miss: row of signoff/pending is counted as a
# miss, not a failure, and printed with its reason.
set misses [dict create]
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)\s+(.*)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $channel

# ---------------------------------------------------------------------------
# Test files, each in its own process
# ---------------------------------------------------------------------------
set passed 0
set failed 0
set missed {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no totals, counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failures"
        incr failed $skip
    }
    incr passed $pass
    foreach {whole name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {[dict exists $misses $name]} {
            lappend missed $name
            incr fail -1
        }
    }
    incr failed $fail
}

foreach name $missed {
    puts "miss: $name ([dict get $misses $name])"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
