# copal_core.tcl -- the drawn COPAL core (cells/copal_core.spice), headless Magic.
#
# `make layout` runs it in build/layout with the kit's magicrc and it writes
# copal_core.gds there. It sources one file a block, each drawn over the kit's
# device generators with the matching that block needs:
#   copal_ota.tcl   copal_otas: OTA1 and OTA2, pairs common-centroid (ABBA, end
#                   dummies, guard rings), the 11 : 14 tails interleaved in one array
#   copal_buf.tcl   copal_buf (BUF1), copal_drv (DRV): pairs common-centroid;
#                   copal_clamps: the power-down transmission gates
#   copal_caps.tcl  copal_caps: C1 = 4 and C2 = 2 MIM units common-centroid in a
#                   ring of dummy units
# then places the blocks and the feed-forward MIM XCD by explicit coordinates and
# wires them by explicit rectangles and vias (no router).
#
# Floorplan (um; x right, y up), every block's lower-left corner at y = 2:
#
#   y 86 +-------------------------------------------------------+---------------+
#        |  ports w1 fb1 fb2 out leave upward (metal3)     [XCD] |               |
#   y 55 |  rel, vbb, pdb, in1, w1, z1, z2 tracks (metal2)       |   copal_caps  |
#   y 43 |  ---------------- vdd rail (metal1) ----------------- |  z1, z2 pins  |
#   y 40 |                                                       |  on its left  |
#        |  [copal_otas] | [copal_buf] | [copal_drv] | [clamps]  |  b1, b2 on    |
#   y  2 |  vertical metal3 in the 10 um gaps between them       |  its right    |
#   y  0 +--------------- vss rail (metal1 + metal2) ------------+---------------+
#        x 0            57.3          93.7         150.7   173.9  179.15       284.15
#
# Tracks run in metal2, verticals in metal3 (never over a block or the capacitors),
# joined by via2. z1 and z2 are the two 1 to 2 pF high-impedance nodes: each is one
# metal3 riser from its OTA pin to its own track, which runs straight into its
# capacitor pin. Ports: vdd, vss, in1, vbt, pdb, vbb, rel on the left edge; in2, in3
# (the capacitors' bottom plates) on the right; w1, fb1, fb2, out on the top edge.

set here [file dirname [file normalize [info script]]]
source [file join $here copal_ota.tcl]
source [file join $here copal_buf.tcl]
source [file join $here copal_caps.tcl]

namespace eval core {
    # block origins (lower-left corners), um
    variable at [dict create \
        copal_otas   {6.0 2.0} \
        copal_buf    {67.3 2.0} \
        copal_drv    {103.72 2.0} \
        copal_clamps {160.65 2.0} \
        copal_caps   {179.15 2.0}]
    variable W 284.15     ;# core width: the capacitor array's right edge
    variable H 86.0       ;# core height: its top edge
    # channel tracks (metal2), centre y
    variable y_z2 43.0
    variable y_z1 45.0
    variable y_w1 47.0
    variable y_in1 49.0
    variable y_pdb 51.0
    variable y_vbb 53.0
    variable y_rel 55.0
    variable vdd_rail {40.3 42.3}
    variable vss_rail {0.0 1.2}
    # XCD's origin: right of the track ends, above the clamps, clear of every metal2
    variable at_xcd {168.9 52.4}
}

proc core::g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc core::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# a wire of width w between two points on one axis (horizontal if y1 == y2)
proc core::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $h}] [expr {max($x1, $x2)}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2)}] [expr {$x1 + $h}] [expr {max($y1, $y2)}]
    }
}

