#!/usr/bin/env tclsh
# =============================================================================
# model_fit.tcl
# Model parameter fit and model-to-transistor comparison
# =============================================================================

namespace eval mfit {
    # DAC offset: tail line (n0 + code) units
    variable n0 10.0

    # probe frequencies
    variable flo 1e5
    variable fmid 5e6
    variable fhi 2e7
    variable pi [expr {acos(-1.0)}]
    # A floating capacitance a little below zero is fitted as 0, down to this
    # fraction of C2.
    variable float_floor 0.005
    # A buffer's gain that sags less than this by fhi is taken as flat.
    variable sag_floor 2e-4
}

# -- Input --------------------------------------------------------------------

# finite decimal number, as ngspice prints it
proc mfit::number_ok {v} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} { return 0 }
    return [expr {abs(double($v)) < 1e300}]
}

proc mfit::read_kv {path} {
    if {![file readable $path]} { error "model_fit: '$path' is missing or unreadable" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> k v]} {
            error "model_fit: $path line $n: not 'name = number': '$line'"
        }
        if {![number_ok $v]} {
            error "model_fit: $path line $n: '$v' is not a number"
        }
        if {[dict exists $d $k]} { error "model_fit: $path line $n: '$k' given twice" }
        dict set d $k $v
    }
    if {[dict size $d] == 0} { error "model_fit: $path holds no figures" }
    # source path for the messages; the dot keeps it apart from any figure name
    dict set d .path $path
    return $d
}

proc mfit::get {d k} {
    if {![dict exists $d $k]} {
        set from [expr {[dict exists $d .path] ? " from [dict get $d .path]" : ""}]
        error "model_fit: figure '$k' is missing$from"
    }
    return [dict get $d $k]
}

# wrdata of two vectors ("x a x b"), as {lineno x a b} lines
proc mfit::read_wrdata {path} {
    if {![file readable $path]} { error "model_fit: '$path' is missing or unreadable" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 4} { error "model_fit: $path line $n: expected 4 fields, got [llength $f]" }
        foreach x $f {
            if {![number_ok $x]} { error "model_fit: $path line $n: '$x' is not a number" }
        }
        if {[lindex $f 0] != [lindex $f 2]} {
            error "model_fit: $path line $n: the two vectors' sweep values differ ([lindex $f 0], [lindex $f 2])"
        }
        lappend out [list $n [lindex $f 0] [lindex $f 1] [lindex $f 3]]
    }
    return $out
}

# Gm curve as {vd i} pairs
proc mfit::read_pairs {path {min 10}} {
    set out {}
    foreach r [read_wrdata $path] { lappend out [lrange $r 2 3] }
    if {[llength $out] < $min} { error "model_fit: $path: too few points ([llength $out], need $min)" }
    return $out
}

# -- Laws ---------------------------------------------------------------------

# phase of re + j im, radians
proc mfit::arg {re im} { return [expr {atan2($im, $re)}] }

# one pole matching a lag at f
proc mfit::pole_tau {re im f what} {
    variable pi
    if {$re <= 0} { error "model_fit: $what: real part $re is not positive (wrong sign or no gain)" }
    set ph [arg $re $im]
    if {$ph > 0} { error "model_fit: $what: phase [expr {$ph * 180 / $pi}] deg leads; a pole cannot fit it" }
    return [expr {tan(-$ph) / (2 * $pi * $f)}]
}

# The OTAs' excess phase is a second-order Bessel section
# 1 / (1 + s td + s^2 td^2 / 3) matching the lag at f: tan(-phase) = x / (1 - x^2 / 3)
# with x = 2 pi f td, solved for its root below sqrt(3).
proc mfit::bessel_delay {re im f what} {
    variable pi
    if {$re <= 0} { error "model_fit: $what: real part $re is not positive (wrong sign or no gain)" }
    set ph [arg $re $im]
    if {$ph > 0} { error "model_fit: $what: phase [expr {$ph * 180 / $pi}] deg leads; a delay cannot fit it" }
    if {$ph == 0} { error "model_fit: $what: no lag at all; a delay cannot fit it" }
    set t [expr {tan(-$ph)}]
    return [expr {3.0 * (sqrt(1.0 + 4.0 * $t * $t / 3.0) - 1.0) / (2.0 * $t) / (2 * $pi * $f)}]
}

