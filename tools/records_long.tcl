#!/usr/bin/env tclsh
# =============================================================================
# records_long.tcl
# Long records on the transistors and the model
# =============================================================================

source [file join [file dirname [file normalize [info script]]] records_common.tcl]

namespace eval records {
    variable top build/records
    variable amplitudes {0.05 0.1 0.2 0.3 0.4}
    variable temperatures {-40 -10 27 55 85}
    variable supplies {1.7 1.8 1.9}
    variable usage "usage: tools/records_long.tcl ?run|doc?"
}

# -- Points -------------------------------------------------------------------

# typical corner of records/records.toml at a temperature and supply
proc records::corner_of {temperature supply} {
    if {$temperature == 27 && $supply == 1.8} { return tt }
    set name [string map {- m} $temperature]
    return r_${name}c_[string map {. v} $supply]
}

# every 5 K from -40 to 85 C, and 27 C
proc records::model_temperatures {} {
    set out {}
    for {set t -40} {$t <= 85} {incr t 5} {
        if {$t - 5 < 27 && $t > 27} { lappend out 27 }
        lappend out $t
    }
    return $out
}

proc records::millivolts {amplitude} { format %03d [expr {round($amplitude * 1000)}] }

proc records::seconds {folder} {
    set path $folder/time.txt
    if {![file isfile $path]} { return - }
    string trim [read_text $path]
}

# -- Transistor runs ----------------------------------------------------------

proc records::point_job {folder arguments} {
    copy_sources $folder
    set command [concat [list signoff sim records/records.toml] $arguments [list -j 1 --samples 0]]
    return [list [dict create folder $folder command $command output sim.txt \
        done [list records::point_done $folder]]]
}

proc records::point_done {folder status milliseconds} {
    set elapsed [expr {$milliseconds / 1000}]
    write_text $folder/time.txt $elapsed\n
    puts "done: $folder ($elapsed s)"
}

# -- Model runs ---------------------------------------------------------------

# point.spice sets the temperature, the supply, the .param pairs and the fitted
# parameters for the deck that the run folder's ngspice reads
proc records::model_job {folder deck pairs} {
    variable top
    variable root
    file delete -force $folder
    file mkdir $folder
    set lines [list "* written by tools/records_long.tcl: the point of $deck"]
    foreach pair $pairs {
        if {[string match temp=* $pair]} {
            lappend lines ".temp [string range $pair 5 end]"
        } else {
            lappend lines ".param $pair"
        }
    }
    lappend lines ".param vdd=1.8" ".include $root/$top/copal_params.spice"
    write_text $folder/point.spice [join $lines \n]\n
    return [list [dict create folder $folder command [list ngspice -b $root/$deck] output run.log \
        errors run.log.err env [list SPICE_USERINIT_DIR $root/$top/model/spice] \
        done [list records::model_done $folder]]]
}

# status is "ok" or why not; the pole-pair fit runs on h.dat where the deck wrote one
proc records::model_done {folder status milliseconds} {
    variable root
    write_text $folder/time.txt [format %.3f [expr {$milliseconds / 1000.0}]]\n
    set log [read_text $folder/run.log]
    set errors [read_text $folder/run.log.err]
    if {$status != 0} {
        set verdict "ngspice exited $status"
    } elseif {[regexp -line -nocase {^error|error:} $log] || [regexp -line -nocase {^error|error:} $errors]} {
        set verdict "ngspice reported an error"
    } elseif {[file exists $folder/h.dat]
              && [catch {exec tclsh $root/tools/pole.tcl $folder/h.dat >> $folder/run.log 2>> $folder/run.log.err}]} {
        set verdict "the pole-pair fit failed"
    } else {
        set verdict ok
    }
    write_text $folder/status $verdict\n
    if {$verdict ne "ok"} {
        puts stderr "error: $folder: $verdict (see $folder/run.log, run.log.err)"
    }
}

# a model run's figure, or "-" when the run failed
proc records::model_figure {folder name} {
    if {![file isfile $folder/status] || [string trim [read_text $folder/status]] ne "ok"} { return - }
    log_figure $folder/run.log $name
}

