# Runs every tests/*.test file in its own tclsh and sums the counts.
# A failed case listed in tests/misses is printed as a known miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set failures {}

set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        # tcltest exits 0 even on failures, so an error here is a crash of the file
        if {![regexp {Total\s+\d+} $output]} {
            puts $output
            puts "$name: crashed"
            incr failed
            lappend failures "$name (crashed)"
            continue
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "$name: no tcltest summary"
        incr failed
        lappend failures "$name (no summary)"
        continue
    }
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) \S.* FAILED$} $output] {
        lappend failures $test
    }
    puts "$name: $pass passed, $fail failed, $skip skipped"
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}

# Nothing may be skipped: a skipped case counts as failed
if {$skipped} {
    lappend failures "$skipped skipped"
    incr failed $skipped
}

set unlisted {}
foreach test $failures {
    if {$test in $misses} {
        puts "known miss: $test"
    } else {
        lappend unlisted $test
    }
}
foreach test $misses {
    if {$test ni $failures} {
        puts "listed miss now passes, drop it from tests/misses: $test"
        lappend unlisted $test
    }
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
