# =============================================================================
# pole.test
# Tests of the pole pair fit
# =============================================================================
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools pole.tcl]
source [file join $cases analytic.tcl]

proc fit_file {name} { pole::fit [pole::read_sweep [file join $::cases $name]] $name }
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }

# Relative errors of f0 and Q against the pair's own values, each below 0.5 %.
proc pair_ok {name f0 q} {
    set result [fit_file $name]
    list [expr {[rel_err [dict get $result f0] $f0] < 0.005}] [expr {[rel_err [dict get $result q] $q] < 0.005}]
}

# -- Pairs with a delay -------------------------------------------------------

test biquad-a {13.7 MHz, Q 0.55, 0.6 ns: f0 and Q within 0.5 %} -body {
    pair_ok pole_biquad_a.dat 13.7e6 0.55
} -result {1 1}

test biquad-b {27.3 MHz, Q 0.83, 2 ns: f0 and Q within 0.5 %} -body {
    pair_ok pole_biquad_b.dat 27.3e6 0.83
} -result {1 1}

test biquad-c {41 MHz, Q 0.707, no delay: f0 and Q within 0.5 %} -body {
    pair_ok pole_biquad_c.dat 41e6 0.707
} -result {1 1}

test biquad-tau {the delays come back within 5 ps, with their sign} -body {
    set out {}
    foreach {name tau} {a 0.6e-9 b 2.0e-9 c 0.0} {
        lappend out [expr {abs([dict get [fit_file pole_biquad_$name.dat] tau] - $tau) < 5e-12}]
    }
    set out
} -result {1 1 1}

test biquad-k {the DC gain comes back as 1 and the residual is near zero} -body {
    set result [fit_file pole_biquad_b.dat]
    list [expr {abs([dict get $result k] - 1.0) < 1e-6}] [expr {[dict get $result rms_pct] < 1e-3}]
} -result {1 1}

test biquad-order {the three pairs keep their own f0 and Q, in either order} -body {
    set f0s {}
    set qs {}
    foreach name {b a c} {
        set result [fit_file pole_biquad_$name.dat]
        lappend f0s [format %.2f [expr {[dict get $result f0] / 1e6}]]
        lappend qs [format %.3f [dict get $result q]]
    }
    list $f0s $qs
} -result {{27.30 13.70 41.00} {0.830 0.550 0.707}}

# -- Far third pole and feedthrough floor -------------------------------------

test far-a {third pole at 15 f0: f0 and Q of the pair within 0.5 %} -body {
    pair_ok pole_far_a.dat 13.7e6 0.55
} -result {1 1}

test far-b {third pole at 20 f0: f0 and Q of the pair within 0.5 %} -body {
    pair_ok pole_far_b.dat 27.3e6 0.83
} -result {1 1}

test far-c {third pole at 25 f0: f0 and Q of the pair within 0.5 %} -body {
    pair_ok pole_far_c.dat 41e6 0.707
} -result {1 1}

test far-tau {the far pole shows up as delay: tau within 2 % of tau + 1/(2 pi fp)} -body {
    set tau [dict get [fit_file pole_far_a.dat] tau]
    expr {[rel_err $tau [expr {0.6e-9 + 1.0 / (2 * acos(-1.0) * 15 * 13.7e6)}]] < 0.02}
} -result 1

test floor-a {floor +0.004: f0 and Q of the pair within 0.5 %} -body {
    pair_ok pole_floor_a.dat 13.7e6 0.55
} -result {1 1}

test floor-b {floor -0.003: f0 and Q of the pair within 0.5 %} -body {
    pair_ok pole_floor_b.dat 27.3e6 0.83
} -result {1 1}

test floor-c {floor +0.005: f0 and Q of the pair within 0.5 %} -body {
    pair_ok pole_floor_c.dat 41e6 0.707
} -result {1 1}

test far-floor {third pole at 20 f0 and floor +0.003 together: f0 and Q within 0.5 %} -body {
    pair_ok pole_far_floor.dat 41e6 0.707
} -result {1 1}

# -- Plain readings -----------------------------------------------------------

test f90-delay {f90 lies below f0 by the delay's phase, as bisection finds it} -body {
    set points [pole::read_sweep [file join $cases pole_biquad_b.dat]]
    set truth [analytic::crossing 1e6 1e8 27.3e6 0.83 0 0.0 2e-9]
    list [expr {[rel_err [pole::f90 $points] $truth] < 0.005}] [expr {$truth < 0.9 * 27.3e6}]
} -result {1 1}

test f3db-c {f3db of the 41 MHz Q 0.707 pair is f0 within 0.5 %} -body {
    expr {[rel_err [lindex [pole::f3db [pole::read_sweep [file join $cases pole_biquad_c.dat]]] 0] 41e6] < 0.005}
} -result 1

# -- Inputs the fit refuses ---------------------------------------------------

test bad-missing {a missing sweep} -body {
    fit_file no_such_sweep.dat
} -returnCodes error -match glob -result {*missing or unreadable*}

test bad-short {a sweep of five points} -body {
    fit_file short.dat
} -returnCodes error -match glob -result {*too short (5 points, need 8)*}

test bad-garbled {a garbled number} -body {
    fit_file garbled.dat
} -returnCodes error -match glob -result {*line 41*not a number*}

test bad-fields {a line of two fields} -body {
    fit_file two_fields.dat
} -returnCodes error -match glob -result {*expected 3 fields*}

test bad-nan {a nan} -body {
    fit_file pole_nan.dat
} -returnCodes error -match glob -result {*line 31: 'nan' is not a number}

test bad-inf {an -inf} -body {
    fit_file pole_inf.dat
} -returnCodes error -match glob -result {*line 31: '-inf' is not a number}

