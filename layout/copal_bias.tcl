# =============================================================================
# copal_bias.tcl
# Reference mirror, trim DAC and control, drawn
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here copal_buf.tcl]

namespace eval copal_bias {
    namespace path ::copal_buf
    variable W 110.0
    variable H 86.0
    variable dev [dict create]
    variable taps [dict create]
    variable users [dict create]
}

# -- Drawing helpers ----------------------------------------------------------

# rectangle in a tile's own frame, turned by 180 degrees about (x0, y0) when
# s = -1
proc copal_bias::trect {layers x0 y0 s dx1 dy1 dx2 dy2} {
    rect $layers [expr {$x0 + $s * $dx1}] [expr {$y0 + $s * $dy1}] \
        [expr {$x0 + $s * $dx2}] [expr {$y0 + $s * $dy2}]
}

# vertical and horizontal lines of width w
proc copal_bias::vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] \
        [expr {max($y1, $y2)}]
}
proc copal_bias::hline {layer y x1 x2 w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] \
        [expr {$y + $w / 2.0}]
}
proc copal_bias::vm1 {x y1 y2} { vline metal1 $x $y1 $y2 0.23 }
proc copal_bias::hm1 {y x1 x2} { hline metal1 $y $x1 $x2 0.23 }
proc copal_bias::hm2 {y x1 x2 {w 0.3}} { hline metal2 $y $x1 $x2 $w }
proc copal_bias::vm3 {x y1 y2} { vline metal3 $x $y1 $y2 0.4 }

# mcon on an li pad of its own
proc copal_bias::lipad {x y} {
    crect li $x $y 0.33 0.33
    mcon $x $y
}

# via2 onto a riser of the array's outside (xout) or the bias column (xana),
# noting its y so that the riser is drawn from its lowest tap to its highest
proc copal_bias::tap {net y} {
    variable xout
    variable xana
    variable taps
    v2 [dict get [dict merge $xout $xana] $net] $y
    dict lappend taps $net $y
}
proc copal_bias::risers {} {
    variable xout
    variable xana
    variable taps
    dict for {net ys} $taps {
        vm3 [dict get [dict merge $xout $xana] $net] [lmin $ys] [lmax $ys]
    }
}

proc copal_bias::lmin {values} { return [tcl::mathfunc::min {*}$values] }
proc copal_bias::lmax {values} { return [tcl::mathfunc::max {*}$values] }

# Tap ring inside the box, 0.41 wide: kind p (substrate) or n (in an n-well
# that the caller draws). Only the sides named in m1 get metal1, so that
# metal1 can cross the others.
proc copal_bias::tapring {kind x1 y1 x2 y2 m1} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    set sides [dict create \
        b [list $x1 $y1 $x2 [expr {$y1 + 0.41}] h] \
        t [list $x1 [expr {$y2 - 0.41}] $x2 $y2 h] \
        l [list $x1 $y1 [expr {$x1 + 0.41}] $y2 v] \
        r [list [expr {$x2 - 0.41}] $y1 $x2 $y2 v]]
    dict for {side box} $sides {
        lassign $box a1 b1 a2 b2 dir
        rect [list $d li] $a1 $b1 $a2 $b2
        # contact rows stop short of the corners, so that crossing sides do
        # not merge their cuts
        set e [expr {$dir eq "h" ? 0.12 : 0.61}]
        set cut [list [expr {$a1 + 0.12}] [expr {$b1 + $e}] [expr {$a2 - 0.12}] \
            [expr {$b2 - $e}]]
        rect $c {*}$cut
        if {$side in $m1} {
            rect metal1 $a1 $b1 $a2 $b2
            rect mcon {*}$cut
        }
    }
}

# generated device, stored by role
proc copal_bias::make {role args} {
    variable dev
    dict set dev $role [mos {*}$args guard 0]
}

# generated digital device by size: NMOS with the gate at the bottom, PMOS
# with the gate on top. Every cell is made before the top cell is loaded.
proc copal_bias::cellfor {type w l} {
    variable dev
    set role $type:$w:$l
    if {![dict exists $dev $role]} {
        if {$type eq "N"} {
            make $role nfet_01v8 $w $l 1 topc 0 botc 1
        } else {
            make $role pfet_01v8 $w $l 1 topc 1 botc 0
        }
    }
    return [dict get $dev $role]
}
proc copal_bias::put {role x y} {
    variable dev
    place [dict get $dev $role] $x $y
}

# -- Unit array ---------------------------------------------------------------
# Units W 1.5 L 3 in four rows of twelve, a dummy at each end, each under or
# over its cascode. Rows 1 and 3 are turned by 180 degrees, so that each
# point-symmetric pair has one unit of either orientation. D diode (xr), F
# fixed (xa0), B0 .. B3 the binary bits, S the vbb-line sink (vgpb).

