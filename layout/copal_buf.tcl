# =============================================================================
# copal_buf.tcl
# BUF1, DRV and the power-down clamps
# =============================================================================

namespace eval copal_buf {}

# -- Drawing helpers ----------------------------------------------------------

# 5 nm grid
proc copal_buf::g {v} { return [expr {round($v * 200.0) / 200.0}] }

# Inside a namespace Magic's box command must be called as magic::box, because
# ::box fails there.
proc copal_buf::bx {x1 y1 x2 y2} {
    magic::box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}

proc copal_buf::rect {layers x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    foreach l $layers { paint $l }
}

# centred rectangle
proc copal_buf::crect {layers cx cy w h} {
    rect $layers [expr {$cx - $w/2.0}] [expr {$cy - $h/2.0}] \
        [expr {$cx + $w/2.0}] [expr {$cy + $h/2.0}]
}

# via1, metal1 and metal2 0.03 beyond on every side
proc copal_buf::v1 {cx cy {w 0.26} {h 0.26}} {
    crect {metal1 metal2} $cx $cy [expr {$w + 0.06}] [expr {$h + 0.06}]
    crect via1 $cx $cy $w $h
}

# via2, metal3 pad at least 0.5 (met3.6)
proc copal_buf::v2 {cx cy {w 0.28} {h 0.28}} {
    crect metal2 $cx $cy [expr {$w + 0.09}] [expr {$h + 0.09}]
    crect metal3 $cx $cy [expr {max($w + 0.1, 0.5)}] [expr {max($h + 0.1, 0.5)}]
    crect via2 $cx $cy $w $h
}

# via3 with 0.5 pads
proc copal_buf::v3 {cx cy} {
    crect {metal3 metal4} $cx $cy 0.5 0.5
    crect via3 $cx $cy 0.32 0.32
}

# mcon on a gate's li pad
proc copal_buf::mcon {cx cy} {
    crect metal1 $cx $cy 0.29 0.23
    crect mcon $cx $cy 0.17 0.17
}

# port with its label
proc copal_buf::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generated device. Its gates get li contacts at both ends and no mcons, so
# that the caller places the mcons where its straps run.
proc copal_buf::mos {dev w l nf args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$dev \
        w $w l $l nf $nf topc 1 botc 1 viagate 0 {*}$args]
}

# guard ring half sizes {hx hy} about a generated device's origin. The numbers
# are the generator's own, read from its output: finger pitch l + 0.29, gate
# contacts at +-(w/2 + 0.275) for an nfet and +-(w/2 + 0.32) for a pfet.
proc copal_buf::ring {kind w l nf} {
    set gp [expr {$kind eq "p" ? 0.32 : 0.275}]
    set corex [expr {($nf - 1) * ($l + 0.29) + $l + 0.58}]
    return [list [g [expr {($corex + 0.85) / 2.0}]] [g [expr {$w / 2.0 + $gp + 0.51}]]]
}