# -- Data files ---------------------------------------------------------------

proc records::data_file {path comments lines} {
    set text ""
    foreach comment $comments { append text "# $comment\n" }
    foreach line $lines { append text [join $line " "]\n }
    write_text $path $text
}

# "-" lines and columns read back as the figures they hold
proc records::data_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

proc records::has_gap {paths} {
    foreach path $paths {
        foreach row [data_rows $path] { if {"-" in $row} { return 1 } }
    }
    return 0
}

# fitted temperature exponent of one OTA's model card
proc records::exponent {params card} {
    foreach line [split [read_text $params] \n] {
        if {[lindex $line 1] ne $card} continue
        foreach field $line {
            if {[string match xt=* $field]} { return [string range $field 3 end] }
        }
    }
    return -
}

proc records::run_records {} {
    variable top
    variable root
    variable amplitudes
    variable temperatures
    variable supplies
    need_tools {signoff ngspice}
    need_files {build/layout/copal_core.gds "make layout" build/model/copal_vdba.osdi "make model"
                build/model/copal_bias.osdi "make model"}
    foreach name {thd grid temp model thd.dat grid.dat temp.dat model_fit.dat model_thd.dat model_temp.dat
                  wall.dat copal_params.spice} {
        file delete -force $top/$name
    }

    # ngspice start-up of the model runs: signoff's settings and the OSDI files
    write_text $top/model/spice/.spiceinit [join [list "set num_threads=1" "set ng_nomodcheck" \
        "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" \
        "osdi '$root/build/model/copal_vdba.osdi'" "osdi '$root/build/model/copal_bias.osdi'"] \n]\n

    # model bench first (the longest run), then the grid and THD
    set start [clock seconds]
    set jobs [list [point_job $top/model/fit {model --corner tt}]]
    foreach t $temperatures {
        foreach v $supplies {
            set corner [corner_of $t $v]
            lappend jobs [point_job $top/grid/$corner [list trim --corner $corner]]
        }
    }
    foreach v $amplitudes {
        lappend jobs [point_job $top/thd/vpp_[millivolts $v] [list thd --corner tt --at code=8 --at vpp=$v]]
    }
    pool $jobs
    set first_pool [expr {[clock seconds] - $start}]

    # grid and THD data
    set lines {}
    foreach t $temperatures {
        foreach v $supplies {
            set corner [corner_of $t $v]
            set sim $top/grid/$corner/sim.txt
            set line [list $t $v $corner]
            foreach name {code f0_pole_mhz f0_top_pole_mhz f0_bottom_pole_mhz q_trimmed} {
                lappend line [bench_figure $sim trim $name]
            }
            lappend lines [concat $line [list [seconds $top/grid/$corner]]]
        }
    }
    data_file $top/grid.dat {"the trim bench at typical process; run_s = seconds of the signoff sim run"
        "temp_c vdd_v corner code f0_mhz f0_top_mhz f0_bottom_mhz q_trimmed run_s"} $lines
    set lines {}
    foreach v $amplitudes {
        set folder $top/thd/vpp_[millivolts $v]
        set line [list [expr {round($v * 1000)}]]
        foreach name {fund_mv thd_db h2_db h3_db} { lappend line [bench_figure $folder/sim.txt thd $name] }
        lappend lines [concat $line [list [seconds $folder]]]
    }
    data_file $top/thd.dat {"benches/thd.sp at tt, code 8, 2 MHz; run_s = seconds of the signoff sim run"
        "vpp_mv fund_mv thd_db h2_db h3_db run_s"} $lines

    # fitted parameters, kept beside the data
    set params $top/model/fit/build/signoff/copal.sim.model/spec/model/tt/copal_params.spice
    set exponents {- -}
    if {[file isfile $params] && [file size $params] > 0} {
        file copy -force $params $top/copal_params.spice
        set exponents [list [exponent $params copal_vdba1_fit] [exponent $params copal_vdba2_fit]]
    } else {
        puts stderr "error: the model bench at tt wrote no copal_params.spice ($top/model/fit/sim.txt); the model runs are not run"
    }
    set sim $top/model/fit/sim.txt
    set line {}
    foreach name {f0_pole_err_pct q_pole_err_pct step_err_pct} { lappend line [bench_figure $sim model $name] }
    data_file $top/model_fit.dat {"the model bench at tt: its rows' figures and the fitted temperature"
        "exponents of Gm (copal_params.spice); run_s = seconds of the signoff sim run"
        "f0_pole_err_pct q_pole_err_pct step_err_pct xt1 xt2 run_s"} \
        [list [concat $line $exponents [list [seconds $top/model/fit]]]]

    # the code picked at tt, held over temperature
    set code [lindex [lsearch -inline -index 2 [data_rows $top/grid.dat] tt] 3]
    if {$code eq "-"} { puts stderr "error: the trim at tt gave no code; the temperature records are not run" }
    set start [clock seconds]
    set jobs {}
    if {$code ne "-"} {
        foreach t $temperatures {
            set corner [corner_of $t 1.8]
            lappend jobs [point_job $top/temp/const_$corner [list ac --corner $corner --at code=$code]]
            lappend jobs [point_job $top/temp/ptat_$corner [list ac_ptat --corner $corner --at code=$code]]
        }
    }
    if {[file isfile $top/copal_params.spice]} {
        foreach v $amplitudes {
            lappend jobs [model_job $top/model/thd/vpp_[millivolts $v] records/model_thd.sp \
                [list temp=27 code=8 vpp=$v]]
        }
        if {$code ne "-"} {
            foreach t [model_temperatures] {
                lappend jobs [model_job $top/model/temp/const_$t records/model_ac.sp [list temp=$t code=$code]]
                lappend jobs [model_job $top/model/temp/ptat_$t records/model_ac_ptat.sp [list temp=$t code=$code]]
            }
        }
    }
    pool $jobs
    set second_pool [expr {[clock seconds] - $start}]

    # temperature data
    set lines {}
    foreach reference {const ptat} {
        foreach t $temperatures {
            set corner [corner_of $t 1.8]
            set folder $top/temp/${reference}_$corner
            set bench [expr {$reference eq "ptat" ? "ac_ptat" : "ac"}]
            set current [choose [expr {$reference eq "ptat"}] [bench_figure $folder/sim.txt ac_ptat iref_ua] 10]
            set f0 [bench_figure $folder/sim.txt $bench f0_pole_mhz]
            set error -
            if {$f0 ne "-"} { set error [format %.3f [expr {($f0 / 20.0 - 1) * 100}]] }
            lappend lines [list $reference $t $corner $code $current $f0 \
                [bench_figure $folder/sim.txt $bench q_pole] $error [seconds $folder]]
        }
    }
    data_file $top/temp.dat {"f0 and Q at 1.8 V, typical process, the code picked at tt held; iref: const"
        "(benches/ac.sp, the fixture's 10 uA) or ptat (records/ac_ptat.sp); run_s = seconds"
        "iref temp_c corner code iref_ua f0_mhz q f0_err_pct run_s"} $lines
    set lines {}
    foreach v $amplitudes {
        set folder $top/model/thd/vpp_[millivolts $v]
        set line [list [expr {round($v * 1000)}]]
        foreach name {fund_mv thd_db h2_db h3_db} { lappend line [model_figure $folder $name] }
        lappend lines [concat $line [list [seconds $folder]]]
    }
    data_file $top/model_thd.dat {"the model (records/model_thd.sp) at 27 C, 1.8 V, code 8, 2 MHz, the parameters fitted at tt;"
        "run_s = seconds of the ngspice run" "vpp_mv fund_mv thd_db h2_db h3_db run_s"} $lines
    set lines {}
    foreach reference {const ptat} {
        foreach t [model_temperatures] {
            set folder $top/model/temp/${reference}_$t
            set current [choose [expr {$reference eq "ptat"}] [model_figure $folder iref_ua] 10]
            lappend lines [list $reference $t $code $current [model_figure $folder f0_pole_mhz] \
                [model_figure $folder q_pole] [seconds $folder]]
        }
    }
    data_file $top/model_temp.dat {"the model at 1.8 V, the parameters fitted at tt, the code picked at tt held; iref: const"
        "(records/model_ac.sp, the fixture's 10 uA) or ptat (records/model_ac_ptat.sp);"
        "run_s = seconds of the ngspice run" "iref temp_c code iref_ua f0_mhz q run_s"} $lines
    data_file $top/wall.dat {"wall seconds: the model bench, grid and thd (one pool of three); temp on the transistors and all model runs (one pool of three)"} \
        [list [list $first_pool $second_pool]]
}