namespace eval copal_bias {
    variable pitch 4.0
    variable x0 3.0                     ;# column 0 (dummy)
    variable yU {16.3 27.3 34.0 45.0}   ;# unit origins, rows 0 .. 3
    variable sU {1 -1 1 -1}
    variable rows {
        {D F D  S  B3 D  F  D  B3 S  F  D}
        {D F B3 D  B2 B0 B1 D  B2 B3 F  D}
        {D F B3 B2 D  B1 D  B2 D  B3 F  D}
        {D F S  B3 D  F  D  B3 S  D  F  D}
    }
    # unit drain, cascode gate and cascode drain of each group
    variable group {
        D  {xr   vcn  iref}
        F  {xa0  vcn  vgpd}
        B0 {xa1  vc0  vgpd}
        B1 {xa2  vc1  vgpd}
        B2 {xa3  vc2  vgpd}
        B3 {xa4  vc3  vgpd}
        S  {vgpb {}   {}}
    }
    # bus nets of each channel, first bus nearest its unit row (A0, A3) or
    # lowest (A12, B01, B23)
    variable chA0  {xr xa0 xa4 vgpb vss}
    variable chA12 {vss xr xa0 xa4 xa3 xa2 xa1 vss}
    variable chB   {iref vgpd vcn vc3 vc2 vc1 vc0}
}

proc copal_bias::colx {c} {
    variable x0
    variable pitch
    return [expr {$x0 + $c * $pitch}]
}

# y of a net's bus in the A channel (units) or B channel (cascodes) of row r
proc copal_bias::busA {r net} {
    variable yU
    variable chA0
    variable chA12
    set y [lindex $yU $r]
    switch $r {
        0 { return [g [expr {$y - 1.25 - 0.6 * [lsearch $chA0 $net]}]] }
        3 { return [g [expr {$y + 1.25 + 0.6 * [lsearch $chA0 $net]}]] }
        1 {
            set k [expr {$net eq "vss" ? 0 : [lsearch $chA12 $net]}]
            return [g [expr {$y + 1.25 + 0.6 * $k}]]
        }
        2 {
            set k [expr {$net eq "vss" ? 7 : [lsearch $chA12 $net]}]
            return [g [expr {$y - 1.25 - 0.6 * (7 - $k)}]]
        }
    }
}
proc copal_bias::busB {r net} {
    variable yU
    variable chB
    set k [lsearch $chB $net]
    switch $r {
        0 - 2 { return [g [expr {[lindex $yU $r] + 3.7 + 0.6 * $k}]] }
        1 - 3 { return [g [expr {[lindex $yU $r] - 3.7 - 0.6 * (6 - $k)}]] }
    }
}

# every bus of the array: {net y} pairs, lowest first
proc copal_bias::array_buses {} {
    variable chA0
    variable chA12
    variable chB
    set out {}
    foreach net [lreverse $chA0] { lappend out $net [busA 0 $net] }
    foreach net $chB { lappend out $net [busB 0 $net] }
    set k 0
    foreach net $chA12 {
        lappend out $net [g [expr {[busA 1 vss] + 0.6 * $k}]]
        incr k
    }
    foreach net $chB { lappend out $net [busB 2 $net] }
    foreach net $chA0 { lappend out $net [busA 3 $net] }
    return $out
}

# one tile: unit, cascode and their stubs to the buses
proc copal_bias::tile {r c kind} {
    variable yU
    variable sU
    variable group
    set x [colx $c]
    set y [lindex $yU $r]
    set s [lindex $sU $r]
    set o [expr {$s > 0 ? "T" : "B"}]
    put unit$o $x $y
    put casc$o $x [expr {$y + 2.4 * $s}]
    set yd [expr {$y - 0.8 * $s}]       ;# unit contacts' far end
    set yc [expr {$y + 2.9 * $s}]       ;# cascode contacts' far end

    if {$kind eq "dummy"} {
        # gate, drain and source on vss
        trect li $x $y $s -1.73 0.5 1.73 0.955
        trect li $x $y $s -0.56 2.9 0.56 3.355
        foreach dx {-1.645 1.645} { unitstub $r $x $yd [expr {$x + $s * $dx}] vss }
        link $x $y $s 1
        return
    }
    lassign [dict get $group $kind] drain gate top
    unitstub $r $x $yd [expr {$x - 1.645 * $s}] vss
    unitstub $r $x $yd [expr {$x + 1.645 * $s}] $drain
    if {$kind eq "S"} {
        # sink unit, a dummy cascode on its source
        trect li $x $y $s -0.56 2.9 0.56 3.355
        link $x $y $s -1
        return
    }
    link $x $y $s 1
    # cascode drain and gate up to channel B
    trect li $x $y $s 0.3 3.185 1.2 3.355
    set xg [expr {$x + 1.2 * $s}]
    set yg [expr {$y + 3.27 * $s}]
    lipad $xg $yg
    stub [expr {$x - 0.445 * $s}] $yc [busB $r $top]
    stub $xg $yg [busB $r $gate]
}

# unit contact down (or up) to its channel A bus
proc copal_bias::unitstub {r x yd xs net} {
    stub $xs $yd [busA $r $net]
}

# metal1 stub onto a bus, noted among the bus's users
proc copal_bias::stub {x y yb} {
    variable users
    vm1 $x $y $yb
    v1 $x $yb
    dict lappend users $yb $x
}

# metal1 from the unit's drain (side 1) or source (side -1) to the cascode's
# nearer contact
proc copal_bias::link {x y s side} {
    if {$side > 0} {
        trect metal1 $x $y $s 1.53 0.5 1.76 1.2
        trect metal1 $x $y $s 0.33 0.97 1.76 1.2
        trect metal1 $x $y $s 0.33 0.97 0.56 1.6
    } else {
        trect metal1 $x $y $s -1.76 0.5 -1.53 1.2
        trect metal1 $x $y $s -1.76 0.97 -0.33 1.2
        trect metal1 $x $y $s -0.56 0.97 -0.33 1.6
    }
}

