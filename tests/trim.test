# =============================================================================
# trim.test
# Tests of the trim measurement
# =============================================================================
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools trim.tcl]
source [file join $cases analytic.tcl]

proc sweep_of {name} { pole::read_sweep [file join $::cases $name] }
proc fit_file {name} { pole::fit [sweep_of $name] $name }
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }
customMatch below {apply {{bound actual} { expr {[string is double -strict $actual] && $actual < $bound} }}}

# the codes of make_cases.tcl: f0 linear in (11 + code), Q 0.74, pole at 12 f0
proc code_f0 {code} { expr {19.3e6 * (11.0 + $code) / 18.0} }

# where |H| first falls to 1/sqrt(2) of its value at fstart, by bisection in
# log f
proc true_f3db {fstart lo hi f0 q fp} {
    lassign [analytic::h $fstart $f0 $q $fp] re im
    set level [expr {($re * $re + $im * $im) / 2.0}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        lassign [analytic::h $mid $f0 $q $fp] re im
        if {$re * $re + $im * $im > $level} { set lo $mid } else { set hi $mid }
    }
    expr {sqrt($lo * $hi)}
}

# -- Fitted pair of one code --------------------------------------------------

test biquad-1 {odd f0 and Q: the fitted f0 within 0.5 % of 17.3 MHz} -body {
    rel_err [dict get [fit_file biquad.dat] f0] 17.3e6
} -match below -result 0.005

test biquad-2 {the bisection reference finds the pure pair's crossing at f0} -body {
    rel_err [analytic::crossing 1e6 1e8 17.3e6 0.83] 17.3e6
} -match below -result 1e-9

test q-1 {the fitted Q of the 17.3 MHz pair within 0.5 % of 0.83} -body {
    rel_err [dict get [fit_file biquad.dat] q] 0.83
} -match below -result 0.005

test q-2 {a peaked and a damped pair in both orders give their own Q} -body {
    set out {}
    foreach name {biquad.dat code_00.dat biquad.dat} {
        lappend out [format %.2f [dict get [fit_file $name] q]]
    }
    set out
} -result {0.83 0.74 0.83}

test code-1 {code 0, third pole at 12 f0: f0 and Q of the pair within 0.5 %} -body {
    set result [fit_file code_00.dat]
    list [expr {[rel_err [dict get $result f0] [code_f0 0]] < 0.005}] [expr {[rel_err [dict get $result q] 0.74] < 0.005}]
} -result {1 1}

# -- The -90 degree crossing (f90) --------------------------------------------

test f90-1 {the pure pair: f90 at f0 within 0.5 %} -body {
    rel_err [pole::f90 [sweep_of biquad.dat]] 17.3e6
} -match below -result 0.005

test third-pole-1 {a third pole at 2.5 f0 wraps the phase past -180: f90 is the true first crossing, well below f0} -body {
    set truth [analytic::crossing 1e6 1e8 17.3e6 0.83 43.25e6]
    list [expr {[rel_err [pole::f90 [sweep_of third_pole.dat]] $truth] < 0.005}] [expr {$truth < 0.9 * 17.3e6}]
} -result {1 1}

test feedthrough-1 {a feedthrough floor: f90 is the first downward crossing} -body {
    set truth [analytic::crossing 1e6 5e7 17.3e6 0.83 0 0.02]
    rel_err [pole::f90 [sweep_of feedthrough.dat]] $truth
} -match below -result 0.005

test feedthrough-2 {the floor case really has a later upward crossing that a naive search could take} -body {
    set ph [pole::unwrapped_phase [sweep_of feedthrough.dat]]
    set up 0
    for {set i 0} {$i < [llength $ph] - 1} {incr i} {
        if {[lindex $ph $i] <= -90 && [lindex $ph [expr {$i + 1}]] > -90} { incr up }
    }
    set up
} -result 1

test bad-1 {a first-order lowpass never crosses -90 degrees} -body {
    pole::f90 [sweep_of never_crossing.dat]
} -returnCodes error -match glob -result {*never crosses -90*}

