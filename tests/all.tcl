# ----------------------------------------------------------------------------
# all.tcl  Runs every tcltest suite, one process each
# ----------------------------------------------------------------------------
# Each *.test file runs in its own tclsh so a crash in one cannot hide the
# rest. A failing case named on a misses: row of signoff/pending is counted
# as failed and printed, but does not fail the run.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc listed_misses {path} {
    set misses {}
    if {![file readable $path]} { return $misses }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^misses:(\S+)} $line -> name]} { lappend misses $name }
    }
    close $channel
    return $misses
}

set misses [listed_misses [file join $root signoff pending]]
set passed 0
set failed 0
set unlisted {}
set broken {}
set pattern [expr {$argc ? [lindex $argv 0] : "*.test"}]

foreach file [lsort [glob -directory $here $pattern]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend broken "$name skipped $skip"
    }
    foreach {match test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$test ni $misses} { lappend unlisted $test }
    }
}

puts ""
foreach name $broken { puts "suite did not report or skipped cases: $name" }
foreach test $unlisted { puts "failed, not a listed miss: $test" }
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] || [llength $unlisted] ? 1 : 0}]