test bad-order {two frequencies swapped} -body {
    fit_file nonmonotonic.dat
} -returnCodes error -match glob -result {*does not rise*}

test bad-flat {a sweep that stops before it falls 3 dB} -body {
    fit_file pole_flat.dat
} -returnCodes error -match glob -result {*never falls 3 dB*}

test bad-few {15 points below the -3 dB frequency} -body {
    fit_file pole_few.dat
} -returnCodes error -match glob -result {*only 15 points below the -3 dB frequency, need 20}

test bad-ends {a sweep that stops below 1.5 f3db} -body {
    fit_file pole_ends.dat
} -returnCodes error -match glob -result {*sweep ends below*}

test bad-highpass {a highpass: the first point is not in a passband} -body {
    fit_file pole_highpass.dat
} -returnCodes error -match glob -result {*not a lowpass passband}

test bad-fourth {a fourth-order Butterworth leaves more than the residual bound} -body {
    fit_file pole_fourth.dat
} -returnCodes error -match glob -result {*fit residual * % of K exceeds 2.0 %}

test bad-overdamped {Q 0.45: f0 beyond the window} -body {
    fit_file pole_overdamped.dat
} -returnCodes error -match glob -result {*lies outside the fit window*}

test bad-steps {two steps are too few to converge} -setup {
    set saved $pole::max_steps
    set pole::max_steps 2
} -body {
    fit_file pole_biquad_b.dat
} -cleanup {
    set pole::max_steps $saved
} -returnCodes error -match glob -result {*did not converge in 2 steps}

test judge-q {a negative Q is refused} -body {
    pole::judge x 20e6 -0.6 1.0 1e5 30e6 0.1
} -returnCodes error -match glob -result {*non-physical*}

test judge-f0 {a negative f0 is refused} -body {
    pole::judge x -20e6 0.6 1.0 1e5 30e6 0.1
} -returnCodes error -match glob -result {*non-physical*}

test judge-pass {a fit inside its bounds passes} -body {
    pole::judge x 20e6 0.6 1.0 1e5 30e6 0.1
} -result {}

# -- Command ------------------------------------------------------------------

proc run_pole {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root tools pole.tcl] {*}$args 2>@1} out]
    list $code $out
}

test command-figures {seven figures as "name = number", f0 and Q of the pair} -body {
    lassign [run_pole [file join $cases pole_biquad_a.dat]] code out
    set names {}
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure: $line"
        }
        lappend names $name
    }
    regexp -line {^f0_pole_mhz = (\S+)$} $out -> f0
    regexp -line {^q_pole = (\S+)$} $out -> q
    list $code $names [expr {[rel_err $f0 13.7] < 0.005}] [expr {[rel_err $q 0.55] < 0.005}]
} -result {0 {f0_pole_mhz q_pole tau_ns f3db_mhz f90_mhz k_dc fit_rms_pct} 1 1}

test command-missing {a missing sweep: non-zero exit and a message} -body {
    run_pole [file join $cases no_such_sweep.dat]
} -match glob -result {1 *missing or unreadable*}

test command-usage {no sweep: usage and a non-zero exit} -body {
    run_pole
} -match glob -result {1 {usage:*}}

# -- Frequencies against the fit ----------------------------------------------
# tests/cases/modes_log.txt logs 15.07 MHz and, last, 14.385 MHz against the
# 13.7 MHz pair of pole_biquad_a.dat: 1.1 and 1.05.

proc ratio_run {args} {
    lassign [run_pole [file join $::cases pole_biquad_a.dat] --ratio {*}$args] code out
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+_ratio) = (\S+)$} $line -> name value]} {
            lappend figures $name [format %.3f $value]
        }
    }
    list $code $figures
}

test ratio-known {two frequencies over a known f0, the last logged line counting} -body {
    ratio_run [file join $cases modes_log.txt] bp_peak_mhz bs_notch_mhz
} -result {0 {bp_peak_ratio 1.100 bs_notch_ratio 1.050}}

test ratio-order {the same two names in the other order keep their own values} -body {
    ratio_run [file join $cases modes_log.txt] bs_notch_mhz bp_peak_mhz
} -result {0 {bs_notch_ratio 1.050 bp_peak_ratio 1.100}}

test ratio-missing-log {a missing log: non-zero exit, no figures} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases no_such_log.txt] bp_peak_mhz
} -match glob -result {1 *log*missing or unreadable*}

test ratio-missing-name {a name the log does not hold fails} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases modes_log.txt] hp_peak_mhz
} -match glob -result {1 *no line 'hp_peak_mhz = ...'*}

test ratio-garbled {a garbled value fails} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases modes_log_garbled.txt] bp_peak_mhz
} -match glob -result {1 *no positive frequency*}

test ratio-overflow {a value that overflows to Inf fails} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases modes_log_overflow.txt] bp_peak_mhz
} -match glob -result {1 *no positive frequency*}

test ratio-negative {a negative frequency fails} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases modes_log_garbled.txt] bs_notch_mhz
} -match glob -result {1 *no positive frequency*}

test ratio-not-mhz {a name that is no frequency in MHz fails} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases modes_log.txt] bp_peak_db
} -match glob -result {1 *no frequency figure*}

test ratio-no-names {--ratio with a log and no name: usage} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratio [file join $cases modes_log.txt]
} -match glob -result {1 {usage:*}}

test ratio-unknown-option {another option after the sweep: usage} -body {
    run_pole [file join $cases pole_biquad_a.dat] --ratios [file join $cases modes_log.txt] bp_peak_mhz
} -match glob -result {1 {usage:*}}

cleanupTests
