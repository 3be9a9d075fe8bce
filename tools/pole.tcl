#!/usr/bin/env tclsh
# =============================================================================
# pole.tcl
# Dominant pole pair fit of an AC sweep
# =============================================================================

namespace eval pole {
    variable min_points    8
    variable min_passband  20
    variable max_start_deg 45.0
    variable window        1.5
    variable max_steps     60
    variable step_tol      1e-9
    # The residual bound sits well above a real filter's own, so only a
    # response that is no dominant pair with far poles is refused.
    variable max_rms_pct   2.0
    variable pi            [expr {acos(-1.0)}]
}

# -- Sweep reader -------------------------------------------------------------

# whole text of an input file, named by its kind in the error
proc pole::read_text {path kind} {
    if {![file isfile $path] || ![file readable $path]} {
        error "pole: $kind '$path' is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# a finite number, as text. An overflowing literal such as 1e999 reads as Inf,
# so the value is checked as well as the text.
proc pole::is_finite {x} {
    expr {[string is double -strict $x] && ![string match -nocase *nan* $x]
          && ![string match -nocase *inf* $x] && abs(double($x)) <= 1.7976931348623157e308}
}

proc pole::read_sweep {path} {
    variable min_points
    set text [read_text $path sweep]

    set points {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "pole: $path line $lineno: expected 3 fields (freq re im), got [llength $fields]"
        }
        set values {}
        foreach x $fields {
            if {![is_finite $x]} {
                error "pole: $path line $lineno: '$x' is not a number"
            }
            lappend values [expr {double($x)}]
        }
        lassign $values f re im
        if {$f <= 0} {
            error "pole: $path line $lineno: frequency $f is not positive"
        }
        if {[llength $points] > 0 && $f <= [lindex $points end 0]} {
            error "pole: $path line $lineno: frequency $f does not rise (non-monotonic sweep)"
        }
        lappend points $values
    }

    if {[llength $points] < $min_points} {
        error "pole: $path: sweep too short ([llength $points] points, need $min_points)"
    }
    return $points
}

# -- Plain readings -----------------------------------------------------------

# phase unwrapped along the sweep
proc pole::unwrapped_phase {points {name sweep}} {
    variable pi
    set out {}
    set prev {}
    foreach p $points {
        lassign $p f re im
        if {$re == 0.0 && $im == 0.0} {
            error "pole: $name: zero response at $f Hz, no phase"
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

# Only the first downward crossing counts. A third pole wraps the phase past
# -180 and a feedthrough floor brings it back up, and either would otherwise
# give a second crossing.
proc pole::f90 {points {name sweep}} {
    set ph [unwrapped_phase $points $name]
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
    error "pole: $name: the phase never crosses -90 degrees going down"
}

# -3 dB point and the index of the first point below it
proc pole::f3db {points {name sweep}} {
    lassign [lindex $points 0] f re im
    set level [expr {10.0 * log10(($re * $re + $im * $im) / 2.0)}]
    set prev_db {}
    set i 0
    foreach p $points {
        lassign $p f re im
        set m2 [expr {$re * $re + $im * $im}]
        if {$m2 == 0.0} {
            error "pole: $name: zero response at $f Hz"
        }
        set db [expr {10.0 * log10($m2)}]
        if {$db < $level} {
            set fa [lindex $points [expr {$i - 1}] 0]
            set t [expr {($level - $prev_db) / ($db - $prev_db)}]
            return [list [expr {exp(log($fa) + $t * (log($f) - log($fa)))}] $i]
        }
        set prev_db $db
        incr i
    }
    error "pole: $name: the sweep never falls 3 dB below its first point"
}

# -- Least-squares pass -------------------------------------------------------

# Model K exp(-s tau) / (s^2/w0^2 + s/(Q w0) + 1) with w0 = u wref and
# tau = v / wref, so that every parameter is of order one. Returns the sum of
# squared residuals, the normal matrix J'J (upper half, row by row) and J'r.
proc pole::pass {freqs reals imags wref k u q v} {
    variable pi
    set cost 0.0
    foreach name {a00 a01 a02 a03 a11 a12 a13 a22 a23 a33 g0 g1 g2 g3} { set $name 0.0 }
    set w0 [expr {$u * $wref}]
    set tau [expr {$v / $wref}]

    foreach f $freqs hr $reals hi $imags {
        set w [expr {2.0 * $pi * $f}]
        set x [expr {$w / $w0}]
        set y [expr {$w / $wref}]

        # G = exp(-j w tau) / D, D = 1 - x^2 + j x/Q
        set dr [expr {1.0 - $x * $x}]
        set di [expr {$x / $q}]
        set dd [expr {$dr * $dr + $di * $di}]
        set c [expr {cos($w * $tau)}]
        set s [expr {-sin($w * $tau)}]
        set gr [expr {($c * $dr + $s * $di) / $dd}]
        set gi [expr {($s * $dr - $c * $di) / $dd}]

        set rr [expr {$k * $gr - $hr}]
        set ri [expr {$k * $gi - $hi}]
        set cost [expr {$cost + $rr * $rr + $ri * $ri}]

        # dH/du = -K G (2x^2 - j x/Q) / (u D)
        set nr [expr {2.0 * $x * $x}]
        set ni [expr {-$x / $q}]
        set er [expr {($nr * $dr + $ni * $di) / $dd}]
        set ei [expr {($ni * $dr - $nr * $di) / $dd}]
        set j1r [expr {-$k * ($gr * $er - $gi * $ei) / $u}]
        set j1i [expr {-$k * ($gr * $ei + $gi * $er) / $u}]

        # dH/dQ = K G (j x/Q^2) / D
        set mr [expr {$x * $di / ($q * $q * $dd)}]
        set mi [expr {$x * $dr / ($q * $q * $dd)}]
        set j2r [expr {$k * ($gr * $mr - $gi * $mi)}]
        set j2i [expr {$k * ($gr * $mi + $gi * $mr)}]

        # dH/dv = -j y K G
        set j3r [expr {$y * $k * $gi}]
        set j3i [expr {-$y * $k * $gr}]

        set a00 [expr {$a00 + $gr * $gr + $gi * $gi}]
        set a01 [expr {$a01 + $gr * $j1r + $gi * $j1i}]
        set a02 [expr {$a02 + $gr * $j2r + $gi * $j2i}]
        set a03 [expr {$a03 + $gr * $j3r + $gi * $j3i}]
        set a11 [expr {$a11 + $j1r * $j1r + $j1i * $j1i}]
        set a12 [expr {$a12 + $j1r * $j2r + $j1i * $j2i}]
        set a13 [expr {$a13 + $j1r * $j3r + $j1i * $j3i}]
        set a22 [expr {$a22 + $j2r * $j2r + $j2i * $j2i}]
        set a23 [expr {$a23 + $j2r * $j3r + $j2i * $j3i}]
        set a33 [expr {$a33 + $j3r * $j3r + $j3i * $j3i}]
        set g0 [expr {$g0 + $gr * $rr + $gi * $ri}]
        set g1 [expr {$g1 + $j1r * $rr + $j1i * $ri}]
        set g2 [expr {$g2 + $j2r * $rr + $j2i * $ri}]
        set g3 [expr {$g3 + $j3r * $rr + $j3i * $ri}]
    }

    set normal [list \
        [list $a00 $a01 $a02 $a03] \
        [list $a01 $a11 $a12 $a13] \
        [list $a02 $a12 $a22 $a23] \
        [list $a03 $a13 $a23 $a33]]
    return [list $cost $normal [list $g0 $g1 $g2 $g3]]
}

# Gaussian elimination, partial pivoting
proc pole::solve {matrix rhs} {
    set n [llength $rhs]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [concat [lindex $matrix $i] [lindex $rhs $i]]
    }

    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $col]) > abs([lindex $rows $pivot $col])} { set pivot $r }
        }
        if {[lindex $rows $pivot $col] == 0.0} {
            error "singular normal equations"
        }
        if {$pivot != $col} {
            set swap [lindex $rows $col]
            lset rows $col [lindex $rows $pivot]
            lset rows $pivot $swap
        }
        set top [lindex $rows $col]
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set row [lindex $rows $r]
            set ratio [expr {[lindex $row $col] / [lindex $top $col]}]
            for {set c $col} {$c <= $n} {incr c} {
                lset row $c [expr {[lindex $row $c] - $ratio * [lindex $top $c]}]
            }
            lset rows $r $row
        }
    }

    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sum [lindex $row $n]
        for {set c [expr {$i + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $row $c] * [lindex $x $c]}]
        }
        lset x $i [expr {$sum / [lindex $row $i]}]
    }
    return $x
}

