# =============================================================================
# model_fit.test
# Tests of the model fit and its comparison
# =============================================================================
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
source [file join $root tools model_fit.tcl]

# known answers behind the generated inputs
source [file join $here cases model_truth.tcl]

# -- Helpers ------------------------------------------------------------------

proc case {name} { file join $::cases $name }
proc rel_err {a b} { expr {abs($a - $b) / abs($b)} }

# The names in NAMES whose value in dict GOT is off the truth's
# (truth::expected) by more than TOL relative, or by more than 0.1 mV for a
# vos; empty when all are in.
proc off {got names {tol 0.005} {want {}}} {
    if {$want eq {}} { set want [truth::expected] }
    set bad {}
    foreach n $names {
        set g [dict get $got $n]; set w [dict get $want $n]
        if {[string match *.vos $n]} {
            if {abs($g - $w) > 1e-4} { lappend bad "$n $g (want $w)" }
        } elseif {$w == 0} {
            if {$g != 0} { lappend bad "$n $g (want 0)" }
        } elseif {[rel_err $g $w] > $tol} { lappend bad "$n $g (want $w)" }
    }
    return $bad
}

proc fit_good {} {
    mfit::fit [case blocks_good.txt] [case vl1_good.dat] [case vl2_good.dat]
}
proc fit_blocks {name} {
    mfit::fit [case $name] [case vl1_good.dat] [case vl2_good.dat]
}

# "name = number" lines into a dict
proc figures {text} {
    set d [dict create]
    foreach l [split $text \n] { if {[regexp {^(\S+) = (\S+)$} $l -> k v]} { dict set d $k $v } }
    return $d
}

proc run_fit {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root tools model_fit.tcl] {*}$args 2>@1} out]
    list $code $out
}

# -- Fit of known block figures -----------------------------------------------
# blocks_good.txt at 27 C, second temperature 42 C

test fit-1 {bias pin and supply: rpin = V/I, iref0, idd at code 8} -body {
    off [fit_good] {rpin iref0 idd}
} -result {}

test fit-2 {filter capacitors from their bottom plates; each node's extra capacitance with its own C taken off} -body {
    off [fit_good] {c1 c2 ota1.cz ota2.cz}
} -result {}

test fit-3 {OTA input capacitance: OTA1's from in1's admittance, OTA2's zero} -body {
    off [fit_good] {ota1.cp ota2.cp}
} -result {}

test fit-4 {Gm law X8 r^a through codes 0 and 15, each OTA its own (unequal) values} -body {
    off [fit_good] {ota1.gm8 ota1.agm ota2.gm8 ota2.agm}
} -result {}

test fit-5 {output conductance law and excess-phase law (a Bessel section at 20 MHz, a negative exponent)} -body {
    off [fit_good] {ota1.go8 ota1.ago ota1.td8 ota1.atd ota2.go8 ota2.ago ota2.td8 ota2.atd}
} -result {}

test fit-6 {Gm against temperature: xt and tfit (kelvin) from 27 C and 42 C} -body {
    off [fit_good] {ota1.xt ota2.xt ota1.tfit ota2.tfit}
} -result {}

test fit-7 {the second temperature below the first (85 C and 70 C): the same xt, tfit 358.15 K} -body {
    off [fit_blocks blocks_hot.txt] {ota1.xt ota2.xt ota1.tfit ota2.tfit} 0.005 [truth::expected 85.0]
} -result {}

test fit-8 {buffers: gain, pole and output resistance; DRV's gain with its load off (a2u), not a2} -body {
    off [fit_good] {ota1.a ota1.taub ota1.rout ota2.a ota2.taub ota2.rout}
} -result {}

test fit-14 {buffers' doublets: DRV's 0.21 % sag above 7.2 MHz back, BUF1's gain flat (sag 0)} -body {
    off [fit_good] {ota1.sag ota1.tsag ota2.sag ota2.tsag}
} -result {}

test fit-15 {in1 - z2 as 16.4 fF behind 41.7 kohm, and z2's conductance and capacitance with that branch taken off} -body {
    off [fit_good] {cf2 rf2 ota2.go8 ota2.ago ota2.cz ota2.cb}
} -result {}

test fit-9 {operating points and the power-down clamp} -body {
    off [fit_good] {ota1.vz0 ota1.vw0 ota2.vz0 ota2.vw0 rclamp}
} -result {}

test fit-10 {tanh law of each OTA from its own curve: vl within 0.5 %, vos within 0.1 mV (signs unlike)} -body {
    off [fit_good] {ota1.vl ota1.vos ota2.vl ota2.vos}
} -result {}

test fit-11 {each OTA's Imax (the curve's half swing) near gm8 vl, within 1 %} -body {
    off [fit_good] {ota1.imax ota2.imax} 0.01
} -result {}

test fit-13 {each node's capacitance to its buffer's output: the mean of codes 0 and 15 (z1's rising with the code, z2's falling), z2's with OTA2's Gm taken off} -body {
    off [fit_good] {ota1.cb ota2.cb}
} -result {}

test fit-12 {the command writes .param lines and .model cards whose values are the truth's} -body {
    lassign [run_fit fit [case blocks_good.txt] [case vl1_good.dat] [case vl2_good.dat]] code out
    set got [dict create]
    foreach l [split $out \n] {
        if {[regexp {^\.param copal_(c[12]|cx|cf[12]|rf2) = (\S+)$} $l -> n v]} { dict set got $n $v }
        if {[regexp {^\.model copal_bias_fit copal_bias (.*)$} $l -> rest]} {
            foreach kv $rest { lassign [split $kv =] n v; if {$n ne "n0"} { dict set got $n $v } }
        }
        if {[regexp {^\.model copal_vdba([12])_fit copal_vdba (.*)$} $l -> k rest]} {
            foreach kv $rest { lassign [split $kv =] n v; if {$n eq "rclamp"} { dict set got rclamp $v } else { dict set got ota$k.$n $v } }
        }
    }
    set names [lsort [dict keys [dict remove [truth::expected] ota1.imax ota2.imax]]]
    list $code [expr {[lsort [dict keys $got]] eq $names}] [off $got $names]
} -result {0 1 {}}

