# =============================================================================
# model.tcl
# Model bench, the fitted model against the transistors
# =============================================================================

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder model_common.tcl]
source [file join $bench_folder model_blocks.tcl]
source [file join $bench_folder model_filter.tcl]

# -- Steps --------------------------------------------------------------------

# One deck through ngspice. Its stdout and stderr go to separate logs, so that
# a note never splits a figure's line, and both are searched for errors.
proc model_bench::simulate {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2> $log.err} message]} {
        foreach file [list $log $log.err] {
            if {[file isfile $file]} {
                puts stderr "==> $file <=="
                puts stderr [join [lrange [split [read_text $file] \n] end-20 end] \n]
            }
        }
        fail "ngspice failed on $deck (log: $log, $log.err): $message"
    }
    set errors {}
    foreach file [list $log $log.err] {
        foreach line [split [read_text $file] \n] {
            if {[regexp -nocase {^error|error:} $line]} {
                lappend errors $line
            }
        }
    }
    if {[llength $errors] > 0} {
        puts stderr [join [lrange $errors 0 4] \n]
        fail "ngspice reported an error (log: $log, $log.err)"
    }
}

# "blk NAME = VALUE" lines of a log, without the prefix. The model filter's
# log has none, and its figures come from the pole-pair fits alone.
proc model_bench::collect_figures {log figures} {
    set channel [open $figures w]
    foreach line [split [read_text $log] \n] {
        if {[string match "blk *" $line]} {
            puts $channel [string range $line 4 end]
        }
    }
    close $channel
}

# pole pair of each response, appended as f0_WHO_LABEL (Hz) and q_WHO_LABEL
proc model_bench::fit_pole_pairs {root dir who figures labels} {
    set channel [open $figures a]
    foreach label $labels {
        set response $dir/ac_${who}_$label.dat
        set result $dir/pole_${who}_$label.txt
        if {[catch {exec tclsh $root/tools/pole.tcl $response > $result 2>@ stderr}]} {
            fail "the pole-pair fit failed on $response"
        }
        foreach line [split [read_text $result] \n] {
            lassign [regexp -all -inline {\S+} $line] name equals value
            if {$equals ne "=" || $name ni {f0_pole_mhz q_pole}} {
                continue
            }
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "garbled line in $result: $line"
            }
            if {$name eq "f0_pole_mhz"} {
                puts $channel [format "f0_%s_%s = %.9g" $who $label [expr {$value * 1e6}]]
            } else {
                puts $channel "q_${who}_$label = $value"
            }
        }
    }
    close $channel
}

# deck from one of the writers
proc model_bench::write_deck {writer path args} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    $writer $channel {*}$args
    close $channel
}

# -- Bench --------------------------------------------------------------------

proc model_bench::main {} {
    variable off_codes
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set (run it through signoff)"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![string is double -strict $::env($name)]} {
            fail "$name is not a number: $::env($name)"
        }
    }
    set root [pwd]
    set dir $::env(SIGNOFF_DIR)
    set run [dict create root $root dir $dir header $::env(SIGNOFF_HEADER) \
        netlist $::env(SIGNOFF_NETLIST) vdd $::env(SIGNOFF_VDD) \
        temperature $::env(SIGNOFF_TEMP)]
    foreach osdi {build/model/copal_vdba.osdi build/model/copal_bias.osdi} {
        if {![file isfile $osdi] || [file size $osdi] == 0} {
            fail "no $osdi: run 'make model' first"
        }
    }

    # nothing kept from an earlier run
    foreach pattern {blocks.* vl?.dat step_*.dat ac_*.dat pole_*.txt
                     copal_params.spice model_filter.*} {
        file delete -- {*}[glob -nocomplain -directory $dir $pattern]
    }

    # blocks and the transistor filter
    write_deck write_blocks_deck $dir/blocks.sp $run
    simulate $dir/blocks.sp $dir/blocks.log
    collect_figures $dir/blocks.log $dir/blocks.txt

    # fit
    if {[catch {exec tclsh $root/tools/model_fit.tcl fit $dir/blocks.txt $dir/vl1.dat \
            $dir/vl2.dat > $dir/copal_params.spice 2>@ stderr}]} {
        fail "the model fit failed on $dir/blocks.txt"
    }

    # model filter
    write_deck write_filter_deck $dir/model_filter.sp $run $dir/copal_params.spice
    simulate $dir/model_filter.sp $dir/model_filter.log
    collect_figures $dir/model_filter.log $dir/model_filter.txt

    # pole pairs and the comparison
    set labels [concat {c0 c8 c15} [lmap code $off_codes {string cat off_c $code}]]
    fit_pole_pairs $root $dir tr $dir/blocks.txt $labels
    fit_pole_pairs $root $dir mod $dir/model_filter.txt $labels
    if {[catch {exec tclsh $root/tools/model_fit.tcl compare $dir/blocks.txt \
            $dir/model_filter.txt $dir/step_tr.dat $dir/step_model.dat \
            $dir/copal_params.spice >@ stdout 2>@ stderr}]} {
        fail "the comparison failed (tools/model_fit.tcl compare)"
    }

    # points off the fit
    if {[catch {exec tclsh $root/tools/model_fit.tcl off $dir/blocks.txt \
            $dir/model_filter.txt {*}$off_codes >@ stdout 2>@ stderr}]} {
        fail "the comparison off the fit failed (tools/model_fit.tcl off)"
    }
}

if {[catch {model_bench::main} message]} {
    model_bench::fail $message
}