# interface risers right of the array, and the array's own risers over the
# right dummy column
namespace eval copal_bias {
    variable xout [dict create vgpb 58.5 vgpd 59.3 vcn 60.1 vc0 60.9 vc1 61.7 \
        vc2 62.5 vc3 63.3 iref 64.1]
    variable xin [dict create iref 3.0 xr 53.8 xa0 54.6 xa4 55.4]
    variable ring {0.29 11.9 57.71 49.4}
}

proc copal_bias::unit_array {} {
    variable rows
    variable yU
    variable sU
    variable xout
    variable xin
    variable ring
    variable users
    lassign $ring rx1 ry1 rx2 ry2

    # tiles, and the x of every stub on each bus
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 14} {incr c} {
            if {$c == 0 || $c == 13} {
                tile $r $c dummy
            } else {
                tile $r $c [lindex $rows $r [expr {$c - 1}]]
            }
        }
        # gates of the twelve units on iref, in li, out to the iref riser
        set y [lindex $yU $r]
        set s [lindex $sU $r]
        rect li [expr {[colx 1] - 1.5}] [expr {$y + $s * 0.785}] \
            [expr {[colx 12] + 1.5}] [expr {$y + $s * 0.955}]
        set xg [expr {[colx 1] - 1.2 * $s}]
        set yg [expr {$y + 0.87 * $s}]
        mcon $xg $yg
        v1 $xg $yg
        hm2 $yg [dict get $xin iref] $xg 0.32
        v2 [dict get $xin iref] $yg
        lappend ygate $yg
    }

    # buses: vss ends on the ring, the rest on their risers
    foreach {net y} [array_buses] {
        if {$net eq "vss"} {
            hm2 $y [expr {$rx1 + 0.205}] [expr {$rx2 - 0.205}]
            v1 [expr {$rx1 + 0.205}] $y
            v1 [expr {$rx2 - 0.205}] $y
            continue
        }
        # vc0 has no cascode in rows 2 and 3
        if {![dict exists $users $y]} continue
        set xs [dict get $users $y]
        if {[dict exists $xin $net]} {
            lappend xs [dict get $xin $net]
            v2 [dict get $xin $net] $y
        }
        if {[dict exists $xout $net]} {
            lappend xs [dict get $xout $net]
            tap $net $y
        }
        hm2 $y [expr {[lmin $xs] - 0.16}] [expr {[lmax $xs] + 0.16}]
    }
    foreach {net y} [array_buses] { lappend ys($net) $y }
    lappend ys(iref) {*}$ygate
    foreach net {iref xr xa0 xa4} {
        vm3 [dict get $xin $net] [lmin $ys($net)] [lmax $ys($net)]
    }

    # p-tap ring, and two straps down to the vss rail. The middle rows lie
    # beyond the latch-up rule's 15 um from the ring, so an li tap strip runs
    # under channel A12 from side to side.
    tapring p $rx1 $ry1 $rx2 $ry2 {b t l r}
    set ym [expr {([lindex $yU 1] + [lindex $yU 2]) / 2.0}]
    rect {psd li} $rx1 [expr {$ym - 0.205}] $rx2 [expr {$ym + 0.205}]
    rect psc [expr {$rx1 + 0.5}] [expr {$ym - 0.085}] [expr {$rx2 - 0.5}] [expr {$ym + 0.085}]
    rect metal1 $rx1 0.6 [expr {$rx1 + 1.0}] $ry1
    rect metal1 [expr {$rx2 - 1.0}] 0.6 $rx2 $ry1
}

# -- PMOS mirrors -------------------------------------------------------------
# Units W 4 L 1.5, two rows of nineteen between end dummies: the turnaround
# (O to vbt, D its diode on vgpd) on top, the vbb line (BO to vbb, B its diode
# on vgpb, C to vcn) below, turned by 180 degrees. Both rows share one channel.

namespace eval copal_bias {
    variable ppitch 2.5
    variable px0 2.3                   ;# column 0 (dummy)
    variable yT 81.2
    variable yV 73.14
    variable prows {
        {O D O D O D O D O D O D O D O D O D O}
        {BO BO BO BO C BO B BO BO B C BO B BO C BO BO BO BO}
    }
    variable pnet {O vbt D vgpd BO vbb B vgpb C vcn}
    variable chP {vgpb vbb vcn vdd vgpd vbt}
    variable pring {0.35 70.3 54.91 84.11}
}

proc copal_bias::pcolx {c} {
    variable px0
    variable ppitch
    return [expr {$px0 + $c * $ppitch}]
}
proc copal_bias::busP {net} {
    variable chP
    return [g [expr {75.67 + 0.6 * [lsearch $chP $net]}]]
}