# Buffer gain a (1 + s tsag (1 - sag)) / ((1 + s tsag) (1 + s taub)) from A at flo, fmid
# and fhi, returned as {a taub sag tsag}. The doublet stands for the sag of the buffers'
# shared tail line, which moves with their common sources. With g = |A| / (a |pole|),
# 1 + f^2 u s = g^2 (1 + f^2 u) at fmid and fhi, s = (1 - sag)^2, u = (2 pi tsag)^2, is
# solved in closed form and repeated until the doublet's own phase at fhi settles.
proc mfit::buffer_gain {alo amid ahi what} {
    variable flo; variable fmid; variable fhi; variable pi; variable sag_floor
    lassign $alo re im
    if {$re <= 0 || $re > 1.2} { error "model_fit: $what $re is out of (0, 1.2]" }
    set wl [expr {2 * $pi * $flo}]
    set wm [expr {2 * $pi * $fmid}]
    set wh [expr {2 * $pi * $fhi}]
    set ml [expr {hypot($re, $im)}]
    set ph [arg {*}$ahi]
    set sag 0.0; set tsag 0.0
    for {set i 0} {$i < 100} {incr i} {
        set lag [expr {atan($wh * $tsag * (1 - $sag)) - atan($wh * $tsag) - $ph}]
        if {$lag <= 0} { error "model_fit: $what leads at fhi; a pole cannot fit it" }
        set taub [expr {tan($lag) / $wh}]
        # gain less the doublet and pole at flo
        set x [expr {$wl * $tsag}]
        set a [expr {$ml * sqrt((1 + $x * $x) * (1 + pow($wl * $taub, 2)) / (1 + pow($x * (1 - $sag), 2)))}]
        set gm [expr {hypot([lindex $amid 0], [lindex $amid 1]) / $a * sqrt(1 + pow($wm * $taub, 2))}]
        set gh [expr {hypot([lindex $ahi 0], [lindex $ahi 1]) / $a * sqrt(1 + pow($wh * $taub, 2))}]
        if {$gh >= 1 - $sag_floor} {
            set new {0.0 0.0}
        } else {
            set rho [expr {($gm * $gm - 1) / ($gh * $gh - 1)}]
            set den [expr {$fmid * $fmid - $rho * $fhi * $fhi}]
            set s [expr {$den == 0 ? -1.0 : ($fmid * $fmid * $gm * $gm - $rho * $fhi * $fhi * $gh * $gh) / $den}]
            set u [expr {$s - $gh * $gh == 0 ? -1.0 : ($gh * $gh - 1) / ($fhi * $fhi * ($s - $gh * $gh))}]
            if {$u <= 0 || $s <= 0 || $s >= 1} {
                error "model_fit: $what: its sag at fmid ([format %.3g [expr {1 - $gm}]]) and fhi ([format %.3g [expr {1 - $gh}]]) is not a doublet's"
            }
            set new [list [expr {1 - sqrt($s)}] [expr {sqrt($u) / (2 * $pi)}]]
        }
        set done [expr {abs([lindex $new 0] - $sag) < 1e-12 && abs([lindex $new 1] - $tsag) <= 1e-9 * [lindex $new 1]}]
        lassign $new sag tsag
        if {$done} break
    }
    if {!$done} { error "model_fit: $what: the doublet and the pole did not settle" }
    if {$sag >= 0.1} { error "model_fit: $what: a sag of [format %.3g $sag] lies outside the model's range \[0, 0.1)" }
    return [list $a $taub $sag $tsag]
}

# Capacitance cb from a node to its buffer's output. Its current j w cb (1 - A) has the
# real part -w cb Im A, the conductance that the node loses as the buffer lags, so cb
# follows from the rise of Re Y between two frequencies.
proc mfit::boot_cap {ylo yhi alo ahi flo fhi what} {
    variable pi
    set den [expr {2 * $pi * ($fhi * [lindex $ahi 1] - $flo * [lindex $alo 1])}]
    if {$den >= 0} { error "model_fit: $what: the buffer's gain does not lag with frequency (Im A [lindex $ahi 1])" }
    set cb [expr {([lindex $yhi 0] - [lindex $ylo 0]) / $den}]
    if {$cb < 0} {
        error "model_fit: $what: the node's conductance rises from [lindex $ylo 0] to [lindex $yhi 0] S with frequency; no capacitance to the buffer's output fits it"
    }
    return $cb
}

