#!/usr/bin/env tclsh
# trim.tcl -- COPAL's trim measurement (use case 3).
#
# Reads one AC sweep of H = v(out)/v(in1) a code, each a file of lines
# "freq re im" as ngspice's wrdata writes them ('#' lines are comments), and
# picks the code whose pole frequency lies closest to the target.
#
# f0 of a sweep is where the unwrapped phase of H first crosses -90 degrees
# going down, interpolated in log f. Taking the first downward crossing of the
# unwrapped phase keeps a third pole (phase past -180, which wraps to +180) and
# a feedthrough floor (phase coming back up at high f) from giving a false f0.
#
# Usage: tclsh tools/trim.tcl ?-target MHZ? SWEEP_CODE0 SWEEP_CODE1 ...
#   The n-th file is code n-1. Prints, as "name = number":
#     f0_mhz (the picked code's f0), code, q_trimmed (Q at the picked code:
#     |H(f0)| / |H| at the sweep's first point), f0_top_mhz (last code), f0_bottom_mhz (code 0)
#   and each code's f0 as a plain line. Any bad input: a message on stderr, exit 1.

namespace eval trim {
    # A sweep shorter than this can't place a crossing with any confidence.
    variable min_points 8
    # The lowpass starts in its passband: the phase of the first point lies near 0.
    variable max_start_deg 45.0
}

# Reads a sweep file; returns a list of {f re im} triples. Errors on anything
# that is not three numbers a line, on a short sweep and on frequencies that
# do not rise strictly.
proc trim::read_sweep {path} {
    variable min_points
    if {![file readable $path]} {
        error "trim: sweep '$path' is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set points {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "trim: $path line $lineno: expected 3 fields (freq re im), got [llength $fields]"
        }
        foreach x $fields {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                error "trim: $path line $lineno: '$x' is not a number"
            }
        }
        lassign $fields f re im
        if {$f <= 0} {
            error "trim: $path line $lineno: frequency $f is not positive"
        }
        if {[llength $points] > 0 && $f <= [lindex $points end 0]} {
            error "trim: $path line $lineno: frequency $f does not rise (non-monotonic sweep)"
        }
        lappend points [list $f $re $im]
    }
    if {[llength $points] < $min_points} {
        error "trim: $path: sweep too short ([llength $points] points, need $min_points)"
    }
    return $points
}

# Phase in degrees of each point, unwrapped: each step is brought within
# (-180, 180] of the one before.
proc trim::unwrapped_phase {points} {
    set pi [expr {acos(-1.0)}]
    set out {}
    set prev {}
    foreach p $points {
        lassign $p f re im
        if {$re == 0.0 && $im == 0.0} {
            error "trim: zero response at $f Hz: no phase"
        }
        set ph [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$prev ne ""} {
            while {$ph - $prev > 180.0} { set ph [expr {$ph - 360.0}] }
            while {$ph - $prev <= -180.0} { set ph [expr {$ph + 360.0}] }
        }
        lappend out $ph
        set prev $ph
    }
    return $out
}

# f0 of one sweep: the first downward crossing of -90 degrees, interpolated in log f.
proc trim::f0_of {points {name sweep}} {
    variable max_start_deg
    set ph [unwrapped_phase $points]
    set ph0 [lindex $ph 0]
    if {abs($ph0) > $max_start_deg} {
        error "trim: $name: phase at the lowest frequency is [format %.1f $ph0] deg, not a lowpass passband"
    }
    for {set i 0} {$i < [llength $ph] - 1} {incr i} {
        set a [lindex $ph $i]
        set b [lindex $ph [expr {$i + 1}]]
        if {$a > -90.0 && $b <= -90.0} {
            set fa [lindex $points $i 0]
            set fb [lindex $points [expr {$i + 1}] 0]
            set t [expr {(-90.0 - $a) / ($b - $a)}]
            return [expr {exp(log($fa) + $t * (log($fb) - log($fa)))}]
        }
    }
    error "trim: $name: the phase never crosses -90 degrees going down"
}

# Q of one sweep at its f0: |H(f0)| / |H(f_first)|, |H| interpolated linearly
# between the two points around f0 (in log f), f_first the sweep's lowest
# frequency, which must lie in the passband (f0_of checks its phase).
proc trim::q_of {points f0} {
    set n [llength $points]
    lassign [lindex $points 0] f re im
    set m0 [expr {hypot($re, $im)}]
    if {$m0 == 0.0} { error "trim: zero response at the sweep's first point" }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $points $i] fa ra ia
        lassign [lindex $points [expr {$i + 1}]] fb rb ib
        if {$fa <= $f0 && $f0 <= $fb} {
            set t [expr {(log($f0) - log($fa)) / (log($fb) - log($fa))}]
            set ma [expr {hypot($ra, $ia)}]
            set mb [expr {hypot($rb, $ib)}]
            return [expr {($ma + $t * ($mb - $ma)) / $m0}]
        }
    }
    error "trim: f0 [format %.4g $f0] Hz lies outside the sweep"
}

# The index (code) whose f0 lies closest to the target; on a tie, the lower code.
proc trim::pick {f0s target} {
    if {[llength $f0s] == 0} {
        error "trim: no f0 to pick from"
    }
    set best -1
    set bestd {}
    set i 0
    foreach f $f0s {
        set d [expr {abs($f - $target)}]
        if {$best < 0 || $d < $bestd} {
            set best $i
            set bestd $d
        }
        incr i
    }
    return $best
}

proc trim::main {argv} {
    set target_mhz 20.0
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-target"} {
            incr i
            set target_mhz [lindex $argv $i]
            if {![string is double -strict $target_mhz] || $target_mhz <= 0} {
                error "trim: -target needs a positive number of MHz, got '$target_mhz'"
            }
        } elseif {[string match -* $a]} {
            error "trim: unknown option '$a'"
        } else {
            lappend files $a
        }
    }
    if {[llength $files] < 2} {
        error "usage: trim.tcl ?-target MHZ? SWEEP_CODE0 SWEEP_CODE1 ... (at least two codes)"
    }
    set f0s {}
    set sweeps {}
    foreach path $files {
        set pts [read_sweep $path]
        lappend sweeps $pts
        lappend f0s [f0_of $pts $path]
    }
    set code [pick $f0s [expr {$target_mhz * 1e6}]]
    set q [q_of [lindex $sweeps $code] [lindex $f0s $code]]
    set i 0
    foreach f $f0s {
        puts [format "code %2d: f0 %.4f MHz" $i [expr {$f / 1e6}]]
        incr i
    }
    puts [format "f0_mhz = %.5f" [expr {[lindex $f0s $code] / 1e6}]]
    puts "code = $code"
    puts [format "q_trimmed = %.5f" $q]
    puts [format "f0_top_mhz = %.5f" [expr {[lindex $f0s end] / 1e6}]]
    puts [format "f0_bottom_mhz = %.5f" [expr {[lindex $f0s 0] / 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
