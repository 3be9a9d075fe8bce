# trim.test -- tcltest tests of tools/trim.tcl, the trim measurement.
# Inputs are in tests/cases/ (made by make_cases.tcl); the known answers come
# from analytic.tcl's bisection on the same analytic responses.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools trim.tcl]
source [file join $cases analytic.tcl]

proc f0_file {name} { trim::f0_of [trim::read_sweep [file join $::cases $name]] $name }
proc rel_err {a b} { expr {abs($a - $b) / $b} }
# A matcher for a relative error: passes when the result is below the given bound.
customMatch below {apply {{bound actual} { expr {[string is double -strict $actual] && $actual < $bound} }}}

# ---- f0 of known responses, within 0.5% of the true -90 degree crossing

test biquad-1 {odd f0 and Q: f0 within 0.5%} -body {
    rel_err [f0_file biquad.dat] 17.3e6
} -match below -result 0.005

test biquad-2 {the same crossing found by bisection (the test's own reference)} -body {
    rel_err [analytic::crossing 1e6 1e8 17.3e6 0.83] 17.3e6
} -match below -result 1e-9

test third-pole-1 {a third pole at 2.5 f0: the phase wraps past -180; f0 within 0.5% of the true crossing} -body {
    set truth [analytic::crossing 1e6 1e8 17.3e6 0.83 43.25e6]
    list [expr {[rel_err [f0_file third_pole.dat] $truth] < 0.005}] [expr {$truth < 0.9 * 17.3e6}]
} -result {1 1}

test feedthrough-1 {a feedthrough floor: the phase comes back up; f0 is the first downward crossing} -body {
    set truth [analytic::crossing 1e6 5e7 17.3e6 0.83 0 0.02]
    rel_err [f0_file feedthrough.dat] $truth
} -match below -result 0.005

test feedthrough-2 {the floor case really has a later upward crossing that a naive search could take} -body {
    set ph [trim::unwrapped_phase [trim::read_sweep [file join $cases feedthrough.dat]]]
    set up 0
    for {set i 0} {$i < [llength $ph] - 1} {incr i} {
        if {[lindex $ph $i] <= -90 && [lindex $ph [expr {$i + 1}]] > -90} { incr up }
    }
    set up
} -result 1

# ---- Q at f0: |H(f0)| / |H(first point)|

test q-1 {the analytic biquad: Q within 1% of 0.83 (a factor of 2 or an inverse is caught)} -body {
    set pts [trim::read_sweep [file join $cases biquad.dat]]
    set f0 [trim::f0_of $pts biquad]
    lassign [lindex $pts 0] f1 re im
    lassign [analytic::h $f1 17.3e6 0.83] hr hi
    # the truth: |H(f0)| = Q for the pure biquad, over |H| at the first point
    rel_err [trim::q_of $pts $f0] [expr {0.83 / hypot($hr, $hi)}]
} -match below -result 0.01

test q-2 {a peaked and a damped biquad in both orders give their own Q, not each other's} -body {
    set hi_q [trim::read_sweep [file join $cases biquad.dat]]
    set lo_q [trim::read_sweep [file join $cases code_00.dat]]
    set a [trim::q_of $hi_q [trim::f0_of $hi_q hi]]
    set b [trim::q_of $lo_q [trim::f0_of $lo_q lo]]
    list [expr {$a > 0.8 && $a < 0.86}] [expr {$b > 0.6 && $b < 0.8}] [expr {$a > $b}]
} -result {1 1 1}

test q-3 {an f0 outside the sweep fails} -body {
    trim::q_of [trim::read_sweep [file join $cases biquad.dat]] 1e12
} -returnCodes error -match glob -result {*outside the sweep*}

# ---- bad inputs fail, each with its own message

test bad-1 {a sweep that never crosses -90 degrees fails} -body {
    f0_file never_crossing.dat
} -returnCodes error -match glob -result {*never crosses -90*}

test bad-2 {a garbled number fails} -body {
    f0_file garbled.dat
} -returnCodes error -match glob -result {*line 41*not a number*}

test bad-3 {a line with two fields fails} -body {
    f0_file two_fields.dat
} -returnCodes error -match glob -result {*expected 3 fields*}

test bad-4 {a short sweep fails} -body {
    f0_file short.dat
} -returnCodes error -match glob -result {*too short*}

test bad-5 {a non-monotonic sweep fails} -body {
    f0_file nonmonotonic.dat
} -returnCodes error -match glob -result {*does not rise*}

test bad-6 {a missing sweep fails} -body {
    f0_file no_such_sweep.dat
} -returnCodes error -match glob -result {*missing*}

# ---- the pick: the code whose f0 is closest, unequal distances, both orders

test pick-1 {rising f0, the upper neighbour is closer} -body {
    trim::pick {12.1e6 14.0e6 16.3e6 18.9e6 20.6e6 22.8e6} 20e6
} -result 4
test pick-2 {falling f0, the same values reversed} -body {
    trim::pick {22.8e6 20.6e6 18.9e6 16.3e6 14.0e6 12.1e6} 20e6
} -result 1
test pick-3 {rising f0, the lower neighbour is closer} -body {
    trim::pick {15.0e6 19.7e6 20.9e6 23.0e6} 20e6
} -result 1
test pick-4 {falling f0, the lower neighbour is closer} -body {
    trim::pick {23.0e6 20.9e6 19.7e6 15.0e6} 20e6
} -result 2
test pick-5 {an empty list fails} -body {
    trim::pick {} 20e6
} -returnCodes error -match glob -result {*no f0*}

# ---- the command, end to end, on 16 codes

proc run_trim {args} {
    set cmd [list [info nameofexecutable] [file join $::root tools trim.tcl] {*}$args]
    set code [catch {exec {*}$cmd 2>@1} out]
    list $code $out
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no $name in: $out" }
    return $v
}

test command-1 {16 codes: the picked code, its f0 and both ends match the analytic truth} -body {
    set files [lsort [glob [file join $cases code_*.dat]]]
    lassign [run_trim {*}$files] code out
    set truth {}
    for {set c 0} {$c < 16} {incr c} {
        set f0 [expr {19.3e6 * (11.0 + $c) / 18.0}]
        lappend truth [analytic::crossing 1e6 1e8 $f0 0.74 [expr {12 * $f0}]]
    }
    set want [trim::pick $truth 20e6]
    # Q at the picked code: |H| at its true crossing over |H| at the sweep's first point
    set f0w [expr {19.3e6 * (11.0 + $want) / 18.0}]
    set first [lindex [trim::read_sweep [lindex $files $want]] 0 0]
    lassign [analytic::h [lindex $truth $want] $f0w 0.74 [expr {12 * $f0w}]] ar ai
    lassign [analytic::h $first $f0w 0.74 [expr {12 * $f0w}]] br bi
    set qtrue [expr {hypot($ar, $ai) / hypot($br, $bi)}]
    list $code [expr {[figure $out code] == $want}] \
        [expr {[rel_err [figure $out q_trimmed] $qtrue] < 0.01}] \
        [expr {[rel_err [expr {[figure $out f0_mhz] * 1e6}] [lindex $truth $want]] < 0.005}] \
        [expr {[rel_err [expr {[figure $out f0_top_mhz] * 1e6}] [lindex $truth 15]] < 0.005}] \
        [expr {[rel_err [expr {[figure $out f0_bottom_mhz] * 1e6}] [lindex $truth 0]] < 0.005}]
} -result {0 1 1 1 1 1}

test command-2 {a garbled sweep among the codes: non-zero exit and a message} -body {
    run_trim [file join $cases code_00.dat] [file join $cases garbled.dat]
} -match glob -result {1 *not a number*}

test command-3 {a bad target fails} -body {
    run_trim -target abc [file join $cases code_00.dat] [file join $cases code_01.dat]
} -match glob -result {1 *-target*}

test command-4 {no sweeps: usage and a non-zero exit} -body {
    run_trim
} -match glob -result {1 {usage:*}}

cleanupTests
