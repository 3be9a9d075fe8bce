# copal_ota.tcl -- layout of COPAL's two OTAs in one Magic cell, copal_otas.
#
# Draws OTA1 (copal_ota nt=9) on the left and OTA2 (copal_ota nt=15) as its
# mirror image on the right, over one shared tail array:
#
#   .subckt copal_otas vdd vss in1 w1 z1 z2 vbt pdb
#   XOTA1 vdd vss in1 z2 z1 vbt pdb copal_ota nt=9
#   XOTA2 vdd vss w1  z2 z2 vbt pdb copal_ota nt=15
#
# Matching (why the cell looks the way it does):
# - Tails: the 9 + 15 unit fingers (W 4 L 2 on vbt) set the filter's Q
#   through gm1/gm2, so they share one 2 x 15 array with dummies at the row
#   ends. Each OTA's units are mirror-symmetric about the centre line, so
#   both sets have their x centroid on it; rows hold 5 + 8 and 4 + 7 units,
#   which puts the two y centroids 0.12 um apart (9 units cannot split
#   evenly over two rows). Both XB1 bias units sit in the same array.
# - Input pairs: 6 + 6 fingers of XM1/XM2 in A B B A A B B A A B B A order
#   with a dummy at each end, inside a p-tap ring (vss), one ring per OTA.
# - Cascodes XC1/XC2 side by side; mirror XM3/XM4 one nf=2 device with a
#   shared source; XB2/XB3 likewise. XF sits in its own n-well on vc.
# Routing: metal1 inside devices, metal2 buses and pins, metal3 for the
# long verticals (tail to pair, bias to mirror) and the pdb line.
#
# Device cells come from the kit's generators (magic::gencell_makecell);
# each is placed by explicit coordinates, wires are explicit rectangles.
# Coordinates are in um. Every proc below that takes an x draws OTA1's
# side with x measured from the cell's centre line (negative = left);
# S = -1 draws the same shape mirrored for OTA2.
#
# Entry points: copal_otas_draw (builds cell copal_otas, lower-left corner
# at 0,0) and copal_otas_pins (pin table). The file loads no rc file, writes
# no GDS and does not quit.

namespace eval copal_otas {
    variable X0 24.2    ;# centre line of the cell (cell 48.4 x 31.0 um)
    variable S  1       ;# +1 OTA1 (left), -1 OTA2 (mirrored)
    variable dev        ;# generated device cells by role
}