proc copal_bias::pmos_rows {} {
    variable prows
    variable pnet
    variable yT
    variable yV
    variable pring
    variable xout
    variable xana
    lassign $pring rx1 ry1 rx2 ry2
    set users [dict create]
    foreach r {0 1} y [list $yT $yV] s {1 -1} o {T B} gate {vgpd vgpb} {
        set yd [expr {$y - 2.1 * $s}]
        for {set c 0} {$c <= 20} {incr c} {
            set x [pcolx $c]
            put punit$o $x $y
            if {$c == 0 || $c == 20} {
                # dummy on vdd
                trect li $x $y $s -0.98 1.76 0.98 2.225
                set nets {vdd vdd}
            } else {
                set nets [list vdd [dict get $pnet [lindex $prows $r [expr {$c - 1}]]]]
            }
            foreach dx {-0.895 0.895} net $nets {
                set xs [expr {$x + $dx * $s}]
                vm1 $xs $yd [busP $net]
                v1 $xs [busP $net]
                dict lappend users $net $xs
            }
        }
        # gate strip, and the diode's tie from its bus round the end dummy
        set yg [expr {$y + 2.14 * $s}]
        rect li [expr {[pcolx 1] - 0.75}] [expr {$y + 2.055 * $s}] \
            [expr {[pcolx 19] + 0.75}] [expr {$y + 2.225 * $s}]
        set xt [expr {[pcolx 20] + 1.6}]
        vm1 $xt [busP $gate] $yg
        v1 $xt [busP $gate]
        dict lappend users $gate $xt
        hm1 $yg [expr {[pcolx 19] + 0.3}] [expr {$xt + 0.115}]
        mcon [expr {[pcolx 19] + 0.3}] $yg
    }

    # channel buses: vdd to the ring's sides, the others out to the right
    foreach net {vgpb vbb vcn vdd vgpd vbt} {
        set y [busP $net]
        set xs [dict get $users $net]
        if {$net eq "vdd"} {
            lappend xs [expr {$rx1 + 0.205}] [expr {$rx2 - 0.205}]
            v1 [expr {$rx1 + 0.205}] $y
            v1 [expr {$rx2 - 0.205}] $y
        } else {
            lappend xs [dict get [dict merge $xout $xana] $net]
            tap $net $y
        }
        hm2 $y [expr {[lmin $xs] - 0.16}] [expr {[lmax $xs] + 0.16}]
    }

    # n-tap ring and well round both rows, top side under the rail
    tapring n $rx1 $ry1 $rx2 $ry2 {t l r}
    rect nwell [expr {$rx1 - 0.18}] [expr {$ry1 - 0.18}] [expr {$rx2 + 0.18}] \
        [expr {$ry2 + 0.18}]
}

# -- Digital block ------------------------------------------------------------
# Three strips, each an NMOS row in a p-tap ring, a metal2 channel and a PMOS
# row in an n-well ring. Device terminals reach the channel, or their rail, in
# metal1. Every gate pad is carried sideways in li to a contact beside the
# device, so that its stub clears the device's own drain and source.
# Bias lines (iref, vcn, vgpd, vgpb, vbt, vbb) stay out of the channels and
# reach their devices in metal2 at row level.

namespace eval copal_bias {
    variable xdig 66.3                  ;# left edge of the strips' rings
    variable vddstrap {64.8 65.8}
    variable xana [dict create vbt 96.4 vbb 97.2]
    variable vssstrap {95.2 95.8}
    variable strips [dict create]
}

