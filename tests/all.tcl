#!/usr/bin/env tclsh
# all.tcl -- runs every tests/*.test and exits non-zero on any failure that is
# not a listed miss (tests/misses.txt: one test name a line, '#' comments).
# A listed miss that passes is reported too, so the list stays true.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set misses {}
set mf [file join $here misses.txt]
if {[file exists $mf]} {
    set fh [open $mf]; foreach l [split [read $fh] \n] { set l [string trim $l]; if {$l ne "" && [string index $l 0] ne "#"} { lappend misses [lindex $l 0] } }; close $fh
}
set failed {}
set total 0
foreach t [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $t -verbose e 2>@1} log]} {
        puts $log; puts "all.tcl: $t did not run to its end: treated as failed"; exit 1
    }
    puts $log
    set named [regexp -all -inline -line {^==== (\S+) .* FAILED} $log]
    foreach {- name} $named { lappend failed $name }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> n p s f]} {
        puts "all.tcl: $t printed no totals: treated as failed"; exit 1
    }
    if {$f != [llength $named] / 2} { puts "all.tcl: $t failed $f tests but named [expr {[llength $named] / 2}]"; exit 1 }
    if {$s > 0} { puts "all.tcl: $t skipped $s tests: nothing may be skipped"; exit 1 }
    incr total $n
}
set bad 0
foreach name $failed {
    if {$name in $misses} { puts "listed miss (does not fail CI): $name" } else { puts "FAILED: $name"; set bad 1 }
}
foreach name $misses {
    if {$name ni $failed} { puts "listed miss now passes, take it off tests/misses.txt: $name"; set bad 1 }
}
puts "all.tcl: $total tests, [llength $failed] failed ([llength $misses] listed misses)"
exit $bad
