# =============================================================================
# model_truth.tcl
# Known parameters behind the model fit's test inputs
# =============================================================================
# The values are near the typical corner's but odd, and unequal between the two
# OTAs, so that a swapped OTA, code, sign or factor of 2 shows.

namespace eval truth {
    variable pi [expr {acos(-1.0)}]
    variable n0 10.0
    variable flo 1e5
    variable fmid 5e6
    variable fhi 2e7
    # the bias pin, the supply and the filter capacitors; t0, t1 in degrees C
    variable top [dict create vpin 0.6400 ipin 10.10e-6 idd 0.5310e-3 \
        c1 2.090e-12 c2 1.040e-12 cx 11.7e-15 cf1 101.3e-15 cf2 16.4e-15 rf2 41.7e3 rclamp 2697.4 t0 27.0 t1 42.0]
    # each VDBA: cz0, cz15 and cb0, cb15 the node's capacitances at codes 0 and
    # 15 (the fit takes their means)
    variable ota
    set ota(1) [dict create gm8 193.0e-6 agm 0.95 xt 0.81 vl 0.093 vos -1.9e-3 \
        go8 1.84e-6 ago 0.72 td8 0.55e-9 atd -0.72 cz0 90.0e-15 cz15 93.0e-15 \
        cb0 84.0e-15 cb15 92.0e-15 \
        cp 65.4e-15 a 0.9696 taub 0.201e-9 sag 0.0 tsag 0.0 rout 1191.5 vz0 0.9065 vw0 0.9009]
    set ota(2) [dict create gm8 310.0e-6 agm 0.90 xt 0.75 vl 0.097 vos 1.1e-3 \
        go8 2.73e-6 ago 0.78 td8 0.345e-9 atd -0.67 cz0 215.0e-15 cz15 223.0e-15 \
        cb0 455.0e-15 cb15 391.0e-15 \
        cp 0.0 a 0.9687 taub 0.076e-9 sag 0.0021 tsag 22.0e-9 rout 308.3 vz0 0.9019 vw0 0.8969]
    # DRV's gain with the fixture's 1 pF load on (a2_*): cb at z2 is fitted
    # with it, DRV's own gain and pole must not be
    variable a2_loaded 0.9650
    variable taub2_loaded 0.74e-9
    # the transistor filter's f0 and Q at codes 0, 8, 15
    variable filter [dict create f0_tr_c0 12.68e6 q_tr_c0 0.6826 f0_tr_c8 20.75e6 \
        q_tr_c8 0.7100 f0_tr_c15 27.29e6 q_tr_c15 0.7314]
    # the same at codes 4 and 11, 40 K above t0
    variable t_off 67.0
    variable filter_off [dict create f0_tr_off_c4 15.43e6 q_tr_off_c4 0.6931 \
        f0_tr_off_c11 19.87e6 q_tr_off_c11 0.7187]
}