# X = X8 r^a through two codes, tail line r = (n0 + code) / (n0 + 8)
proc mfit::code_law {c0 x0 c1 x1 what} {
    variable n0
    if {$x0 <= 0 || $x1 <= 0} { error "model_fit: $what: values $x0, $x1 must be positive" }
    if {$c0 == $c1} { error "model_fit: $what: the two codes are equal" }
    set r0 [expr {($n0 + $c0) / ($n0 + 8.0)}]
    set r1 [expr {($n0 + $c1) / ($n0 + 8.0)}]
    set a [expr {log($x1 / $x0) / log($r1 / $r0)}]
    set x8 [expr {$x0 / pow($r0, $a)}]
    return [list $x8 $a]
}

# I = imax tanh((vd - vos) / vl) through a pair's Gm curve, returned as
# {vl vos imax gm0 rms}. vos is the one zero crossing. For each vl the best imax is
# linear, and vl is found by golden section between 0.2 and 5 times the half swing over
# the slope at balance.
proc mfit::tanh_fit {pairs what {maxrms 0.05}} {
    set pairs [lsort -real -index 0 $pairs]
    set n [llength $pairs]
    lassign [lindex $pairs 0] vmin imin
    lassign [lindex $pairs end] vmax imax
    if {($imin > 0 && $imax > 0) || ($imin < 0 && $imax < 0)} {
        error "model_fit: $what: no zero crossing (the current keeps one sign)"
    }
    if {$imax <= 0 || $imin >= 0} {
        error "model_fit: $what: the current does not go from negative to positive with Vd (sign or wiring)"
    }
    set ihalf [expr {($imax - $imin) / 2.0}]
    # balance point
    set vos ""
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $pairs $i] va ia
        lassign [lindex $pairs [expr {$i + 1}]] vb ib
        if {$ia <= 0 && $ib > 0} {
            if {$vos ne ""} { error "model_fit: $what: the current crosses zero more than once" }
            set vos [expr {$va + ($vb - $va) * (-$ia) / ($ib - $ia)}]
        }
    }
    # slope within 10 mV of balance
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set m 0
    foreach p $pairs {
        lassign $p v i
        set x [expr {$v - $vos}]
        if {abs($x) <= 0.010} {
            set sx [expr {$sx + $x}]; set sy [expr {$sy + $i}]
            set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $i}]
            incr m
        }
    }
    if {$m < 3} { error "model_fit: $what: fewer than 3 points within 10 mV of balance" }
    set slope [expr {($m * $sxy - $sx * $sy) / ($m * $sxx - $sx * $sx)}]
    if {$slope <= 0} { error "model_fit: $what: slope at balance $slope is not positive" }
    set v0 [expr {$ihalf / $slope}]
    # golden section on vl
    set a [expr {0.2 * $v0}]; set b [expr {5.0 * $v0}]
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
    set fc [lindex [tanh_ls $pairs $vos $c] 1]; set fd [lindex [tanh_ls $pairs $vos $d] 1]
    for {set k 0} {$k < 100} {incr k} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g * ($b - $a)}]; set fc [lindex [tanh_ls $pairs $vos $c] 1]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g * ($b - $a)}]; set fd [lindex [tanh_ls $pairs $vos $d] 1]
        }
    }
    set vl [expr {($a + $b) / 2.0}]
    lassign [tanh_ls $pairs $vos $vl] im ss
    if {$im <= 0} { error "model_fit: $what: the fitted saturation current $im is not positive" }
    if {$vmax - $vos < 2.5 * $vl || $vos - $vmin < 2.5 * $vl} {
        error "model_fit: $what: the sweep ([format %.3f $vmin] .. [format %.3f $vmax] V) does not reach 2.5 vl ([format %.4f $vl] V) each side: no saturation to fit"
    }
    set rms [expr {sqrt($ss / $n) / $im}]
    if {$rms > $maxrms} {
        error "model_fit: $what: not tanh-shaped (rms residual [format %.3f $rms] of Imax, at most $maxrms)"
    }
    return [list $vl $vos $im [expr {$im / $vl}] $rms]
}

# least-squares imax for one vl, as {imax ss}
proc mfit::tanh_ls {pairs vos vl} {
    set st 0.0; set stt 0.0
    foreach p $pairs {
        lassign $p v i
        set t [expr {tanh(($v - $vos) / $vl)}]
        set st [expr {$st + $i * $t}]; set stt [expr {$stt + $t * $t}]
    }
    set im [expr {$st / $stt}]
    set ss 0.0
    foreach p $pairs {
        lassign $p v i
        set e [expr {$i - $im * tanh(($v - $vos) / $vl)}]
        set ss [expr {$ss + $e * $e}]
    }
    return [list $im $ss]
}

