# =============================================================================
# analytic.tcl
# Known lowpass responses for the fit tests
# =============================================================================

namespace eval analytic {}

# {re im} of H at f:
#   H = exp(-j 2 pi f tau) / ((1 - (f/f0)^2 + j f/(f0 Q)) (1 + j f/fp)) + floor
proc analytic::h {f f0 q {fp 0} {floor 0.0} {tau 0.0}} {
    set x [expr {double($f) / $f0}]
    # 1 / (a + j b)
    set a [expr {1.0 - $x * $x}]
    set b [expr {$x / $q}]
    set d [expr {$a * $a + $b * $b}]
    set re [expr {$a / $d}]
    set im [expr {-$b / $d}]
    if {$fp > 0} {
        # times 1 / (1 + j c)
        set c [expr {double($f) / $fp}]
        set d2 [expr {1.0 + $c * $c}]
        set re2 [expr {($re + $im * $c) / $d2}]
        set im2 [expr {($im - $re * $c) / $d2}]
        set re $re2
        set im $im2
    }
    if {$tau != 0.0} {
        # times exp(-j w tau)
        set a [expr {2.0 * acos(-1.0) * $f * $tau}]
        set c [expr {cos($a)}]
        set s [expr {sin($a)}]
        set re2 [expr {$re * $c + $im * $s}]
        set im2 [expr {$im * $c - $re * $s}]
        set re $re2
        set im $im2
    }
    return [list [expr {$re + $floor}] $im]
}

# Continuous phase of H in degrees, built from its factors so that it needs no
# unwrapping; for the bisection below
proc analytic::phase {f f0 q {fp 0} {floor 0.0} {tau 0.0}} {
    set pi [expr {acos(-1.0)}]
    set x [expr {double($f) / $f0}]
    set ph [expr {-atan2($x / $q, 1.0 - $x * $x)}]
    if {$fp > 0} {
        set ph [expr {$ph - atan(double($f) / $fp)}]
    }
    set ph [expr {$ph - 2.0 * $pi * $f * $tau}]
    if {$floor != 0.0} {
        # add the floor to the magnitude-phase form, keep the branch near ph
        set m [expr {1.0 / sqrt(pow(1.0 - $x * $x, 2) + pow($x / $q, 2))}]
        if {$fp > 0} { set m [expr {$m / sqrt(1.0 + pow(double($f) / $fp, 2))}] }
        set re [expr {$m * cos($ph) + $floor}]
        set im [expr {$m * sin($ph)}]
        set p2 [expr {atan2($im, $re)}]
        while {$p2 - $ph > $pi} { set p2 [expr {$p2 - 2 * $pi}] }
        while {$p2 - $ph < -$pi} { set p2 [expr {$p2 + 2 * $pi}] }
        set ph $p2
    }
    return [expr {$ph * 180.0 / $pi}]
}

# The frequency in [lo, hi] where the phase equals -90 degrees, by bisection in
# log f. One crossing is assumed in the interval.
proc analytic::crossing {lo hi f0 q {fp 0} {floor 0.0} {tau 0.0}} {
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[phase $mid $f0 $q $fp $floor $tau] > -90.0} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [expr {sqrt($lo * $hi)}]
}

# a sweep from fstart to fstop at n points a decade, as wrdata writes it
proc analytic::write {path header fstart fstop n f0 q {fp 0} {floor 0.0} {tau 0.0}} {
    set fh [open $path w]
    puts $fh "# $header"
    set k0 [expr {round(log10($fstart) * $n)}]
    set k1 [expr {round(log10($fstop) * $n)}]
    for {set k $k0} {$k <= $k1} {incr k} {
        set f [expr {pow(10.0, double($k) / $n)}]
        lassign [h $f $f0 $q $fp $floor $tau] re im
        puts $fh [format " %.8e  %.8e %.8e " $f $re $im]
    }
    close $fh
}