# code law: r(code) = (n0 + code) / (n0 + 8), X(code) = X8 r^a (Gm, go, td)
proc truth::r {code} { variable n0; expr {($n0 + $code) / ($n0 + 8.0)} }
proc truth::law {x8 a code} { expr {$x8 * pow([r $code], $a)} }
# {re im} of x / (1 + j u - u^2 / 3), u = 2 pi f td: the excess phase as a
# second-order Bessel section
proc truth::bessel {x f td} {
    variable pi
    set u [expr {2 * $pi * $f * $td}]
    set dr [expr {1 - $u * $u / 3.0}]
    set m [expr {$dr * $dr + $u * $u}]
    list [expr {$x * $dr / $m}] [expr {-$x * $u / $m}]
}
# {re im} of x / (1 + j 2 pi f tau)
proc truth::pole {x f tau} {
    variable pi
    set wt [expr {2 * $pi * $f * $tau}]
    list [expr {$x / (1 + $wt * $wt)}] [expr {-$x * $wt / (1 + $wt * $wt)}]
}
# {re im} of j w c / (1 + j w r c), a capacitance behind a resistance
proc truth::series {c r f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set x [expr {$w * $r * $c}]
    list [expr {$w * $c * $x / (1 + $x * $x)}] [expr {$w * $c / (1 + $x * $x)}]
}
# {re im} of buffer k's gain at f, a doublet and a pole, w = 2 pi f:
#   A = a (1 + j w tsag (1 - sag)) / ((1 + j w tsag) (1 + j w taub))
proc truth::buffer {k f} {
    variable pi; variable ota
    set p $ota($k)
    set v [expr {2 * $pi * $f * [dict get $p tsag]}]
    set u [expr {$v * (1 - [dict get $p sag])}]
    # (1 + j u) / (1 + j v)
    set m [expr {1 + $v * $v}]
    set dr [expr {(1 + $u * $v) / $m}]
    set di [expr {($u - $v) / $m}]
    lassign [pole [dict get $p a] $f [dict get $p taub]] pr pi2
    list [expr {$dr * $pr - $di * $pi2}] [expr {$dr * $pi2 + $di * $pr}]
}
# the kelvin temperature of a dict's t0 or t1
proc truth::kelvin {c} { expr {$c + 273.15} }
# Gm of OTA k at code 8 and temperature t1, given t0 and t1 in degrees C:
#   Gm(T) = Gm(T0) (T / T0)^-xt, in kelvin
proc truth::gm_t1 {k t0 t1} {
    variable ota
    expr {[dict get $ota($k) gm8] * pow([kelvin $t1] / [kelvin $t0], -[dict get $ota($k) xt])}
}
# what the fit must return: its dict's keys (tools/model_fit.tcl mfit::fit),
# with t0 in C
proc truth::expected {{t0 27.0}} {
    variable top; variable ota
    set e [dict create rpin [expr {[dict get $top vpin] / [dict get $top ipin]}] \
        iref0 [dict get $top ipin] idd [dict get $top idd] c1 [dict get $top c1] \
        c2 [dict get $top c2] cx [expr {max([dict get $top cx], 0.0)}] cf1 [dict get $top cf1] \
        cf2 [dict get $top cf2] rf2 [dict get $top rf2] rclamp [dict get $top rclamp]]
    foreach k {1 2} {
        foreach n {gm8 agm xt vl vos go8 ago td8 atd cp a taub sag tsag rout vz0 vw0} {
            dict set e ota$k.$n [dict get $ota($k) $n]
        }
        # a coupling below zero is fitted as 0, and stays in the nodes'
        # capacitances
        dict set e ota$k.cz [expr {([dict get $ota($k) cz0] + [dict get $ota($k) cz15]) / 2.0 \
            + min([dict get $top cx], 0.0)}]
        dict set e ota$k.cb [expr {([dict get $ota($k) cb0] + [dict get $ota($k) cb15]) / 2.0}]
        dict set e ota$k.tfit [kelvin $t0]
        dict set e ota$k.imax [expr {[dict get $ota($k) gm8] * [dict get $ota($k) vl]}]
    }
    return $e
}
# the pair's current at vd, Imax tanh((vd - vos) / vl)
proc truth::tanh_i {vd imax vl vos} { expr {$imax * tanh(($vd - $vos) / $vl)} }
# the unit second-order step at t (s) after the edge, f0 (Hz), for Q > 0.5:
#   1 - e^(-zeta w0 t) (cos wd t + zeta / sqrt(1 - zeta^2) sin wd t)
proc truth::step2 {t f0 q} {
    variable pi
    if {$t <= 0} { return 0.0 }
    set w0 [expr {2 * $pi * $f0}]
    set z [expr {1.0 / (2.0 * $q)}]
    set wd [expr {$w0 * sqrt(1 - $z * $z)}]
    expr {1 - exp(-$z * $w0 * $t) * (cos($wd * $t) + $z / sqrt(1 - $z * $z) * sin($wd * $t))}
}
# the overshoot (% of the step) of that step: exp(-pi zeta / sqrt(1 - zeta^2))
proc truth::overshoot_pct {q} {
    variable pi
    set z [expr {1.0 / (2.0 * $q)}]
    expr {100.0 * exp(-$pi * $z / sqrt(1 - $z * $z))}
}