# A column holds one or two devices: {N|P role w l gate drain source
# gateside drainside}. A net of "-" is left to the caller. Columns are placed
# left to right from x0, and every stub is checked against the stubs of the
# other row at the same x.
proc copal_bias::strip {name y0 x0 wN wP tracks cols} {
    variable strips
    set yNb [expr {$y0 + 1.1}]
    set yRt [expr {$yNb + $wN + 0.35}]                  ;# p-ring top side
    set yt0 [expr {$yRt + 0.41 + 0.35}]
    set ytrack [dict create]
    set k 0
    foreach net $tracks {
        foreach n $net { dict set ytrack $n [g [expr {$yt0 + 0.6 * $k}]] }
        incr k
    }
    set yRb [expr {$yt0 + 0.6 * ($k - 1) + 0.35}]       ;# n-ring bottom side
    set yPb [expr {$yRb + 0.41 + 0.35}]
    set yRn [expr {$yPb + $wP + 0.7}]                   ;# n-ring top side
    set info [dict create y0 $y0 yNb $yNb yPb $yPb yRt $yRt yRb $yRb yRn $yRn \
        ytrack $ytrack]

    set x $x0
    set stubs {}
    foreach col $cols {
        # {at X} starts the next column at X or beyond
        if {[lindex $col 0] eq "at"} {
            set x [expr {max($x, [lindex $col 1])}]
            continue
        }
        # extents of the column about its axis
        set left 0
        set right 0
        foreach d $col {
            lassign $d type role w l gate drain source gs ds
            set sd [expr {$l / 2.0 + 0.145}]
            set half [expr {max($sd + 0.16, $l / 2.0 + 0.29)}]
            set gx [expr {$sd + 0.455 + 0.165}]
            set left [expr {max($left, $gs < 0 ? $gx : $half)}]
            set right [expr {max($right, $gs > 0 ? $gx : $half)}]
        }
        set xc [g [expr {$x + $left}]]
        set x [expr {$xc + $right + 0.35}]
        foreach d $col {
            lassign $d type role w l gate drain source gs ds
            set sd [expr {$l / 2.0 + 0.145}]
            if {$type eq "N"} {
                set ybot $yNb
                set ytop [expr {$yNb + $w}]
                set yo [expr {$yNb + $w / 2.0 - 0.155}]
                set yg [expr {$yNb - 0.275}]
                set cell [cellfor N $w $l]
                set rail vss
                set yrail [expr {$y0 + 0.2}]
                set yin [expr {$ytop - 0.05}]
                set yout [expr {$ybot + 0.05}]
            } else {
                set ybot $yPb
                set ytop [expr {$yPb + $w}]
                set yo [expr {$yPb + $w / 2.0 + 0.18}]
                set yg [expr {$ytop + 0.32}]
                set cell [cellfor P $w $l]
                set rail vdd
                set yrail [expr {$yRn + 0.2}]
                set yin [expr {$ybot + 0.05}]
                set yout [expr {$ytop - 0.05}]
            }
            place $cell $xc $yo
            set xd [expr {$xc + $ds * $sd}]
            set xs [expr {$xc - $ds * $sd}]
            set xg [expr {$xc + $gs * ($sd + 0.455)}]
            # gate pad sideways to its contact
            set pad [expr {max($l / 2.0, 0.165)}]
            rect li [expr {min($xc - $pad, $xg)}] [expr {$yg - 0.085}] \
                [expr {max($xc + $pad, $xg)}] [expr {$yg + 0.085}]
            lipad $xg $yg
            dict set info $role [dict create x $xc xd $xd xs $xs xg $xg yg $yg \
                ybot $ybot ytop $ytop]
            foreach {xt net from} [list $xg $gate $yg $xd $drain $yin $xs $source $yin] {
                if {$net eq "-"} continue
                if {$net eq $rail} {
                    vm1 $xt $yout $yrail
                    continue
                }
                set yt [dict get $ytrack $net]
                vm1 $xt $from $yt
                v1 $xt $yt
                lappend stubs [list $type $xt $net $yt]
                dict lappend info track:$net $xt
            }
        }
    }
    dict set info xend $x

    # a stub from below and one from above at the same x must share a net,
    # or the lower one must end on the lower track
    foreach a $stubs {
        lassign $a ta xa na ya
        foreach b $stubs {
            lassign $b tb xb nb yb
            if {$ta ne "N" || $tb ne "P" || $na eq $nb} continue
            if {abs($xa - $xb) < 0.42 && $ya >= $yb} {
                error "copal_bias.tcl: strip $name: $na and $nb stubs cross at x $xa"
            }
        }
    }
    dict set strips $name $info
    return $info
}

# rings and wells of a strip from xL to xR, and its channel tracks. The left
# sides meet the vdd strap and the right sides the vss strap.
proc copal_bias::strip_rings {name xL xR} {
    variable strips
    set info [dict get $strips $name]
    dict with info {}
    tapring p $xL $y0 $xR [expr {$yRt + 0.41}] {b r}
    tapring n $xL $yRb $xR [expr {$yRn + 0.41}] {t l}
    rect nwell [expr {$xL - 0.18}] [expr {$yRb - 0.18}] [expr {$xR + 0.18}] \
        [expr {$yRn + 0.59}]
}

# metal2 track segments of a strip, each from its first stub to its last and
# on to any extra x given, within the cell
proc copal_bias::strip_tracks {name {extra {}}} {
    variable strips
    variable W
    set info [dict get $strips $name]
    set segments {}
    dict for {key xs} $info {
        if {![string match track:* $key]} continue
        set net [string range $key 6 end]
        if {[dict exists $extra $net]} { lappend xs {*}[dict get $extra $net] }
        set y [dict get $info ytrack $net]
        set x1 [expr {[lmin $xs] - 0.16}]
        set x2 [expr {min([lmax $xs] + 0.16, $W)}]
        foreach seg $segments {
            lassign $seg n y0 a b
            if {$y0 == $y && $x1 < $b + 0.3 && $x2 > $a - 0.3} {
                error "copal_bias.tcl: strip $name: tracks $n and $net overlap"
            }
        }
        lappend segments [list $net $y $x1 $x2]
        hm2 $y $x1 $x2
    }
}

# -- Digital strips -----------------------------------------------------------