# Floating capacitance from Im of what reaches a held node, as {fitted measured}. A value
# a little below zero comes through the buffers' shared tail line and is fitted as 0.
# One below -float_floor C2 is a wrong sign or figure, so it fails.
proc mfit::floating_cap {im w c2 what} {
    variable float_floor
    if {$w <= 0 || $c2 <= 0} { error "model_fit: $what: frequency $w or C2 $c2 not positive" }
    set c [expr {$im / $w}]
    set floor [expr {-$float_floor * $c2}]
    if {$c < $floor} {
        error "model_fit: $what [g $c] F is below [g $floor] F ([expr {100 * $float_floor}] % of C2): a wrong sign or figure"
    }
    return [list [expr {max($c, 0.0)}] $c]
}

# capacitance behind a resistance, as {C R}
proc mfit::series_rc {re im w what} {
    if {$w <= 0} { error "model_fit: $what: frequency $w not positive" }
    if {$re <= 0 || $im <= $re} {
        error "model_fit: $what: [g $re] + j [g $im] S is no capacitance behind a resistance (its phase must lie between 45 and 90 deg)"
    }
    set m [expr {$re * $re + $im * $im}]
    return [list [expr {$m / ($w * $im)}] [expr {$re / $m}]]
}

# admittance of c behind r at f
proc mfit::rc_admittance {c r f} {
    variable pi
    set x [expr {2 * $pi * $f * $r * $c}]
    set y [expr {2 * $pi * $f * $c / (1 + $x * $x)}]
    return [list [expr {$x * $y}] $y]
}

# -- Fit ----------------------------------------------------------------------

proc mfit::cplx {d base} { return [list [get $d ${base}_re] [get $d ${base}_im]] }

# OTA1's Gm is read as the current into z1's hold as in1 moves, so j w cf1 comes off it.
proc mfit::ota_gm {d k tag cf1} {
    variable pi; variable flo; variable fhi
    lassign [cplx $d gm${k}_$tag] re im
    if {$k == 1} {
        set f [expr {[string match hi* $tag] ? $fhi : $flo}]
        set im [expr {$im - 2 * $pi * $f * $cf1}]
    }
    return [list $re $im]
}

