# datasheet_rows.test -- tcltest tests of tools/datasheet_rows.py, which writes the
# datasheet's rows table (limit, least .. greatest, where the worst lies, margin) from a
# sign-off run's output. Input: tests/cases/datasheet/, a small project root written here
# (two configurations, values.csv and report.json for each, a datasheet with markers),
# copied to a temporary folder for each run because the script writes the datasheet.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set case [file join $here cases datasheet]
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# runs the script on a copy of the case, after an optional edit {relpath text};
# returns {exit_code doc_or_message}
proc run {{edit {}}} {
    set tmp [file join [tcltest::temporaryDirectory] ds[clock clicks]]
    file delete -force $tmp
    file copy $::case $tmp
    foreach {rel text} $edit {
        if {$text eq "DELETE"} { file delete -force [file join $tmp $rel]; continue }
        set fh [open [file join $tmp $rel] w]; puts -nonewline $fh $text; close $fh
    }
    set code [catch {exec $::py [file join $::root tools datasheet_rows.py] --root $tmp doc/datasheet.md 2>@1} out]
    if {$code == 0} {
        set fh [open [file join $tmp doc datasheet.md]]; set out [read $fh]; close $fh
    }
    file delete -force $tmp
    return [list $code $out]
}
# the cells of a row's line in the table: {limit figures worst_at margin verdict}
proc cells {doc name} {
    foreach line [split $doc \n] {
        if {[string match "| $name |*" $line]} {
            # an escaped bar (\|) is part of a cell, not a column's edge
            set line [string map [list "\\|" "\x01"] $line]
            set c [lmap x [split [string range $line 1 end-1] |] { string trim $x }]
            return [list [lindex $c 2] [lindex $c 3] [lindex $c 4] [lindex $c 5] [lindex $c 7]]
        }
    }
    return "no row $name"
}

test rows-1 {two limits, the worst at the upper end: margin 21 - 20.7 = 0.3, at c2} -body {
    lassign [run] code doc
    list $code [cells $doc two_sided]
} -result {0 {{19 .. 21 MHz} {19.6 .. 20.7} c2 0.3 pass}}

test rows-2 {the same values the other way round (the worst at the lower end, listed second): margin 19.2 - 19 = 0.2, at c2} -body {
    lassign [run] code doc
    cells $doc two_sided_low
} -result {{19 .. 21 MHz} {19.2 .. 20.7} c2 0.2 pass}

test rows-3 {an upper limit: margin -40 - (-45) = 5 at c2 (a swapped sign would give -5 or 12.5)} -body {
    lassign [run] code doc
    cells $doc at_most
} -result {{<= -40 dBc} {-52.5 .. -45} c2 5 pass}

test rows-4 {a lower limit, worst listed second: margin -0.75 - (-1) = 0.25 at c1; the second configuration's verdict} -body {
    lassign [run] code doc
    cells $doc at_least
} -result {{>= -1 dB} {-0.75 .. -0.25} c1 0.25 fail}

test rows-5 {a stretch row is no item of the verdict: its own word, and a negative margin} -body {
    lassign [run] code doc
    cells $doc stretchy
} -result {{>= 35 MHz} {21 .. 21} c2 -14 {stretch: missed}}

test rows-6 {a bar in the row's words is escaped, so the table keeps its columns; the text outside the markers stays} -body {
    lassign [run] code doc
    list [regexp {an upper limit \\\| with a bar} $doc] [string match "*After the table.*" $doc] [string match "*old table*" $doc]
} -result {1 1 0}

test rows-7 {a row with no figure fails} -body {
    run [list build/signoff/copal/spec/values.csv "row,where,value,unit,netlist\ntwo_sided,c1,19.6,MHz,s\n"]
} -match glob -result {1 *row two_sided_low of signoff/copal.toml has no figure*}

test rows-8 {a figure that is not a number fails} -body {
    run [list build/signoff/core/spec/values.csv "row,where,value,unit,netlist\nat_least,c1,-0.7x5,dB,e\n"]
} -match glob -result {1 *not a number*}

test rows-9 {a missing run output fails} -body {
    run [list build/signoff/core/report.json DELETE]
} -match glob -result {1 *no build/signoff/core/report.json*}

test rows-10 {a datasheet without the markers fails} -body {
    run [list doc/datasheet.md "# no markers\n"]
} -match glob -result {1 *markers*}

test rows-11 {a binding row with no verdict in the report fails} -body {
    run [list build/signoff/copal/report.json {{"checks": {"spec": {"items": [{"name": "two_sided", "status": "pass"}]}}}}]
} -match glob -result {1 *has no verdict*}

cleanupTests
