# =============================================================================
# copal_ota.tcl
# OTA1 and OTA2 over one shared tail array
# =============================================================================

# Coordinates are in um, x measured from the cell's centre line. Each proc
# draws OTA1's side, and S = -1 mirrors the same shape into OTA2's side.

namespace eval copal_otas {
    variable X0 25.65   ;# centre line of the cell (cell 51.3 x 32.0 um)
    variable S  1       ;# +1 OTA1 (left), -1 OTA2 (mirrored)
    variable dev        ;# generated device cells by role
}

# -- Drawing helpers ----------------------------------------------------------

proc copal_otas::g5 {v} {
    # 5 nm grid
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# rectangle, mirrored by S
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

# rectangle from centre and half sizes
proc copal_otas::C {layer x y hx hy} {
    P $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# via1 at (x, y). KLayout wants 0.085 um of metal on two opposite sides of
# the cut, so o = v stretches both metals vertically and o = h horizontally.
proc copal_otas::V1 {x y {o v}} {
    if {$o eq "v"} {set hx 0.13; set hy 0.16} else {set hx 0.16; set hy 0.13}
    C m1 $x $y $hx $hy
    C m2 $x $y $hx $hy
    C via1 $x $y 0.13 0.13
}

# via2 at (x, y), stretched as for V1
proc copal_otas::V2 {x y {o v}} {
    if {$o eq "v"} {set hx 0.14; set hy 0.185} else {set hx 0.185; set hy 0.14}
    C m2 $x $y $hx $hy
    C m3 $x $y 0.165 0.165
    C via2 $x $y 0.14 0.14
}

# mcon at (x, y)
proc copal_otas::MC {x y} {
    C mcon $x $y 0.085 0.085
}

# generated cell, origin at (x, y)
proc copal_otas::place {cell x y} {
    variable X0
    variable S
    set ax [g5 [expr {$X0 + $S * $x}]]
    set ay [g5 $y]
    box values ${ax}um ${ay}um ${ax}um ${ay}um
    getcell $cell child 0 0
}

# one side of a p-tap ring, horizontal or vertical, metal1 optional. The
# contact rows stop short of the ends so that crossing sides do not merge cuts.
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

# -- Device cells -------------------------------------------------------------

# The generator's w is per finger. A one-sided gate contact moves the diffusion
# 0.155 um (nfet) or 0.18 um (pfet) off the cell origin, and every place call
# corrects for it.
proc copal_otas::gen {} {
    variable dev
    set dev [dict create]
    set n  sky130::sky130_fd_pr__nfet_01v8
    set nl sky130::sky130_fd_pr__nfet_01v8_lvt
    set p  sky130::sky130_fd_pr__pfet_01v8
    set pl sky130::sky130_fd_pr__pfet_01v8_lvt
    # input pair fingers, W 5 and 6, L 0.2
    foreach w {5 6} {
        dict set dev pt$w [magic::gencell_makecell $nl w $w l 0.2 nf 1 guard 0 topc 1 botc 0]
        dict set dev pb$w [magic::gencell_makecell $nl w $w l 0.2 nf 1 guard 0 topc 0 botc 1]
    }
    # tail unit, W 4 L 2
    dict set dev tt [magic::gencell_makecell $n w 4 l 2 nf 1 guard 0 topc 1 botc 0]
    dict set dev tb [magic::gencell_makecell $n w 4 l 2 nf 1 guard 0 topc 0 botc 1]
    # cascode, 2 x W 5, L 0.42
    dict set dev xc [magic::gencell_makecell $nl w 5 l 0.42 nf 2 guard 0 topc 0 botc 1]
    # PMOS in n-tap rings
    dict set dev mir [magic::gencell_makecell $pl w 2.6 l 0.65 nf 2 guard 1 topc 1 botc 0 viagt 100]
    dict set dev bm  [magic::gencell_makecell $p w 2 l 1 nf 2 guard 1 topc 1 botc 0 viagt 100]
    dict set dev sw  [magic::gencell_makecell $p w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagt 100]
    # cascode bias diode
    dict set dev xn  [magic::gencell_makecell $nl w 0.42 l 3 nf 1 guard 0 topc 1 botc 0]
}

# -- Tail array ---------------------------------------------------------------

# T1 and T2 are OTA1's and OTA2's tail units, B1 and B2 their XB1 bias units
# and D a dummy. The rows hold 16 and 15 slots, the lower one offset by half a
# pitch, so that both OTAs' unit sets are mirror-symmetric about the centre
# line and share their x centroid. Drains face outwards, mirroring the halves.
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
    set row(0) {D T1 T2 T2 T1 T2 T1 T2 T2 T1 T2 T1 T2 T2 T1 D}
    set row(1) {D T2 T1 T2 B1 T1 T2 T1 T2 T1 B2 T2 T1 T2 D}
    foreach r {0 1} {
        set xmin(cs1) 1e9; set xmax(cs1) -1e9
        set xmin(cs2) 1e9; set xmax(cs2) -1e9
        set n [llength $row($r)]
        for {set i 0} {$i < $n} {incr i} {
            set role [lindex $row($r) $i]
            set x [expr {($i - ($n - 1) / 2.0) * $pt}]
            # gate contact towards the other row
            if {$r == 0} {
                place [dict get $dev tt] $x [expr {$yc($r) + 0.155}]
            } else {
                place [dict get $dev tb] $x [expr {$yc($r) - 0.155}]
            }
            if {$role eq "D"} continue
            if {$x <= 0} {set xd [expr {$x - 1.145}]; set xs [expr {$x + 1.145}]} \
            else         {set xd [expr {$x + 1.145}]; set xs [expr {$x - 1.145}]}
            # source to vss
            if {$r == 0} {
                P m1 [expr {$xs - 0.115}] 0.5 [expr {$xs + 0.115}] 1.1
            } else {
                P m1 [expr {$xs - 0.115}] 10.2 [expr {$xs + 0.115}] 10.6
            }
            if {$role eq "B1" || $role eq "B2"} {
                # XB1 drain up to metal3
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
        # cs1 bus to the left, cs2 to the right
        P m2 -23.4 [expr {$bus($r,cs1) - 0.3}] [expr {$xmax(cs1) + 0.2}] [expr {$bus($r,cs1) + 0.3}]
        P m2 [expr {$xmin(cs2) - 0.2}] [expr {$bus($r,cs2) - 0.3}] 23.4 [expr {$bus($r,cs2) + 0.3}]
        V2 -23.2 $bus($r,cs1)
        V2 23.2 $bus($r,cs2)
    }
    # end dummies to the ring. These straps stay under 3 um wide, because wider
    # metal1 needs 0.28 um spacing.
    foreach sx {-1 1} {
        set S $sx
        P m1 -23.25 1.05 -22.78 5.65
        P m1 -23.25 4.9 -20.35 6.4
        P m1 -21.56 5.65 -19.04 6.4
    }
    set S 1
    # vbt strap, out to the left edge
    P m1 -18.38 5.21 18.38 6.09
    P m1 -19.83 5.21 19.83 5.44
    V1 -18.0 5.65
    P m2 -25.65 5.49 -17.87 5.81
    # p-tap ring around the array
    tapside h -23.81 23.81 0.3
    tapside h -23.81 23.81 10.95
    tapside v 0.3 11.36 -23.81
    tapside v 0.3 11.36 23.4
    P m1 -25.65 0 25.65 0.85
    P m1 -23.95 10.45 23.95 11.6
    P m1 -23.95 0 -23.25 11.6
    P m1 23.25 0 23.95 11.6
    # tail buses up to the pairs
    P m3 -23.35 1.885 -23.05 13.665
    P m3 23.05 3.685 23.35 13.665
}

# -- One OTA ------------------------------------------------------------------

# s = 1 draws OTA1 and s = -1 mirrors it into OTA2. In the pair row, A is XM1
# (gate p, drain a1) and B is XM2 (gate n, drain a2).
proc copal_otas::ota {s} {
    variable dev
    variable S
    set S $s
    set wf [expr {$s > 0 ? 5 : 6}]
    set yp [expr {12.4 + $wf / 2.0}]
    set yt [expr {12.4 + $wf + 0.275}]  ;# top gate contacts (n, dummies)

    # -- Input pair -----------------------------------------------------------
    set order {D A B B A A B B A A B B A A B B A D}
    for {set i 0} {$i < 18} {incr i} {
        set role [lindex $order $i]
        set x [expr {-21.205 + 1.05 * $i}]
        if {$role eq "A"} {
            place [dict get $dev pb$wf] $x [expr {$yp - 0.155}]
        } else {
            place [dict get $dev pt$wf] $x [expr {$yp + 0.155}]
        }
        if {$role eq "D"} continue
        # drains towards the row ends
        if {$i < 9} {set xd [expr {$x - 0.245}]; set xs [expr {$x + 0.245}]} \
        else        {set xd [expr {$x + 0.245}]; set xs [expr {$x - 0.245}]}
        V1 $xs 13.5
        if {$role eq "A"} {V1 $xd 14.9} else {V1 $xd 16.3}
    }
    P m2 -23.4 13.2 -4.52 13.8        ;# cs
    P m2 -20.53 14.6 -4.03 15.2       ;# a1
    P m2 -19.48 16.0 -5.08 16.6       ;# a2
    V2 -23.2 13.5
    # p gates below, n gates above
    P m1 -20.3 11.92 -4.26 12.24
    P m1 -19.25 [expr {$yt - 0.115}] -5.31 [expr {$yt + 0.205}]
    V1 -20.155 12.08
    P m2 -25.65 11.92 -20.025 12.24   ;# p input pin (in1 / w1)
    V1 -5.455 [expr {$yt + 0.045}]    ;# n input to the z2 link
    # dummies to the ring
    P m1 -21.8 12.4 -20.845 [expr {$yt + 0.115}]
    P m1 -3.715 12.4 -2.73 [expr {$yt + 0.115}]
    # p-tap ring around the pair
    tapside h -22.36 -2.2 19.2
    tapside v 10.95 19.61 -22.36
    tapside v 10.95 19.61 -2.61
    P m1 -22.5 19.1 -2.08 19.71
    P m1 -22.5 10.45 -21.8 19.71
    P m1 -2.73 10.45 -2.08 19.71

    # -- Cascodes -------------------------------------------------------------
    set yd 22.9
    place [dict get $dev xc] -17.0 [expr {$yd - 0.155}]
    place [dict get $dev xc] -14.2 [expr {$yd - 0.155}]
    # vc strap on to XN
    P m1 -17.545 19.92 -11.175 20.24
    # a1 up to XC1
    P m2 -20.53 14.74 -20.27 21.06
    V1 -17.71 20.9
    V1 -16.29 20.9
    P m2 -20.53 20.74 -16.16 21.06
    # a2 up to XC2
    P m2 -15.04 16.3 -14.78 21.06
    V1 -14.91 20.9
    V1 -13.49 20.9
    P m2 -15.04 20.74 -13.36 21.06
    # XN diode, source on cs
    place [dict get $dev xn] -9.645 21.5
    P m1 -11.405 19.92 -11.175 21.555
    P m1 -11.405 21.135 -11.125 21.945
    V1 -8.0 21.345
    V2 -8.0 21.345
    P m3 -8.15 13.335 -7.85 21.53
    V2 -8.0 13.5
    # p-tap ring around the cascodes. Its top side has no metal1, so that the
    # drains can cross it.
    tapside h -22.36 -2.2 25.85 0
    tapside v 19.2 26.26 -22.36
    tapside v 19.2 26.26 -2.61
    P m1 -22.5 19.1 -21.8 26.26
    P m1 -2.73 19.1 -2.08 26.26

    # -- PMOS row -------------------------------------------------------------
    # n-wells merged in copal_otas_draw
    set om 28.82
    set ob 29.12
    set os 29.91
    place [dict get $dev sw]  -18.4 $os
    place [dict get $dev mir] -15.6 $om
    place [dict get $dev bm]  -11.51 $ob
    place [dict get $dev sw]  -8.3 $os
    # mirror: gate strap and diode on g
    P m1 -16.655 30.145 -14.825 30.375
    P m1 -16.655 29.9 -16.375 30.375
    V1 -15.6 29.6
    P m2 -15.73 29.44 -15.47 31.16
    V1 -15.6 31.0
    # g: XC1 and XSW drains
    P m1 -17.115 25.3 -16.885 26.7
    P m1 -17.115 26.4 -16.425 26.7
    P m1 -16.655 26.4 -16.425 27.4
    P m1 -18.295 29.0 -16.425 29.3
    P m1 -18.295 29.0 -18.065 29.6
    # z: XC2 drain, out towards the centre
    P m1 -14.315 25.3 -14.085 26.7
    P m1 -14.775 26.4 -14.085 26.7
    P m1 -14.79 26.4 -14.53 27.4
    V1 -14.66 26.9
    P m2 -14.79 26.74 -2.87 27.06
    P m2 -3.13 26.74 -2.87 32.0        ;# z pin on the top edge
    # bias mirror XB2/XB3, diode on bp
    P m1 -12.635 30.145 -10.105 30.375
    P m1 -10.385 29.9 -10.105 30.375
    P m1 -12.915 19.92 -12.685 29.0
    V1 -11.51 29.6
    P m2 -11.64 29.44 -11.38 31.16
    V1 -11.51 31.0
    # bp: XSW2 and XB1 drains
    P m1 -10.335 28.98 -8.405 29.32
    P m1 -8.635 28.98 -8.405 29.6
    V1 -9.8 29.15
    V2 -9.8 29.15
    P m3 -10.01 10.635 -9.635 29.315
    # XSW and XSW2 to vdd and pdb
    P m1 -18.735 28.9 -18.505 29.6
    MC -18.62 29.045
    P m1 -8.195 28.9 -7.965 29.6
    MC -8.08 29.045
    foreach x {-18.4 -8.3} {
        V1 $x 30.26 h
        P m2 [expr {$x - 0.13}] 30.13 [expr {$x + 0.13}] 31.55
        V2 $x 31.4
    }
}

# -- Cell and pins ------------------------------------------------------------

proc copal_otas_draw {} {
    copal_otas::gen
    load copal_otas
    # start empty
    box values -100um -100um 200um 200um
    select area
    delete
    select clear
    copal_otas::tail
    copal_otas::ota 1
    copal_otas::ota -1
    set copal_otas::S 1
    # z2: both n inputs and OTA2's output
    copal_otas::P m2 -5.585 17.56 3.13 17.88
    copal_otas::P m2 2.87 17.56 3.13 32.0
    copal_otas::P m2 2.87 18.56 5.585 18.88
    # one n-well under both PMOS rows
    copal_otas::P nwell -19.455 26.6 19.455 31.04
    # vdd strap, pdb line and its pin stub
    copal_otas::P m1 -25.65 30.66 25.65 32.0
    copal_otas::P m3 -23.365 31.2 18.565 31.6
    copal_otas::V2 -23.2 31.4
    copal_otas::P m2 -25.65 31.26 -23.2 31.54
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

# pin table {name layer x1 y1 x2 y2}, um
proc copal_otas_pins {} {
    return {
        {vss   metal1  0.0   0.0   51.3  0.85}
        {vdd   metal1  0.0   30.66 51.3  32.0}
        {vbt   metal2  0.0   5.49  1.0   5.81}
        {in1   metal2  0.0   11.92 1.0   12.24}
        {pdb   metal2  0.0   31.26 1.0   31.54}
        {w1    metal2  50.3  11.92 51.3  12.24}
        {z1    metal2  22.52 31.0  22.78 32.0}
        {z2    metal2  28.52 31.0  28.78 32.0}
    }
}