# -- Document -----------------------------------------------------------------

# Slope and span of f0 against temperature for one reference current, as a sentence.
# The span is interpolated linearly between points to the band's edges.
proc records::span {rows reference temperature_column f0_column source} {
    set points {}
    set f27 ""
    foreach row $rows {
        if {[lindex $row 0] ne $reference || [lindex $row $f0_column] eq "-"} continue
        set t [lindex $row $temperature_column]
        set f [lindex $row $f0_column]
        lappend points [list $t $f [expr {($f / 20.0 - 1) * 100}]]
        if {$t == 27} { set f27 $f }
    }
    set n [llength $points]
    if {$n < 2 || $f27 eq ""} { return "$source, the slope and span are not computed, because points are missing." }
    lassign [lindex $points 0] t1 f1
    lassign [lindex $points end] tn fn
    set text [format "%s, the mean slope is %+.3f %%/K from %d to %d C, against f0 at 27 C over %d points." \
        $source [expr {($fn - $f1) / $f27 / ($tn - $t1) * 100}] $t1 $tn $n]
    set low ""
    set high ""
    for {set k 0} {$k < $n} {incr k} {
        set e [lindex $points $k 2]
        if {$e >= -5 && $e <= 5} {
            if {$low eq ""} { set low $k }
            set high $k
        }
    }
    if {$low eq ""} { return "$text No point lies within 19 to 21 MHz." }
    lassign [lindex $points $low] a - ea
    lassign [lindex $points $high] b - eb
    set how_a "at the point"
    set how_b "at the point"
    if {$low > 0} {
        lassign [lindex $points [expr {$low - 1}]] tp - ep
        set edge [expr {$ep > 5 ? 5 : -5}]
        set a [expr {$tp + ($edge - $ep) * ($a - $tp) / ($ea - $ep)}]
        set how_a interpolated
    }
    if {$high < $n - 1} {
        lassign [lindex $points [expr {$high + 1}]] tq - eq
        set edge [expr {$eq > 5 ? 5 : -5}]
        set b [expr {$b + ($edge - $eb) * ($tq - $b) / ($eq - $eb)}]
        set how_b interpolated
    }
    append text [format " f0 lies within 19 to 21 MHz from %.0f C (%s) to %.0f C (%s)." $a $how_a $b $how_b]
}

