#!/usr/bin/env tclsh
# =============================================================================
# records.tcl
# Headroom and crossings records outside CI
# =============================================================================

source [file join [file dirname [file normalize [info script]]] records_common.tcl]

namespace eval records {
    variable corners {tt ss_hot ff_cold ss_cold ff_hot}
    variable crossings {
        x_ss_cold_caplo x_ff_hot_1v7 x_ff_cold_caphi x_ss_hot_1v9_caplo
        x_tt_1v7_cold x_tt_1v7_hot x_tt_1v9_cold x_tt_1v9_hot
    }
    variable crossing_benches {ac trim func stb noise pd enable thd_0 thd_15}
    variable usage "usage: tools/records.tcl headroom|crossings ?doc?"
}

# -- Runs ---------------------------------------------------------------------

proc records::log_done {folder status milliseconds} {
    puts "done: $folder ([expr {$milliseconds / 1000}] s)"
}

# Every signoff sim empties its bench's folder, so each run's log is copied out first.
proc records::keep_log {folder from to status milliseconds} {
    if {[file isfile $folder/$from]} { file copy -force $folder/$from $folder/$to }
    log_done $folder $status $milliseconds
}

proc records::headroom_jobs {top names} {
    set jobs {}
    foreach corner $names {
        set folder $top/$corner
        copy_sources $folder
        set spec build/signoff/copal.sim.headroom/spec/headroom
        set command [list signoff sim records/records.toml headroom --corner $corner --schematic]
        set steps [list [dict create folder $folder command $command output sim_headroom.txt \
            done [list records::keep_log $folder $spec/$corner/run.log headroom_run.log]]]

        # The tails' current, so the pairs' Vgs, moves with the code.
        foreach code {0 15} {
            lappend steps [dict create folder $folder output sim_headroom_c$code.txt \
                command [concat $command [list --at code=$code]] \
                done [list records::keep_log $folder $spec/${corner}_code_$code.0/run.log headroom_run_c$code.log]]
        }
        lappend jobs $steps
    }
    return $jobs
}

proc records::crossings_jobs {top names} {
    set jobs {}
    foreach corner $names {
        set folder $top/$corner
        copy_sources $folder
        set steps {}
        foreach bench {ac trim func stb noise pd enable} {
            lappend steps [dict create folder $folder output sim_$bench.txt \
                command [list signoff sim records/records.toml $bench --corner $corner --samples 0] \
                done [list records::log_done $folder/$bench]]
        }
        foreach code {0 15} {
            lappend steps [dict create folder $folder output sim_thd_$code.txt \
                command [list signoff sim records/records.toml thd --corner $corner --at code=$code] \
                done [list records::log_done $folder/thd_$code]]
        }
        lappend jobs $steps
    }
    return $jobs
}

# -- Headroom document --------------------------------------------------------

# "hr SIDE DEVICE MARGIN" lines of a run log as {margin side device} lists, the input's
# own level left out and the device's model suffix dropped
proc records::margins {path} {
    set out {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "hr" || [lindex $fields 2] eq "in1"} continue
        lassign $fields - side device margin
        if {![is_number $margin]} { error "$path: margin '$margin' of $device is not a number" }
        regsub {\.msky130[a-z0-9_]*$} $device {} device
        lappend out [list $margin $side $device]
    }
    return $out
}

proc records::least {margins {side {}}} {
    set chosen {}
    foreach entry $margins {
        if {$side eq "" || [lindex $entry 1] eq $side} { lappend chosen $entry }
    }
    return [lsort -real -index 0 [lsort -index 2 $chosen]]
}

proc records::headroom_ok {path} {
    expr {[file isfile $path] && [file size $path] > 0
          && [regexp -line {^headroom_min_mv} [read_text $path]]}
}

# drawn tail units of an OTA in the core's netlist
proc records::tail_units {instance} {
    foreach line [split [read_text cells/copal_core.spice] \n] {
        if {[lindex $line 0] ne $instance} continue
        foreach field $line {
            if {[string match nt=* $field]} { return [string range $field 3 end] }
        }
    }
    fail "no nt= on $instance in cells/copal_core.spice"
}