proc copal_otas::g5 {v} {
    # snap to the 5 nm grid
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Paint a rectangle, x relative to the centre line and mirrored by S.
proc copal_otas::P {layer x1 y1 x2 y2} {
    variable X0
    variable S
    set a [expr {$X0 + $S * $x1}]
    set b [expr {$X0 + $S * $x2}]
    if {$a > $b} {set t $a; set a $b; set b $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g5 $a]um [g5 $y1]um [g5 $b]um [g5 $y2]um
    paint $layer
}

# Paint a rectangle given by centre and half sizes.
proc copal_otas::C {layer x y hx hy} {
    P $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# via1 centred at (x, y). KLayout wants 0.085 um of metal on two opposite
# sides of the cut: o = v stretches both metals vertically, h horizontally.
proc copal_otas::V1 {x y {o v}} {
    if {$o eq "v"} {set hx 0.13; set hy 0.16} else {set hx 0.16; set hy 0.13}
    C m1 $x $y $hx $hy
    C m2 $x $y $hx $hy
    C via1 $x $y 0.13 0.13
}

# via2 centred at (x, y), metal2 stretched as for V1.
proc copal_otas::V2 {x y {o v}} {
    if {$o eq "v"} {set hx 0.14; set hy 0.185} else {set hx 0.185; set hy 0.14}
    C m2 $x $y $hx $hy
    C m3 $x $y 0.165 0.165
    C via2 $x $y 0.14 0.14
}

# mcon (li to metal1) 0.17 um square at (x, y), over existing li and metal1.
proc copal_otas::MC {x y} {
    C mcon $x $y 0.085 0.085
}

# Place a generated cell with its origin at (x, y).
proc copal_otas::place {cell x y} {
    variable X0
    variable S
    set ax [g5 [expr {$X0 + $S * $x}]]
    set ay [g5 $y]
    box values ${ax}um ${ay}um ${ax}um ${ay}um
    getcell $cell child 0 0
}

# One side of a p-tap guard ring: tap (0.41 wide) with contacts, local
# interconnect and, if m1 is 1, mcons and metal1 over it. horizontal: x1..x2
# at height y (lower edge); vertical: y1..y2 at x (left edge). The contact
# rows stop short of the ends so that crossing sides do not merge cuts.
proc copal_otas::tapside {dir a1 a2 c {m1 1}} {
    if {$dir eq "h"} {
        P psd $a1 $c $a2 [expr {$c + 0.41}]
        P li  $a1 $c $a2 [expr {$c + 0.41}]
        set m [expr {$c + 0.205}]
        set lo [expr {min($a1, $a2) + 0.12}]
        set hi [expr {max($a1, $a2) - 0.12}]
        P psc $lo [expr {$m - 0.085}] $hi [expr {$m + 0.085}]
        if {$m1} {
            P m1 $a1 $c $a2 [expr {$c + 0.41}]
            P mcon $lo [expr {$m - 0.085}] $hi [expr {$m + 0.085}]
        }
    } else {
        P psd $c $a1 [expr {$c + 0.41}] $a2
        P li  $c $a1 [expr {$c + 0.41}] $a2
        set m [expr {$c + 0.205}]
        set lo [expr {min($a1, $a2) + 0.61}]
        set hi [expr {max($a1, $a2) - 0.61}]
        P psc [expr {$m - 0.085}] $lo [expr {$m + 0.085}] $hi
        if {$m1} {
            P m1 $c $a1 [expr {$c + 0.41}] $a2
            P mcon [expr {$m - 0.085}] $lo [expr {$m + 0.085}] $hi
        }
    }
}

# ---------------------------------------------------------------------------
# Device cells (the generator's w is per finger). One-sided gate contacts
# (topc/botc) move the diffusion 0.155 um (nfet) or 0.18 um (pfet) off the
# cell origin; the place calls below correct for it.
proc copal_otas::gen {} {
    variable dev
    set dev [dict create]
    set n  sky130::sky130_fd_pr__nfet_01v8
    set nl sky130::sky130_fd_pr__nfet_01v8_lvt
    set p  sky130::sky130_fd_pr__pfet_01v8
    set pl sky130::sky130_fd_pr__pfet_01v8_lvt
    # input pair finger, W 5 L 0.15: gate contact on top (XM2, dummies) or bottom (XM1)
    dict set dev pt [magic::gencell_makecell $nl w 5 l 0.15 nf 1 guard 0 topc 1 botc 0]
    dict set dev pb [magic::gencell_makecell $nl w 5 l 0.15 nf 1 guard 0 topc 0 botc 1]
    # tail unit, W 4 L 2: gate contact on top (lower row) or bottom (upper row)
    dict set dev tt [magic::gencell_makecell $n w 4 l 2 nf 1 guard 0 topc 1 botc 0]
    dict set dev tb [magic::gencell_makecell $n w 4 l 2 nf 1 guard 0 topc 0 botc 1]
    # cascode, W 10 = 2 x 5, L 0.42, gates on the bottom (vc)
    dict set dev xc [magic::gencell_makecell $nl w 5 l 0.42 nf 2 guard 0 topc 0 botc 1]
    # PMOS with their own n-tap rings (vdd, metal1 on the top side)
    dict set dev mir [magic::gencell_makecell $pl w 2.6 l 0.65 nf 2 guard 1 topc 1 botc 0 viagt 100]
    dict set dev bm  [magic::gencell_makecell $p w 1 l 1 nf 2 guard 1 topc 1 botc 0 viagt 100]
    dict set dev sw  [magic::gencell_makecell $p w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 100]
    # follower in its own n-well; the ring is tied to vc by the source
    dict set dev xf  [magic::gencell_makecell $pl w 2 l 4 nf 1 guard 1 topc 1 botc 0]
}

# ---------------------------------------------------------------------------
# Tail array: two rows of 15 W4/L2 units on vbt, slot pitch 2.9 um.
#   row 1 (upper):  D T2 T1 T2 B1 T2 T1 T2 T1 T2 B2 T2 T1 T2 D
#   row 0 (lower):  D T1 T2 T2 T1 T2 T2 T1 T2 T2 T1 T2 T2 T1 D
# T1 = OTA1's tail (9, drain cs1), T2 = OTA2's (15, cs2), B1/B2 = XB1 of
# OTA1/OTA2 (drain bp), D = dummy (all terminals on vss). Drains face
# outwards (slot k < 0 on the left, k > 0 on the right) so both halves are
# mirror images. Sources go straight to vss (lower row to the bottom strap,
# upper row to the ring's top side); drains to metal2 buses over the rows;
# cs1 and cs2 rise on metal3 at the array's left and right ends.
proc copal_otas::tail {} {
    variable dev
    variable S
    set S 1
    set pt 2.9
    set yc(0) 3.05
    set yc(1) 8.25
    set bus(0,cs1) 2.05
    set bus(0,cs2) 3.85
    set bus(1,cs1) 7.25
    set bus(1,cs2) 8.85
    set row(0) {D T1 T2 T2 T1 T2 T2 T1 T2 T2 T1 T2 T2 T1 D}
    set row(1) {D T2 T1 T2 B1 T2 T1 T2 T1 T2 B2 T2 T1 T2 D}
    foreach r {0 1} {
        set xmin(cs1) 1e9; set xmax(cs1) -1e9
        set xmin(cs2) 1e9; set xmax(cs2) -1e9
        for {set k -7} {$k <= 7} {incr k} {
            set role [lindex $row($r) [expr {$k + 7}]]
            set x [expr {$k * $pt}]
            # lower row: gate contact on top; upper row: on the bottom,
            # except the centre dummy, whose gate contact meets the ring
            if {$r == 0 || ($role eq "D" && $k == 0)} {
                place [dict get $dev tt] $x [expr {$yc($r) + 0.155}]
            } else {
                place [dict get $dev tb] $x [expr {$yc($r) - 0.155}]
            }
            if {$role eq "D"} continue
            if {$k <= 0} {set xd [expr {$x - 1.145}]; set xs [expr {$x + 1.145}]} \
            else         {set xd [expr {$x + 1.145}]; set xs [expr {$x - 1.145}]}
            # source to vss
            if {$r == 0} {
                P m1 [expr {$xs - 0.115}] 0.5 [expr {$xs + 0.115}] 1.1
            } else {
                P m1 [expr {$xs - 0.115}] 10.2 [expr {$xs + 0.115}] 10.6
            }
            if {$role eq "B1" || $role eq "B2"} {
                # XB1 drain: up through the ring on metal2, then metal3 (per OTA)
                V1 $xd 9.85
                P m2 [expr {$xd - 0.13}] 9.69 [expr {$xd + 0.13}] 10.99
                V2 $xd 10.8
                continue
            }
            set net [expr {$role eq "T1" ? "cs1" : "cs2"}]
            V1 $xd $bus($r,$net)
            set xmin($net) [expr {min($xmin($net), $xd)}]
            set xmax($net) [expr {max($xmax($net), $xd)}]
        }
        # buses: cs1 runs to the left end, cs2 to the right end
        P m2 -23.4 [expr {$bus($r,cs1) - 0.3}] [expr {$xmax(cs1) + 0.2}] [expr {$bus($r,cs1) + 0.3}]
        P m2 [expr {$xmin(cs2) - 0.2}] [expr {$bus($r,cs2) - 0.3}] 23.4 [expr {$bus($r,cs2) + 0.3}]
        V2 -23.2 $bus($r,cs1)
        V2 23.2 $bus($r,cs2)
    }
    # dummies: at each array end, both rows' stripes and gate contacts
    # joined across the gap between the rows and to the ring's side (kept
    # under 3 um wide: wider metal1 needs 0.28 um spacing)
    foreach sx {-1 1} {
        set S $sx
        P m1 -21.56 4.9 -19.04 6.4
        P m1 -21.8 1.05 -21.33 10.25
    }
    set S 1
    # vbt: one metal1 strap over both rows' gate contacts, out on metal2 to the left edge
    P m1 -18.38 5.21 18.38 6.09
    V1 -18.0 5.65
    P m2 -24.2 5.49 -17.87 5.81
    # p-tap ring: bottom side under the vss strap, top side shared with the pairs' rings
    tapside h -22.36 22.36 0.3
    tapside h -22.36 22.36 10.95
    tapside v 0.3 11.36 -22.36
    tapside v 0.3 11.36 21.95
    P m1 -24.2 0 24.2 0.85
    P m1 -22.5 10.45 22.5 11.6
    P m1 -22.5 0 -21.8 11.6
    P m1 21.8 0 22.5 11.6
    # metal3 links from the tail buses to the pairs' common sources
    P m3 -23.35 1.885 -23.05 13.665
    P m3 23.05 3.685 23.35 13.665
}

# ---------------------------------------------------------------------------
# One OTA, drawn for OTA1 (left half, s = 1) and mirrored for OTA2
# (s = -1); the wiring is the same, only the nets at the edges differ
# (p input in1/w1, output z1/z2). Pair row (x = i - 18.5, i = 0..13):
#   D A B B A A B B A A B B A D      A = XM1 (gate p, drain a1)
#                                    B = XM2 (gate n = z2, drain a2)
proc copal_otas::ota {s} {
    variable dev
    variable S
    set S $s
    set yp 14.9
    # --- input pair
    set order {D A B B A A B B A A B B A D}
    for {set i 0} {$i < 14} {incr i} {
        set role [lindex $order $i]
        set x [expr {$i - 18.5}]
        if {$role eq "A"} {
            place [dict get $dev pb] $x [expr {$yp - 0.155}]
        } else {
            place [dict get $dev pt] $x [expr {$yp + 0.155}]
        }
        if {$role eq "D"} continue
        # drains face the ends of the row: left half drain left, right half drain right
        if {$i < 7} {set xd [expr {$x - 0.22}]; set xs [expr {$x + 0.22}]} \
        else        {set xd [expr {$x + 0.22}]; set xs [expr {$x - 0.22}]}
        V1 $xs 13.5
        if {$role eq "A"} {V1 $xd 14.9} else {V1 $xd 16.3}
    }
    P m2 -23.4 13.2 -6.59 13.8        ;# cs
    P m2 -17.85 14.6 -6.15 15.2       ;# a1
    P m2 -16.85 16.0 -7.15 16.6       ;# a2
    V2 -23.2 13.5
    # gates: p along the bottom, n (z2) along the top
    P m1 -17.645 11.92 -6.355 12.24
    P m1 -16.645 17.56 -7.355 17.88
    V1 -17.5 12.08
    P m2 -24.2 11.92 -17.37 12.24     ;# p input pin (in1 / w1)
    V1 -7.5 17.72                     ;# n input to the z2 link
    # dummies to the ring
    P m1 -19.1 12.4 -18.165 17.79
    P m1 -5.835 12.4 -4.9 17.79
    # p-tap ring around the pair (bottom side is the tail ring's top side)
    tapside h -19.63 -4.37 18.2
    tapside v 10.95 18.61 -19.63
    tapside v 10.95 18.61 -4.78
    P m1 -19.75 18.1 -4.25 18.71
    P m1 -19.75 10.45 -19.1 18.71
    P m1 -4.9 10.45 -4.25 18.71

    # --- cascodes (XC1 at -17, XC2 at -14.2), gates vc on the bottom
    set yd 21.9
    place [dict get $dev xc] -17.0 [expr {$yd - 0.155}]
    place [dict get $dev xc] -14.2 [expr {$yd - 0.155}]
    # vc strap over both cascodes' gate contacts, on to XF's source
    P m1 -17.545 18.92 -11.53 19.24
    # a1 up from the pair's first A finger to XC1's outer diffusions
    P m2 -17.85 14.74 -17.59 20.06
    V1 -17.71 19.9
    V1 -16.29 19.9
    P m2 -17.85 19.74 -16.16 20.06
    # a2 up from the a2 bus to XC2's outer diffusions
    P m2 -15.04 16.3 -14.78 20.06
    V1 -14.91 19.9
    V1 -13.49 19.9
    P m2 -15.04 19.74 -13.36 20.06
    # p-tap ring around the cascodes (bottom side shared with the pair's ring);
    # top side without metal1 so the drains can cross it
    tapside h -19.63 -4.37 24.85 0
    tapside v 18.2 25.26 -19.63
    tapside v 18.2 25.26 -4.78
    P m1 -19.75 18.1 -19.1 25.26
    P m1 -4.9 18.1 -4.25 25.26

    # --- follower XF (own n-well on vc): source left, drain right, gate cs on top
    set of 21.9
    place [dict get $dev xf] -9.5 $of
    P m1 -11.76 18.92 -11.53 20.8      ;# source down to the vc strap
    MC -11.645 20.245                  ;# ... and to the ring (bulk = vc)
    P m1 -7.47 18.6 -7.24 20.8         ;# drain to the pair ring's top side (vss)
    V1 -8.0 23.04
    V2 -8.0 23.04
    P m3 -8.15 13.335 -7.85 23.205     ;# cs from the pair's source bus
    V2 -8.0 13.5

    # --- PMOS row (n-wells merged by the caller), ring tops on the vdd strap
    set om 27.82
    set ob 28.62
    set os 28.91
    place [dict get $dev sw]  -18.4 $os
    place [dict get $dev mir] -15.6 $om
    place [dict get $dev bm]  -11.51 $ob
    place [dict get $dev sw]  -8.3 $os
    # mirror: gate strap and diode (left drain g), source to vdd on metal2
    P m1 -16.655 29.145 -14.825 29.375
    P m1 -16.655 28.9 -16.375 29.375
    V1 -15.6 28.6
    P m2 -15.73 28.44 -15.47 30.16
    V1 -15.6 30.0
    # g: XC1 drain up to the mirror's left drain, XSW drain across to it
    P m1 -17.115 24.3 -16.885 25.7
    P m1 -17.115 25.4 -16.425 25.7
    P m1 -16.655 25.4 -16.425 26.4
    P m1 -18.295 28.0 -16.425 28.3
    P m1 -18.295 28.0 -18.065 28.6
    # z: XC2 drain up to the mirror's right drain; out on metal2 towards the centre
    P m1 -14.315 24.3 -14.085 25.7
    P m1 -14.775 25.4 -14.085 25.7
    P m1 -14.79 25.4 -14.53 26.4
    V1 -14.66 25.9
    P m2 -14.79 25.74 -2.87 26.06
    P m2 -3.13 25.74 -2.87 31.0        ;# z pin on the top edge
    # bias mirror XB2/XB3: gate strap and diode (right drain bp), left drain vc down
    P m1 -12.635 29.145 -10.105 29.375
    P m1 -10.385 28.9 -10.105 29.375
    P m1 -12.915 18.92 -12.685 28.0
    V1 -11.51 28.6
    P m2 -11.64 28.44 -11.38 30.16
    V1 -11.51 30.0
    # bp: XSW2 drain to XB2, and XB1 (tail array) up on metal3
    P m1 -10.335 27.98 -8.405 28.32
    P m1 -8.635 27.98 -8.405 28.6
    V1 -9.8 28.15
    V2 -9.8 28.15
    P m3 -10.01 10.635 -9.635 28.315
    # XSW and XSW2: sources to their n-tap rings (vdd), gates up to the pdb line
    P m1 -18.735 27.9 -18.505 28.6
    MC -18.62 28.045
    P m1 -8.195 27.9 -7.965 28.6
    MC -8.08 28.045
    foreach x {-18.4 -8.3} {
        V1 $x 29.26 h
        P m2 [expr {$x - 0.13}] 29.13 [expr {$x + 0.13}] 30.55
        V2 $x 30.4
    }
}

# ---------------------------------------------------------------------------
proc copal_otas_draw {} {
    copal_otas::gen
    load copal_otas
    # start from an empty cell
    box values -100um -100um 200um 200um
    select area
    delete
    select clear
    copal_otas::tail
    copal_otas::ota 1
    copal_otas::ota -1
    set copal_otas::S 1
    # n inputs of both pairs and OTA2's output: one z2 net
    copal_otas::P m2 -7.63 17.56 7.63 17.88
    copal_otas::P m2 2.87 17.56 3.13 31.0
    # one n-well under both PMOS rows
    copal_otas::P nwell -19.455 25.6 19.455 30.04
    # vdd strap, pdb line (metal3) with its pin stub on the left edge
    copal_otas::P m1 -24.2 29.66 24.2 31.0
    copal_otas::P m3 -23.365 30.2 18.565 30.6
    copal_otas::V2 -23.2 30.4
    copal_otas::P m2 -24.2 30.26 -23.2 30.54
    # pins
    foreach pin [copal_otas_pins] {
        lassign $pin name layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make
        if {$name eq "vdd"} {port use power; port class inout}
        if {$name eq "vss"} {port use ground; port class inout}
    }
    box values 0um 0um 0um 0um
}

# Pin table: {name layer x1 y1 x2 y2}, um, cell coordinates.
proc copal_otas_pins {} {
    return {
        {vss   metal1  0.0   0.0   48.4  0.85}
        {vdd   metal1  0.0   29.66 48.4  31.0}
        {vbt   metal2  0.0   5.49  1.0   5.81}
        {in1   metal2  0.0   11.92 1.0   12.24}
        {pdb   metal2  0.0   30.26 1.0   30.54}
        {w1    metal2  47.4  11.92 48.4  12.24}
        {z1    metal2  21.07 30.0  21.33 31.0}
        {z2    metal2  27.07 30.0  27.33 31.0}
    }
}