# -- Fit ----------------------------------------------------------------------

# refuse unphysical or poor fits
proc pole::judge {name f0 q k fstart ftop rms_pct} {
    variable max_rms_pct
    if {$q <= 0.0 || $f0 <= 0.0 || $k <= 0.0} {
        error "pole: $name: non-physical fit (f0 [format %.4g $f0] Hz, Q [format %.4g $q], K [format %.4g $k])"
    }
    if {$f0 < $fstart || $f0 > $ftop} {
        error "pole: $name: fitted f0 [format %.4f [expr {$f0 / 1e6}]] MHz lies outside the fit window\
            ([format %.4g [expr {$fstart / 1e6}]] to [format %.4f [expr {$ftop / 1e6}]] MHz)"
    }
    if {$rms_pct > $max_rms_pct} {
        error "pole: $name: fit residual [format %.3f $rms_pct] % of K exceeds $max_rms_pct %"
    }
}

# dict of f0 q tau k f3db f90 rms_pct steps (Hz, s)
proc pole::fit {points {name sweep}} {
    variable min_passband
    variable max_start_deg
    variable window
    variable max_steps
    variable step_tol
    variable pi

    # passband and plain readings
    set phase0 [lindex [unwrapped_phase [lrange $points 0 0] $name] 0]
    if {abs($phase0) > $max_start_deg} {
        error "pole: $name: phase at the lowest frequency is [format %.1f $phase0] deg, not a lowpass passband"
    }
    lassign [f3db $points $name] f3 below
    if {$below < $min_passband} {
        error "pole: $name: only $below points below the -3 dB frequency, need $min_passband"
    }
    set f90 [f90 $points $name]
    set ftop [expr {$window * $f3}]
    if {[lindex $points end 0] < $ftop} {
        error "pole: $name: the sweep ends below [format %.4g [expr {$ftop / 1e6}]] MHz, $window times its -3 dB frequency"
    }

    # fit window
    set freqs {}
    set reals {}
    set imags {}
    foreach p $points {
        lassign $p f re im
        if {$f > $ftop} break
        lappend freqs $f
        lappend reals $re
        lappend imags $im
    }

    # start values
    lassign [lindex $points 0] f re im
    set k [expr {hypot($re, $im)}]
    set m90 {}
    foreach p $points {
        if {[lindex $p 0] >= $f90} {
            set m90 [expr {hypot([lindex $p 1], [lindex $p 2]) / $k}]
            break
        }
    }
    set q [expr {min(max($m90, 0.3), 3.0)}]
    set b [expr {1.0 - 1.0 / (2.0 * $q * $q)}]
    set wref [expr {2.0 * $pi * $f3 / sqrt($b + sqrt($b * $b + 1.0))}]
    set x [expr {2.0 * $pi * $f90 / $wref}]
    set v [expr {($pi / 2.0 - atan2($x / $q, 1.0 - $x * $x)) / $x}]
    set u 1.0

    # Levenberg-Marquardt steps
    set lambda 1e-3
    lassign [pass $freqs $reals $imags $wref $k $u $q $v] cost normal grad
    set converged 0
    for {set step 1} {$step <= $max_steps} {incr step} {
        set damped $normal
        for {set i 0} {$i < 4} {incr i} {
            lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda)}]
        }
        set rhs {}
        foreach g $grad { lappend rhs [expr {-$g}] }
        if {[catch {solve $damped $rhs} delta]} {
            error "pole: $name: the fit failed at step $step ($delta)"
        }
        lassign $delta dk du dq dv
        set damping $lambda
        set size [expr {max(abs($dk / $k), abs($du / $u), abs($dq / $q), abs($dv))}]

        lassign [list [expr {$k + $dk}] [expr {$u + $du}] [expr {$q + $dq}] [expr {$v + $dv}]] k1 u1 q1 v1
        if {$u1 > 0.0 && $q1 != 0.0} {
            lassign [pass $freqs $reals $imags $wref $k1 $u1 $q1 $v1] cost1 normal1 grad1
        } else {
            set cost1 Inf
        }
        if {$cost1 < $cost} {
            lassign [list $k1 $u1 $q1 $v1 $cost1 $normal1 $grad1] k u q v cost normal grad
            set lambda [expr {max($lambda / 10.0, 1e-12)}]
        } else {
            set lambda [expr {$lambda * 10.0}]
        }
        # A rejected step this small means rounding alone stops the descent.
        # Under heavy damping every step is small, so only a light one counts.
        if {$size < $step_tol && $damping <= 1.0} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "pole: $name: the fit did not converge in $max_steps steps"
    }

    # results
    set f0 [expr {$u * $wref / (2.0 * $pi)}]
    set tau [expr {$v / $wref}]
    set rms_pct [expr {100.0 * sqrt($cost / [llength $freqs]) / abs($k)}]
    judge $name $f0 $q $k [lindex $freqs 0] $ftop $rms_pct
    return [dict create f0 $f0 q $q tau $tau k $k f3db $f3 f90 $f90 rms_pct $rms_pct steps $step]
}