proc records::headroom_doc {top names} {
    set bad 0
    set units1 [tail_units XOTA1]
    set units2 [tail_units XOTA2]

    # mid code
    set rows {}
    foreach corner $names {
        set log $top/$corner/headroom_run.log
        if {![headroom_ok $log]} {
            lappend rows [list $corner "FAILED: no figures (see $top/$corner/sim_headroom.txt)" {} {} {} {} {} {} {}]
            set bad 1
            continue
        }
        set margins [margins $log]
        set row [list $corner]
        foreach side {trough crest} {
            lassign [lindex [least $margins $side] 0] margin - device
            lappend row [format "%.1f (%s)" $margin $device]
        }
        foreach {name pattern} {ota1_tail_ua %.2f ota2_tail_ua %.2f tail_ratio %.4f
                                buf1_tail_ua %.1f drv_tail_ua %.1f vbb_unit_vds %.3f} {
            lappend row [shown [log_figure $log $name] $pattern]
        }
        lappend rows $row
    }
    set mid [table {Corner "Trough (mV, device)" "Crest (mV, device)" "OTA1 tail (uA)" "OTA2 tail (uA)"
                    "Tail ratio" "BUF1 tail (uA)" "DRV tail (uA)" "vbb unit Vds (V)"} $rows]

    # ends of the trim range
    set rows {}
    foreach corner $names {
        set row [list $corner]
        foreach code {0 15} {
            set log $top/$corner/headroom_run_c$code.log
            if {![headroom_ok $log]} {
                lappend row "FAILED: no figures (see $top/$corner/sim_headroom_c$code.txt)" FAILED
                set bad 1
                continue
            }
            set margins [margins $log]
            foreach side {trough crest} {
                lassign [lindex [least $margins $side] 0] margin - device
                lappend row [format "%.1f (%s)" $margin $device]
            }
        }
        lappend rows $row
    }
    set ends [table {Corner "Code 0, trough" "Code 0, crest" "Code 15, trough" "Code 15, crest"} $rows]

    # five least at mid code
    set rows {}
    foreach corner $names {
        set log $top/$corner/headroom_run.log
        if {![file isfile $log] || [file size $log] == 0} continue
        set row [list $corner]
        foreach entry [lrange [least [margins $log]] 0 4] {
            lassign $entry margin side device
            lappend row [format "%.1f %s %s" $margin $side $device]
        }
        lappend rows $row
    }
    set five [table {Corner First Second Third Fourth Fifth} $rows]

    # under 50 mV, in the logs' own order
    set rows {}
    foreach corner $names {
        foreach code {8 0 15} log [list $top/$corner/headroom_run.log $top/$corner/headroom_run_c0.log \
                                        $top/$corner/headroom_run_c15.log] {
            if {![file isfile $log] || [file size $log] == 0} continue
            foreach entry [margins $log] {
                lassign $entry margin side device
                if {$margin < 50} { lappend rows [list $corner $code $side $device [format %.1f $margin]] }
            }
        }
    }
    if {[llength $rows] == 0} {
        set low "No margin falls under 50 mV."
    } else {
        set low "Every margin under 50 mV, at any corner, crossing and code, is listed below.\n\n"
        append low [table {Corner Code Side Device "Margin (mV)"} $rows]
    }
    if {[file isfile records/headroom_notes.md]} {
        append low \n\n[string trimright [read_text records/headroom_notes.md]]
    }

    set ratio [format %.3f [expr {double($units2) / $units1}]]
    set text [subst {<!-- generated by `make headroom` (tclsh tools/records.tcl headroom); do not edit by hand -->
# COPAL headroom record

This record is generated by `make headroom`. It gives the headroom of every device in
the signal path at the five corners and the eight crossings of records/records.toml. It
is a record and gates nothing.

## 1. Method

The headroom bench (benches/headroom.sp) is run by `signoff sim records/records.toml
headroom --corner C --schematic` at mid code (8), and again with `--at code=0` and `--at
code=15`. The schematic is simulated because the bench reads device names, and wiring
capacitance does not move an operating point. The 2 MHz tone lies far below f0, so the
200 mVpp swing is taken as two operating points, with in1 at VCM - 100 mV (trough) and
at VCM + 100 mV (crest). The margin is |Vds| - |Vdsat| of each of the 24 devices of the
signal path, which are the tails, pairs, cascodes and mirrors of both OTAs and the
tails, pairs and mirrors of both buffers.

## 2. Mid code

The least margin at the trough and at the crest is given below with its device,
together with the tail currents at the operating point. The drawn tail ratio of OTA2 to
OTA1 is $units2/$units1 = $ratio.

$mid

## 3. Ends of the trim range

The least margin at codes 0 and 15 is given below in mV, with its device.

$ends

## 4. Least margins at mid code

The five least margins at each corner are listed below in mV, from the least, with the
side of the swing and the device.

$five

## 5. Margins under 50 mV

$low
}]
    return [list $text $bad]
}

