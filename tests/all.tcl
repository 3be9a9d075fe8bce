#!/usr/bin/env tclsh
# =============================================================================
# all.tcl
# Runs every test suite against the listed misses
# =============================================================================
package require tcltest 2
set here [file dirname [file normalize [info script]]]

# listed misses, one test name a line
set misses {}
set miss_file [file join $here misses.txt]
if {[file exists $miss_file]} {
    set channel [open $miss_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# -- Suites -------------------------------------------------------------------
# A suite that stops early, prints no totals, skips a test or fails more tests
# than it names counts as failed, so nothing passes unseen.

set failed {}
set total 0
foreach suite [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $suite -verbose e 2>@1} log]} {
        puts $log
        puts "all.tcl: $suite did not run to its end: treated as failed"
        exit 1
    }
    puts $log

    set named [regexp -all -inline -line {^==== (\S+) .* FAILED} $log]
    foreach {- name} $named { lappend failed $name }

    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> count passed skipped failures]} {
        puts "all.tcl: $suite printed no totals: treated as failed"
        exit 1
    }
    if {$failures != [llength $named] / 2} {
        puts "all.tcl: $suite failed $failures tests but named [expr {[llength $named] / 2}]"
        exit 1
    }
    if {$skipped > 0} {
        puts "all.tcl: $suite skipped $skipped tests: nothing may be skipped"
        exit 1
    }
    incr total $count
}

# -- Verdict ------------------------------------------------------------------
# A listed miss that passes fails too, so the list stays true.

set bad 0
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss (does not fail CI): $name"
    } else {
        puts "FAILED: $name"
        set bad 1
    }
}
foreach name $misses {
    if {$name ni $failed} {
        puts "listed miss now passes, take it off tests/misses.txt: $name"
        set bad 1
    }
}
puts "all.tcl: $total tests, [llength $failed] failed ([llength $misses] listed misses)"
exit $bad