proc records::thd_cell {value} {
    if {$value eq "-"} { return FAILED }
    if {$value < -150} { return "< -150" }
    format %.1f $value
}

proc records::difference {model transistors} {
    if {$model eq "-" || $transistors eq "-"} { return - }
    format %+.2f [expr {($model / $transistors - 1) * 100}]
}

# sum and largest of the last column of some data rows, as {count sum largest}
proc records::run_times {rows} {
    set count 0
    set sum 0.0
    set largest 0.0
    foreach row $rows {
        set value [lindex $row end]
        if {$value eq "-"} continue
        incr count
        set sum [expr {$sum + $value}]
        if {$value > $largest} { set largest $value }
    }
    list $count $sum $largest
}

proc records::write_doc {} {
    variable top
    set files {}
    foreach name {grid thd temp model_fit model_thd model_temp} {
        set path $top/$name.dat
        if {![file isfile $path] || [file size $path] == 0} { fail "no $path: run 'make records' first" }
        lappend files $path
    }
    set grid [data_rows $top/grid.dat]
    set thd [data_rows $top/thd.dat]
    set temp [data_rows $top/temp.dat]
    set model_thd [data_rows $top/model_thd.dat]
    set model_temp [data_rows $top/model_temp.dat]
    lassign [lindex [data_rows $top/model_fit.dat] 0] f0_error q_error step_error xt1 xt2 fit_seconds
    set code [lindex [lsearch -inline -index 2 $grid tt] 3]

    # model fit
    if {$f0_error eq "-"} {
        set fit_text "The model bench at tt gave no figures (FAILED, see build/records/model/fit/sim.txt), so no\nmodel column can be trusted."
    } else {
        set rows [list [list "f0 error (%)" [format %.2f $f0_error] "model_f0, at most 3 %"] \
                       [list "Q error (%)" [format %.2f $q_error] none] \
                       [list "200 mV step error (%)" [format %.3f $step_error] "model_step, at most 1 %"] \
                       [list "Gm temperature exponent xt, OTA1" [shown $xt1 %.3f] none] \
                       [list "Gm temperature exponent xt, OTA2" [shown $xt2 %.3f] none]]
        set fit_text "The model bench checks its own fit at tt against the transistors at codes 0, 8 and 15.\nIts figures are given below with the rows that judge them in CI.\n\n"
        append fit_text [table {Figure "Fit at tt" Row} $rows]
    }

    # THD against amplitude
    set rows {}
    foreach row $thd {
        set model [lsearch -inline -index 0 $model_thd [lindex $row 0]]
        set cells [list [lindex $row 0]]
        foreach k {1 2 3 4} { lappend cells [thd_cell [lindex $row $k]] }
        if {$model eq ""} { set model {- - - - - -} }
        foreach k {1 2 3 4} { lappend cells [thd_cell [lindex $model $k]] }
        lappend rows $cells
    }
    set thd_table [table {"in1 (mVpp)" "Fundamental, transistors (mV peak)" "THD, transistors (dBc)"
        "HD2, transistors (dBc)" "HD3, transistors (dBc)" "Fundamental, model (mV peak)" "THD, model (dBc)"
        "HD2, model (dBc)" "HD3, model (dBc)"} $rows]
    if {[has_gap [list $top/thd.dat $top/model_thd.dat]]} {
        append thd_table "\n\nFAILED: a run gave no figure (build/records/thd/vpp_MV/sim.txt, build/records/model/thd/vpp_MV/run.log)."
    }

    # f0 against temperature
    set temperature_text ""
    foreach reference {const ptat} section {4.1 4.2} title {"Constant reference current" "PTAT reference current"} \
            intro {"The figures with the fixture's constant 10 uA reference current are given below."
                   "The figures with the PTAT reference current, 10 uA at 27 C, are given below."} {
        set rows {}
        foreach row $temp {
            if {[lindex $row 0] ne $reference} continue
            lassign $row - t corner - current f0 q error
            set model [lsearch -inline -index 1 [lsearch -all -inline -index 0 $model_temp $reference] $t]
            if {$model eq ""} { set model {- - - - - - -} }
            set model_f0 [lindex $model 4]
            set model_q [lindex $model 5]
            lappend rows [list $t [shown $current %.2f] [shown $f0 %.2f] [shown $q %.3f] [shown $error %+.1f] \
                [shown $model_f0 %.2f] [shown $model_q %.3f] [difference $model_f0 $f0] [difference $model_q $q]]
        }
        append temperature_text "### $section $title\n\n$intro\n\n"
        append temperature_text [table {"T (C)" "iref (uA)" "f0, transistors (MHz)" "Q, transistors"
            "f0 - 20 MHz, transistors (%)" "f0, model (MHz)" "Q, model" "f0, model - transistors (%)"
            "Q, model - transistors (%)"} $rows]
        append temperature_text "\n\n[span $temp $reference 1 5 {On the transistors}]\n\n"
        append temperature_text "[span $model_temp $reference 1 4 {On the model, every 5 K (section 4.3)}]\n\n"
    }
    if {[has_gap [list $top/temp.dat $top/model_temp.dat]]} {
        append temperature_text "FAILED: a run gave no figure (build/records/temp/IREF_CORNER/sim.txt, build/records/model/temp/IREF_T/run.log).\n\n"
    }
    set rows {}
    foreach row $model_temp {
        if {[lindex $row 0] ne "const"} continue
        set t [lindex $row 1]
        set ptat [lsearch -inline -index 1 [lsearch -all -inline -index 0 $model_temp ptat] $t]
        if {$ptat eq ""} { set ptat {- - - - - -} }
        lappend rows [list $t [shown [lindex $row 4] %.2f] [shown [lindex $row 5] %.3f] \
            [shown [lindex $ptat 3] %.2f] [shown [lindex $ptat 4] %.2f] [shown [lindex $ptat 5] %.3f]]
    }
    set dense_table [table {"T (C)" "f0, constant iref (MHz)" "Q, constant iref" "PTAT iref (uA)"
        "f0, PTAT iref (MHz)" "Q, PTAT iref"} $rows]

    # trim over temperature and supply
    set rows {}
    foreach row $grid {
        lassign $row t v corner point_code f0 f0_top f0_bottom q
        if {$f0 eq "-"} {
            lappend rows [list $t $v "FAILED: no figure (build/records/grid/$corner/sim.txt)" {} {} {} {}]
        } else {
            lappend rows [list $t $v [format %d $point_code] [format %.2f $f0] [format %.3f $q] \
                [format %.2f $f0_top] [format %.2f $f0_bottom]]
        }
    }
    set grid_table [table {"T (C)" "Vdd (V)" "Code" "f0 after trim (MHz)" "Q at the code" "f0 at code 15 (MHz)"
        "f0 at code 0 (MHz)"} $rows]

    # misses
    set rows {}
    foreach source {transistors model} data [list $thd $model_thd] {
        foreach row $data {
            set value [lindex $row 2]
            if {$value ne "-" && $value > -40} {
                lappend rows [list $source [format "THD %.1f dBc" $value] "[lindex $row 0] mVpp" "-40 dBc at 200 mVpp"]
            }
        }
    }
    foreach row $temp {
        lassign $row reference t - held - f0 - error
        if {$f0 ne "-" && ($error > 5 || $error < -5)} {
            lappend rows [list transistors [format "f0 %.2f MHz (%+.1f %%)" $f0 $error] \
                "$t C, [expr {$reference eq "const" ? "constant" : "PTAT"}] iref, code $held held" "19 .. 21 MHz"]
        }
    }
    foreach row $model_temp {
        lassign $row reference t held - f0
        if {$f0 ne "-" && $t in {-40 -10 27 55 85} && ($f0 > 21 || $f0 < 19)} {
            lappend rows [list model [format "f0 %.2f MHz (%+.1f %%)" $f0 [expr {($f0 / 20.0 - 1) * 100}]] \
                "$t C, [expr {$reference eq "const" ? "constant" : "PTAT"}] iref, code $held held" "19 .. 21 MHz"]
        }
    }
    foreach pattern [list $top/grid/*/sim.txt $top/temp/*/sim.txt $top/model/fit/sim.txt] \
            source {transistors transistors "model bench"} {
        foreach path [lsort [glob -nocomplain $pattern]] {
            foreach line [split [read_text $path] \n] {
                if {![regexp {^row (\S+), missed[^:]*: (.*) \((.*)\) at (.*)$} $line -> name value limit where]} continue
                if {$name eq "f0_top_slow" && $source eq "transistors"} continue
                lappend rows [list $source "$name $value" $where $limit]
            }
        }
    }
    if {[llength $rows] == 0} {
        set miss_text "No figure of this record misses the specification."
    } else {
        set miss_text "The figures outside the specification's limits are listed below as they came.\n\n"
        append miss_text [table {Source Figure Point Limit} $rows]
    }

    # run times
    set rows {}
    foreach label {"Transistors, trim grid" "Transistors, THD" "Transistors, temperature"} data [list $grid $thd $temp] {
        lassign [run_times $data] count sum largest
        lappend rows [list $label $count [format %d [expr {int($sum)}]] [format %d [expr {int($largest)}]]]
    }
    lappend rows [list "Model bench at tt" 1 [shown $fit_seconds %d] [shown $fit_seconds %d]]
    foreach label {"Model, THD" "Model, temperature"} data [list $model_thd $model_temp] {
        lassign [run_times $data] count sum largest
        lappend rows [list $label $count [format %.1f $sum] [format %.2f $largest]]
    }
    set times_table [table {Runs Count "Total (s)" "Longest (s)"} $rows]
    set wall ""
    if {[file isfile $top/wall.dat]} {
        lassign [lindex [data_rows $top/wall.dat] 0] first second
        set wall " The first pool of runs\n(the model bench, the grid and the transistors' THD runs) took $first s of wall time, and\nthe second (the transistors' temperature runs and all model runs) took $second s."
    }

    set text [subst {<!-- generated by `make records` (tclsh tools/records_long.tcl); do not edit by hand -->
# COPAL long records

This record is generated by `make records`. It holds the records that are too long for
CI, on the transistors and on the behavioural model. It is a record and gates nothing.

## 1. Sources

Every transistor run is `signoff sim records/records.toml BENCH --corner C -j 1 --samples
0` in its own copy of the sources under build/records/RECORD/POINT. copal_core is Magic's
extraction of the drawn core and copal_bias is its schematic, as in CI. signoff's row
lines say "on the schematic" because the bias block is one. No mismatch is applied, and
process, res and cap are typical throughout.

The model runs use copal_model (model/copal.spice over model/copal_vdba.va and
model/copal_bias.va, compiled by `make model`) with the parameters that the model bench
fits at tt in the same make. The model bench runs as `signoff sim records/records.toml
model --corner tt -j 1 --samples 0`, and its parameters are kept as
build/records/copal_params.spice. Each model point is `ngspice -b records/model_DECK.sp`
in its own folder under build/records/model/, where point.spice sets the temperature,
vdd = 1.8 V, the code and the amplitude and includes those parameters. The model decks
use the transistor benches' fixture (benches/copal_fixture.spice) and their measurement.

## 2. The model's fit

$fit_text

The model carries temperature only in its OTAs' Gm, as gm = gm8 r^agm (T / 300.15 K)^-xt,
with the exponent xt fitted from Gm at 27 and 42 C. Its output conductances, node
capacitances, excess phase, buffers and iref pin are fitted at 27 C and held at every
temperature, and it has no supply dependence. It therefore has no column in the trim over
temperature and supply (section 5), and its temperature columns extrapolate a two-point
fit over -40 to 85 C.

## 3. THD against amplitude

The thd bench is run at tt, code 8 and 2 MHz by `signoff sim records/records.toml thd
--corner tt -j 1 --samples 0 --at code=8 --at vpp=V` for V from 0.05 to 0.4 Vpp. vpp is
the tone's amplitude at in1 and is 0.2 unless set, which keeps CI's row unchanged. The
model runs records/model_thd.sp, with the thd bench's tone, window and harmonic sums, at
code 8 and the same amplitudes. The specification asks THD <= -40 dBc at 200 mVpp, and
the other amplitudes are recorded against the same limit.

The model's only large-signal law is each OTA's I = gm vl tanh(vd / vl). It is an odd
function, so the model makes HD3 and no HD2, and its HD2 is the solver's floor (shown as
< -150). Its THD is therefore its HD3, while the transistors' THD is their HD2.
doc/records_thd_amp.png draws both (tools/plot_thd_amp.gp).

The figures at each amplitude are given below.

$thd_table

## 4. f0 against temperature at one code

The code that the trim bench picks at tt (section 5) is code $code. It is held at -40, -10,
27, 55 and 85 C and 1.8 V, at the typical corners r_<T>c_1v8 of records/records.toml and
tt. The transistors run the ac bench (benches/ac.sp) with the fixture's constant 10 uA
reference current, and the ac_ptat bench (records/ac_ptat.sp) with a PTAT reference
current of 10 uA (temper + 273.15) / 300.15, which is 10 uA at 27 C. Both are run by
`signoff sim records/records.toml BENCH --corner C -j 1 --samples 0 --at code=$code`. The
model runs records/model_ac.sp and records/model_ac_ptat.sp with the same reference
currents at code $code and the same temperatures.

The specification asks f0 from 19 to 21 MHz (+/-5 %) after trim. The trim row trims at
each corner, so a part trimmed once at 27 C holds that range only as far as this record
shows. In the tables below, "f0 - 20 MHz" is the transistors' f0 against 20 MHz, and
"model - transistors" is the model's f0 or Q against the transistors' at the same point.

$temperature_text### 4.3 The model every 5 K

The model alone is given below every 5 K from -40 to 85 C and at 27 C, at code $code and
1.8 V, from the same decks as the model's columns above.

!\[f0 against temperature at code $code: the model every 5 K, the transistors' points\](records_f0_temp.png)

doc/records_f0_temp.png is drawn by tools/plot_f0_temp.gp from build/records/model_temp.dat
(the model's lines) and build/records/temp.dat (the transistors' points).
`tclsh tools/records_long.tcl doc` redraws it.

$dense_table

## 5. Trim over temperature and supply

The trim bench is run by `signoff sim records/records.toml trim --corner C -j 1 --samples
0` at the corners r_<T>c_<V> of records/records.toml and tt, all at typical process. It
sweeps out/in1 at all 16 codes, and tools/trim.tcl picks the code whose f0 lies closest
to 20 MHz. The specification asks 19 to 21 MHz after trim (signoff's row f0_trimmed), and
a point that misses it is listed in section 6. The model is not run here, because it has
no supply dependence and carries temperature in Gm alone.

The figures at each point are given below.

$grid_table

## 6. Misses

$miss_text

signoff also prints the stretch row f0_top_slow (f0 at code 15 >= 35 MHz) at every point
of the grid. The specification asks it of ss_hot alone, so it is left out here, and the
grid's code-15 column holds the figure.

## 7. Run times

The runs were made three at a time, on one ngspice thread each.$wall

$times_table
}]
    write_text doc/records.md $text
    puts "wrote doc/records.md"

    set status 0
    if {[catch {write_plots} message]} {
        puts stderr "error: $message"
        set status 1
    }
    if {[has_gap $files]} {
        puts stderr "error: some runs gave no figures; see doc/records.md"
        set status 1
    }
    return $status
}

proc records::write_plots {} {
    variable top
    if {[auto_execok gnuplot] eq ""} { error "the tool 'gnuplot' is not on PATH; the plots are not drawn" }
    if {[catch {exec gnuplot -e "model='$top/model_temp.dat'; tr='$top/temp.dat'; out='doc/records_f0_temp.png'" \
            tools/plot_f0_temp.gp 2>@1} message]} {
        error "tools/plot_f0_temp.gp failed, doc/records_f0_temp.png not drawn: $message"
    }
    puts "wrote doc/records_f0_temp.png"
    if {[catch {exec gnuplot -e "tr='$top/thd.dat'; model='$top/model_thd.dat'; out='doc/records_thd_amp.png'" \
            tools/plot_thd_amp.gp 2>@1} message]} {
        error "tools/plot_thd_amp.gp failed, doc/records_thd_amp.png not drawn: $message"
    }
    puts "wrote doc/records_thd_amp.png"
}

# -- Command line -------------------------------------------------------------

proc records::main {argv} {
    variable usage
    variable root
    if {[llength $argv] > 1 || [lindex $argv 0] ni {{} run doc}} {
        puts stderr $usage
        exit 2
    }
    cd $root
    if {[lindex $argv 0] ne "doc"} { run_records }
    exit [write_doc]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
