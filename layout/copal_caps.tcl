# copal_caps -- integrating capacitors of the COPAL lowpass (cells/copal_caps.spice)
#
# C1 = 4 and C2 = 2 units of sky130_fd_pr__cap_mim_m3_1, 15.65 x 15.65 um each.
# Q rests on C1/C2 = 2, so the ratio is set by unit count and the units are
# matched: one generated unit cell, placed 20 times on one square grid (5.0 um
# between MiM edges in x and y), the 6 active units common-centroid in the middle
# 3 x 2, inside a full ring of 14 dummy units (both plates on vss):
#
#        row 3   D   D   D   D   D      vss strap along the top edge
#        row 2   D   C1  C2  C1  D      top plates -> upper channel (z1, z2)
#                    (b1, b2 channel)   bottom plates of rows 1 and 2 bridged
#        row 1   D   C1  C2  C1  D      top plates -> lower channel (z1, z2)
#        row 0   D   D   D   D   D      vss strap along the bottom edge
#
# Both centroids sit at the array's centre.  Rows 1 and 2 are wired as mirror
# images about the centre line: each active top plate (metal4) leaves by a 1 um
# metal4 stub at its centre to the outer channel; each bottom plate leaves by the
# generator's metal4 strap (via3 to the metal3 plate) to the middle channel.
# Every via3/via2 stack stands in a channel, 1.4 um or more from any MiM (capm.11,
# capm.2b_a), and no wire crosses a plate but its own.  Ports are metal2: z1, z2
# on the left edge (through two metal3 spines beside the dummy column), b1, b2 on
# the right edge, vss along the bottom and top edges.
#
# Use: source this file in a Magic session with the sky130A tech loaded, then
# copal_caps_draw; copal_caps_pins gives the pin table.  The cell copal_caps is
# left loaded; nothing is saved or written here.

namespace eval copal_caps {
    # unit cell (relative to the generated cell's origin, um), read from the
    # generator's output: capm x -8.555..7.095, y -7.825..7.825; top plate
    # metal4 x -8.36..6.90, y -7.63..7.63; bottom plate metal3 x -8.755..8.755,
    # y -8.025..8.025; bottom-plate strap metal4 x 8.255..8.735 (via3 column)
    variable cw   15.65      ;# capm side (w = l)
    variable gap  5.0        ;# capm to capm, x and y: room for a 2-lane channel
    variable pit  20.65      ;# cw + gap
    variable ox   8.555      ;# origin offset from capm lower-left, x
    variable oy   7.825      ;# origin offset from capm lower-left, y
    variable x0   4.1        ;# capm lower-left of column 0 (left spines 0.5..2.5)
    variable y0   3.2        ;# capm lower-left of row 0 (vss strap 0..2.0)
    variable cols 5
    variable rows 4
    variable W    105.0      ;# cell width: column 4's metal3 ends at 104.01
    variable H    84.0       ;# cell height: symmetric about y = 42.0
    variable pad  0.8        ;# via stack pads (metal2..metal4), square
    variable lane 0.4        ;# metal2 lanes: narrow, 1.0 um apart, to keep the
                              # z1-z2 coupling down (0.8 um lanes 0.4 apart gave 12.5 fF)
    # channel lanes (centre y): pads 1.4 um from the capm on both sides
    variable zlo_in  22.05   ;# lower channel, next to row 1: z1
    variable zlo_out 20.65   ;# lower channel, next to row 0: z2
    variable zhi_in  61.95   ;# upper channel, next to row 2: z1
    variable zhi_out 63.35   ;# upper channel, next to row 3: z2
    variable bl_lo   41.3    ;# middle channel: b1 (lanes 0.8 um: b1, b2 are ground)
    variable bl_hi   42.7    ;# middle channel: b2
    variable vss_lo  {0.0 2.0}
    variable vss_hi  {82.0 84.0}
    # C1 C2 C1 in rows 1 and 2, columns 1..3
    variable active {1,1 z1 1,2 z2 1,3 z1 2,1 z1 2,2 z2 2,3 z1}
}

proc copal_caps::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# capm lower-left corner of unit (r, c)
proc copal_caps::cx {c} { variable x0; variable pit; return [expr {$x0 + $c * $pit}] }
proc copal_caps::cy {r} { variable y0; variable pit; return [expr {$y0 + $r * $pit}] }