# -- Frequencies against the fit ----------------------------------------------

# The last "NAME = number" line of a bench log, a frequency in MHz
proc pole::logged_mhz {path name} {
    if {![regexp {^[A-Za-z]\w*_mhz$} $name]} {
        error "pole: '$name' is no frequency figure (a name ending in _mhz)"
    }
    set text [read_text $path log]
    set value {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> found]} {
            set value $found
        }
    }
    if {$value eq ""} {
        error "pole: $path has no line '$name = ...'"
    }
    if {![is_finite $value] || $value <= 0} {
        error "pole: $path: $name '$value' is no positive frequency"
    }
    return [expr {double($value)}]
}

# each logged frequency over the fitted f0, named NAME without _mhz plus _ratio
proc pole::ratios {f0 path names} {
    set out {}
    foreach name $names {
        set f [logged_mhz $path $name]
        lappend out [string range $name 0 end-4]_ratio [expr {$f * 1e6 / $f0}]
    }
    return $out
}

# -- Command line -------------------------------------------------------------

proc pole::main {argv} {
    set usage "usage: pole.tcl SWEEP \[--ratio LOG NAME_mhz ...\]"
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        error $usage
    }
    set path [lindex $argv 0]
    set names {}
    if {[llength $argv] > 1} {
        if {[lindex $argv 1] ne "--ratio" || [llength $argv] < 4} {
            error $usage
        }
        set log [lindex $argv 2]
        set names [lrange $argv 3 end]
    }
    set result [fit [read_sweep $path] $path]
    # read every logged frequency before printing, so a bad log prints nothing
    set rows [expr {[llength $names] ? [ratios [dict get $result f0] $log $names] : {}}]
    dict with result {
        puts [format "f0_pole_mhz = %.5f" [expr {$f0 / 1e6}]]
        puts [format "q_pole = %.5f" $q]
        puts [format "tau_ns = %.4f" [expr {$tau * 1e9}]]
        puts [format "f3db_mhz = %.5f" [expr {$f3db / 1e6}]]
        puts [format "f90_mhz = %.5f" [expr {$f90 / 1e6}]]
        puts [format "k_dc = %.6f" $k]
        puts [format "fit_rms_pct = %.4f" $rms_pct]
    }
    foreach {name value} $rows {
        puts [format "%s = %.5f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pole::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
