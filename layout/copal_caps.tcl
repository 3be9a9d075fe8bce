# =============================================================================
# copal_caps.tcl
# C1 and C2 in a ring of dummy MIM units
# =============================================================================

namespace eval copal_caps {
    # unit cell about the generated cell's origin (um), read from the
    # generator's output: capm x -8.555..7.095, y -7.825..7.825, top plate
    # metal4 x -8.36..6.90, y -7.63..7.63, bottom plate metal3 x -8.755..8.755,
    # y -8.025..8.025, bottom-plate strap metal4 x 8.255..8.735
    variable cw   15.65      ;# capm side (w = l)
    variable gap  5.0        ;# capm to capm, room for two lanes
    variable pit  20.65      ;# cw + gap
    variable ox   8.555      ;# origin offset from capm lower-left, x
    variable oy   7.825      ;# origin offset from capm lower-left, y
    variable x0   4.1        ;# capm lower-left of column 0
    variable y0   3.2        ;# capm lower-left of row 0
    variable cols 5
    variable rows 4
    variable W    105.0      ;# cell width
    variable H    84.0       ;# cell height
    variable pad  0.8        ;# via stack pads, square
    # The z lanes are narrow and 1.0 um apart to keep z1 - z2 coupling down.
    variable lane 0.4
    # Lane centres keep every via stack 1.4 um or more from any MIM (capm.11,
    # capm.2b_a).
    variable zlo_in  22.05   ;# z1, lower channel
    variable zlo_out 20.65   ;# z2, lower channel
    variable zhi_in  61.95   ;# z1, upper channel
    variable zhi_out 63.35   ;# z2, upper channel
    variable bl_lo   41.3    ;# b1, middle channel
    variable bl_hi   42.7    ;# b2, middle channel
    variable vss_lo  {0.0 2.0}
    variable vss_hi  {82.0 84.0}
    # C1 C2 C1 in rows 1 and 2
    variable active {1,1 z1 1,2 z2 1,3 z1 2,1 z1 2,2 z2 2,3 z1}
}

# -- Drawing helpers ----------------------------------------------------------

proc copal_caps::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# capm lower-left corner of unit (r, c)
proc copal_caps::cx {c} { variable x0; variable pit; return [expr {$x0 + $c * $pit}] }
proc copal_caps::cy {r} { variable y0; variable pit; return [expr {$y0 + $r * $pit}] }

# via3 on a metal4 line, via2 1.0 um to its right, one metal3 pad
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

# metal4 stub from a top plate's centre to a stack
proc copal_caps::topstub {r c yc} {
    variable cw
    set xc [expr {[cx $c] + $cw / 2.0}]
    set yp [cy $r]
    if {$yc < $yp} {
        # plate edge at capm + 0.195
        rect m4 [expr {$xc - 0.5}] [expr {$yc - 0.4}] [expr {$xc + 0.5}] [expr {$yp + 1.0}]
    } else {
        rect m4 [expr {$xc - 0.5}] [expr {$yp + $cw - 1.0}] [expr {$xc + 0.5}] [expr {$yc + 0.4}]
    }
    stack $xc $yc
}

# metal2 lane
proc copal_caps::lane {x1 x2 yc w} {
    rect m2 $x1 [expr {$yc - $w / 2.0}] $x2 [expr {$yc + $w / 2.0}]
}

proc copal_caps::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# -- Array --------------------------------------------------------------------

proc copal_caps_draw {} {
    namespace upvar copal_caps cw cw pit pit ox ox oy oy cols cols rows rows \
        W W H H lane lane pad pad zlo_in zlo_in zlo_out zlo_out zhi_in zhi_in \
        zhi_out zhi_out bl_lo bl_lo bl_hi bl_hi vss_lo vss_lo vss_hi vss_hi active active

    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cw]
    load copal_caps
    # clear an earlier drawing
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    box values 0um 0um 0um 0um

    # 20 units on one grid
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

    # dummies: top plate to its own bottom-plate strap
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {[dict exists $active $r,$c]} continue
            set x [expr {[copal_caps::cx $c] + $ox}]
            set y [expr {[copal_caps::cy $r] + $oy}]
            copal_caps::rect m4 [expr {$x + 6.5}] [expr {$y - 1.0}] [expr {$x + 8.5}] [expr {$y + 1.0}]
        }
    }
    # full-height straps in columns 0 and 4
    foreach c {0 4} {
        set x [expr {[copal_caps::cx $c] + $ox}]
        copal_caps::rect m4 [expr {$x + 8.255}] [expr {[copal_caps::cy 0] + 7.0}] \
            [expr {$x + 8.735}] [expr {[copal_caps::cy 3] + $cw - 7.0}]
    }
    # rows 0 and 3 to the vss straps
    set vb [expr {[lindex $vss_lo 0] + 1.0}]
    set vt [expr {[lindex $vss_hi 0] + 1.0}]
    for {set c 0} {$c < $cols} {incr c} {
        copal_caps::topstub 0 $c $vb
        copal_caps::topstub 3 $c $vt
    }
    copal_caps::rect m2 0 [lindex $vss_lo 0] $W [lindex $vss_lo 1]
    copal_caps::rect m2 0 [lindex $vss_hi 0] $W [lindex $vss_hi 1]

    # active top plates to the outer channels
    dict for {rc net} $active {
        lassign [split $rc ,] r c
        if {$r == 1} {
            copal_caps::topstub 1 $c [expr {$net eq "z1" ? $zlo_in : $zlo_out}]
        } else {
            copal_caps::topstub 2 $c [expr {$net eq "z1" ? $zhi_in : $zhi_out}]
        }
    }
    # z lanes to the left spines, z2 inner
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
    # the pins' own vias
    copal_caps::rect via2 0.6 42.85 0.9 43.15
    copal_caps::rect via2 2.1 40.85 2.4 41.15

    # active bottom plates across the middle channel to b1 and b2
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

# -- Pins ---------------------------------------------------------------------

# pin table {name layer x1 y1 x2 y2}, um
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