# -- The pick -----------------------------------------------------------------
# closest f0, unequal distances, both orders, ties to the lower code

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
test tie-1 {rising f0, equal distances: the lower code} -body {
    trim::pick {17.0e6 19.5e6 20.5e6 23.0e6} 20e6
} -result 1
test tie-2 {falling f0, equal distances: still the lower code} -body {
    trim::pick {23.0e6 20.5e6 19.5e6 17.0e6} 20e6
} -result 1

# -- The command on 16 codes --------------------------------------------------

proc run_trim {args} {
    set cmd [list [info nameofexecutable] [file join $::root tools trim.tcl] {*}$args]
    set code [catch {exec {*}$cmd 2>@1} out]
    list $code $out
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no $name in: $out" }
    return $v
}
set code_files [lsort [glob [file join $cases code_*.dat]]]

test command-1 {the picked code and every figure against the analytic codes} -body {
    lassign [run_trim {*}$code_files] status out
    set truth {}
    for {set c 0} {$c < 16} {incr c} { lappend truth [code_f0 $c] }
    set want [trim::pick $truth 20e6]
    set f0w [code_f0 $want]
    set f90w [analytic::crossing 1e6 1e8 $f0w 0.74 [expr {12 * $f0w}]]
    set f3w [true_f3db 1e5 1e6 1e8 $f0w 0.74 [expr {12 * $f0w}]]
    list $status $want [figure $out code] \
        [expr {[rel_err [expr {[figure $out f0_pole_mhz] * 1e6}] $f0w] < 0.005}] \
        [expr {[rel_err [figure $out q_trimmed] 0.74] < 0.005}] \
        [expr {[rel_err [expr {[figure $out f0_top_pole_mhz] * 1e6}] [lindex $truth 15]] < 0.005}] \
        [expr {[rel_err [expr {[figure $out f0_bottom_pole_mhz] * 1e6}] [lindex $truth 0]] < 0.005}] \
        [expr {[rel_err [expr {[figure $out f90_mhz] * 1e6}] $f90w] < 0.005}] \
        [expr {[rel_err [expr {[figure $out f3db_mhz] * 1e6}] $f3w] < 0.005}]
} -result {0 8 8 1 1 1 1 1 1}

test command-2 {one line a code, field 4 its fitted f0, as the Makefile reads it} -body {
    lassign [run_trim {*}$code_files] status out
    set codes {}
    set good 0
    foreach line [split $out \n] {
        if {![regexp {^code +[0-9]+: f0 } $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set code [string trimright [lindex $fields 1] :]
        lappend codes $code
        if {[rel_err [expr {[lindex $fields 3] * 1e6}] [code_f0 $code]] < 0.005} { incr good }
    }
    list $status $codes $good
} -result {0 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 16}

test command-3 {-target 14 picks code 2 (13.94 MHz against 15.01 MHz)} -body {
    lassign [run_trim -target 14 {*}$code_files] status out
    list $status [figure $out code]
} -result {0 2}

test command-4 {the same sweeps in falling order: the pick follows the file order} -body {
    lassign [run_trim {*}[lreverse $code_files]] status out
    list $status [figure $out code]
} -result {0 7}

test command-5 {a garbled sweep among the codes: non-zero exit and a message} -body {
    run_trim [file join $cases code_00.dat] [file join $cases garbled.dat]
} -match glob -result {1 *not a number*}

test command-6 {a sweep the fit refuses among the codes: non-zero exit and its message} -body {
    run_trim [file join $cases code_00.dat] [file join $cases pole_fourth.dat]
} -match glob -result {1 *fit residual*}

test command-7 {a bad target fails} -body {
    run_trim -target abc [file join $cases code_00.dat] [file join $cases code_01.dat]
} -match glob -result {1 *-target*}

test command-8 {no sweeps: usage and a non-zero exit} -body {
    run_trim
} -match glob -result {1 {usage:*}}

cleanupTests