# via3 at x (on a metal4 line), via2 1.0 um to its right, on one metal3 pad;
# yc is the lane's centre.  The metal2 lane itself is painted by the caller.
proc copal_caps::stack {x yc} {
    variable pad
    set yb [expr {$yc - $pad / 2.0}]
    set yt [expr {$yc + $pad / 2.0}]
    rect m4   [expr {$x - 0.4}] $yb [expr {$x + 0.4}] $yt
    rect via3 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
    rect m3   [expr {$x - 0.4}] $yb [expr {$x + 1.4}] $yt
    rect via2 [expr {$x + 0.8}] [expr {$yc - 0.2}] [expr {$x + 1.2}] [expr {$yc + 0.2}]
    rect m2   [expr {$x + 0.6}] $yb [expr {$x + 1.4}] $yt
}

# metal4 stub (1 um) from the centre of unit (r, c)'s top plate to a stack at yc
proc copal_caps::topstub {r c yc} {
    variable cw
    set xc [expr {[cx $c] + $cw / 2.0}]
    set yp [cy $r]
    if {$yc < $yp} {
        # downwards, from the stack into the plate (plate edge at capm + 0.195)
        rect m4 [expr {$xc - 0.5}] [expr {$yc - 0.4}] [expr {$xc + 0.5}] [expr {$yp + 1.0}]
    } else {
        rect m4 [expr {$xc - 0.5}] [expr {$yp + $cw - 1.0}] [expr {$xc + 0.5}] [expr {$yc + 0.4}]
    }
    stack $xc $yc
}

# metal2 lane centred on yc
proc copal_caps::lane {x1 x2 yc w} {
    rect m2 $x1 [expr {$yc - $w / 2.0}] $x2 [expr {$yc + $w / 2.0}]
}