namespace eval copal_bias {
    # code switches and inverters, one group of three columns a bit
    variable code_cols {}
    foreach k {0 1 2 3} {
        lappend code_cols \
            [list [list N XCN$k 0.42 0.3 code$k cb$k vss -1 1] \
                  [list P XCP$k 0.84 0.3 code$k cb$k vdd -1 1]] \
            [list [list N XTN$k 0.42 0.15 code$k vc$k vcn -1 1] \
                  [list P XTP$k 0.42 0.15 cb$k vc$k vcn 1 1]] \
            [list [list N XTD$k 0.42 0.15 cb$k vc$k vss -1 1]]
    }
    # pd buffers, pull-downs and pull-ups. The switches on the array's lines
    # sit next to the array's risers, and those on vbt and vbb at the right
    # end beside their own risers, so that no bias line runs along pdb.
    variable pd_cols {
        {{N XPDC 0.42 0.5 pdx - vss -1 1}   {P XPUD 0.42 0.5 n1 - vdd 1 1}}
        {{P XPUB 0.42 0.5 n1 - vdd 1 1}}
        {{N XI1N 0.42 0.3 pd n1 vss -1 1}   {P XI1P 1 0.3 pd n1 vdd -1 1}}
        {{N XI2N 0.42 0.3 n1 pdx vss -1 1}  {P XI2P 1 0.3 n1 pdx vdd -1 1}}
        {{N XI3N 1.5 0.3 pdx pdb vss -1 1}  {P XI3P 3.5 0.3 pdx pdb vdd -1 1}}
        {at 90.0}
        {{N XPDT 0.42 0.5 pdx - vss -1 1}}
        {{N XPDB 0.42 0.5 pdx - vss -1 1}}
    }
    # iref pull-down and the clamp-release delay (XMS is drawn by hand)
    variable rel_cols {
        {{N XPDI 0.42 0.5 pdx - vss 1 -1}}
        {{N XCR 3 2.2 ramp vss vss -1 1}    {P XPRE 1 0.3 n1 ramp vdd -1 1}}
        {{N XR1N 0.42 1 ramp r1 vss -1 1}   {P XR1P 0.42 1 ramp r1 vdd -1 1}}
        {{N XR2N 0.42 0.3 r1 r2 vss -1 1}   {P XR2P 1 0.3 r1 r2 vdd -1 1}}
        {{N XRN1 0.42 0.3 r2 rel vss -1 1}  {P XRP1 2 0.3 r2 xn vdd -1 1}}
        {{N XRN2 0.42 0.3 pdx rel vss -1 1} {P XRP2 2 0.3 pdx rel xn -1 1}}
        {{N XMR 1 2 - ramp - -1 -1}}
    }
    # strips: base y, tallest NMOS and PMOS, tracks from the lowest. The
    # pdb and rel tracks lie at their ports' y.
    variable digital [list \
        code [list 12.0 0.42 0.84 \
                  {vcn vc0 vc1 vc2 vc3 {code0 code1 code2 code3} {cb0 cb1 cb2 cb3}} \
                  $code_cols] \
        pd   [list 27.89 1.5 3.5 {pd n1 pdx pdb} $pd_cols] \
        rel  [list 45.79 4 2 {n1 pdx ramp r1 r2 rel xn} $rel_cols]]
}

proc copal_bias::digital {} {
    variable digital
    variable strips
    variable xdig
    variable vddstrap
    variable vssstrap
    variable xout
    variable W
    variable H
    set x0 [expr {$xdig + 0.81}]
    dict for {name spec} $digital {
        lassign $spec y0 wN wP tracks cols
        set S($name) [strip $name $y0 $x0 $wN $wP $tracks $cols]
    }

    # XMS, four tail units (W 16 L 2, four fingers) beside XMR, gate at the
    # bottom. Sources go down to the ring, drains join XMR's source (xs).
    set info $S(rel)
    set yNb [dict get $info yNb]
    set y0 [dict get $info y0]
    set xm [g [expr {[dict get $info xend] + 4.87}]]
    put XMS $xm [expr {$yNb + 2.0 - 0.155}]
    set yg [expr {$yNb - 0.275}]
    hline li $yg [expr {$xm - 4.435}] [expr {$xm + 5.3}] 0.17
    lipad [expr {$xm + 5.3}] $yg
    foreach dx {-4.58 0 4.58} {
        vm1 [expr {$xm + $dx}] [expr {$yNb + 0.05}] [expr {$y0 + 0.2}]
    }
    set yxs [expr {$yNb + 0.5}]
    set mr [dict get $info XMR]
    foreach x [list [dict get $mr xs] [expr {$xm - 2.29}] [expr {$xm + 2.29}]] { v1 $x $yxs }
    hm2 $yxs [expr {[dict get $mr xs] - 0.16}] [expr {$xm + 2.45}]
    set xR [g [expr {$xm + 5.3 + 0.165 + 0.4 + 0.41}]]
    dict set strips rel XMS [dict create xg [expr {$xm + 5.3}] yg $yg]

    # rings, straps and tracks
    foreach name {code pd rel} {
        if {[dict get $S($name) xend] > $xR - 0.81 + 0.35} {
            error "copal_bias.tcl: strip $name runs past its ring"
        }
        strip_rings $name $xdig $xR
        set info $S($name)
        # n-ring to the vdd strap, p-ring to the vss strap
        hline metal1 [expr {[dict get $info yRn] + 0.205}] [lindex $vddstrap 0] \
            [expr {$xdig + 0.2}] 0.41
        hline metal1 [expr {[dict get $info y0] + 0.205}] [expr {$xR - 0.2}] \
            [lindex $vssstrap 1] 0.41
    }
    lassign $vddstrap a b
    rect metal1 $a [dict get $S(code) yRn] $b [expr {$H - 1.0}]
    lassign $vssstrap a b
    rect metal1 $a 8.12 $b [expr {[dict get $S(rel) y0] + 0.41}]

    # vc0 .. vc3 and vcn out to their risers, code inputs up from their lines
    set extra [dict create]
    foreach net {vcn vc0 vc1 vc2 vc3} { dict set extra $net [dict get $xout $net] }
    set info $S(code)
    foreach k {0 1 2 3} {
        set xr [dict get $info XCN$k x]
        dict set extra code$k $xr
        set y [dict get $info ytrack code$k]
        v2 $xr $y
        v2 $xr [expr {5.0 + 2.0 * $k}]
        vm3 $xr [expr {5.0 + 2.0 * $k}] $y
        hm2 [expr {5.0 + 2.0 * $k}] 0 $xr 0.4
    }
    strip_tracks code $extra
    foreach net {vcn vc0 vc1 vc2 vc3} { tap $net [dict get $info ytrack $net] }

    # pd up from its line, pdb out to its port
    set info $S(pd)
    set xp [expr {$xdig + 0.3}]
    set y [dict get $info ytrack pd]
    v2 $xp 3.0
    v2 $xp $y
    vm3 $xp 3.0 $y
    hm2 3.0 0 $xp 0.4

    # n1 and pdx up to the rel strip
    set info2 $S(rel)
    set xn [dict get $info2 XPRE xg]
    set xx [expr {[dict get $info2 XRN2 xg] - 1.2}]
    foreach net {n1 pdx} x [list $xn $xx] {
        set ya [dict get $info ytrack $net]
        set yb [dict get $info2 ytrack $net]
        v2 $x $ya
        v2 $x $yb
        vm3 $x $ya $yb
    }
    strip_tracks pd [dict create pd $xp pdb $W n1 $xn pdx $xx]
    strip_tracks rel [dict create n1 $xn pdx $xx rel $W]
}

