# =============================================================================
# doc_tables.test
# Tests of the document tables' generator
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set case [file join $here cases datasheet]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# -- Helpers ------------------------------------------------------------------

# The generator writes the documents, so each run works on a copy of the case. Edits are
# {path text} pairs (text DELETE removes the file) and may be scripts {path {APPLY}} run
# on the copy's root. Returns {exit_code output readme datasheet}.
proc run {{edits {}} {options {}} {copy {}}} {
    set folder [expr {$copy eq "" ? [fresh] : $copy}]
    foreach {path text} $edits {
        set file [file join $folder $path]
        if {$text eq "DELETE"} {
            file delete -force $file
        } else {
            file mkdir [file dirname $file]
            set channel [open $file w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    set code [catch {exec $::python [file join $::root tools doc_tables.py] --root $folder {*}$options \
        README.md doc/datasheet.md 2>@1} output]
    set result [list $code $output [slurp $folder/README.md] [slurp $folder/doc/datasheet.md]]
    if {$copy eq ""} { file delete -force $folder }
    return $result
}

proc fresh {} {
    set folder [file join [temporaryDirectory] doc_tables[clock clicks]]
    file delete -force $folder
    file copy $::case $folder
    return $folder
}

proc slurp {path} {
    if {![file exists $path]} { return "" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a case file with one line replaced
proc edited {path from to} {
    set text [slurp [file join $::case $path]]
    if {[string first $from $text] < 0} { error "no '$from' in $path" }
    list $path [string map [list $from $to] $text]
}

# the cells of a table line whose first cell is NAME; an escaped bar stays in its cell
proc cells {text name} {
    foreach line [split $text \n] {
        set line [string map [list "\\|" "\x01"] $line]
        if {![string match "|*|" $line]} continue
        set cells [lmap cell [split [string range $line 1 end-1] |] { string map [list "\x01" "\\|"] [string trim $cell] }]
        if {[lindex $cells 0] eq $name} { return [lrange $cells 1 end] }
    }
    return "no line $name"
}

# the body of one table between its markers
proc block {text name} {
    regexp "<!-- table $name: \[^\n\]*-->\n(.*?)<!-- end of table $name -->" $text -> body
    return $body
}

# -- Results table ------------------------------------------------------------

test results-1 {two limits, the worst at the upper end, listed second} -body {
    lassign [run] code output readme
    list $code [cells $readme "f0 after trim"]
} -result {0 {{19 .. 21 MHz} 19.60 {20.70 (slow)} {extracted core and bias} pass}}

test results-2 {two limits, the worst at the lower end, listed second} -body {
    lassign [run] code output readme
    cells $readme "Passband gain"
} -result {{19 .. 21 MHz} 20.70 {19.20 (slow)} {extracted core and bias} pass}

test results-3 {the same figures in the other order pick the same worst} -body {
    set values [slurp [file join $case build/signoff/copal/spec/values.csv]]
    set lines [split [string trimright $values \n] \n]
    set swapped [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    lassign [run [list build/signoff/copal/spec/values.csv $swapped]] code output readme
    list $code [cells $readme "f0 after trim"] [cells $readme "Passband gain"] [cells $readme "Q with mismatch"]
} -result {0 {{19 .. 21 MHz} 19.60 {20.70 (slow)} {extracted core and bias} pass} {{19 .. 21 MHz} 20.70 {19.20 (slow)} {extracted core and bias} pass} {{0.601 .. 0.813} {0.6951 .. 0.71854} {0.6951 (tt sample 2)} {extracted core and bias} pass}}

test results-4 {an upper limit, its worst the greatest figure} -body {
    lassign [run] code output readme
    cells $readme "THD, 200 mVpp at 2 MHz"
} -result {{<= -40 dBc} -52.5 {-45.0 (slow)} {extracted core and bias} pass}

test results-5 {a stretch row asked of one corner: no tt figure, its own verdict} -body {
    lassign [run] code output readme
    cells $readme "f0 at top code, slow"
} -result {{>= 35 MHz} {slow only} {21.0 (slow)} {extracted core and bias} {stretch: missed}}

test results-6 {a model row names the model as its source} -body {
    lassign [run] code output readme
    cells $readme "Model f0 error"
} -result {{<= 3 %} 0.5 {2.5 (slow)} {model against extracted core and bias} pass}

test results-7 {a mismatch row: typical is the range over its samples} -body {
    lassign [run] code output readme
    cells $readme "Q with mismatch"
} -result {{0.601 .. 0.813} {0.6951 .. 0.71854} {0.6951 (tt sample 2)} {extracted core and bias} pass}

test results-8 {a row at two codes: each code's tt figure, the worst with its code} -body {
    lassign [run] code output readme
    cells $readme "THD at codes 0 and 15"
} -result {{<= -40 dBc} {code 0: -44.5, code 15: -60.25} {-42.97 (slow, code 0)} {extracted core and bias} pass}

test results-9 {the second configuration's row, its source and verdict} -body {
    lassign [run] code output readme
    cells $readme "Passband gain, drawn core"
} -result {{>= -1 dB} -0.25 {-0.75 (slow)} {extracted core} fail}

test results-10 {rows in the configurations' order, the run sentence first, text outside kept} -body {
    lassign [run] code output readme
    set labels {}
    foreach line [split [block $readme results] \n] {
        if {[regexp {^\| ([^|]+) \|} $line -> label]} { lappend labels [string trim $label] }
    }
    list [lindex [split [block $readme results] \n] 0] $labels \
        [string match "*Before the table.*After the table.*" $readme] [string match "*old results*" $readme]
} -result {{Figures from `make check` at commit 1a2b3c4 (two corners, and 3 fixed-seed mismatch samples at tt).} {Parameter {f0 after trim} {Passband gain} {THD, 200 mVpp at 2 MHz} {f0 at top code, slow} {Model f0 error} {Q with mismatch} {THD at codes 0 and 15} {f0 after trim with mismatch} {Band-pass peak gain} {High-pass gain at 100 MHz} {Band-stop notch depth} {Passband gain, drawn core} {Passband gain, drawn bias} {Passband gain, drawn macro}} 1 0}

test results-11 {a row with no label fails} -body {
    set text [slurp [file join $case signoff/core.toml]]
    append text "\n\[\[spec\]\]\nname = \"unlabelled\"\nfigure = \"c.h\"\nmax = 1.0\n"
    run [list signoff/core.toml $text]
} -match glob -result {1 {*row unlabelled of signoff/core.toml has no label*} * *}

# -- Rows table ---------------------------------------------------------------

test rows-1 {two limits, the worst at the upper end: margin 21 - 20.7 = 0.3 at slow} -body {
    lassign [run] code output readme datasheet
    lrange [cells $datasheet f0_trimmed] 1 6
} -result {{19 .. 21 MHz} {19.6 .. 20.7} slow 0.3 {extracted core + extracted bias; `signoff run signoff/copal.toml`} pass}

test rows-2 {the worst at the lower end, listed second: margin 19.2 - 19 = 0.2 at slow} -body {
    lassign [run] code output readme datasheet
    lrange [cells $datasheet function] 1 4
} -result {{19 .. 21 MHz} {19.2 .. 20.7} slow 0.2}

test rows-3 {an upper limit: margin -40 - (-45) = 5 at slow} -body {
    lassign [run] code output readme datasheet
    lrange [cells $datasheet thd] 1 4
} -result {{<= -40 dBc} {-52.5 .. -45} slow 5}

test rows-4 {a lower limit in the second configuration, worst listed second} -body {
    lassign [run] code output readme datasheet
    lrange [cells $datasheet core_function] 1 7
} -result {{>= -1 dB} {-0.75 .. -0.25} slow 0.25 {extracted core; `signoff run signoff/core.toml`} fail}

test rows-5 {a stretch row: its own word and a negative margin} -body {
    lassign [run] code output readme datasheet
    lrange [cells $datasheet f0_top_slow] 0 7
} -result {{a stretch row, missed (stretch; at slow)} {>= 35 MHz} {21 .. 21} slow -14 {extracted core + extracted bias; `signoff run signoff/copal.toml`} {stretch: missed}}

test rows-6 {a bar in the row's words is escaped, so the table keeps its columns} -body {
    lassign [run] code output readme datasheet
    lindex [cells $datasheet thd] 0
} -result {an upper limit \| with a bar}

test rows-7 {mismatch and code rows: their words, figures and worst point} -body {
    lassign [run] code output readme datasheet
    list [lrange [cells $datasheet q_mismatch] 0 4] [lrange [cells $datasheet thd_codes] 0 4]
} -result {{{a mismatch row (3 mismatch samples)} {0.601 .. 0.813} {0.6951 .. 0.7185} {tt sample 2} 0.0941} {{a row at two codes (at code [0, 15])} {<= -40 dBc} {-60.25 .. -42.97} {slow code=0} 2.97}}

test rows-8 {the same figures in the other order: the same worst and margins} -body {
    set values [slurp [file join $case build/signoff/copal/spec/values.csv]]
    set lines [split [string trimright $values \n] \n]
    set swapped [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    lassign [run [list build/signoff/copal/spec/values.csv $swapped]] code output readme datasheet
    list [lrange [cells $datasheet f0_trimmed] 2 4] [lrange [cells $datasheet function] 2 4] \
        [lrange [cells $datasheet thd] 2 4]
} -result {{{19.6 .. 20.7} slow 0.3} {{19.2 .. 20.7} slow 0.2} {{-52.5 .. -45} slow 5}}

# -- Pole, trim and model tables ----------------------------------------------

test pole-1 {a line a corner in the configuration's order, as the logs print them} -body {
    lassign [run] code output readme datasheet
    set lines [lrange [split [block $datasheet pole] \n] 2 end-1]
    list $code $lines
} -result {0 {{| Corner | f0 (MHz) | Q | Delay (ns) | -3 dB (MHz) | -90 degree crossing (MHz) | DC gain |} |---|---|---|---|---|---|---| {| tt | 21.15737 | 0.70609 | 1.0855 | 21.11011 | 19.29704 | 0.959937 |} {| slow | 14.2 | 0.72 | 1.3 | 14.1 | 12.9 | 0.95 |}}}

test trim-1 {a line a corner: code, f0, Q, f0 at codes 0 and 15} -body {
    lassign [run] code output readme datasheet
    set trim [block $datasheet trim]
    list [cells $trim tt] [cells $trim slow]
} -result {{7 20.03096 0.70452 12.04330 28.98555} {13 20.25749 0.71500 9.50000 21.00000}}

test trim-2 {the mismatch line: ranges over the samples, f0 as judged} -body {
    lassign [run] code output readme datasheet
    cells $datasheet "tt, 3 mismatch samples"
} -result {{6 .. 8} {19.45 .. 20.54} {0.70100 .. 0.70900} {11.90000 .. 12.20000} {28.50000 .. 29.40000}}

test trim-3 {a sample whose log disagrees with the judged f0 fails} -body {
    run [list {*}[edited build/signoff/copal/spec/trim/tt_sample_2/command.log "f0_pole_mhz = 20.54000" "f0_pole_mhz = 20.64000"]]
} -match glob -result {1 {*tt_sample_2/command.log: f0_pole_mhz 20.64000 is not the judged 20.54*} * *}

test trim-4 {a missing sample's log fails} -body {
    run [list build/signoff/copal/spec/trim/tt_sample_3/command.log DELETE]
} -match glob -result {1 {*no build/signoff/copal/spec/trim/tt_sample_3/command.log*} * *}

test model-1 {a line a corner: signed errors with their codes, the step's figures, the off-point error} -body {
    lassign [run] code output readme datasheet
    set lines [lrange [split [block $datasheet model] \n] 4 5]
} -result {{| tt | -0.4182 | 15 | 0.462 | 15 | 1.732 / 1.7 | 192.06 / 192.13 | -0.4889 (code 11, 67 C) |} {| slow | 0.5901 | 0 | -0.55 | 8 | 2.1 / 2.05 | 191.5 / 191.6 | 1.25 (code 4, 45 C) |}}

test model-2 {a log without the off-point figures fails} -body {
    run [edited build/signoff/copal/spec/model/tt/command.log "f0_off_err_temp_c = 67\n" ""]
} -match glob -result {1 {*model/tt/command.log has no figure f0_off_err_temp_c*} * *}

# -- Run sentence -------------------------------------------------------------

test run-1 {uncommitted changes are named} -body {
    lassign [run [list build/signoff/run.txt "commit=1a2b3c4\nchanges=uncommitted\n"]] code output readme
    lindex [split [block $readme results] \n] 0
} -result {Figures from `make check` at commit 1a2b3c4 with uncommitted changes (two corners, and 3 fixed-seed mismatch samples at tt).}

test run-2 {an unknown commit, where git was missing} -body {
    lassign [run [list build/signoff/run.txt "commit=unknown\nchanges=unknown\n"]] code output readme
    lindex [split [block $readme results] \n] 0
} -result {Figures from `make check` at an unknown commit (two corners, and 3 fixed-seed mismatch samples at tt).}

# -- Failures -----------------------------------------------------------------

test fail-1 {a missing report fails} -body {
    run [list build/signoff/core/report.json DELETE]
} -match glob -result {1 {*no build/signoff/core/report.json*} * *}

test fail-2 {a missing log fails} -body {
    run [list build/signoff/copal/spec/ac/slow/post.log DELETE]
} -match glob -result {1 {*no build/signoff/copal/spec/ac/slow/post.log*} * *}

test fail-3 {a missing stamp fails} -body {
    run [list build/signoff/run.txt DELETE]
} -match glob -result {1 {*no build/signoff/run.txt*} * *}

test fail-4 {a missing document fails} -body {
    run [list doc/datasheet.md DELETE]
} -match glob -result {1 {*no doc/datasheet.md*} * *}

test fail-5 {a row with no figure fails} -body {
    run [list build/signoff/core/spec/values.csv "row,where,value,unit,netlist\n"]
} -match glob -result {1 {*row core_function has no figure*} * *}

test fail-6 {a log with a figure missing fails} -body {
    run [edited build/signoff/copal/spec/model/slow/command.log "q_pole_err_code = 8\n" ""]
} -match glob -result {1 {*model/slow/command.log has no figure q_pole_err_code*} * *}

test fail-7 {a garbled log line fails} -body {
    run [edited build/signoff/copal/spec/ac/tt/post.log "q_pole = 0.70609" "q_pole = 0.70x09"]
} -match glob -result {1 {*ac/tt/post.log line 2: garbled figure*} * *}

test fail-8 {a figure that is not a number fails} -body {
    run [edited build/signoff/copal/spec/values.csv "thd,slow,-45.0" "thd,slow,nan"]
} -match glob -result {1 {*values.csv line 7: a figure that is not a number*} * *}

test fail-9 {a garbled stamp fails} -body {
    run [list build/signoff/run.txt "commit 1a2b3c4\n"]
} -match glob -result {1 {*run.txt line 1: garbled*} * *}

test fail-10 {an unknown table name fails} -body {
    run [edited doc/datasheet.md "table model:" "table models:"]
} -match glob -result {1 {*unknown table models*} * *}

test fail-11 {an unclosed marker fails} -body {
    run [edited doc/datasheet.md "<!-- end of table model -->\n" ""]
} -match glob -result {1 {*table model is not closed*} * *}

test fail-12 {a marker opened inside another table fails} -body {
    run [edited doc/datasheet.md "<!-- end of table pole -->\n" ""]
} -match glob -result {1 {*table pole is not closed before line*} * *}

test fail-13 {a document with no markers fails} -body {
    run [list README.md "# no markers\n"]
} -match glob -result {1 {*README.md holds no table markers*} * *}

test fail-14 {a binding row with no verdict fails} -body {
    run [list build/signoff/copal/report.json {{"checks": {"spec": {"items": [{"name": "thd", "status": "pass"}]}}}}]
} -match glob -result {1 {*row f0_trimmed has no verdict*} * *}

test fail-15 {a failed run leaves the documents as they were} -body {
    lassign [run [list build/signoff/run.txt DELETE]] code output readme datasheet
    list $code [string match "*old results*" $readme] [string match "*old rows*" $datasheet]
} -result {1 1 1}

# -- Modes table and the drawn configurations ---------------------------------

test modes-1 {a line a corner: the lowpass pair and ratios from the fit, the dB figures as judged} -body {
    lassign [run] code output readme datasheet
    list $code [cells [block $datasheet modes] tt] [cells [block $datasheet modes] slow]
} -result {0 {20.80400 0.68279 -0.72567 1.02360 -1.8206 -33.879 1.07436} {15.75100 0.66913 -0.86391 1.02018 -2.0861 -45.165 1.06774}}

test modes-2 {a corner with no modes fit fails} -body {
    run [list build/signoff/copal/spec/modes/slow/post.log DELETE]
} -match glob -result {1 {*modes/slow/post.log*} * *}

test modes-3 {a garbled ratio fails} -body {
    run [edited build/signoff/copal/spec/modes/tt/post.log "bs_notch_ratio = 1.07436" "bs_notch_ratio = 1.07x36"]
} -match glob -result {1 {*modes/tt/post.log line 9: garbled figure*} * *}

test modes-4 {a response row missing from the run fails} -body {
    set values [slurp [file join $case build/signoff/copal/spec/values.csv]]
    set kept [lsearch -all -inline -not -glob [split $values \n] hp_pass,*]
    run [list build/signoff/copal/spec/values.csv [join $kept \n]]
} -match glob -result {1 {*row hp_pass has no figure*} * *}

test modes-5 {a missed row keeps the verdict that the run gave it} -body {
    lassign [run] code output readme
    cells $readme "High-pass gain at 100 MHz"
} -result {{-2 .. 1 dB} -1.8206 {-2.0861 (slow)} {extracted core and bias} pending}

test psrr-1 {a line a corner at the three frequencies, the simulator's own lines passed over} -body {
    lassign [run] code output readme datasheet
    list $code [cells [block $datasheet psrr] tt] [cells [block $datasheet psrr] slow]
} -result {0 {28.251 28.204 24.778} {28.042 27.958 23.298}}

test psrr-2 {a corner with no psrr run fails} -body {
    run [list build/signoff/copal/spec/psrr/tt/run.log DELETE]
} -match glob -result {1 {*psrr/tt/run.log*} * *}

test psrr-3 {a figure missing from the log fails} -body {
    run [edited build/signoff/copal/spec/psrr/slow/run.log "psrr_10m_db = 23.298\n" ""]
} -match glob -result {1 {*psrr/slow/run.log has no figure psrr_10m_db*} * *}

test configs-1 {the drawn bias and macro rows name their own sources} -body {
    lassign [run] code output readme
    list [cells $readme "Passband gain, drawn bias"] [cells $readme "Passband gain, drawn macro"]
} -result {{{-1 .. 1 dB} -0.39 {-0.46 (slow)} {extracted bias, core schematic} pass} {{-1 .. 1 dB} -0.39 {-0.46 (slow)} {extracted macro} pass}}

test configs-2 {a missing drawn configuration fails} -body {
    run [list signoff/macro.toml DELETE]
} -match glob -result {1 {*signoff/macro.toml*} * *}

test configs-3 {a drawn configuration with no run fails} -body {
    run [list build/signoff/bias/spec/values.csv DELETE]
} -match glob -result {1 {*build/signoff/bias/spec/values.csv*} * *}

# -- Check mode ---------------------------------------------------------------

test check-1 {a freshly generated document passes} -body {
    set folder [fresh]
    run {} {} $folder
    set result [run {} --check $folder]
    file delete -force $folder
    lrange $result 0 1
} -result {0 {doc_tables: README.md: results match the run
doc_tables: doc/datasheet.md: rows, pole, trim, model, modes, psrr match the run}}

test check-2 {one figure edited fails, naming the table and both lines} -body {
    set folder [fresh]
    run {} {} $folder
    set text [string map {"| 0.70609 |" "| 0.70610 |"} [slurp $folder/doc/datasheet.md]]
    set result [run [list doc/datasheet.md $text] --check $folder]
    file delete -force $folder
    lrange $result 0 1
} -match glob -result {1 {*table pole differs from the run*committed: | tt | 21.15737 | 0.70610 |*run:       | tt | 21.15737 | 0.70609 |*}}

test check-3 {the run sentence alone differing passes} -body {
    set folder [fresh]
    run {} {} $folder
    set result [run [list build/signoff/run.txt "commit=7e7e7e7\nchanges=uncommitted\n"] --check $folder]
    file delete -force $folder
    lindex $result 0
} -result 0

test check-4 {the committed table still holding old text fails, and nothing is written} -body {
    set folder [fresh]
    set result [run {} --check $folder]
    set kept [string match "*old results*" [slurp $folder/README.md]]
    file delete -force $folder
    list [lindex $result 0] $kept
} -result {1 1}

cleanupTests