proc mfit::fit {blocks vl1 vl2} {
    variable flo; variable fhi; variable pi
    set d [read_kv $blocks]
    set w [expr {2 * $pi * $fhi}]
    set p [dict create]
    # reference pin and supply
    set vpin [get $d op_iref_c8]
    set ipin [get $d op_ipin_c8]
    if {$ipin <= 0 || $vpin <= 0} { error "model_fit: reference pin $vpin V, $ipin A: not a sink" }
    dict set p rpin [expr {$vpin / $ipin}]
    dict set p iref0 $ipin
    dict set p idd [get $d op_idd_c8]

    # filter capacitors from their bottom plates
    foreach k {1 2} {
        lassign [cplx $d c${k}y_hi_c8] re im
        if {$im <= 0} { error "model_fit: C$k: the bottom plate's current $im does not lead (sign)" }
        dict set p c$k [expr {$im / $w}]
    }

    # in1 - z1 feedthrough (XCD and the wiring). Its current comes off OTA1's forward
    # figures, so that the fitted delay is OTA1's own.
    lassign [cplx $d yf1_hi_c8] re im
    lassign [floating_cap $im $w [dict get $p c2] "in1 - z1 feedthrough"] cf1 measured
    dict set p cf1 $cf1
    dict set p measured.cf1 $measured

    # OTA1's pair carries in1 through its common source into z2, whose impedance gives
    # the branch a real part. Its current comes off z2's admittance below.
    lassign [cplx $d f2_hi_c8] fr fi
    lassign [series_rc $fr $fi $w "in1 - z2 feedthrough"] cf2 rf2
    dict set p cf2 $cf2
    dict set p rf2 $rf2
    dict set p measured.cf2 $cf2

    # each OTA
    set t0 [expr {[get $d t0] + 273.15}]
    set t1 [expr {[get $d t1] + 273.15}]
    foreach k {1 2} vl [list $vl1 $vl2] {
        foreach c {0 15} {
            lassign [ota_gm $d $k lo_c$c $cf1] re im
            if {$re <= 0} { error "model_fit: OTA$k Gm at code $c is $re: not positive (sign)" }
            set gm($c) $re
            lassign [ota_gm $d $k hi_c$c $cf1] re im
            set td($c) [bessel_delay $re $im $fhi "OTA$k Gm at code $c"]
            # node admittance in place, z2's less OTA2 and the in1 - z2 branch
            foreach t {lo hi} f [list $flo $fhi] {
                if {$k == 1} {
                    set node($t) [cplx $d y1_${t}_c$c]
                } else {
                    lassign [cplx $d y2f_${t}_c$c] yr yi
                    lassign [cplx $d gm2_${t}_c$c] gr gi
                    lassign [rc_admittance $cf2 $rf2 $f] br bi
                    set node($t) [list [expr {$yr - $gr - $br}] [expr {$yi - $gi - $bi}]]
                }
                set gain($t) [cplx $d a${k}_${t}_c$c]
            }
            set cb($c) [boot_cap $node(lo) $node(hi) $gain(lo) $gain(hi) $flo $fhi "z$k at code $c"]
            set go($c) [expr {[lindex $node(lo) 0] - 2 * $pi * $flo * $cb($c) * [lindex $gain(lo) 1]}]
            if {$go($c) <= 0} { error "model_fit: z$k conductance at code $c is $go($c): not positive" }
            # capacitance to ground, less the filter capacitor and cb's share
            set cz($c) [expr {[lindex $node(hi) 1] / $w - [dict get $p c$k] - $cb($c) * (1.0 - [lindex $gain(hi) 0])}]
        }

        lassign [code_law 0 $gm(0) 15 $gm(15) "OTA$k Gm"] gm8 agm
        lassign [code_law 0 $go(0) 15 $go(15) "z$k conductance"] go8 ago
        if {$td(0) > 0 && $td(15) > 0} {
            lassign [code_law 0 $td(0) 15 $td(15) "OTA$k excess phase"] td8 atd
        } else {
            error "model_fit: OTA$k excess phase: td $td(0), $td(15) s: no delay to fit"
        }
        # cz and cb: mean of codes 0 and 15
        set czk [expr {($cz(0) + $cz(15)) / 2.0}]
        set cbk [expr {($cb(0) + $cb(15)) / 2.0}]

        # Gm(T) = Gm(T0) (T / T0)^-xt at code 8
        set g8 [lindex [ota_gm $d $k lo_c8 $cf1] 0]
        set gt [lindex [ota_gm $d $k t1 $cf1] 0]
        if {$g8 <= 0 || $gt <= 0} { error "model_fit: OTA$k Gm at code 8 ($g8) or at T1 ($gt) not positive" }
        if {$t1 == $t0} { error "model_fit: the two temperatures are equal" }
        set xt [expr {-log($gt / $g8) / log($t1 / $t0)}]
        # ranges of model/copal_vdba.va
        foreach {n v lo hi} [list agm $agm 0 2 ago $ago -2 3 atd $atd -3 3 xt $xt -3 3] {
            if {$v < $lo || $v > $hi} {
                error "model_fit: OTA$k $n = [format %.4g $v] lies outside the model's range \[$lo, $hi\]"
            }
        }
        lassign [tanh_fit [read_pairs $vl] "OTA$k Gm against Vd"] vlk vosk imax gm0 rms
        foreach {n v} [list gm8 $gm8 agm $agm xt $xt tfit $t0 vl $vlk vos $vosk go8 $go8 ago $ago \
                           td8 $td8 atd $atd cz $czk cb $cbk imax $imax rms $rms] {
            dict set p ota$k.$n $v
        }
    }

    # z1 - z2 coupling at code 8: what reaches z2's hold as z1 moves, less what OTA2
    # passes through w1
    lassign [cplx $d y21_hi_c8] yr yi
    lassign [cplx $d gm2_hi_c8] gr gi
    lassign [cplx $d a1_hi_c8] ar ai
    lassign [floating_cap [expr {$yi - ($gr * $ai + $gi * $ar)}] $w [dict get $p c2] "z1 - z2 coupling"] cx measured
    dict set p cx $cx
    dict set p measured.cx $measured

    # node capacitances to ground alone
    foreach k {1 2} {
        set czk [expr {[dict get $p ota$k.cz] - $cx - ($k == 1 ? $cf1 : 0.0)}]
        if {$czk < 0} { error "model_fit: z$k: node capacitance below the filter and floating capacitors ($czk F)" }
        dict set p ota$k.cz $czk
    }

    # operating points (OTA1 z = z1, w = w1; OTA2 z = z2, w = out)
    dict set p ota1.vz0 [get $d op_z1_c8]
    dict set p ota1.vw0 [get $d op_w1_c8]
    dict set p ota2.vz0 [get $d op_z2_c8]
    dict set p ota2.vw0 [get $d op_out_c8]

    # input capacitance at in1
    lassign [cplx $d yin_hi_c8] re im
    if {$im <= 0} { error "model_fit: in1's admittance $im does not lead (sign)" }
    dict set p ota1.cp [expr {($im - [lindex [rc_admittance $cf2 $rf2 $fhi] 1]) / $w - $cf1}]
    dict set p ota2.cp 0.0

    # buffers (DRV's gain is measured unloaded, and the model's rout drives the load)
    foreach k {1 2} zo {zo1_lo zo2_lo} an {a1 a2u} {
        lassign [buffer_gain [cplx $d ${an}_lo_c8] [cplx $d ${an}_mid_c8] [cplx $d ${an}_hi_c8] \
            "buffer $k gain"] a taub sag tsag
        foreach n {a taub sag tsag} { dict set p ota$k.$n [set $n] }
        lassign [cplx $d $zo] re im
        if {$re <= 0} { error "model_fit: buffer $k output resistance $re is not positive" }
        dict set p ota$k.rout $re
    }

    # power-down clamps
    lassign [cplx $d yclamp_lo] re im
    if {$re <= 0} { error "model_fit: clamp conductance $re is not positive" }
    dict set p rclamp [expr {1.0 / $re}]
    return $p
}