# -- Row-level bias lines -----------------------------------------------------

proc copal_bias::bias_lines {} {
    variable strips
    variable xout
    variable xana
    set pd [dict get $strips pd]
    set rel [dict get $strips rel]
    set yNb [dict get $pd yNb]
    set yPb [dict get $pd yPb]

    # pull-downs and pull-ups of the pd strip. Where two lines pass one
    # device, one of them lands on a metal1 extension of its drain.
    foreach {role net y ext} [list \
        XPDC vcn  [expr {$yNb + 0.21}] {} \
        XPDB vbb  [expr {$yNb + 0.21}] {} \
        XPDT vbt  [expr {$yNb - 0.35}] [expr {$yNb + 0.1}] \
        XPUD vgpd [expr {$yPb + 0.21}] {} \
        XPUB vgpb [expr {$yPb + 0.72}] [expr {$yPb + 0.3}]] {
        set xd [dict get $pd $role xd]
        if {$ext ne ""} { vm1 $xd $ext $y }
        rowline $net $xd $y
    }

    # iref pull-down, XMR's gate on vbb, XMS's gate on vbt
    set r [dict get $rel XPDI]
    rowline iref [dict get $r xd] [expr {[dict get $rel yNb] + 0.21}]
    set r [dict get $rel XMR]
    set y [expr {[dict get $rel yNb] + 2.5}]
    vm1 [dict get $r xg] [dict get $r yg] $y
    rowline vbb [dict get $r xg] $y
    set r [dict get $rel XMS]
    rowline vbt [dict get $r xg] [dict get $r yg]
}

# metal2 from a device's via to the net's riser
proc copal_bias::rowline {net x y} {
    variable xout
    variable xana
    set xr [dict get [dict merge $xout $xana] $net]
    v1 $x $y
    tap $net $y
    hm2 $y $x $xr
}

# -- Bias diodes --------------------------------------------------------------