proc copal_buf::place {cell x y} {
    magic::box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# load a cell and clear an earlier drawing
proc copal_buf::start {name} {
    load $name
    magic::box values -500um -500um 500um 500um
    select area
    delete
    select clear
}

# -- Buffer sizes and plan ----------------------------------------------------

# pair w, l and unit order, mirror w, l and nf, tail w, l and nf, out bar
# height, MIM {w l} or {} (every w per finger)
proc copal_buf::sizes {kind} {
    if {$kind eq "copal_buf"} {
        return {out w pw 7 pl 0.6 units ABBAABBA mw 2 ml 0.2 mnf 4
                tw 16 tl 1 tnf 10 ob 0.8 wr 0.5 mim {5 5.2}}
    } else {
        return {out out pw 10 pl 0.42 units ABBAABBAABBAABBA mw 2 ml 0.2 mnf 16
                tw 16 tl 1 tnf 34 ob 1.2 wr 1.2 mim {}}
    }
}

proc copal_buf::plan {kind} {
    set s [sizes $kind]
    dict with s {}
    set U [string length $units]
    set pnf [expr {2 * $U + 2}]
    lassign [ring n $pw $pl $pnf] hxP hyP
    lassign [ring p $mw $ml $mnf] hxM hyM
    lassign [ring p 0.42 0.15 1] hxS hyS
    lassign [ring n $tw $tl $tnf] hxT hyT
    set dR 0.6          ;# ring to ring (p taps 0.43 apart)
    set edge 1.0        ;# pin margin
    # one axis X0, XM6 left of the mirror
    set X0 [expr {max($edge + 0.265 + $hxT, $edge + 0.265 + $hxP,
                      $edge + 0.265 + 2*$hxS + 0.6 + $hxM)}]
    set X0 [g $X0]
    set xS [g [expr {$X0 - $hxM - 0.6 - $hxS}]]
    # y
    set yT [g [expr {0.5 + $hyT}]]
    set yP [g [expr {$yT + $hyT + $dR + $hyP}]]
    set yM [g [expr {$yP + $hyP + 1.2 + $hyM}]]
    set H  [g [expr {$yM + $hyM + 0.5}]]
    set yS [g [expr {$yM + $hyM - $hyS}]]
    # w/out riser, pins and BUF1's MIM
    set xwr [g [expr {$X0 + $hxP + 0.265 + 0.4}]]
    set xE [expr {$xwr + $wr + 0.4 + 0.75}]
    set xE [expr {max($xE, $X0 + $hxT + 0.265 + 0.4)}]
    set xm 0; set ym 0
    if {$mim ne {}} {
        # generated MIM: metal3 -3.43..3.43 x -2.8..2.8 about its origin
        set xm [g [expr {max($X0 + $hxT + 0.265 + 0.5 + 3.43, $xwr + $wr + 0.5 + 2.6)}]]
        set ym [g [expr {1.3 + 2.8}]]
        set xE [expr {max($xE, $xm + 3.43 + 0.3)}]
    }
    set xE [g $xE]
    # pins
    set hP [expr {$pw / 2.0}]
    set yin [g [expr {$yP + $hP + 0.275}]]
    set yfb [g [expr {$yP - $hP - 0.275}]]
    set yvbb [g [expr {$yT + $tw/2.0 + 0.275}]]
    set ypdb [g [expr {$yS - 0.21 - 0.32}]]
    set pins [list \
        [list vss metal2 0 0 $xE 1.0] \
        [list vdd metal2 0 [g [expr {$H - 1.0}]] $xE $H] \
        [list in metal2 0 [g [expr {$yin - 0.2}]] 0.75 [g [expr {$yin + 0.2}]]] \
        [list vbb metal2 0 [g [expr {$yvbb - 0.2}]] 0.75 [g [expr {$yvbb + 0.2}]]] \
        [list pdb metal2 0 [g [expr {$ypdb - 0.2}]] 0.75 [g [expr {$ypdb + 0.2}]]] \
        [list $out metal2 [g [expr {$xE - 0.75}]] [g [expr {$yP - $ob/2.0}]] $xE \
             [g [expr {$yP + $ob/2.0}]]] \
        [list fb metal2 [g [expr {$xE - 0.75}]] [g [expr {$yfb - 0.2}]] $xE \
             [g [expr {$yfb + 0.2}]]]]
    return [dict merge $s [dict create dR $dR U $U pnf $pnf hxP $hxP hyP $hyP hxM $hxM \
        hyM $hyM hxS $hxS hyS $hyS hxT $hxT hyT $hyT X0 $X0 xS $xS yT $yT yP $yP \
        yM $yM yS $yS H $H xwr $xwr xE $xE xm $xm ym $ym \
        yin $yin yfb $yfb yvbb $yvbb ypdb $ypdb pins $pins]]
}

# -- Buffer drawing -----------------------------------------------------------

proc copal_buf::ota {kind} {
    set P [plan $kind]
    dict with P {}
    set pp [expr {$pl + 0.29}]
    set mp [expr {$ml + 0.29}]
    set tp [expr {$tl + 0.29}]
    set hP [expr {$pw / 2.0}]
    set hM [expr {$mw / 2.0}]
    set hT [expr {$tw / 2.0}]

    # devices first
    set cP [mos nfet_01v8_lvt $pw $pl $pnf viagb 100 viagt 100]
    set cM [mos pfet_01v8 $mw $ml $mnf viagt 100]
    set cS [mos pfet_01v8 0.42 0.15 1 viagt 100]
    set cT [mos nfet_01v8 $tw $tl $tnf viagb 100 viagt 100]
    set cC {}
    if {$mim ne {}} {
        set cC [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w [lindex $mim 0] l [lindex $mim 1]]
    }

    start $kind
    set vbbx 0.55        ;# left pins' via column
    set pinx [expr {$xE - 0.55}]

    # supply straps
    rect {metal1 metal2} 0 0 $xE 1.0
    rect via1 0.3 0.37 [expr {$xE - 0.3}] 0.63
    # vdd's metal1 stops at the n-well rings, above the mirror's gate strap
    rect metal2 0 [expr {$H - 1.0}] $xE $H
    rect metal1 0 [expr {$H - 0.615}] $xE $H
    rect via1 0.3 [expr {$H - 0.53}] [expr {$xE - 0.3}] [expr {$H - 0.27}]

    # -- Tail -----------------------------------------------------------------
    place $cT $X0 $yT
    set xt {}
    for {set i 0} {$i <= $tnf} {incr i} {
        set x [expr {$X0 + ($i - $tnf / 2.0) * $tp}]
        if {$i % 2 == 0} {
            # vss column down to the strap
            rect metal1 [expr {$x - 0.115}] [expr {$yT - $hyT}] \
                [expr {$x + 0.115}] [expr {$yT - $hT + 0.1}]
        } else {
            v1 $x $yT 0.26 0.74
            lappend xt $x
        }
    }
    # tail bar
    rect metal2 [expr {[lindex $xt 0] - 0.16}] [expr {$yT - 0.4}] \
        [expr {[lindex $xt end] + 0.16}] [expr {$yT + 0.4}]
    # vbb gate strap, out to the left
    for {set j 0} {$j < $tnf} {incr j} {
        mcon [expr {$X0 + ($j - ($tnf - 1) / 2.0) * $tp}] [expr {$yT + $hT + 0.275}]
    }
    rect metal1 [expr {$vbbx - 0.16}] [expr {$yT + $hT + 0.16}] \
        [expr {$X0 + (($tnf - 1) / 2.0) * $tp + $tl / 2.0 - 0.02}] [expr {$yT + $hT + 0.39}]
    # ring's right side in metal1, joining the pair's ring to the vss strap
    rect metal1 [expr {$X0 + $hxT - 0.115}] [expr {$yT - $hyT + 0.5}] \
        [expr {$X0 + $hxT + 0.115}] [expr {$yT + $hyT - 0.5}]
    rect mcon [expr {$X0 + $hxT - 0.085}] [expr {$yT - $hyT + 0.6}] \
        [expr {$X0 + $hxT + 0.085}] [expr {$yT + $hyT - 0.6}]
    # ring to ring on vss
    set hxn [expr {min($hxT, $hxP) - 0.025}]
    rect metal1 [expr {$X0 - $hxn}] [expr {$yT + $hyT}] [expr {$X0 + $hxn}] \
        [expr {$yT + $hyT + $dR}]
    v1 $vbbx $yvbb
    pin vbb metal2 0 [expr {$yvbb - 0.2}] 0.75 [expr {$yvbb + 0.2}]

    # -- Input pair -----------------------------------------------------------
    place $cP $X0 $yP
    set colnet {}
    lappend colnet tail tail
    for {set k 0} {$k < $U} {incr k} {
        lappend colnet [string index $units $k] tail
    }
    lappend colnet tail
    set ybar [dict create A [expr {$yP + $hP - 0.6}] B $yP tail [expr {$yP - $hP + 0.7}]]
    set hbar [dict create A 0.6 B $ob tail 0.8]
    set xs [dict create A {} B {} tail {}]
    for {set i 0} {$i <= $pnf} {incr i} {
        set x [expr {$X0 + ($i - $pnf / 2.0) * $pp}]
        set net [lindex $colnet $i]
        v1 $x [dict get $ybar $net] 0.26 [expr {[dict get $hbar $net] - 0.06}]
        dict lappend xs $net $x
    }
    foreach net {A tail} {
        set xl [lindex [dict get $xs $net] 0]; set xr [lindex [dict get $xs $net] end]
        set yc [dict get $ybar $net]; set hh [expr {[dict get $hbar $net] / 2.0}]
        rect metal2 [expr {$xl - 0.16}] [expr {$yc - $hh}] [expr {$xr + 0.16}] [expr {$yc + $hh}]
    }
    # w/out bar to the right edge
    set xl [lindex [dict get $xs B] 0]
    rect metal2 [expr {$xl - 0.16}] [expr {$yP - $ob/2.0}] $xE [expr {$yP + $ob/2.0}]
    pin $out metal2 [expr {$xE - 0.75}] [expr {$yP - $ob/2.0}] $xE [expr {$yP + $ob/2.0}]
    # gates: in (A) on top, fb (B) below
    set xa {}; set xb {}
    for {set k 0} {$k < $U} {incr k} {
        foreach j [list [expr {2*$k + 1}] [expr {2*$k + 2}]] {
            set x [expr {$X0 + ($j - ($pnf - 1) / 2.0) * $pp}]
            if {[string index $units $k] eq "A"} {
                mcon $x [expr {$yP + $hP + 0.275}]; lappend xa $x
            } else {
                mcon $x [expr {$yP - $hP - 0.275}]; lappend xb $x
            }
        }
    }
    rect metal1 [expr {$vbbx - 0.16}] [expr {$yP + $hP + 0.16}] \
        [expr {[lindex $xa end] + $pl/2.0 - 0.02}] [expr {$yP + $hP + 0.39}]
    v1 $vbbx $yin
    pin in metal2 0 [expr {$yin - 0.2}] 0.75 [expr {$yin + 0.2}]
    rect metal1 [expr {[lindex $xb 0] - $pl/2.0 + 0.02}] [expr {$yP - $hP - 0.39}] \
        [expr {$pinx + 0.16}] [expr {$yP - $hP - 0.16}]
    v1 $pinx $yfb
    pin fb metal2 [expr {$xE - 0.75}] [expr {$yfb - 0.2}] $xE [expr {$yfb + 0.2}]
    # dummies: gate to the outer tail column in li. All three terminals are
    # then one net, so LVS drops them.
    set xd0 [expr {$X0 - ($pnf - 1) / 2.0 * $pp}]
    set xc0 [expr {$X0 - $pnf / 2.0 * $pp}]
    rect li [expr {$xc0 - 0.085}] [expr {$yP - $hP - 0.36}] $xd0 [expr {$yP - $hP - 0.19}]
    rect li [expr {$xc0 - 0.085}] [expr {$yP - $hP - 0.36}] [expr {$xc0 + 0.085}] [expr {$yP - $hP}]
    rect li [expr {2*$X0 - $xd0}] [expr {$yP + $hP + 0.19}] [expr {2*$X0 - $xc0 + 0.085}] \
        [expr {$yP + $hP + 0.36}]
    rect li [expr {2*$X0 - $xc0 - 0.085}] [expr {$yP + $hP}] [expr {2*$X0 - $xc0 + 0.085}] \
        [expr {$yP + $hP + 0.36}]
    # pair's tail bar to the tail row's, metal3 on the axis
    foreach y [list $yT [dict get $ybar tail]] {
        v2 $X0 $y 0.8 0.28
    }
    rect metal3 [expr {$X0 - 0.5}] [expr {$yT - 0.3}] [expr {$X0 + 0.5}] \
        [expr {[dict get $ybar tail] + 0.3}]

    # -- Mirror and power-down switch -----------------------------------------
    place $cM $X0 $yM
    set mbar [dict create vdd [expr {$yM + $hM - 0.16}] x [expr {$yM - $hM + 0.16}] o $yM]
    set xo {}
    for {set k 0} {$k <= $mnf} {incr k} {
        set x [expr {$X0 + ($k - $mnf / 2.0) * $mp}]
        if {$k % 2} {
            v1 $x [dict get $mbar vdd]
        } elseif {($k / 2) % 2} {
            v1 $x $yM 0.26 [expr {$ob > 1.0 ? 0.9 : 0.7}]
            lappend xo $x
        } else {
            v1 $x [dict get $mbar x]
        }
    }
    set xm0 [expr {$X0 - $mnf / 2.0 * $mp}]
    set xm1 [expr {$X0 + $mnf / 2.0 * $mp}]
    rect metal2 [expr {$xm0 - 0.16}] [expr {$yM - $hM}] [expr {$xm1 + 0.16}] [expr {$yM - $hM + 0.32}]
    rect metal2 [expr {$xm0 + $mp - 0.16}] [expr {$yM + $hM - 0.32}] [expr {$xm1 - $mp + 0.16}] \
        [expr {$yM + $hM}]
    set ho [expr {$ob > 1.0 ? 0.52 : 0.4}]
    rect metal2 [expr {[lindex $xo 0] - 0.16}] [expr {$yM - $ho}] [expr {$xwr + $wr}] [expr {$yM + $ho}]
    # gates on x. With l < 0.26 the generator contacts even fingers at the
    # bottom and odd ones on top.
    for {set j 0} {$j < $mnf} {incr j} {
        set x [expr {$X0 + ($j - ($mnf - 1) / 2.0) * $mp}]
        if {$j % 2} { mcon $x [expr {$yM + $hM + 0.32}] } else { mcon $x [expr {$yM - $hM - 0.32}] }
    }
    rect metal1 [expr {$xm0 - 0.115}] [expr {$yM + $hM + 0.205}] \
        [expr {$X0 + ($mnf - 1) / 2.0 * $mp + 0.145}] [expr {$yM + $hM + 0.435}]
    rect metal1 [expr {$xm0 - 0.115}] [expr {$yM + $hM - 0.1}] [expr {$xm0 + 0.115}] \
        [expr {$yM + $hM + 0.435}]
    rect metal1 [expr {$X0 - ($mnf - 1) / 2.0 * $mp - 0.145}] [expr {$yM - $hM - 0.435}] \
        [expr {$xm1 + 0.115}] [expr {$yM - $hM - 0.205}]
    rect metal1 [expr {$xm1 - 0.115}] [expr {$yM - $hM - 0.435}] [expr {$xm1 + 0.115}] \
        [expr {$yM - $hM + 0.1}]
    # x, vdd and w/out links
    rect metal2 [expr {$X0 - 0.25}] [dict get $ybar A] [expr {$X0 + 0.25}] [dict get $mbar x]
    rect metal2 [expr {$X0 - 0.25}] [dict get $mbar vdd] [expr {$X0 + 0.25}] [expr {$H - 0.5}]
    rect metal2 $xwr [expr {$yP - $ob/2.0}] [expr {$xwr + $wr}] [expr {$yM + $ho}]
    # power-down switch XM6
    place $cS $xS $yS
    rect nwell [expr {$xS + $hxS}] [expr {$yS - $hyS - 0.265}] [expr {$X0 - $hxM}] \
        [expr {$yS + $hyS + 0.265}]
    rect metal1 [expr {$xS - 0.335}] $yS [expr {$xS - 0.105}] [expr {$yS + $hyS}]
    rect metal1 [expr {$xS + 0.105}] [expr {$yS - 0.115}] [expr {$xm0 + 0.115}] [expr {$yS + 0.115}]
    mcon $xS $ypdb
    rect metal1 [expr {$vbbx - 0.16}] [expr {$ypdb - 0.115}] [expr {$xS + 0.145}] [expr {$ypdb + 0.115}]
    v1 $vbbx $ypdb
    pin pdb metal2 0 [expr {$ypdb - 0.2}] 0.75 [expr {$ypdb + 0.2}]

    # -- Compensation MIM (BUF1) ----------------------------------------------
    if {$cC ne {}} {
        place $cC $xm $ym
        # bottom plate to the vss strap
        rect metal3 [expr {$xm + 1.9}] 0.2 [expr {$xm + 3.43}] [expr {$ym - 2.6}]
        v2 [expr {$xm + 2.65}] 0.5 0.8 0.28
        # top plate to the w bar
        rect metal4 [expr {$xm - 2.6}] [expr {$ym + 2.0}] [expr {$xm - 1.6}] [expr {$yP + 0.3}]
        v3 [expr {$xm - 2.1}] $yP
        v2 [expr {$xm - 2.1}] $yP
    }

    pin vss metal2 0 0 $xE 1.0
    pin vdd metal2 0 [expr {$H - 1.0}] $xE $H
    select clear
    return
}

proc copal_buf::pintable {kind} {
    return [dict get [plan $kind] pins]
}

# -- Clamps -------------------------------------------------------------------

# clamp and inverter sizes, rows and pins
proc copal_buf::clamps_plan {} {
    lassign [ring n 1 0.15 1] hxN hyN          ;# clamp NMOS
    lassign [ring n 0.5 0.15 1] hxIN hyIN      ;# inverter NMOS
    lassign [ring p 2 0.35 1] hxP hyP          ;# clamp PMOS
    lassign [ring p 1 0.15 1] hxIP hyIP        ;# inverter PMOS
    set pitch [g [expr {2 * max($hxN, $hxP) + 0.6}]]
    set xi [g [expr {1.0 + 0.265 + max($hxIN, $hxIP)}]]
    set xs {}
    for {set k 0} {$k < 5} {incr k} { lappend xs [g [expr {$xi + $k * $pitch}]] }
    set xE [g [expr {[lindex $xs end] + $hxP + 0.265 + 0.5}]]
    set yNt [expr {0.5 + 2 * $hyN}]            ;# NMOS rings' top
    set yrb [g [expr {$yNt + 0.6}]]            ;# relb line
    set yr  [g [expr {$yrb + 0.55}]]           ;# rel line
    set yPb [g [expr {$yr + 0.2 + 0.2 + 0.265}]] ;# PMOS rings' bottom
    set yPt [expr {$yPb + 2 * $hyP}]
    set H [g [expr {$yPt + 0.5}]]
    set pins [list \
        [list vss metal1 0 0 $xE 0.8] \
        [list vdd metal1 0 [g [expr {$H - 0.615}]] $xE $H] \
        [list in1 metal2 0 0.15 0.75 0.65] \
        [list rel metal2 0 [g [expr {$yr - 0.2}]] 0.75 [g [expr {$yr + 0.2}]]]]
    foreach n {z1 z2 w1 out} x [lrange $xs 1 end] {
        lappend pins [list $n metal2 [g [expr {$x - 0.5}]] [g [expr {$H - 0.75}]] \
            [g [expr {$x - 0.18}]] $H]
    }
    return [dict create hyN $hyN hyIN $hyIN hyP $hyP hyIP $hyIP xs $xs xE $xE \
        yrb $yrb yr $yr yPb $yPb yPt $yPt H $H pins $pins]
}

proc copal_buf::clamps {} {
    set P [clamps_plan]
    dict with P {}
    set cN  [mos nfet_01v8_lvt 1 0.15 1 viagb 100]
    set cIN [mos nfet_01v8 0.5 0.15 1 viagb 100]
    set cP  [mos pfet_01v8_lvt 2 0.35 1 viagt 100]
    set cIP [mos pfet_01v8 1 0.15 1 viagt 100]
    start copal_clamps
    set xi [lindex $xs 0]
    set xl [lindex $xs end]

    rect metal1 0 0 $xE 0.8
    rect metal1 0 [expr {$H - 0.615}] $xE $H
    rect nwell [expr {$xi - 1.2}] [expr {$yPb - 0.265}] [expr {$xl + 1.2}] [expr {$yPt + 0.265}]
    # in1 bus, rel and relb lines
    rect metal2 0 0.15 [expr {$xl + 0.5}] 0.65
    rect metal1 0.39 [expr {$yr - 0.13}] [expr {$xl + 0.145}] [expr {$yr + 0.13}]
    rect metal1 [expr {$xi + 0.26}] [expr {$yrb - 0.13}] [expr {$xl + 0.145}] [expr {$yrb + 0.13}]
    v1 0.55 $yr
    pin rel metal2 0 [expr {$yr - 0.2}] 0.75 [expr {$yr + 0.2}]
    pin in1 metal2 0 0.15 0.75 0.65

    # rel inverter
    set yIN [expr {0.5 + $hyIN}]
    set yIP [expr {$yPt - $hyIP}]
    place $cIN $xi $yIN
    place $cIP $xi $yIP
    rect metal1 [expr {$xi - 0.335}] 0.5 [expr {$xi - 0.105}] $yIN
    rect metal1 [expr {$xi - 0.335}] $yIP [expr {$xi - 0.105}] $yPt
    v1 [expr {$xi + 0.22}] $yIN
    v1 [expr {$xi + 0.22}] $yIP
    rect metal2 [expr {$xi + 0.18}] [expr {$yIN - 0.16}] [expr {$xi + 0.5}] [expr {$yIP + 0.16}]
    v1 [expr {$xi + 0.42}] $yrb
    mcon $xi [expr {$yIN + 0.25 + 0.275}]
    rect metal1 [expr {$xi - 0.115}] [expr {$yIN + 0.525}] [expr {$xi + 0.115}] [expr {$yr + 0.13}]
    mcon $xi [expr {$yIP - 0.5 - 0.32}]
    rect metal1 [expr {$xi - 0.115}] [expr {$yr - 0.13}] [expr {$xi + 0.115}] [expr {$yIP - 0.82}]

    # clamps: drains up to the pins, sources down to in1
    set yN [expr {0.5 + $hyN}]
    set yP [expr {$yPt - $hyP}]
    foreach n {z1 z2 w1 out} x [lrange $xs 1 end] {
        place $cN $x $yN
        place $cP $x $yP
        v1 [expr {$x - 0.22}] [expr {$yN + 0.34}]
        v1 [expr {$x + 0.22}] [expr {$yN - 0.34}]
        v1 [expr {$x - 0.32}] $yP
        v1 [expr {$x + 0.32}] [expr {$yP - 0.5}]
        rect metal2 [expr {$x - 0.5}] [expr {$yN + 0.18}] [expr {$x - 0.18}] $H
        rect metal2 [expr {$x + 0.18}] 0.15 [expr {$x + 0.5}] [expr {$yP - 0.34}]
        pin $n metal2 [expr {$x - 0.5}] [expr {$H - 0.75}] [expr {$x - 0.18}] $H
        # gates to relb and rel
        mcon $x [expr {$yN + 0.5 + 0.275}]
        rect metal1 [expr {$x - 0.115}] [expr {$yN + 0.775}] [expr {$x + 0.115}] [expr {$yrb + 0.13}]
        mcon $x [expr {$yP - 1.0 - 0.32}]
        rect metal1 [expr {$x - 0.115}] [expr {$yr - 0.13}] [expr {$x + 0.115}] [expr {$yP - 1.32}]
    }
    pin vss metal1 0 0 $xE 0.8
    pin vdd metal1 0 [expr {$H - 0.615}] $xE $H
    select clear
    return
}

# -- Entry points -------------------------------------------------------------

proc copal_buf_draw {} { copal_buf::ota copal_buf }
proc copal_buf_pins {} { return [copal_buf::pintable copal_buf] }
proc copal_drv_draw {} { copal_buf::ota copal_drv }
proc copal_drv_pins {} { return [copal_buf::pintable copal_drv] }
proc copal_clamps_draw {} { copal_buf::clamps }
proc copal_clamps_pins {} { return [dict get [copal_buf::clamps_plan] pins] }