# -- Parameter file -----------------------------------------------------------

proc mfit::g {x} { return [format %.6g $x] }

proc mfit::params_spice {p} {
    set o {}
    lappend o "* COPAL model parameters, generated by tools/model_fit.tcl fit from the model bench's"
    lappend o "* block runs at one corner, for model/copal.spice"
    lappend o ".param copal_c1 = [g [dict get $p c1]]"
    lappend o ".param copal_c2 = [g [dict get $p c2]]"
    lappend o ".param copal_cx = [g [dict get $p cx]]"
    lappend o ".param copal_cf1 = [g [dict get $p cf1]]"
    lappend o ".param copal_cf2 = [g [dict get $p cf2]]"
    lappend o ".param copal_rf2 = [g [dict get $p rf2]]"
    set l {}
    foreach n {cx cf1 cf2} {
        set m [dict get $p measured.$n]
        lappend l "$n [format %.4g [expr {$m * 1e15}]] fF[expr {$m < 0 ? " (fitted as 0)" : ""}]"
    }
    lappend o "* floating capacitances as measured at 20 MHz: [join $l {, }]"
    lappend o ".model copal_bias_fit copal_bias n0=[g $mfit::n0] iref0=[g [dict get $p iref0]] rpin=[g [dict get $p rpin]] idd=[g [dict get $p idd]]"
    foreach k {1 2} {
        set l ".model copal_vdba${k}_fit copal_vdba"
        foreach n {gm8 agm xt tfit vl vos go8 ago vz0 cz cb td8 atd cp a vw0 rout taub sag tsag} {
            append l " $n=[g [dict get $p ota$k.$n]]"
        }
        append l " rclamp=[g [dict get $p rclamp]]"
        lappend o $l
        lappend o "* OTA$k tanh fit: Imax [g [dict get $p ota$k.imax]] A, rms residual [format %.4f [dict get $p ota$k.rms]] of Imax"
    }
    return [join $o \n]
}

# -- Comparison ---------------------------------------------------------------

# worst error over the codes, as {abs_pct code signed_pct}; a tag such as _off
# names another set of points
proc mfit::worst_err {tr mod codes what {tag ""}} {
    set best -1.0; set at ""; set signed 0
    foreach c $codes {
        set t [get $tr ${what}_tr${tag}_c$c]
        set m [get $mod ${what}_mod${tag}_c$c]
        if {$t <= 0} { error "model_fit: transistor $what at code $c is $t" }
        set e [expr {100.0 * ($m - $t) / $t}]
        if {abs($e) > $best} { set best [expr {abs($e)}]; set at $c; set signed $e }
    }
    return [list $best $at $signed]
}