proc copal_caps::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc copal_caps_draw {} {
    namespace upvar copal_caps cw cw pit pit ox ox oy oy cols cols rows rows \
        W W H H lane lane pad pad zlo_in zlo_in zlo_out zlo_out zhi_in zhi_in \
        zhi_out zhi_out bl_lo bl_lo bl_hi bl_hi vss_lo vss_lo vss_hi vss_hi active active

    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cw]
    load copal_caps
    # a copal_caps already in memory (an earlier call) is cleared first
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    box values 0um 0um 0um 0um

    # 20 units on one grid; names XC1A.. / XC2A.. / XD<r><c>
    set n1 0; set n2 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {[copal_caps::cx $c] + $ox}]
            set y [expr {[copal_caps::cy $r] + $oy}]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $unit child 0 0
            if {[dict exists $active $r,$c]} {
                if {[dict get $active $r,$c] eq "z1"} {
                    identify XC1[string index ABCD $n1]; incr n1
                } else {
                    identify XC2[string index AB $n2]; incr n2
                }
            } else {
                identify XD$r$c
            }
        }
    }

    # dummies: top plate shorted to its own bottom-plate strap (metal4 bar)
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {[dict exists $active $r,$c]} continue
            set x [expr {[copal_caps::cx $c] + $ox}]
            set y [expr {[copal_caps::cy $r] + $oy}]
            copal_caps::rect m4 [expr {$x + 6.5}] [expr {$y - 1.0}] [expr {$x + 8.5}] [expr {$y + 1.0}]
        }
    }
    # dummy columns 0 and 4: straps run the full height, joining the side
    # dummies to rows 0 and 3
    foreach c {0 4} {
        set x [expr {[copal_caps::cx $c] + $ox}]
        copal_caps::rect m4 [expr {$x + 8.255}] [expr {[copal_caps::cy 0] + 7.0}] \
            [expr {$x + 8.735}] [expr {[copal_caps::cy 3] + $cw - 7.0}]
    }
    # rows 0 and 3: each dummy's top plate down / up to the vss straps
    set vb [expr {[lindex $vss_lo 0] + 1.0}]
    set vt [expr {[lindex $vss_hi 0] + 1.0}]
    for {set c 0} {$c < $cols} {incr c} {
        copal_caps::topstub 0 $c $vb
        copal_caps::topstub 3 $c $vt
    }
    copal_caps::rect m2 0 [lindex $vss_lo 0] $W [lindex $vss_lo 1]
    copal_caps::rect m2 0 [lindex $vss_hi 0] $W [lindex $vss_hi 1]

    # active top plates: row 1 down to the lower channel, row 2 up to the upper
    dict for {rc net} $active {
        lassign [split $rc ,] r c
        if {$r == 1} {
            copal_caps::topstub 1 $c [expr {$net eq "z1" ? $zlo_in : $zlo_out}]
        } else {
            copal_caps::topstub 2 $c [expr {$net eq "z1" ? $zhi_in : $zhi_out}]
        }
    }
    # z lanes (metal2) from the stacks to the left spines (metal3, 0.5 um wide,
    # 1.0 um apart; z2 inner, 1.6 um from column 0's capm)
    set xz1 [expr {[copal_caps::cx 3] + $cw / 2.0 + 1.4}]
    set xz2 [expr {[copal_caps::cx 2] + $cw / 2.0 + 1.4}]
    foreach {yin yout} [list $zlo_in $zlo_out $zhi_in $zhi_out] {
        copal_caps::lane 0.5 $xz1 $yin $lane
        copal_caps::lane 2.0 $xz2 $yout $lane
        copal_caps::rect via2 0.6 [expr {$yin - 0.15}] 0.9 [expr {$yin + 0.15}]
        copal_caps::rect via2 2.1 [expr {$yout - 0.15}] 2.4 [expr {$yout + 0.15}]
    }
    copal_caps::rect m3 0.5 [expr {$zlo_in - $lane / 2.0}] 1.0 [expr {$zhi_in + $lane / 2.0}]
    copal_caps::rect m3 2.0 [expr {$zlo_out - $lane / 2.0}] 2.5 [expr {$zhi_out + $lane / 2.0}]
    # the pins' own vias (pins at the left edge, beside the middle channel)
    copal_caps::rect via2 0.6 42.85 0.9 43.15
    copal_caps::rect via2 2.1 40.85 2.4 41.15

    # active bottom plates: strap of rows 1 and 2 bridged across the middle
    # channel, one stack per column onto the b1 / b2 lane
    foreach {c yc} [list 1 $bl_lo 2 $bl_hi 3 $bl_lo] {
        set x [expr {[copal_caps::cx $c] + $ox}]
        copal_caps::rect m4 [expr {$x + 8.255}] [expr {[copal_caps::cy 1] + $cw}] \
            [expr {$x + 8.735}] [copal_caps::cy 2]
        copal_caps::stack [expr {$x + 8.495}] $yc
    }
    set xb1 [expr {[copal_caps::cx 1] + $ox + 8.495 + 0.6}]
    set xb2 [expr {[copal_caps::cx 2] + $ox + 8.495 + 0.6}]
    copal_caps::lane $xb1 $W $bl_lo $pad
    copal_caps::lane $xb2 $W $bl_hi $pad

    # ports
    foreach p [copal_caps_pins] {
        lassign $p name layer x1 y1 x2 y2
        copal_caps::pin $name $layer $x1 $y1 $x2 $y2
    }
    property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
    select clear
    box values 0um 0um 0um 0um
}

# pin table: {name layer x1 y1 x2 y2}, um, in the cell's own coordinates
proc copal_caps_pins {} {
    namespace upvar copal_caps W W bl_lo bl_lo bl_hi bl_hi vss_lo vss_lo vss_hi vss_hi
    return [list \
        [list z1  metal2 0.0 42.6 1.0 43.4] \
        [list z2  metal2 0.0 40.6 2.5 41.4] \
        [list b1  metal2 [expr {$W - 1.5}] [format %.3f [expr {$bl_lo - 0.4}]] $W \
             [format %.3f [expr {$bl_lo + 0.4}]]] \
        [list b2  metal2 [expr {$W - 1.5}] [format %.3f [expr {$bl_hi - 0.4}]] $W \
             [format %.3f [expr {$bl_hi + 0.4}]]] \
        [list vss metal2 0.0 [lindex $vss_lo 0] $W [lindex $vss_lo 1]] \
        [list vss metal2 0.0 [lindex $vss_hi 0] $W [lindex $vss_hi 1]]]
}