# -- The tanh curve alone -----------------------------------------------------
# I = Imax tanh((vd - vos) / vl)

proc tanh_case {name} { mfit::tanh_fit [mfit::read_pairs [case $name]] $name }

test tanh-1 {OTA1's curve: vl 93 mV within 0.5 %, vos -1.9 mV within 0.1 mV} -body {
    lassign [tanh_case vl1_good.dat] vl vos
    list [expr {[rel_err $vl 0.093] < 0.005}] [expr {abs($vos + 1.9e-3) < 1e-4}]
} -result {1 1}

test tanh-2 {OTA2's curve: vl 97 mV, vos +1.1 mV (a sign swap of vos is caught)} -body {
    lassign [tanh_case vl2_good.dat] vl vos
    list [expr {[rel_err $vl 0.097] < 0.005}] [expr {abs($vos - 1.1e-3) < 1e-4}]
} -result {1 1}

test tanh-3 {a pair at -40 C: vl 72 mV, vos +0.4 mV, within 0.5 % and 0.1 mV} -body {
    lassign [tanh_case vl_cold.dat] vl vos
    list [format %.5f $vl] [expr {[rel_err $vl 0.072] < 0.005}] [expr {abs($vos - 0.4e-3) < 1e-4}]
} -match glob -result {* 1 1}

