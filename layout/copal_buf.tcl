# copal_buf -- the two unity-gain buffers of COPAL (BUF1 = copal_buf, DRV = copal_drv)
# and the power-down clamps (copal_clamps), drawn over the kit's device generators.
#
# Both buffers are one OTA plan, drawn by copal_buf::ota with the block's sizes
# (cells/copal_buf.spice, cells/copal_drv.spice), bottom to top on one vertical axis:
#
#   vss strap (metal1 + metal2, the full width)
#   tail XM5  nfet_01v8, L 1, 16 um fingers in one row (BUF1 nf 10, DRV nf 34);
#             gates strapped along the top, out to vbb on the left; vss columns run
#             down into the ring's metal1 and the strap; tail columns to a metal2 bar,
#             joined to the pair's tail bar by metal3 on the axis
#   pair      XM1/XM2, one lvt row of 2-finger units (drain between two tail sources),
#             units common-centroid, a dummy finger at each end (gate, drain and
#             source all on tail, so LVS drops it), p-tap ring on vss:
#               BUF1  d | AA BB BB AA AA BB BB AA | d     A = XM1 (gate in, drain x)
#               DRV   d | AA BB BB AA AA BB BB AA AA BB BB AA AA BB BB AA | d
#                                                         B = XM2 (fb, w/out)
#             in strapped along the top (out to the left), fb along the bottom (out
#             to the right); drains to metal2 bars: x straight up to the mirror,
#             w/out right to the edge and up a riser to the mirror
#   mirror    XM3/XM4, one pfet row of single fingers, drains interdigitated with
#             vdd columns between them:  BUF1  x w x,  DRV  x o x o x o x o x;
#             all gates on x; pd switch XM6 in the same n-well, to the left
#   vdd strap (metal2 the full 1 um, metal1 down to the n-well rings' top side)
#
# BUF1's MIM XC1 (w to vss) stands at the bottom right: bottom plate on the vss
# strap by a metal3 tab, top plate to the w bar by a metal4 strap and via3 + via2.
# Ports are metal2 on the outline: in, vbb, pdb on the left edge; w/out and fb on
# the right edge (the parent ties fb to w/out there); vdd and vss straps along the
# top and bottom edges.  copal_clamps: see copal_buf::clamps below.
#
# Use: source in a Magic session with the sky130A tech loaded, then copal_buf_draw,
# copal_drv_draw, copal_clamps_draw; copal_buf_pins (and _drv_, _clamps_) give the
# pin tables {name layer x1 y1 x2 y2} (um, the cell's own coordinates, lower-left
# corner at 0 0).  Each draw leaves its cell loaded; nothing is saved or written here.
#
# Generator geometry used below (read from its output; um, about the device origin):
# finger pitch l + 0.29; diffusion contact column i of nf at (i - nf/2) pitch, metal1
# 0.23 wide, y +-w/2; gate poly contact centre y +-(w/2 + 0.275) (nfet) or
# +-(w/2 + 0.32) (pfet); guard ring centre line at +-hx, +-hy (copal_buf::ring).
# With l < 0.26 the generator contacts even fingers at the bottom, odd ones on top.
# Inside a namespace Magic's box command must be called as magic::box (::box fails).

namespace eval copal_buf {}

# snap to the 5 nm grid
proc copal_buf::g {v} { return [expr {round($v * 200.0) / 200.0}] }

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

# via1 region w x h (min 0.26), metal1 and metal2 0.03 beyond it on every side
proc copal_buf::v1 {cx cy {w 0.26} {h 0.26}} {
    crect {metal1 metal2} $cx $cy [expr {$w + 0.06}] [expr {$h + 0.06}]
    crect via1 $cx $cy $w $h
}

# via2 region w x h (min 0.28); metal2 0.045 beyond, metal3 pad >= 0.5 (met3.6)
proc copal_buf::v2 {cx cy {w 0.28} {h 0.28}} {
    crect metal2 $cx $cy [expr {$w + 0.09}] [expr {$h + 0.09}]
    crect metal3 $cx $cy [expr {max($w + 0.1, 0.5)}] [expr {max($h + 0.1, 0.5)}]
    crect via2 $cx $cy $w $h
}