# Step figures {initial final peak overshoot_pct step} from "t out t src" lines, with the
# edge at 100 ns. The overshoot is taken against the stimulus's own step, so an output
# that runs away still gives numbers.
proc mfit::step_figures {path} {
    set pts [read_pairs_t $path]
    set tend [lindex $pts end 0]
    if {$tend < 0.6e-6} { error "model_fit: $path: the step run ends at $tend s, before 600 ns" }
    set si 0.0; set ni 0; set sf 0.0; set nf 0; set peak ""
    set xi 0.0; set xf 0.0
    foreach p $pts {
        lassign $p t v x
        if {$t >= 50e-9 && $t <= 99e-9} { set si [expr {$si + $v}]; set xi [expr {$xi + $x}]; incr ni }
        if {$t >= $tend - 100e-9} { set sf [expr {$sf + $v}]; set xf [expr {$xf + $x}]; incr nf }
        if {$t >= 100e-9 && ($peak eq "" || $v > $peak)} { set peak $v }
    }
    if {$ni == 0 || $nf == 0} { error "model_fit: $path: no points before the edge or at the end" }
    set dx [expr {$xf / $nf - $xi / $ni}]
    if {$dx < 0.1} {
        error "model_fit: $path: the stimulus does not step up by 0.1 V at 100 ns ([format %.4f $dx] V)"
    }
    set vi [expr {$si / $ni}]
    set vf [expr {$sf / $nf}]
    set step [expr {$vf - $vi}]
    set os [expr {100.0 * ($peak - $vf) / $dx}]
    return [list $vi $vf $peak $os $step]
}

# step wrdata as {t out src}
proc mfit::read_pairs_t {path} {
    set out {}
    set last -1
    foreach r [read_wrdata $path] {
        lassign $r n t v x
        if {$t < $last} { error "model_fit: $path line $n: time goes back" }
        set last $t
        lappend out [list $t $v $x]
    }
    if {[llength $out] < 100} { error "model_fit: $path: too few points ([llength $out])" }
    return $out
}

proc mfit::compare {blocks model step_tr step_mod params} {
    set tr [read_kv $blocks]
    set mod [read_kv $model]
    set codes {0 8 15}
    set out {}

    # pole pairs
    lassign [worst_err $tr $mod $codes f0] fe fc fs
    lassign [worst_err $tr $mod $codes q] qe qc qs
    lappend out "f0_pole_err_pct = [format %.4g $fe]" "f0_pole_err_code = $fc" "f0_pole_err_signed_pct = [format %.4g $fs]"
    lappend out "q_pole_err_pct = [format %.4g $qe]" "q_pole_err_code = $qc" "q_pole_err_signed_pct = [format %.4g $qs]"
    foreach c $codes {
        lappend out "f0_tr_c${c}_mhz = [format %.5g [expr {[get $tr f0_tr_c$c] / 1e6}]]"
        lappend out "f0_model_c${c}_mhz = [format %.5g [expr {[get $mod f0_mod_c$c] / 1e6}]]"
        lappend out "q_tr_c$c = [format %.4g [get $tr q_tr_c$c]]"
        lappend out "q_model_c$c = [format %.4g [get $mod q_mod_c$c]]"
    }

    # step
    lassign [step_figures $step_tr] ti tf tp tos tstep
    if {$tstep <= 0} { error "model_fit: $step_tr: the transistors' output does not step up ($tstep V)" }
    lassign [step_figures $step_mod] mi mf mp mos mstep
    set dos [expr {abs($mos - $tos)}]
    set dstep [expr {100.0 * abs($mstep - $tstep) / $tstep}]
    lappend out "step_os_tr_pct = [format %.4g $tos]" "step_os_model_pct = [format %.4g $mos]"
    lappend out "step_tr_mv = [format %.5g [expr {$tstep * 1e3}]]" "step_model_mv = [format %.5g [expr {$mstep * 1e3}]]"
    lappend out "step_os_diff_pct = [format %.4g $dos]" "step_size_diff_pct = [format %.4g $dstep]"
    lappend out "step_err_pct = [format %.4g [expr {max($dos, $dstep)}]]"

    # fitted parameters, read back
    if {![file readable $params]} { error "model_fit: '$params' is missing" }
    set fh [open $params r]; set text [read $fh]; close $fh
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(copal_\w+)\s*=} $line -> n]} { lappend seen $n }
        if {[regexp {^\.model\s+(copal_\w+)\s} $line -> n]} { lappend seen $n }
    }
    foreach n {copal_c1 copal_c2 copal_cx copal_cf1 copal_cf2 copal_rf2 copal_bias_fit copal_vdba1_fit copal_vdba2_fit} {
        if {$n ni $seen} { error "model_fit: $params: no '$n' (the fit's output is incomplete)" }
    }
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+copal_(c[12])\s*=\s*(\S+)} $line -> n v]} {
            lappend out "${n}_pf = [format %.5g [expr {$v * 1e12}]]"
        }
        if {[regexp {^\.param\s+copal_(cx|cf1|cf2)\s*=\s*(\S+)} $line -> n v]} {
            lappend out "${n}_ff = [format %.4g [expr {$v * 1e15}]]"
        }
        if {[regexp {^\.param\s+copal_rf2\s*=\s*(\S+)} $line -> v]} {
            lappend out "rf2_kohm = [format %.4g [expr {$v * 1e-3}]]"
        }
        if {[regexp {^\.model\s+copal_vdba([12])_fit\s+copal_vdba\s+(.*)$} $line -> k rest]} {
            foreach kv $rest {
                lassign [split $kv =] n v
                switch -- $n {
                    gm8 { lappend out "gm${k}_8_us = [format %.5g [expr {$v * 1e6}]]" }
                    agm - xt - a { lappend out "${n}${k} = [format %.4g $v]" }
                    vl { lappend out "vl${k}_mv = [format %.4g [expr {$v * 1e3}]]" }
                    go8 { lappend out "go${k}_8_us = [format %.4g [expr {$v * 1e6}]]" }
                    td8 { lappend out "td${k}_8_ns = [format %.4g [expr {$v * 1e9}]]" }
                    cb { lappend out "cb${k}_ff = [format %.4g [expr {$v * 1e15}]]" }
                    taub { lappend out "taub${k}_ns = [format %.4g [expr {$v * 1e9}]]" }
                    sag { lappend out "sag${k}_pct = [format %.4g [expr {$v * 1e2}]]" }
                    tsag { lappend out "tsag${k}_ns = [format %.4g [expr {$v * 1e9}]]" }
                    cz { lappend out "cz${k}_ff = [format %.4g [expr {$v * 1e15}]]" }
                    rout { lappend out "rout${k}_ohm = [format %.4g $v]" }
                }
            }
        }
    }
    return [join $out \n]
}