# via2 with 0.8 um pads of metal2 and metal3 (the pattern that passed both decks
# in the capacitor array)
proc core::v2 {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a block's pin in core coordinates: {x1 y1 x2 y2}, and its centre
proc core::pin {cell name} {
    variable at
    lassign [dict get $at $cell] ox oy
    foreach p [${cell}_pins] {
        lassign $p n layer x1 y1 x2 y2
        if {$n eq $name} {
            return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
        }
    }
    error "copal_core.tcl: $cell has no pin $name"
}
proc core::pc {cell name} {
    lassign [pin $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a port label on metal, in the top cell
proc core::portlabel {name layer x1 y1 x2 y2 {use signal}} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
    if {$use eq "power"} { port use power; port class inout }
    if {$use eq "ground"} { port use ground; port class inout }
}
# a plain net label (an inner net that the benches probe by name)
proc core::name {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# From a block pin on a left or right edge: a metal2 stub to x, then a via2 and a
# metal3 riser to a track at y, via2 onto it.
proc core::side {cell pin x ytrack {w 0.4}} {
    lassign [pc $cell $pin] px py
    wire m2 $w $px $py $x $py
    v2 $x $py
    wire m3 0.4 $x $py $x $ytrack
    v2 $x $ytrack
}
# From a block pin on its top edge: the pin's metal2 carried 1 um above the edge,
# a via2 there and a metal3 riser to a track at y, via2 onto it.
proc core::up {cell pin ytrack} {
    lassign [pin $cell $pin] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m2 $x1 $y1 $x2 [expr {$y2 + 0.9}]
    v2 $x [expr {$y2 + 0.6}]
    wire m3 0.4 $x [expr {$y2 + 0.6}] $x $ytrack
    v2 $x $ytrack
    return $x
}

# From a block pin on its right edge to a port at the core's top edge: a metal2
# stub of width w to x, via2, a metal3 riser to the top, labelled there. Returns
# the stub's y.
proc core::toport {cell pin x name w} {
    variable H
    lassign [pc $cell $pin] px py
    wire m2 $w $px $py [expr {$x + $w / 2.0}] $py
    v2 $x $py
    wire m3 $w $x $py $x $H
    portlabel $name m3 [expr {$x - $w / 2.0}] [expr {$H - 1.0}] [expr {$x + $w / 2.0}] $H
    return $py
}

# An OTA block pin on its left edge carried to the core's left edge as a port
# (metal2 of width w), and, given x and a track y, a metal3 riser there to the track.
proc core::leftport {name w {x {}} {ytrack {}}} {
    lassign [pc copal_otas $name] px py
    wire m2 $w 0 $py $px $py
    portlabel $name m2 0 [expr {$py - $w / 2.0}] 1.0 [expr {$py + $w / 2.0}]
    if {$x ne ""} {
        v2 $x $py
        wire m3 0.4 $x $py $x $ytrack
        v2 $x $ytrack
    }
}

proc copal_core_draw {} {
    namespace upvar core at at W W H H y_z2 y_z2 y_z1 y_z1 y_w1 y_w1 y_in1 y_in1 \
        y_pdb y_pdb y_vbb y_vbb y_rel y_rel vdd_rail vdd_rail vss_rail vss_rail at_xcd at_xcd

    # the blocks, each drawn into its own cell
    copal_otas_draw
    copal_buf_draw
    copal_drv_draw
    copal_clamps_draw
    copal_caps_draw
    set xcd [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7]

    load copal_core
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    dict for {cell xy} $at {
        lassign $xy x y
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0
        identify X[string toupper [string range $cell 6 end]]
    }
    lassign $at_xcd xc yc
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    getcell $xcd child 0 0
    identify XCD

    # ---- supplies
    # vss: one rail under everything (metal1 + metal2), each block's bottom strap
    # joined to it along the block's width (the capacitors' strap is metal2 only,
    # the OTAs' and the clamps' metal1 only)
    lassign $vss_rail r1 r2
    core::rect m1 0 $r1 $W $r2
    core::rect m2 0 $r1 $W $r2
    foreach {cell layers} {copal_otas m1 copal_buf {m1 m2} copal_drv {m1 m2} copal_clamps m1 copal_caps m2} {
        lassign [core::pin $cell vss] x1 y1 x2 y2
        foreach l $layers { core::rect $l $x1 [expr {$r2 - 0.2}] $x2 [expr {$y1 + 0.4}] }
    }
    core::portlabel vss m1 0 $r1 1.0 $r2 ground
    # vdd: a metal1 rail above the blocks; each block's top strap joined to it by a
    # 2 um metal1 strap clear of its top-edge pins (DRV's top reaches the rail's foot)
    lassign $vdd_rail v1 v2
    core::rect m1 0 $v1 175.65 $v2
    foreach {cell dx} {copal_otas 2.0 copal_buf 2.0 copal_clamps 0.5} {
        lassign [core::pin $cell vdd] x1 y1 x2 y2
        core::rect m1 [expr {$x1 + $dx}] [expr {$y2 - 0.3}] [expr {$x1 + $dx + 2.0}] [expr {$v1 + 0.2}]
    }
    lassign [core::pin copal_drv vdd] x1 y1 x2 y2
    core::rect m1 $x1 [expr {$y2 - 0.3}] $x2 [expr {$v1 + 0.2}]
    core::portlabel vdd m1 0 $v1 1.0 $v2 power

    # ---- z2: OTA2's output and both n inputs -> C2, DRV's input, its clamp
    # ---- z1: OTA1's output -> C1, BUF1's input, its clamp
    # each: a riser from its OTA pin to its own track, straight into its capacitor
    # pin, the buffer input's riser in the gap beside the buffer; named for probes
    foreach {z y buffer xg} [list z2 $y_z2 copal_drv 101.09 z1 $y_z1 copal_buf 62.9] {
        set xa [core::up copal_otas $z $y]
        lassign [core::pin copal_caps $z] cx1 cy1 cx2 cy2
        core::wire m2 0.8 $xa $y [expr {$cx1 + 0.8}] $y
        core::side $buffer in $xg $y
        core::up copal_clamps $z $y
        core::name $z m2 [expr {$xa + 5.0}] $y
    }

    # ---- w1: BUF1's output -> OTA2's p input, its clamp; port at the top edge
    core::side copal_otas w1 60.9 $y_w1
    core::side copal_buf w 95.59 $y_w1
    set xw [core::up copal_clamps w1 $y_w1]
    core::wire m2 0.4 60.9 $y_w1 $xw $y_w1
    core::wire m3 0.4 95.59 $y_w1 95.59 $H
    core::portlabel w1 m3 95.39 [expr {$H - 1.0}] 95.79 $H

    # ---- fb1: BUF1's feedback input, a port of its own at the top edge
    core::toport copal_buf fb 94.39 fb1 0.4

    # ---- out: DRV's output (1.2 um: it carries the load current) -> its clamp;
    # port at the top edge beside the capacitors
    set py [core::toport copal_drv out 175.65 out 1.2]
    core::up copal_clamps out $py

    # ---- fb2: DRV's feedback input, a port at the top edge
    core::toport copal_drv fb 153.12 fb2 0.4

    # ---- in1: the OTA1 p input (left edge port) and the clamps' level
    core::leftport in1 0.4 2.0 $y_in1
    core::wire m2 0.4 2.0 $y_in1 158.62 $y_in1
    core::side copal_clamps in1 158.62 $y_in1

    # ---- XCD: bottom plate (metal3, 8.86 x 7.4 about the origin) on in1 by a
    # metal3 tab from the clamps' in1 riser; top plate (metal4) down by a 1 um
    # strap to a via stack on the z1 track, beyond the end of the w1 track so that
    # z1 crosses no other net here
    core::rect m3 158.22 [expr {$y_in1 - 0.4}] [expr {$xc - 4.23}] [expr {$y_in1 + 0.4}]
    set xs [expr {$xc + 1.7}]
    core::rect m4 [expr {$xs - 0.5}] [expr {$y_z1 - 0.4}] [expr {$xs + 0.5}] [expr {$yc - 2.3}]
    core::rect via3 [expr {$xs - 0.2}] [expr {$y_z1 - 0.2}] [expr {$xs + 0.2}] [expr {$y_z1 + 0.2}]
    core::rect m3 [expr {$xs - 0.4}] [expr {$y_z1 - 0.4}] [expr {$xs + 1.4}] [expr {$y_z1 + 0.4}]
    core::v2 [expr {$xs + 1.0}] $y_z1

    # ---- vbt: the OTA tails' gate line (left edge port)
    core::leftport vbt 0.4

    # ---- pdb: the OTAs' pin (left edge port), BUF1's and DRV's by the pdb track
    core::leftport pdb 0.28 4.0 $y_pdb
    core::wire m2 0.4 4.0 $y_pdb 99.59 $y_pdb
    core::side copal_buf pdb 64.9 $y_pdb
    core::side copal_drv pdb 99.59 $y_pdb

    # ---- vbb: both buffer tails (left edge port on its track)
    core::wire m2 0.4 0 $y_vbb 97.59 $y_vbb
    core::side copal_buf vbb 58.9 $y_vbb
    core::side copal_drv vbb 97.59 $y_vbb
    core::portlabel vbb m2 0 [expr {$y_vbb - 0.2}] 1.0 [expr {$y_vbb + 0.2}]

    # ---- rel: the clamps' release line (left edge port on its track)
    core::wire m2 0.4 0 $y_rel 155.12 $y_rel
    core::side copal_clamps rel 155.12 $y_rel
    core::portlabel rel m2 0 [expr {$y_rel - 0.2}] 1.0 [expr {$y_rel + 0.2}]

    # ---- in2, in3: the capacitors' bottom plates (right edge ports)
    foreach {p q} {b1 in2 b2 in3} {
        lassign [core::pin copal_caps $p] x1 y1 x2 y2
        core::portlabel $q metal2 $x1 $y1 $x2 $y2
    }

    select top cell
    box values 0um 0um ${W}um ${H}um
    property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
    box values 0um 0um 0um 0um
}

copal_core_draw
save copal_core
gds write copal_core.gds
quit -noprompt
