# =============================================================================
# records_common.tcl
# Run pool and readers shared by the record flows
# =============================================================================

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable workers 3
    variable sources {Makefile benches cells model signoff records tools}
    variable queue {}
    variable running 0
}

# -- Checks and files ---------------------------------------------------------

proc records::fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc records::need_tools {names} {
    foreach name $names {
        if {[auto_execok $name] eq ""} { fail "the tool '$name' is not on PATH" }
    }
}

# each pair: a file and the command that makes it
proc records::need_files {pairs} {
    foreach {path maker} $pairs {
        if {![file isfile $path] || [file size $path] == 0} {
            fail "no $path: run '$maker' first"
        }
    }
}

proc records::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc records::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder holds its own copy of the sources, the drawn core's GDS and the
# model's OSDI files, because signoff loads the OSDI files in every simulation.
proc records::copy_sources {folder} {
    variable sources
    file delete -force $folder
    file mkdir $folder
    foreach name $sources { file copy $name $folder }
    if {[file isfile build/layout/copal_core.gds]} {
        file mkdir $folder/build/layout
        file copy build/layout/copal_core.gds $folder/build/layout
    }
    file mkdir $folder/build/model
    foreach osdi [glob -nocomplain build/model/*.osdi] { file copy $osdi $folder/build/model }
}

# -- Run pool -----------------------------------------------------------------

# A job is a list of steps run one after another. A step is a dict with folder, command
# (a list) and output (the file for its stdout, and its stderr unless errors names
# another), and optionally env (variables for this command alone) and done (a command
# prefix called with the exit status and the run time in milliseconds). The pool keeps
# `workers` jobs running.
proc records::pool {jobs} {
    variable queue $jobs
    variable running 0
    variable workers
    while {$running < $workers && [llength $queue] > 0} { start_job }
    while {$running > 0} { vwait records::running }
}

proc records::start_job {} {
    variable queue
    variable running
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    incr running
    start_step $job
}

proc records::start_step {steps} {
    variable queue
    variable running
    variable workers
    if {[llength $steps] == 0} {
        incr running -1
        if {[llength $queue] > 0} { start_job }
        return
    }
    set step [lindex $steps 0]
    set folder [dict get $step folder]
    set output [file normalize [file join $folder [dict get $step output]]]
    set environment {}
    if {[dict exists $step env]} { set environment [dict get $step env] }

    # The child takes the working folder and environment at the open.
    # A variable the caller had is restored afterwards, not dropped.
    set here [pwd]
    cd $folder
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        set ::env($name) $value
    }
    set start [clock milliseconds]
    set errors [expr {[dict exists $step errors] ? [list 2> [dict get $step errors]] : [list 2>@1]}]
    set failed [catch {open |[concat [dict get $step command] [list < /dev/null] $errors] r} channel]
    foreach {name value} $environment {
        if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset ::env($name) }
    }
    cd $here

    if {$failed} {
        write_text $output "could not start [dict get $step command]: $channel\n"
        finish_step $steps 127 0
        return
    }
    set log [open $output w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list records::step_read $channel $log $steps $start]
}

# the command's output goes to its file as it comes
proc records::step_read {channel log steps start} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    finish_step $steps $status [expr {[clock milliseconds] - $start}]
}

proc records::finish_step {steps status milliseconds} {
    set step [lindex $steps 0]
    if {[dict exists $step done]} {
        if {[catch {{*}[dict get $step done] $status $milliseconds} message]} {
            puts stderr "error: [dict get $step folder]: $message"
        }
    }
    start_step [lrange $steps 1 end]
}

# -- Readers ------------------------------------------------------------------

# The value chosen as it is: expr's ?: would turn numeric text into its own number form.
proc records::choose {test yes no} {
    if {$test} { return $yes }
    return $no
}

proc records::is_number {text} {
    expr {[regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $text] && [string is double -strict $text]}
}

# First line of signoff's output for a bench, or "" when there is none.
proc records::bench_line {path bench} {
    if {![file isfile $path]} { return "" }
    foreach line [split [read_text $path] \n] {
        if {[string match "$bench *" $line]} { return $line }
    }
    return ""
}

# A figure of that line ("-" when missing or not a number, nan included)
proc records::bench_figure {path bench name} {
    set line [bench_line $path $bench]
    set colon [string first ": " $line]
    if {$colon < 0} { return - }
    foreach pair [split [string range $line [expr {$colon + 2}] end] ,] {
        lassign [split $pair =] key value
        if {[string trim $key] eq $name} {
            set value [string trim $value]
            return [choose [is_number $value] $value -]
        }
    }
    return -
}

# "NAME = VALUE" figure of an ngspice log, or "-"
proc records::log_figure {path name} {
    if {![file isfile $path]} { return - }
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name && [lindex $fields 1] eq "="} {
            set value [lindex $fields 2]
            return [choose [is_number $value] $value -]
        }
    }
    return -
}

# -- Document text ------------------------------------------------------------

# Markdown table from a header list and row lists
proc records::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return [join $lines \n]
}

# Figure in a format, or FAILED for "-"
proc records::shown {value pattern} {
    if {$value eq "-"} { return FAILED }
    return [format $pattern $value]
}