test tanh-4 {a pair at 85 C: vl 111 mV (the sweep's ends at 2.7 vl), vos -0.7 mV, within 0.5 % and 0.1 mV} -body {
    lassign [tanh_case vl_hot.dat] vl vos
    list [format %.5f $vl] [expr {[rel_err $vl 0.111] < 0.005}] [expr {abs($vos + 0.7e-3) < 1e-4}]
} -match glob -result {* 1 1}

test tanh-5 {slope at balance gm0 = Imax / vl and Imax positive, within 1 %} -body {
    lassign [tanh_case vl1_good.dat] vl vos imax gm0
    set want [expr {[dict get $truth::ota(1) gm8] * 0.093}]
    list [expr {[rel_err $imax $want] < 0.01}] [expr {[rel_err $gm0 [dict get $truth::ota(1) gm8]] < 0.01}]
} -result {1 1}

test tanh-6 {a swapped sign: the current falls with vd} -body {
    tanh_case vl_falling.dat
} -returnCodes error -match glob -result {*does not go from negative to positive*}

test tanh-7 {a curve that never crosses zero} -body {
    tanh_case vl_positive.dat
} -returnCodes error -match glob -result {*no zero crossing*}

test tanh-8 {a curve that does not saturate (the sweep's ends at 2 vl)} -body {
    tanh_case vl_wide.dat
} -returnCodes error -match glob -result {*does not reach 2.5 vl*}

test tanh-9 {a curve that crosses zero twice} -body {
    tanh_case vl_twice.dat
} -returnCodes error -match glob -result {*more than once*}

test tanh-10 {a curve line with 3 fields} -body {
    tanh_case vl_fields.dat
} -returnCodes error -match glob -result {*line 31: expected 4 fields, got 3*}

test tanh-11 {a nan in a curve} -body {
    tanh_case vl_nan.dat
} -returnCodes error -match glob -result {*line 42: 'nan' is not a number*}

test tanh-12 {a curve of 8 points} -body {
    tanh_case vl_short.dat
} -returnCodes error -match glob -result {*too few points*}

test tanh-13 {a missing curve file, through the fit} -body {
    mfit::fit [case blocks_good.txt] [case vl1_good.dat] [case no_such_curve.dat]
} -returnCodes error -match glob -result {*no_such_curve.dat' is missing*}

# -- The code law -------------------------------------------------------------
# X = X8 r^a, r = (10 + code) / 18

test law-1 {through the truth's Gm at codes 0 and 15: X8 and a back} -body {
    set g0 [truth::law 193e-6 0.95 0]; set g15 [truth::law 193e-6 0.95 15]
    lassign [mfit::code_law 0 $g0 15 $g15 Gm] x8 a
    list [expr {[rel_err $x8 193e-6] < 1e-9}] [expr {abs($a - 0.95) < 1e-9}]
} -result {1 1}

test law-2 {the two codes' values swapped: the exponent's sign swaps and the law goes through both points} -body {
    set g0 [truth::law 193e-6 0.95 0]; set g15 [truth::law 193e-6 0.95 15]
    lassign [mfit::code_law 0 $g15 15 $g0 Gm] x8 a
    list [expr {abs($a + 0.95) < 1e-9}] \
        [expr {[rel_err [truth::law $x8 $a 0] $g15] < 1e-9}] [expr {[rel_err [truth::law $x8 $a 15] $g0] < 1e-9}]
} -result {1 1 1}

test law-3 {the codes given in the other order (15 first): the same law} -body {
    set g0 [truth::law 193e-6 0.95 0]; set g15 [truth::law 193e-6 0.95 15]
    lassign [mfit::code_law 15 $g15 0 $g0 Gm] x8 a
    list [expr {[rel_err $x8 193e-6] < 1e-9}] [expr {abs($a - 0.95) < 1e-9}]
} -result {1 1}

test law-4 {a falling law (tau, negative exponent) from codes 0 and 15} -body {
    lassign [mfit::code_law 0 [truth::law 0.55e-9 -0.72 0] 15 [truth::law 0.55e-9 -0.72 15] tau] x8 a
    list [expr {[rel_err $x8 0.55e-9] < 1e-9}] [expr {abs($a + 0.72) < 1e-9}]
} -result {1 1}

test law-5 {equal codes fail} -body {
    mfit::code_law 8 1e-4 8 2e-4 Gm
} -returnCodes error -match glob -result {*codes are equal*}

test law-6 {a non-positive value fails} -body {
    mfit::code_law 0 1e-4 15 -2e-4 Gm
} -returnCodes error -match glob -result {*must be positive*}

test law-7 {the fit on Gm swapped between codes 0 and 15 (Gm falls as the tail current rises): fails, agm < 0 is outside copal_vdba's [0, 2]} -body {
    fit_blocks blocks_swapped_codes.txt
} -returnCodes error -match glob -result {*OTA1*}

# -- One pole at 20 MHz -------------------------------------------------------

test pole-1 {tau back from a one-pole phase at 20 MHz} -body {
    lassign [truth::pole 2e-4 2e7 0.55e-9] re im
    rel_err [mfit::pole_tau $re $im 2e7 Gm] 0.55e-9
} -match glob -result {*e-1[0-9]}

test pole-2 {a lead fails} -body {
    lassign [truth::pole 2e-4 2e7 0.55e-9] re im
    mfit::pole_tau $re [expr {-$im}] 2e7 Gm
} -returnCodes error -match glob -result {*leads*}

test pole-3 {a negative real part (a swapped sign) fails} -body {
    lassign [truth::pole 2e-4 2e7 0.55e-9] re im
    mfit::pole_tau [expr {-$re}] [expr {-$im}] 2e7 Gm
} -returnCodes error -match glob -result {*not positive*}

# -- Excess phase as a Bessel section -----------------------------------------

test delay-1 {td back from the section's phase at 20 MHz, OTA1's 0.55 ns, within 1e-9} -body {
    lassign [truth::bessel 2e-4 2e7 0.55e-9] re im
    expr {[rel_err [mfit::bessel_delay $re $im 2e7 Gm] 0.55e-9] < 1e-9}
} -result 1

test delay-2 {at 200 MHz (39 deg): td 0.55 ns back, where one pole's formula reads 0.654 ns} -body {
    lassign [truth::bessel 2e-4 2e8 0.55e-9] re im
    set td [mfit::bessel_delay $re $im 2e8 Gm]
    set pole [mfit::pole_tau $re $im 2e8 Gm]
    list [expr {[rel_err $td 0.55e-9] < 1e-9}] [format %.3f [expr {$pole * 1e9}]]
} -result {1 0.654}

test delay-3 {OTA2's 0.345 ns at 20 MHz and 1.1 ns at 2 MHz, unequal both ways: each back within 1e-9} -body {
    lassign [truth::bessel 3.1e-4 2e7 0.345e-9] re im
    lassign [truth::bessel 3.1e-4 2e6 1.1e-9] re2 im2
    list [expr {[rel_err [mfit::bessel_delay $re $im 2e7 Gm] 0.345e-9] < 1e-9}] \
        [expr {[rel_err [mfit::bessel_delay $re2 $im2 2e6 Gm] 1.1e-9] < 1e-9}]
} -result {1 1}

test delay-4 {a lead fails} -body {
    lassign [truth::bessel 2e-4 2e7 0.55e-9] re im
    mfit::bessel_delay $re [expr {-$im}] 2e7 Gm
} -returnCodes error -match glob -result {*leads*}

test delay-5 {no lag at all fails} -body {
    mfit::bessel_delay 2e-4 0.0 2e7 Gm
} -returnCodes error -match glob -result {*no lag at all*}

test delay-6 {a negative real part (a swapped sign) fails} -body {
    lassign [truth::bessel 2e-4 2e7 0.55e-9] re im
    mfit::bessel_delay [expr {-$re}] [expr {-$im}] 2e7 Gm
} -returnCodes error -match glob -result {*not positive*}

# -- Node capacitance to its buffer's output ----------------------------------

# {re im} of a node's admittance go + j w c + j w cb (1 - A) at f,
# A = a / (1 + j w taub)
proc node_y {go c cb a f taub} {
    set w [expr {2 * $truth::pi * $f}]
    lassign [truth::pole $a $f $taub] ar ai
    list [expr {$go + $w * $cb * $ai}] [expr {$w * ($c + $cb * (1 - $ar))}]
}

test boot-1 {cb 341 fF back from the node's conductance at 0.1 and 20 MHz behind DRV's loaded gain, within 1e-9} -body {
    set ylo [node_y 2.7e-6 1.26e-12 341e-15 0.965 1e5 0.74e-9]
    set yhi [node_y 2.7e-6 1.26e-12 341e-15 0.965 2e7 0.74e-9]
    set cb [mfit::boot_cap $ylo $yhi [truth::pole 0.965 1e5 0.74e-9] [truth::pole 0.965 2e7 0.74e-9] 1e5 2e7 z2]
    expr {[rel_err $cb 341e-15] < 1e-9}
} -result 1

test boot-2 {BUF1's 88 fF behind its own gain: the buffer's lag sets the scale (twice the pole, half the cb)} -body {
    set ylo [node_y 1.8e-6 2.17e-12 88e-15 0.9696 1e5 0.201e-9]
    set yhi [node_y 1.8e-6 2.17e-12 88e-15 0.9696 2e7 0.201e-9]
    set cb1 [mfit::boot_cap $ylo $yhi [truth::pole 0.9696 1e5 0.201e-9] [truth::pole 0.9696 2e7 0.201e-9] 1e5 2e7 z1]
    set cb2 [mfit::boot_cap $ylo $yhi [truth::pole 0.9696 1e5 0.402e-9] [truth::pole 0.9696 2e7 0.402e-9] 1e5 2e7 z1]
    list [expr {[rel_err $cb1 88e-15] < 1e-9}] [expr {abs($cb2 / $cb1 - 0.5) < 0.01}]
} -result {1 1}

test boot-3 {the two frequencies' figures swapped: the conductance rises, which fails} -body {
    set ylo [node_y 2.7e-6 1.26e-12 341e-15 0.965 1e5 0.74e-9]
    set yhi [node_y 2.7e-6 1.26e-12 341e-15 0.965 2e7 0.74e-9]
    mfit::boot_cap $yhi $ylo [truth::pole 0.965 2e7 0.74e-9] [truth::pole 0.965 1e5 0.74e-9] 1e5 2e7 z2
} -returnCodes error -match glob -result {*z2: the node's conductance rises*}

test boot-4 {a buffer that leads fails} -body {
    set ylo [node_y 2.7e-6 1.26e-12 341e-15 0.965 1e5 0.74e-9]
    set yhi [node_y 2.7e-6 1.26e-12 341e-15 0.965 2e7 0.74e-9]
    lassign [truth::pole 0.965 2e7 0.74e-9] ar ai
    mfit::boot_cap $ylo $yhi [truth::pole 0.965 1e5 0.74e-9] [list $ar [expr {-$ai}]] 1e5 2e7 z2
} -returnCodes error -match glob -result {*z2: the buffer's gain does not lag*}

# -- Buffer gain, doublet and pole --------------------------------------------
# a, sag, tsag and taub from flo, fmid and fhi

# the fit's {a taub sag tsag} of a buffer with those values, from its gain at
# the three frequencies (truth::buffer's law)
proc buffer_fit {a taub sag tsag} {
    set saved $truth::ota(2)
    set truth::ota(2) [dict create a $a taub $taub sag $sag tsag $tsag]
    set g [lmap f {1e5 5e6 2e7} { truth::buffer 2 $f }]
    set truth::ota(2) $saved
    mfit::buffer_gain {*}$g test
}
proc near {got want} {
    lmap g $got w $want { expr {$w == 0 ? $g == 0 : [rel_err $g $w] < 1e-6} }
}

test sag-1 {DRV: 0.21 % above 7.2 MHz, pole 76 ps: all four back within 1e-6} -body {
    near [buffer_fit 0.9687 0.076e-9 0.0021 22.0e-9] {0.9687 0.076e-9 0.0021 22.0e-9}
} -result {1 1 1 1}

test sag-2 {a deeper sag at a lower frequency and a slower pole (0.6 % above 2.7 MHz, 0.2 ns): back within 1e-6} -body {
    near [buffer_fit 0.9716 0.2e-9 0.006 59.0e-9] {0.9716 0.2e-9 0.006 59.0e-9}
} -result {1 1 1 1}

test sag-3 {the same sag put at 14 MHz, above fmid: back within 1e-6} -body {
    near [buffer_fit 0.9687 0.076e-9 0.0021 11.4e-9] {0.9687 0.076e-9 0.0021 11.4e-9}
} -result {1 1 1 1}

test sag-4 {a flat gain with one pole: sag 0, the pole back} -body {
    near [buffer_fit 0.9716 0.183e-9 0.0 0.0] {0.9716 0.183e-9 0 0}
} -result {1 1 1 1}

test sag-5 {a sag of 0.015 %, below the floor of 0.02 %: taken as flat} -body {
    lrange [buffer_fit 0.9687 0.076e-9 0.00015 22.0e-9] 2 3
} -result {0.0 0.0}

test sag-6 {fmid's and fhi's figures swapped: fails} -body {
    set saved $truth::ota(2)
    set truth::ota(2) [dict create a 0.9687 taub 0.076e-9 sag 0.0021 tsag 22.0e-9]
    set g [lmap f {1e5 2e7 5e6} { truth::buffer 2 $f }]
    set truth::ota(2) $saved
    mfit::buffer_gain {*}$g test
} -returnCodes error -match glob -result {*test: its sag at fmid*is not a doublet's*}

test sag-7 {a gain that leads at fhi fails} -body {
    mfit::buffer_gain {0.9687 0} {0.968 -0.002} {0.967 0.008} test
} -returnCodes error -match glob -result {*test leads at fhi*}

test sag-8 {a gain of 1.5 fails} -body {
    mfit::buffer_gain {1.5 0} {1.49 -0.01} {1.48 -0.02} test
} -returnCodes error -match glob -result {*test 1.5 is out of (0, 1.2]*}

test sag-9 {DRV's gain at fmid missing from the block figures} -body {
    fit_blocks blocks_no_mid.txt
} -returnCodes error -match glob -result {*figure 'a2u_mid_c8_re' is missing*}

# -- A capacitance behind a resistance ----------------------------------------

test rc-1 {16.4 fF behind 41.7 kohm back from its admittance at 20 MHz, within 1e-9; and at 5 MHz} -body {
    set out {}
    foreach f {2e7 5e6} {
        lassign [truth::series 16.4e-15 41.7e3 $f] re im
        lassign [mfit::series_rc $re $im [expr {2 * $truth::pi * $f}] test] c r
        lappend out [expr {[rel_err $c 16.4e-15] < 1e-9 && [rel_err $r 41.7e3] < 1e-9}]
    }
    set out
} -result {1 1}

test rc-2 {the admittance and back: rc_admittance of the fitted pair is the measured one} -body {
    lassign [truth::series 22.5e-15 9.8e3 2e7] re im
    lassign [mfit::series_rc $re $im [expr {2 * $truth::pi * 2e7}] test] c r
    lassign [mfit::rc_admittance $c $r 2e7] re2 im2
    list [expr {[rel_err $re2 $re] < 1e-9}] [expr {[rel_err $im2 $im] < 1e-9}]
} -result {1 1}

test rc-3 {a real part of zero: no resistance, fails} -body {
    mfit::series_rc 0.0 2.8e-6 1.26e8 test
} -returnCodes error -match glob -result {*test: 0 + j 2.8e-06 S is no capacitance behind a resistance*}

test rc-4 {real and imaginary parts swapped (a phase of 6 deg): fails} -body {
    mfit::series_rc 2.8e-6 3.3e-7 1.26e8 test
} -returnCodes error -match glob -result {*is no capacitance behind a resistance*}

test rc-5 {a swapped sign (a lag): fails} -body {
    mfit::series_rc 3.3e-7 -2.8e-6 1.26e8 test
} -returnCodes error -match glob -result {*is no capacitance behind a resistance*}

test rc-6 {in1 - z2's real part with its sign swapped, through the fit: fails} -body {
    fit_blocks blocks_f2_sign.txt
} -returnCodes error -match glob -result {*in1 - z2 feedthrough: -*is no capacitance behind a resistance*}

# -- Bad block figures --------------------------------------------------------
# each fails with its own message

test blocks-1 {a missing blocks file} -body {
    mfit::fit [case no_such_blocks.txt] [case vl1_good.dat] [case vl2_good.dat]
} -returnCodes error -match glob -result {*no_such_blocks.txt' is missing*}

test blocks-2 {a missing figure} -body {
    fit_blocks blocks_missing.txt
} -returnCodes error -match glob -result {*figure 'gm2_hi_c15_im' is missing*}

test blocks-3 {a line that is not "name = number" (no '=')} -body {
    fit_blocks blocks_no_equals.txt
} -returnCodes error -match glob -result {*line 128: not 'name = number'*}

test blocks-4 {a garbled number} -body {
    fit_blocks blocks_garbled.txt
} -returnCodes error -match glob -result {*line 146: '1.9q2888e-04' is not a number*}

test blocks-5 {a unit after the number} -body {
    fit_blocks blocks_unit.txt
} -returnCodes error -match glob -result {*line 22: not 'name = number'*}

test blocks-6 {nan} -body {
    fit_blocks blocks_nan.txt
} -returnCodes error -match glob -result {*line 78: 'nan' is not a number*}

test blocks-7 {inf} -body {
    fit_blocks blocks_inf.txt
} -returnCodes error -match glob -result {*line 66: 'inf' is not a number*}

test blocks-8 {-nan} -body {
    fit_blocks blocks_minus_nan.txt
} -returnCodes error -match glob -result {*line 178: '-nan' is not a number*}

test blocks-9 {1e999, beyond a double (an infinity by another spelling)} -body {
    fit_blocks blocks_overflow.txt
} -returnCodes error -match glob -result {*line 120: '1e999' is not a number*}

test blocks-10 {a duplicate name} -body {
    fit_blocks blocks_duplicate.txt
} -returnCodes error -match glob -result {*line 200: 'gm1_lo_c8_re' given twice*}

test blocks-11 {a file with no figure} -body {
    fit_blocks blocks_empty.txt
} -returnCodes error -match glob -result {*holds no figures*}

test blocks-12 {a swapped sign: OTA2's Gm negative} -body {
    fit_blocks blocks_neg_gm.txt
} -returnCodes error -match glob -result {*OTA2 Gm at code 0 is -*not positive (sign)*}

test blocks-13 {a swapped sign: C1's bottom-plate current lags} -body {
    fit_blocks blocks_neg_cap.txt
} -returnCodes error -match glob -result {*C1:*does not lead*}

test blocks-14 {a lead in OTA1's Gm at 20 MHz} -body {
    fit_blocks blocks_lead.txt
} -returnCodes error -match glob -result {*OTA1 Gm at code 0*leads*}

test blocks-15 {z2's figure under its old name (y2: w1 moved with z2), not y2f} -body {
    fit_blocks blocks_old_y2.txt
} -returnCodes error -match glob -result {*figure 'y2f_lo_c0_re' is missing*}

test blocks-16 {z2's conductance rising with frequency at code 0} -body {
    fit_blocks blocks_rising.txt
} -returnCodes error -match glob -result {*z2 at code 0: the node's conductance rises*}

test blocks-17 {BUF1 leading at 20 MHz at code 15} -body {
    fit_blocks blocks_buffer_lead.txt
} -returnCodes error -match glob -result {*z1 at code 15: the buffer's gain does not lag*}

test blocks-18 {in1 - z1's figure missing} -body {
    fit_blocks blocks_no_yf1.txt
} -returnCodes error -match glob -result {*figure 'yf1_hi_c8_im' is missing*}

test blocks-19 {in1 - z1's current with its sign swapped: -101 fF, far below the floor} -body {
    fit_blocks blocks_yf1_sign.txt
} -returnCodes error -match glob -result {*in1 - z1 feedthrough -1.013e-13 F is below -5.2e-15 F*}

# -- Floating capacitances between the nodes ----------------------------------

proc truth_with {key value} {
    set saved $truth::top
    dict set truth::top $key $value
    set e [truth::expected]
    set truth::top $saved
    return $e
}

test float-1 {in1 - z1 101.3 fF back, and OTA1's delay with its current taken off, though OTA1's figure at code 0 leads} -body {
    set d [mfit::read_kv [case blocks_good.txt]]
    list [expr {[dict get $d gm1_hi_c0_im] > 0}] [off [fit_good] {cf1 ota1.td8 ota1.atd ota1.gm8}]
} -result {1 {}}

test float-2 {23.1 fF back from its current at 20 MHz, within 1e-9; fitted and measured alike} -body {
    set w [expr {2 * $truth::pi * 2e7}]
    lassign [mfit::floating_cap [expr {$w * 23.1e-15}] $w 1.04e-12 test] c m
    list [expr {[rel_err $c 23.1e-15] < 1e-9}] [expr {$m == $c}]
} -result {1 1}

test float-3 {-3 fF with C2 1 pF (floor -5 fF): fitted as 0, measured kept} -body {
    set w [expr {2 * $truth::pi * 2e7}]
    lassign [mfit::floating_cap [expr {-$w * 3e-15}] $w 1e-12 test] c m
    list $c [expr {[rel_err $m -3e-15] < 1e-9}]
} -result {0.0 1}

test float-4 {-3 fF with C2 0.5 pF (floor -2.5 fF): fails} -body {
    set w [expr {2 * $truth::pi * 2e7}]
    mfit::floating_cap [expr {-$w * 3e-15}] $w 0.5e-12 test
} -returnCodes error -match glob -result {*test -3e-15 F is below -2.5e-15 F (0.5 % of C2)*}

test float-5 {-6 fF with C2 1 pF: fails} -body {
    set w [expr {2 * $truth::pi * 2e7}]
    mfit::floating_cap [expr {-$w * 6e-15}] $w 1e-12 test
} -returnCodes error -match glob -result {*test -6e-15 F is below -5e-15 F*}

test float-6 {a C2 of zero fails} -body {
    mfit::floating_cap 1e-6 1.2e8 0.0 test
} -returnCodes error -match glob -result {*not positive*}

test float-7 {z1 - z2 at -1.3 fF: cx fitted as 0, each node keeping the 1.3 fF in its own capacitance} -body {
    off [fit_blocks blocks_cx_small.txt] {cx ota1.cz ota2.cz cf1 cf2} 0.005 [truth_with cx -1.3e-15]
} -result {}

test float-8 {z1 - z2 at -1.3 fF: the parameters file says what was measured} -body {
    lassign [run_fit fit [case blocks_cx_small.txt] [case vl1_good.dat] [case vl2_good.dat]] code out
    list $code [regexp -line {^\.param copal_cx = 0$} $out] \
        [regexp -line {^\* floating capacitances as measured at 20 MHz: cx -1\.3 fF \(fitted as 0\), cf1 101\.3 fF, cf2 16\.4 fF$} $out]
} -result {0 1 1}

test float-9 {z1 - z2 at -12 fF, below -0.5 % of C2: fails} -body {
    fit_blocks blocks_cx_negative.txt
} -returnCodes error -match glob -result {*z1 - z2 coupling -1.2e-14 F is below -5.2e-15 F*}

# -- Comparison ---------------------------------------------------------------
# worst code of f0 and Q, unequal errors in both orders

proc worst {model what} {
    mfit::worst_err [mfit::read_kv [case blocks_good.txt]] [mfit::read_kv [case $model]] {0 8 15} $what
}
proc rounded {l} { lmap x $l { format %.3f $x } }

test worst-1 {f0 +1 / +0.5 / -4 % at codes 0 / 8 / 15: worst 4 % at code 15, sign -} -body {
    rounded [worst model_a.txt f0]
} -result {4.000 15.000 -4.000}

test worst-2 {f0 -4 / +0.5 / +1 %: worst 4 % at code 0, sign -} -body {
    rounded [worst model_b.txt f0]
} -result {4.000 0.000 -4.000}

test worst-3 {f0 -1 / +4.5 / -4 %: worst 4.5 % at code 8, sign +} -body {
    rounded [worst model_c.txt f0]
} -result {4.500 8.000 4.500}

test worst-4 {Q +3 / -0.5 / -1 %: worst 3 % at code 0, sign +} -body {
    rounded [worst model_a.txt q]
} -result {3.000 0.000 3.000}

test worst-5 {Q -1 / -0.5 / +3 %: worst 3 % at code 15, sign +} -body {
    rounded [worst model_b.txt q]
} -result {3.000 15.000 3.000}

test worst-6 {Q -2 / +1 / -2.5 %: worst 2.5 % at code 15, sign -} -body {
    rounded [worst model_c.txt q]
} -result {2.500 15.000 -2.500}

test worst-7 {a transistor f0 of zero fails} -body {
    mfit::worst_err [dict create f0_tr_c0 0] [dict create f0_mod_c0 2e7] {0} f0
} -returnCodes error -match glob -result {*transistor f0 at code 0 is 0*}

proc compare {model step_tr step_mod {params params_good.spice}} {
    figures [mfit::compare [case blocks_good.txt] [case $model] [case $step_tr] [case $step_mod] [case $params]]
}

test compare-1 {model_a: the printed worst f0 and Q errors and their codes} -body {
    set d [compare model_a.txt step_q0707.dat step_q0707.dat]
    lmap n {f0_pole_err_pct f0_pole_err_code q_pole_err_pct q_pole_err_code} { dict get $d $n }
} -result {4 15 3 0}

test compare-2 {model_b: the same errors at the other codes} -body {
    set d [compare model_b.txt step_q0707.dat step_q0707.dat]
    lmap n {f0_pole_err_pct f0_pole_err_code q_pole_err_pct q_pole_err_code} { dict get $d $n }
} -result {4 0 3 15}

test compare-3 {each code's f0 (MHz) and Q, transistor and model, from the right files} -body {
    set d [compare model_a.txt step_q0707.dat step_q0707.dat]
    list [dict get $d f0_tr_c15_mhz] [dict get $d f0_model_c15_mhz] [dict get $d q_tr_c0] [dict get $d q_model_c0]
} -result {27.29 26.198 0.6826 0.7031}

test compare-4 {a model figure missing} -body {
    compare model_missing.txt step_q0707.dat step_q0707.dat
} -returnCodes error -match glob -result {*'q_mod_c15' is missing*}

test compare-5 {the fitted parameters read back, in their units} -body {
    set d [compare model_a.txt step_q0707.dat step_q0707.dat]
    lmap n {c1_pf c2_pf cx_ff cf1_ff cf2_ff rf2_kohm gm1_8_us gm2_8_us agm2 xt1 vl1_mv vl2_mv go2_8_us td1_8_ns taub2_ns sag1_pct sag2_pct tsag2_ns cz2_ff cb1_ff cb2_ff rout1_ohm a2} { dict get $d $n }
} -result {2.09 1.04 11.7 101.3 16.4 41.7 193 310 0.9 0.81 93 97 2.73 0.55 0.076 0 0.21 22 219 88 423 1192 0.9687}

test compare-6 {a missing parameters file} -body {
    compare model_a.txt step_q0707.dat step_q0707.dat no_such_params.spice
} -returnCodes error -match glob -result {*no_such_params.spice' is missing*}

test compare-7 {a parameters file without its .model cards: the parameters cannot be read back, so it fails} -body {
    compare model_a.txt step_q0707.dat step_q0707.dat params_partial.spice
} -returnCodes error -match glob -result {*model*}

# -- The step -----------------------------------------------------------------
# overshoot in % of the 0.2 V stimulus, and the step's size

test step-1 {Q 0.70711 at 20 MHz, 194.0 mV from 0.8009 V: overshoot 4.3214 % of the output's step, so 4.1918 % of the 0.2 V stimulus, within 0.02} -body {
    lassign [mfit::step_figures [case step_q0707.dat]] vi vf peak os size
    list [format %.4f $vi] [format %.4f $vf] [expr {abs($os - [truth::overshoot_pct [expr {sqrt(0.5)}]] * 0.194 / 0.2) < 0.02}] \
        [expr {[rel_err $size 0.1940] < 1e-3}]
} -result {0.8009 0.9949 1 1}

test step-2 {Q 0.8, by 190.0 mV: overshoot 8.084 % of the output's step, 7.680 % of the stimulus's, within 0.02} -body {
    lassign [mfit::step_figures [case step_q0800.dat]] vi vf peak os size
    list [expr {abs($os - [truth::overshoot_pct 0.8] * 0.190 / 0.2) < 0.02}] [expr {[rel_err $size 0.1900] < 1e-3}]
} -result {1 1}

test step-3 {transistors Q 0.707 / 194 mV, model Q 0.8 / 190 mV: the overshoot difference is the worse} -body {
    set d [compare model_a.txt step_q0707.dat step_q0800.dat]
    lmap n {step_os_tr_pct step_os_model_pct step_tr_mv step_model_mv step_os_diff_pct step_size_diff_pct step_err_pct} { dict get $d $n }
} -result {4.191 7.679 194 190 3.488 2.062 3.488}

test step-4 {the same two steps the other way round: the size difference is relative to the transistors' step} -body {
    set d [compare model_a.txt step_q0800.dat step_q0707.dat]
    lmap n {step_os_diff_pct step_size_diff_pct step_err_pct} { dict get $d $n }
} -result {3.488 2.105 3.488}

test step-5 {transistors 194 mV, model 180 mV, the same Q: the size difference is the worse} -body {
    set d [compare model_a.txt step_q0707.dat step_small.dat]
    list [dict get $d step_os_diff_pct] [dict get $d step_size_diff_pct] [dict get $d step_err_pct]
} -result {0.3024 7.216 7.216}

test step-6 {transistors whose output steps down: compare fails} -body {
    compare model_a.txt step_down.dat step_q0707.dat
} -returnCodes error -match glob -result {*the transistors' output does not step up*}

test step-6b {a model whose output steps down (as a runaway may): figures, not an error, and a large error figure} -body {
    set d [compare model_a.txt step_q0707.dat step_down.dat]
    list [expr {[dict get $d step_model_mv] < -190}] [expr {[dict get $d step_err_pct] > 190}]
} -result {1 1}

test step-7 {a run that ends at 500 ns fails} -body {
    mfit::step_figures [case step_early_end.dat]
} -returnCodes error -match glob -result {*before 600 ns*}

test step-8 {a step file whose time goes back fails} -body {
    mfit::step_figures [case step_back.dat]
} -returnCodes error -match glob -result {*line 62: time goes back*}

test step-9 {a step line with 2 fields fails} -body {
    mfit::step_figures [case step_fields.dat]
} -returnCodes error -match glob -result {*line 81: expected 4 fields, got 2*}

test step-10 {a missing step file fails} -body {
    mfit::step_figures [case no_such_step.dat]
} -returnCodes error -match glob -result {*no_such_step.dat' is missing*}

# -- Points off the fit -------------------------------------------------------
# codes 4 and 11 at t_off, unequal errors in both orders and both signs

proc compare_off {blocks model {codes {4 11}}} {
    figures [mfit::compare_off [case $blocks] [case $model] $codes]
}
proc worst_off {blocks model} {
    set d [compare_off $blocks $model]
    lmap n {f0_off_err_pct f0_off_err_code f0_off_err_temp_c f0_off_err_signed_pct} { dict get $d $n }
}

test off-1 {f0 +1.2 / -2.5 % at codes 4 / 11, 67 C: worst 2.5 % at code 11, sign -} -body {
    worst_off blocks_off.txt off_model_a.txt
} -result {2.5 11 67 -2.5}

test off-2 {f0 -2.5 / +1.2 %: worst 2.5 % at code 4, sign -} -body {
    worst_off blocks_off.txt off_model_b.txt
} -result {2.5 4 67 -2.5}

test off-3 {f0 -1.2 / +2.5 %: worst 2.5 % at code 11, sign +} -body {
    worst_off blocks_off.txt off_model_c.txt
} -result {2.5 11 67 2.5}

test off-4 {each point's signed f0 and Q errors, and its f0 (MHz) from the right file} -body {
    set d [compare_off blocks_off.txt off_model_a.txt]
    lmap n {f0_off_c4_signed_pct q_off_c4_signed_pct f0_off_c11_signed_pct q_off_c11_signed_pct
            f0_off_tr_c11_mhz f0_off_model_c11_mhz} { dict get $d $n }
} -result {1.2 0.8 -2.5 -0.3 19.87 19.373}

test off-5 {the fit's errors at codes 0, 8 and 15 (4 %) are not the off-point figure} -body {
    dict get [compare_off blocks_off.txt off_model_a.txt] f0_off_err_pct
} -result 2.5

test off-6 {a hot corner (85 C, t1 70 C) with t_off 45 C below it} -body {
    worst_off blocks_off_hot.txt off_model_a.txt
} -result {2.5 11 45 -2.5}

test off-7 {a model figure missing} -body {
    compare_off blocks_off.txt off_model_missing.txt
} -returnCodes error -match glob -result {*figure 'f0_mod_off_c11' is missing*}

test off-8 {a garbled model figure} -body {
    compare_off blocks_off.txt off_model_garbled.txt
} -returnCodes error -match glob -result {*'1.5q61e+07' is not a number*}

test off-9 {block figures without t_off} -body {
    compare_off blocks_good.txt off_model_a.txt
} -returnCodes error -match glob -result {*figure 't_off' is missing*}

test off-10 {t_off 37 C, inside the fit's 27 to 42 C} -body {
    compare_off blocks_off_near.txt off_model_a.txt
} -returnCodes error -match glob -result {*t_off 37* lies within the fit's own temperatures*}

test off-11 {code 8, one the fit reads} -body {
    compare_off blocks_off.txt off_model_a.txt {4 8}
} -returnCodes error -match glob -result {*code 8 is one the fit reads*}

test off-12 {a code that is no code (16, and a word)} -body {
    list [catch {compare_off blocks_off.txt off_model_a.txt {16}} a] $a \
        [catch {compare_off blocks_off.txt off_model_a.txt {four}} b] $b
} -result {1 {model_fit: '16' is not a code from 0 to 15} 1 {model_fit: 'four' is not a code from 0 to 15}}

test off-13 {no code given} -body {
    compare_off blocks_off.txt off_model_a.txt {}
} -returnCodes error -match glob -result {*no code off the fit given*}

test off-14 {the command: exit 0 and the figures; no code, exit 1 and the usage; a missing file, exit 1} -body {
    lassign [run_fit off [case blocks_off.txt] [case off_model_b.txt] 4 11] code out
    set d [figures $out]
    lassign [run_fit off [case blocks_off.txt] [case off_model_b.txt]] usage_code usage
    lassign [run_fit off [case blocks_off.txt] [case no_such_model.txt] 4 11] missing_code missing
    list $code [dict get $d f0_off_err_pct] [dict get $d f0_off_err_code] \
        $usage_code [lindex [split $usage \n] 0] $missing_code [string match {*no_such_model.txt' is missing*} $missing]
} -result {0 2.5 4 1 {usage: model_fit.tcl off BLOCKS MODEL CODE ...} 1 1}

# -- Command line -------------------------------------------------------------
# exit 1 and a message on a bad input

test command-1 {compare end to end on the fit's own output: exit 0 and the figures} -body {
    lassign [run_fit fit [case blocks_good.txt] [case vl1_good.dat] [case vl2_good.dat]] code params
    set fh [file tempfile pf model_fit_params.spice]; puts $fh $params; close $fh
    lassign [run_fit compare [case blocks_good.txt] [case model_b.txt] [case step_q0707.dat] [case step_q0800.dat] $pf] code2 out
    file delete $pf
    set d [figures $out]
    list $code $code2 [dict get $d f0_pole_err_pct] [dict get $d f0_pole_err_code] [dict get $d step_err_pct] [dict get $d vl2_mv]
} -result {0 0 4 0 3.488 97}

test command-2 {a bad blocks file: exit 1 and the message} -body {
    run_fit fit [case blocks_nan.txt] [case vl1_good.dat] [case vl2_good.dat]
} -match glob -result {1 *'nan' is not a number*}

test command-3 {a wrong count of arguments: exit 1 and the usage} -body {
    run_fit fit [case blocks_good.txt] [case vl1_good.dat]
} -match glob -result {1 {usage: model_fit.tcl fit BLOCKS VL1 VL2*}}

test command-4 {no command: exit 1 and the usage} -body {
    run_fit
} -match glob -result {1 {usage:*}}

# -- Checks of shape, sweep and edge ------------------------------------------

test shape-1 {a curve with one zero crossing and the right end signs, but no tanh (a sine): fails} -body {
    tanh_case vl_bump.dat
} -returnCodes error -match glob -result {*not tanh-shaped*}

test shape-2 {the good curves pass the shape check with a small residual (under 1 % of Imax)} -body {
    lassign [tanh_case vl1_good.dat] vl vos imax gm0 rms
    expr {$rms < 0.01}
} -result 1

test shape-3 {a curve file whose two sweep columns differ on a line: fails, naming the line} -body {
    mfit::read_pairs [case vl_sweeps.dat]
} -returnCodes error -match glob -result {*line 22: the two vectors' sweep values differ*}

test shape-4 {a step file whose stimulus does not step at 100 ns: fails} -body {
    mfit::step_figures [case step_no_edge.dat]
} -returnCodes error -match glob -result {*the stimulus does not step up*}

cleanupTests