proc copal_bias::analog {} {
    variable W
    variable xana
    variable xout

    # vbt diode XMT, six fingers W 4 L 2, gate on top, on the vss rail. Its
    # drains and gate pads meet in a metal1 bar at the vbt port's y.
    set xt 101.53
    set yt 7.22                        ;# diffusion top
    put XMT $xt [expr {$yt - 2.0 + 0.155}]
    set yg [expr {$yt + 0.275}]
    hline li $yg [expr {$xt - 6.725}] [expr {$xt + 6.725}] 0.17
    foreach k {-5 -3 -1 1 3 5} { crect mcon [expr {$xt + $k * 1.145}] $yg 0.17 0.17 }
    rect metal1 [expr {$xt - 6.8}] [expr {$yt + 0.16}] [expr {$xt + 6.8}] [expr {$yt + 0.7}]
    foreach dx {-4.58 0 4.58} { vm1 [expr {$xt + $dx}] [expr {$yt - 0.1}] [expr {$yt + 0.3}] }
    foreach dx {-6.87 -2.29 2.29 6.87} { vm1 [expr {$xt + $dx}] [expr {$yt - 3.9}] 0.6 }
    tapring p [expr {$xt - 7.97}] 0.4 [expr {$xt + 7.97}] [expr {$yt + 1.31}] {b t}
    set yb [expr {$yt + 0.43}]
    v1 [dict get $xana vbt] $yb
    tap vbt $yb
    v1 [expr {$xt + 6.4}] $yb
    hm2 $yb [expr {$xt + 6.24}] $W 0.4

    # vbb diode XMBB (W 16 L 1) and its lvt self-cascode XMBC (W 40, four
    # fingers, L 0.5), gates on top, drains of XMBC and both gates in a bar
    set yd 51.6                        ;# diffusion tops
    set xb 100.0
    set xc 104.5
    put XMBB $xb [expr {$yd - 8.0 + 0.155}]
    put XMBC $xc [expr {$yd - 5.0 + 0.155}]
    set yg [expr {$yd + 0.275}]
    hline li $yg [expr {$xb - 0.5}] [expr {$xb + 0.5}] 0.17
    hline li $yg [expr {$xc - 1.435}] [expr {$xc + 1.435}] 0.17
    foreach x [list $xb [expr {$xc - 1.185}] [expr {$xc - 0.395}] [expr {$xc + 0.395}] \
                   [expr {$xc + 1.185}]] {
        crect mcon $x $yg 0.17 0.17
    }
    rect metal1 [expr {$xb - 0.4}] [expr {$yd + 0.16}] [expr {$xc + 1.4}] [expr {$yd + 0.7}]
    foreach dx {-0.79 0.79} { vm1 [expr {$xc + $dx}] [expr {$yd - 0.1}] [expr {$yd + 0.3}] }
    # vbd: XMBB's drain to XMBC's sources
    set yv [expr {$yd - 3.0}]
    foreach dx {-1.58 0 1.58} { v1 [expr {$xc + $dx}] $yv }
    v1 [expr {$xb - 0.645}] $yv
    hm2 $yv [expr {$xb - 0.805}] [expr {$xc + 1.74}]
    # XMBB's source to the ring
    vm1 [expr {$xb + 0.645}] [expr {$yd - 15.9}] [expr {$yd - 16.6}]
    tapring p 98.0 [expr {$yd - 17.0}] 107.61 [expr {$yd + 1.26}] {b l}
    set yb [expr {$yd + 0.43}]
    tap vbb $yb
    v1 [expr {$xb - 0.2}] $yb
    hm2 $yb [dict get $xana vbb] [expr {$xb - 0.04}]
    v1 [expr {$xc + 1.0}] $yb
    rect metal2 [expr {$xc + 0.84}] [expr {$yb - 0.16}] $W 53.2
    # ring to the vss strap
    variable vssstrap
    hline metal1 [expr {$yd - 16.795}] [lindex $vssstrap 0] 98.2 0.41

    # cascode bias diode XMCB (W 1.26 L 7), gate on top, tied to its drain
    set xm 52.0
    set ym 50.81                       ;# diffusion bottom
    put XMCB $xm [expr {$ym + 0.63 + 0.155}]
    set yg [expr {$ym + 1.26 + 0.275}]
    lipad [expr {$xm + 3.2}] $yg
    rect metal1 [expr {$xm + 3.055}] [expr {$ym + 1.16}] [expr {$xm + 3.76}] \
        [expr {$yg + 0.115}]
    vm1 [expr {$xm - 3.645}] [expr {$ym + 0.1}] 50.2
    tapring p 47.4 50.0 56.6 53.3 {b}
    rect metal1 47.4 49.3 48.4 50.1
    set y [expr {$ym + 0.63}]
    v1 [expr {$xm + 3.645}] $y
    tap vcn $y
    hm2 $y [expr {$xm + 3.645}] [dict get $xout vcn]
}

# -- Ports, rails and outline -------------------------------------------------

proc copal_bias::ports {} {
    variable W
    variable H
    rect metal1 0 0 $W 1.2
    rect metal1 0 [expr {$H - 2.0}] $W $H
    foreach {name y} {pd 3.0 code0 5.0 code1 7.0 code2 9.0 code3 11.0 iref 20.0} {
        portlabel $name metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
    }
    rect metal2 0 19.8 3.0 20.2
    foreach {name y} {vbt 7.65 pdb 33.4 vbb 53.0 rel 55.0} {
        rect metal2 [expr {$W - 1.0}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
        portlabel $name metal2 [expr {$W - 1.0}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    }
    portlabel vss metal1 0 0 $W 1.2 ground
    portlabel vdd metal1 0 [expr {$H - 2.0}] $W $H power
}

proc copal_bias::portlabel {name layer x1 y1 x2 y2 {use signal}} {
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make
    if {$use ne "signal"} {
        magic::port use $use
        magic::port class inout
    }
}

# -- Cell ---------------------------------------------------------------------

proc copal_bias::devices {} {
    variable digital
    make unitT nfet_01v8 1.5 3 1 topc 1 botc 0
    make unitB nfet_01v8 1.5 3 1 topc 0 botc 1
    make cascT nfet_01v8 1.5 0.6 1 topc 1 botc 0
    make cascB nfet_01v8 1.5 0.6 1 topc 0 botc 1
    make punitT pfet_01v8 4 1.5 1 topc 1 botc 0
    make punitB pfet_01v8 4 1.5 1 topc 0 botc 1
    make XMS nfet_01v8 4 2 4 topc 0 botc 1
    make XMT nfet_01v8 4 2 6 topc 1 botc 0
    make XMBB nfet_01v8 16 1 1 topc 1 botc 0
    make XMBC nfet_01v8_lvt 10 0.5 4 topc 1 botc 0
    make XMCB nfet_01v8 1.26 7 1 topc 1 botc 0
    dict for {name spec} $digital {
        foreach col [lindex $spec 4] {
            if {[lindex $col 0] eq "at"} continue
            foreach d $col {
                lassign $d type role w l
                cellfor $type $w $l
            }
        }
    }
}

proc copal_bias_draw {} {
    copal_bias::devices
    copal_buf::start copal_bias
    namespace eval copal_bias {
        unit_array
        pmos_rows
        digital
        bias_lines
        analog
        risers
        ports
        # fixed outline
        select top cell
        bx 0 0 $W $H
        property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
        bx 0 0 0 0
    }
    select clear
}

copal_bias_draw
save copal_bias
gds write copal_bias.gds
quit -noprompt