# -- Points off the fit -------------------------------------------------------

# Worst f0 error at codes that no fit reads, all at the temperature t_off, which
# must lie farther from the corner's t0 than the fit's second temperature t1.
proc mfit::compare_off {blocks model codes} {
    set tr [read_kv $blocks]
    set mod [read_kv $model]
    if {[llength $codes] == 0} { error "model_fit: no code off the fit given" }
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c > 15} {
            error "model_fit: '$c' is not a code from 0 to 15"
        }
        if {$c in {0 8 15}} { error "model_fit: code $c is one the fit reads" }
    }
    set t0 [get $tr t0]
    set t1 [get $tr t1]
    set toff [get $tr t_off]
    if {abs($toff - $t0) <= abs($t1 - $t0)} {
        error "model_fit: t_off $toff C lies within the fit's own temperatures ($t0 and $t1 C)"
    }
    set out {}

    lassign [worst_err $tr $mod $codes f0 _off] fe fc fs
    lappend out "f0_off_err_pct = [format %.4g $fe]" "f0_off_err_code = $fc" \
        "f0_off_err_temp_c = [format %.4g $toff]" "f0_off_err_signed_pct = [format %.4g $fs]"
    foreach c $codes {
        foreach what {f0 q} {
            lassign [worst_err $tr $mod [list $c] $what _off] - - signed
            lappend out "${what}_off_c${c}_signed_pct = [format %.4g $signed]"
        }
        lappend out "f0_off_tr_c${c}_mhz = [format %.5g [expr {[get $tr f0_tr_off_c$c] / 1e6}]]"
        lappend out "f0_off_model_c${c}_mhz = [format %.5g [expr {[get $mod f0_mod_off_c$c] / 1e6}]]"
    }
    return [join $out \n]
}

# -- Command line -------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            fit {
                if {[llength $argv] != 4} { error "usage: model_fit.tcl fit BLOCKS VL1 VL2" }
                puts [mfit::params_spice [mfit::fit {*}[lrange $argv 1 end]]]
            }
            compare {
                if {[llength $argv] != 6} { error "usage: model_fit.tcl compare BLOCKS MODEL STEP_TR STEP_MODEL PARAMS" }
                puts [mfit::compare {*}[lrange $argv 1 end]]
            }
            off {
                if {[llength $argv] < 4} { error "usage: model_fit.tcl off BLOCKS MODEL CODE ..." }
                puts [mfit::compare_off [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]]
            }
            default { error "usage: model_fit.tcl fit|compare|off ..." }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
