#!/usr/bin/env tclsh
# =============================================================================
# trim.tcl
# Trim code search over the codes' AC sweeps
# =============================================================================

source [file join [file dirname [file normalize [info script]]] pole.tcl]

namespace eval trim {}

# -- Code search --------------------------------------------------------------

# code nearest the target, a tie to the lower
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

# -- Command line -------------------------------------------------------------

# The n-th sweep file is code n-1.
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

    # fit every code
    set fits {}
    set f0s {}
    foreach path $files {
        set result [pole::fit [pole::read_sweep $path] $path]
        lappend fits $result
        lappend f0s [dict get $result f0]
    }
    set code [pick $f0s [expr {$target_mhz * 1e6}]]

    # report
    set i 0
    foreach result $fits {
        dict with result {
            puts [format "code %2d: f0 %.4f MHz  q %.4f  tau_ns %.4f  f3db %.4f MHz  f90 %.4f MHz" \
                $i [expr {$f0 / 1e6}] $q [expr {$tau * 1e9}] [expr {$f3db / 1e6}] [expr {$f90 / 1e6}]]
        }
        incr i
    }
    set picked [lindex $fits $code]
    puts [format "f0_pole_mhz = %.5f" [expr {[dict get $picked f0] / 1e6}]]
    puts "code = $code"
    puts [format "q_trimmed = %.5f" [dict get $picked q]]
    puts [format "f0_top_pole_mhz = %.5f" [expr {[lindex $f0s end] / 1e6}]]
    puts [format "f0_bottom_pole_mhz = %.5f" [expr {[lindex $f0s 0] / 1e6}]]
    puts [format "f3db_mhz = %.5f" [expr {[dict get $picked f3db] / 1e6}]]
    puts [format "f90_mhz = %.5f" [expr {[dict get $picked f90] / 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