# via3 region 0.32; metal3 and metal4 pads 0.5 (area)
proc copal_buf::v3 {cx cy} {
    crect {metal3 metal4} $cx $cy 0.5 0.5
    crect via3 $cx $cy 0.32 0.32
}

# mcon on a gate's li pad (0.17 high), metal1 0.03 above and below, 0.06 aside
proc copal_buf::mcon {cx cy} {
    crect metal1 $cx $cy 0.29 0.23
    crect mcon $cx $cy 0.17 0.17
}

# a port: metal rectangle with its label
proc copal_buf::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generated device; every gate contacted top and bottom in li only (mcons are
# placed by the caller), diffusion columns in metal1
proc copal_buf::mos {dev w l nf args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$dev \
        w $w l $l nf $nf topc 1 botc 1 viagate 0 {*}$args]
}

# guard ring centre-line half sizes {hx hy} of a generated device (kind n or p)
proc copal_buf::ring {kind w l nf} {
    set gp [expr {$kind eq "p" ? 0.32 : 0.275}]
    set corex [expr {($nf - 1) * ($l + 0.29) + $l + 0.58}]
    return [list [g [expr {($corex + 0.85) / 2.0}]] [g [expr {$w / 2.0 + $gp + 0.51}]]]
}

proc copal_buf::place {cell x y} {
    magic::box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# start (or restart) a cell: load it and clear what an earlier call drew
proc copal_buf::start {name} {
    load $name
    magic::box values -500um -500um 500um 500um
    select area
    delete
    select clear
}

# ---------------------------------------------------------------------------
# The OTA buffer: sizes and the plan (all coordinates, um)
# ---------------------------------------------------------------------------

# block sizes: pair (w per finger, l, unit order), mirror (w per finger, l, nf of
# both halves), tail (w per finger, l, nf), out bar height, MIM {w l} or {}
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
    set dR 0.6          ;# ring centre line to ring centre line (p taps 0.43 apart)
    set edge 1.0        ;# left margin for the pins
    # x: one vertical axis X0 for tail, pair, mirror; XM6 left of the mirror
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
    # right side: w/out riser beside the pair, then pins (and BUF1's MIM)
    set xwr [g [expr {$X0 + $hxP + 0.265 + 0.4}]]
    set xE [expr {$xwr + $wr + 0.4 + 0.75}]
    set xE [expr {max($xE, $X0 + $hxT + 0.265 + 0.4)}]
    set xm 0; set ym 0
    if {$mim ne {}} {
        # generated MIM (5 x 5.2): metal3 -3.43..3.43 x -2.8..2.8 about its origin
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

# ---------------------------------------------------------------------------
# The OTA buffer: drawing
# ---------------------------------------------------------------------------

proc copal_buf::ota {kind} {
    set P [plan $kind]
    dict with P {}
    set pp [expr {$pl + 0.29}]
    set mp [expr {$ml + 0.29}]
    set tp [expr {$tl + 0.29}]
    set hP [expr {$pw / 2.0}]
    set hM [expr {$mw / 2.0}]
    set hT [expr {$tw / 2.0}]

    # devices first (each generator call makes its own cell)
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
    # (vdd's metal1 stops at the n-well rings' top side: the mirror's gate strap is below)
    rect metal2 0 [expr {$H - 1.0}] $xE $H
    rect metal1 0 [expr {$H - 0.615}] $xE $H
    rect via1 0.3 [expr {$H - 0.53}] [expr {$xE - 0.3}] [expr {$H - 0.27}]

    # --- tail ----------------------------------------------------------------
    place $cT $X0 $yT
    set xt {}
    for {set i 0} {$i <= $tnf} {incr i} {
        set x [expr {$X0 + ($i - $tnf / 2.0) * $tp}]
        if {$i % 2 == 0} {
            # vss column straight down into the ring's metal1 (and the strap)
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
    # gate strap (vbb) along the top, out to the left pin column
    for {set j 0} {$j < $tnf} {incr j} {
        mcon [expr {$X0 + ($j - ($tnf - 1) / 2.0) * $tp}] [expr {$yT + $hT + 0.275}]
    }
    rect metal1 [expr {$vbbx - 0.16}] [expr {$yT + $hT + 0.16}] \
        [expr {$X0 + (($tnf - 1) / 2.0) * $tp + $tl / 2.0 - 0.02}] [expr {$yT + $hT + 0.39}]
    # the ring's right side in metal1 too (top to bottom; the corners stay the
    # generator's), so the pair's ring reaches the vss strap through metal1
    rect metal1 [expr {$X0 + $hxT - 0.115}] [expr {$yT - $hyT + 0.5}] \
        [expr {$X0 + $hxT + 0.115}] [expr {$yT + $hyT - 0.5}]
    rect mcon [expr {$X0 + $hxT - 0.085}] [expr {$yT - $hyT + 0.6}] \
        [expr {$X0 + $hxT + 0.085}] [expr {$yT + $hyT - 0.6}]
    # ring to ring (the pair's above): one metal1 band on vss
    set hxn [expr {min($hxT, $hxP) - 0.025}]
    rect metal1 [expr {$X0 - $hxn}] [expr {$yT + $hyT}] [expr {$X0 + $hxn}] \
        [expr {$yT + $hyT + $dR}]
    v1 $vbbx $yvbb
    pin vbb metal2 0 [expr {$yvbb - 0.2}] 0.75 [expr {$yvbb + 0.2}]

    # --- input pair --------------------------------------------------------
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
    # gates: in (A) on top, fb (B) at the bottom; dummies tied to the ring in li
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
    # dummies: gate to the outer (tail) column in li, so all three terminals are one net
    set xd0 [expr {$X0 - ($pnf - 1) / 2.0 * $pp}]
    set xc0 [expr {$X0 - $pnf / 2.0 * $pp}]
    rect li [expr {$xc0 - 0.085}] [expr {$yP - $hP - 0.36}] $xd0 [expr {$yP - $hP - 0.19}]
    rect li [expr {$xc0 - 0.085}] [expr {$yP - $hP - 0.36}] [expr {$xc0 + 0.085}] [expr {$yP - $hP}]
    rect li [expr {2*$X0 - $xd0}] [expr {$yP + $hP + 0.19}] [expr {2*$X0 - $xc0 + 0.085}] \
        [expr {$yP + $hP + 0.36}]
    rect li [expr {2*$X0 - $xc0 - 0.085}] [expr {$yP + $hP}] [expr {2*$X0 - $xc0 + 0.085}] \
        [expr {$yP + $hP + 0.36}]
    # tail: the pair's bar to the tail row's bar, metal3 at the axis
    foreach y [list $yT [dict get $ybar tail]] {
        v2 $X0 $y 0.8 0.28
    }
    rect metal3 [expr {$X0 - 0.5}] [expr {$yT - 0.3}] [expr {$X0 + 0.5}] \
        [expr {[dict get $ybar tail] + 0.3}]

    # --- mirror and pd switch ----------------------------------------------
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
    # gates: even fingers contacted at the bottom, odd on top; all on x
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
    # links: x (pair drains to mirror), vdd (mirror sources to the strap), w/out riser
    rect metal2 [expr {$X0 - 0.25}] [dict get $ybar A] [expr {$X0 + 0.25}] [dict get $mbar x]
    rect metal2 [expr {$X0 - 0.25}] [dict get $mbar vdd] [expr {$X0 + 0.25}] [expr {$H - 0.5}]
    rect metal2 $xwr [expr {$yP - $ob/2.0}] [expr {$xwr + $wr}] [expr {$yM + $ho}]
    # pd switch XM6: source (left column) up to the ring and strap, drain (right
    # column) to the mirror's x column in metal1, gate (bottom contact) to pdb
    place $cS $xS $yS
    rect nwell [expr {$xS + $hxS}] [expr {$yS - $hyS - 0.265}] [expr {$X0 - $hxM}] \
        [expr {$yS + $hyS + 0.265}]
    rect metal1 [expr {$xS - 0.335}] $yS [expr {$xS - 0.105}] [expr {$yS + $hyS}]
    rect metal1 [expr {$xS + 0.105}] [expr {$yS - 0.115}] [expr {$xm0 + 0.115}] [expr {$yS + 0.115}]
    mcon $xS $ypdb
    rect metal1 [expr {$vbbx - 0.16}] [expr {$ypdb - 0.115}] [expr {$xS + 0.145}] [expr {$ypdb + 0.115}]
    v1 $vbbx $ypdb
    pin pdb metal2 0 [expr {$ypdb - 0.2}] 0.75 [expr {$ypdb + 0.2}]

    # --- BUF1's compensation MIM (w to vss) --------------------------------
    if {$cC ne {}} {
        place $cC $xm $ym
        # bottom plate: metal3 tab down to the vss strap
        rect metal3 [expr {$xm + 1.9}] 0.2 [expr {$xm + 3.43}] [expr {$ym - 2.6}]
        v2 [expr {$xm + 2.65}] 0.5 0.8 0.28
        # top plate: metal4 strap up to the w bar, via3 + via2 there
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

# ---------------------------------------------------------------------------
# copal_clamps: the four clamp transmission gates (z1, z2, w1, out to in1) and the
# rel inverter, from cells/copal_core.spice.  Five columns of single-finger
# devices, each in its own ring: NMOS row on the vss strap, PMOS row (one n-well)
# under the vdd strap, two metal1 gate lines in the channel between the rows:
#
#        vdd strap (metal1)        z1   z2   w1   out   (metal2, top edge)
#        P:  IRP   SZ1P  SZ2P  SW1P  SOUP     gates down to rel
#            rel line  -----------------------  (rel pin, left edge)
#            relb line       -------------------
#        N:  IRN   SZ1N  SZ2N  SW1N  SOUN     gates up to relb (IRN up to rel)
#        vss strap (metal1), in1 bus (metal2) over it (in1 pin, left edge)
#
# Each gate's drain column (left) rises in metal2 through both rows to its pin
# on the top edge; the source columns (right) drop in metal2 to the in1 bus.
# The supplies are metal1 straps so that the signal pins can cross them.
# ---------------------------------------------------------------------------

proc copal_buf::clamps_plan {} {
    lassign [ring n 1 0.15 1] hxN hyN          ;# clamp NMOS, lvt, W 1 L 0.15
    lassign [ring n 0.5 0.15 1] hxIN hyIN      ;# inverter NMOS, W 0.5 L 0.15
    lassign [ring p 2 0.35 1] hxP hyP          ;# clamp PMOS, lvt, W 2 L 0.35
    lassign [ring p 1 0.15 1] hxIP hyIP        ;# inverter PMOS, W 1 L 0.15
    set pitch [g [expr {2 * max($hxN, $hxP) + 0.6}]]
    set xi [g [expr {1.0 + 0.265 + max($hxIN, $hxIP)}]]
    set xs {}
    for {set k 0} {$k < 5} {incr k} { lappend xs [g [expr {$xi + $k * $pitch}]] }
    set xE [g [expr {[lindex $xs end] + $hxP + 0.265 + 0.5}]]
    set yNt [expr {0.5 + 2 * $hyN}]            ;# clamp NMOS rings' top centre line
    set yrb [g [expr {$yNt + 0.6}]]            ;# relb line centre
    set yr  [g [expr {$yrb + 0.55}]]           ;# rel line centre
    set yPb [g [expr {$yr + 0.2 + 0.2 + 0.265}]] ;# PMOS rings' bottom centre line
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
    # in1 bus over the vss strap, rel and relb lines in the channel
    rect metal2 0 0.15 [expr {$xl + 0.5}] 0.65
    rect metal1 0.39 [expr {$yr - 0.13}] [expr {$xl + 0.145}] [expr {$yr + 0.13}]
    rect metal1 [expr {$xi + 0.26}] [expr {$yrb - 0.13}] [expr {$xl + 0.145}] [expr {$yrb + 0.13}]
    v1 0.55 $yr
    pin rel metal2 0 [expr {$yr - 0.2}] 0.75 [expr {$yr + 0.2}]
    pin in1 metal2 0 0.15 0.75 0.65

    # rel inverter: IRN (vss left, relb right), IRP (vdd left, relb right), gates on rel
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

    # clamps: drain (left) columns rise to the pins, source (right) columns drop to in1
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
        # NMOS gate (top contact) up to relb, PMOS gate (bottom contact) down to rel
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

proc copal_buf_draw {} { copal_buf::ota copal_buf }
proc copal_buf_pins {} { return [copal_buf::pintable copal_buf] }
proc copal_drv_draw {} { copal_buf::ota copal_drv }
proc copal_drv_pins {} { return [copal_buf::pintable copal_drv] }
proc copal_clamps_draw {} { copal_buf::clamps }
proc copal_clamps_pins {} { return [dict get [copal_buf::clamps_plan] pins] }