# -- Crossings document -------------------------------------------------------

# A row line "row NAME, VERDICT: FIGURE [UNIT] (LIMIT) at CORNER [code=C]" as
# {name verdict figure unit limit code}
proc records::row_fields {line} {
    if {![regexp {^row ([^,]+), ([^:]+): (\S+) ?([^(]*)\(([^)]*)\) at \S+(?: code=(\S+))?$} \
            $line -> name verdict figure unit limit code]} {
        error "unreadable row line: $line"
    }
    if {$code ne ""} { set code [format %g $code] }
    return [list $name $verdict $figure [string trim $unit] $limit $code]
}

# "KEY=VALUE, ..." of a bench line as a flat key value list
proc records::bench_pairs {line} {
    set colon [string first ": " $line]
    set pairs {}
    foreach pair [split [string range $line [expr {$colon + 2}] end] ,] {
        lassign [split $pair =] key value
        lappend pairs [string trim $key] [string trim $value]
    }
    return $pairs
}

proc records::crossings_doc {top names} {
    variable crossing_benches
    set bad 0
    set failures {}
    array set figures {}
    array set verdicts {}
    set row_order {}
    set limits [dict create]
    set misses {}

    foreach corner $names {
        foreach run $crossing_benches {
            set path $top/$corner/sim_$run.txt
            set bench [lindex [split $run _] 0]
            set line [bench_line $path $bench]
            if {$line eq "" || [string first = $line] < 0} {
                set reason ""
                if {[file isfile $path]} {
                    regexp -line -nocase {^.*(error|not measured).*$} [read_text $path] reason
                }
                lappend failures [list $corner $run [string range $reason 0 159]]
                set bad 1
                continue
            }
            set figures($run,$corner) [bench_pairs $line]
            foreach text [split [read_text $path] \n] {
                if {![string match "row *" $text]} continue
                lassign [row_fields $text] name verdict figure unit limit code
                set key [expr {$code eq "" ? $name : "$name (code $code)"}]
                if {$key ni $row_order} { lappend row_order $key }
                dict set limits $key [string trim "$limit $unit"]
                set verdicts($key,$corner) "$figure, [lindex $verdict 0]"
                if {![string match met* $verdict]} {
                    lappend misses [list $key $corner [string trim "$figure $unit"] $limit $verdict]
                }
            }
        }
    }

    # rows against crossings
    set rows {}
    foreach key $row_order {
        set row [list $key [dict get $limits $key]]
        foreach corner $names {
            if {[info exists verdicts($key,$corner)]} {
                lappend row $verdicts($key,$corner)
            } else {
                lappend row "not run"
            }
        }
        lappend rows $row
    }
    set verdict_table [table [concat Row Limit $names] $rows]

    # one table a bench
    set bench_text {}
    set section 0
    foreach bench {ac trim func stb noise pd enable thd} {
        incr section
        set runs [expr {$bench eq "thd" ? {thd_0 thd_15} : [list $bench]}]
        set keys {}
        foreach corner $names {
            foreach run $runs {
                if {![info exists figures($run,$corner)]} continue
                foreach {key value} $figures($run,$corner) { if {$key ni $keys} { lappend keys $key } }
            }
        }
        set rows {}
        foreach corner $names {
            foreach run $runs {
                set row [list $corner]
                if {$bench eq "thd"} { lappend row [lindex [split $run _] 1] }
                if {![info exists figures($run,$corner)]} {
                    lappend row FAILED
                    foreach key [lrange $keys 1 end] { lappend row {} }
                } else {
                    foreach key $keys {
                        if {[dict exists $figures($run,$corner) $key]} {
                            lappend row [dict get $figures($run,$corner) $key]
                        } else {
                            lappend row -
                        }
                    }
                }
                lappend rows $row
            }
        }
        set header [concat Crossing [expr {$bench eq "thd" ? "Code" : ""}] $keys]
        append bench_text "### 3.$section $bench\n\n[table $header $rows]\n\n"
    }

    if {[llength $misses] == 0} {
        set miss_text "No row run here is missed at any crossing."
    } else {
        set rows {}
        foreach miss $misses {
            lappend rows $miss
        }
        set miss_text "The rows missed at a crossing are listed below as signoff printed them.\n\n"
        append miss_text [table {Row Crossing Figure Limit Verdict} $rows]
    }
    if {[llength $failures] > 0} {
        set rows {}
        foreach failure $failures { lappend rows $failure }
        append miss_text "\n\nThe runs below gave no figures.\n\n[table {Crossing Run Message} $rows]"
    }

    set text [subst {<!-- generated by `make crossings` (tclsh tools/records.tcl crossings); do not edit by hand -->
# COPAL at the crossings

This record is generated by `make crossings`. Every bench is run once at each crossing
of the specification's ranges that its five corners leave out, on the extracted core.
It is a record and gates nothing.

## 1. Method

Each bench is run by `signoff sim records/records.toml BENCH --corner C --samples 0`,
and the thd bench at codes 0 and 15 (`--at code=0`, `--at code=15`). The crossings are
defined in records/records.toml, where res and cap move together as the kit requires.
copal_core is Magic's extraction of the drawn core and copal_bias is its schematic, as
in CI. signoff's row lines say "on the schematic" because the bias block is one. No
mismatch is applied. The power row holds at tt only and is not run here.

## 2. Rows

signoff's verdict on each row at each crossing is given below with the figure it
judged, in the row's unit. The thd rows are judged at codes 0 and 15. f0_top_slow is
the specification's stretch row and is asked of ss_hot alone, but signoff sim prints it
at every corner it runs.

$verdict_table

## 3. Bench figures

The figures that each bench printed at each crossing are given below, one table a
bench, with the digits that signoff printed.

$bench_text## 4. Misses

$miss_text
}]
    return [list $text $bad]
}

# -- Command line -------------------------------------------------------------

proc records::main {argv} {
    variable corners
    variable crossings
    variable usage
    lassign $argv mode action
    if {[llength $argv] < 1 || [llength $argv] > 2 || $mode ni {headroom crossings}
            || $action ni {{} doc}} {
        puts stderr $usage
        exit 2
    }
    variable root
    cd $root
    set top build/records/$mode
    set names [expr {$mode eq "headroom" ? [concat $corners $crossings] : $crossings}]

    if {$action eq ""} {
        need_tools signoff
        if {[llength [glob -nocomplain build/model/*.osdi]] == 0} {
            fail "no build/model/*.osdi: run 'make model' first"
        }
        if {$mode eq "crossings"} { need_files {build/layout/copal_core.gds "make layout"} }
        file delete -force $top
        file mkdir $top
        pool [${mode}_jobs $top $names]
    } elseif {![file isdirectory $top]} {
        fail "no $top: run 'make $mode' first"
    }

    lassign [${mode}_doc $top $names] text bad
    write_text doc/$mode.md $text
    puts "wrote doc/$mode.md"
    if {$bad} { fail "some benches gave no figures; see doc/$mode.md" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
