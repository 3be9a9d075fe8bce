# =============================================================================
# copal_core.tcl
# Placement and wiring of the drawn core
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here copal_ota.tcl]
source [file join $here copal_buf.tcl]
source [file join $here copal_caps.tcl]

# -- Floorplan ----------------------------------------------------------------

namespace eval core {
    # block origins (lower-left corners), um
    variable at [dict create \
        copal_otas   {6.0 2.0} \
        copal_buf    {67.3 2.0} \
        copal_drv    {103.72 2.0} \
        copal_clamps {160.65 2.0} \
        copal_caps   {179.15 2.0}]
    variable W 284.15     ;# core width
    variable H 86.0       ;# core height
    # metal2 tracks, centre y
    variable y_z2 43.0
    variable y_z1 45.0
    variable y_w1 47.0
    variable y_in1 49.0
    variable y_pdb 51.0
    variable y_vbb 53.0
    variable y_rel 55.0
    variable vdd_rail {40.3 42.3}
    variable vss_rail {0.0 1.2}
    # XCD's centre, clear of every metal2, and its side
    variable at_xcd {168.7 53.85}
    variable s_xcd 9.35
}

# -- Drawing helpers ----------------------------------------------------------

proc core::g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc core::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# wire of width w, horizontal if y1 == y2
proc core::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $h}] [expr {max($x1, $x2)}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2)}] [expr {$x1 + $h}] [expr {max($y1, $y2)}]
    }
}

# via2 with 0.8 um pads, the pattern that passes both DRC decks
proc core::v2 {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# block pin in core coordinates, and its centre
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

# port label
proc core::portlabel {name layer x1 y1 x2 y2 {use signal}} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
    if {$use eq "power"} { port use power; port class inout }
    if {$use eq "ground"} { port use ground; port class inout }
}
# net label for the benches' probes
proc core::name {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# -- Routing helpers ----------------------------------------------------------

# Tracks run in metal2 and risers in metal3, never over a block or the
# capacitors.

# side pin to a track: metal2 stub, metal3 riser
proc core::side {cell pin x ytrack {w 0.4}} {
    lassign [pc $cell $pin] px py
    wire m2 $w $px $py $x $py
    v2 $x $py
    wire m3 0.4 $x $py $x $ytrack
    v2 $x $ytrack
}
# top pin to a track: metal2 up 1 um, metal3 riser
proc core::up {cell pin ytrack} {
    lassign [pin $cell $pin] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m2 $x1 $y1 $x2 [expr {$y2 + 0.9}]
    v2 $x [expr {$y2 + 0.6}]
    wire m3 0.4 $x [expr {$y2 + 0.6}] $x $ytrack
    v2 $x $ytrack
    return $x
}

# right pin to a port on the top edge, returns the stub's y
proc core::toport {cell pin x name w} {
    variable H
    lassign [pc $cell $pin] px py
    wire m2 $w $px $py [expr {$x + $w / 2.0}] $py
    v2 $x $py
    wire m3 $w $x $py $x $H
    portlabel $name m3 [expr {$x - $w / 2.0}] [expr {$H - 1.0}] [expr {$x + $w / 2.0}] $H
    return $py
}

# OTA pin to a port on the left edge, and a riser to a track if given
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

# -- Core ---------------------------------------------------------------------

proc copal_core_draw {} {
    namespace upvar core at at W W H H y_z2 y_z2 y_z1 y_z1 y_w1 y_w1 y_in1 y_in1 \
        y_pdb y_pdb y_vbb y_vbb y_rel y_rel vdd_rail vdd_rail vss_rail vss_rail at_xcd at_xcd s_xcd s_xcd

    # blocks, each in its own cell
    copal_otas_draw
    copal_buf_draw
    copal_drv_draw
    copal_clamps_draw
    copal_caps_draw
    set xcd [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $s_xcd l $s_xcd]

    # placement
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

    # -- Supplies -------------------------------------------------------------
    # vss rail under every block. The capacitors' bottom strap is metal2 only,
    # and the OTAs' and the clamps' metal1 only.
    lassign $vss_rail r1 r2
    core::rect m1 0 $r1 $W $r2
    core::rect m2 0 $r1 $W $r2
    foreach {cell layers} {copal_otas m1 copal_buf {m1 m2} copal_drv {m1 m2} copal_clamps m1 copal_caps m2} {
        lassign [core::pin $cell vss] x1 y1 x2 y2
        foreach l $layers { core::rect $l $x1 [expr {$r2 - 0.2}] $x2 [expr {$y1 + 0.4}] }
    }
    core::portlabel vss m1 0 $r1 1.0 $r2 ground
    # vdd rail and a 2 um strap from each block. DRV's strap spans its whole
    # width, because its top reaches the rail.
    lassign $vdd_rail v1 v2
    core::rect m1 0 $v1 175.65 $v2
    foreach {cell dx} {copal_otas 2.0 copal_buf 2.0 copal_clamps 0.5} {
        lassign [core::pin $cell vdd] x1 y1 x2 y2
        core::rect m1 [expr {$x1 + $dx}] [expr {$y2 - 0.3}] [expr {$x1 + $dx + 2.0}] [expr {$v1 + 0.2}]
    }
    lassign [core::pin copal_drv vdd] x1 y1 x2 y2
    core::rect m1 $x1 [expr {$y2 - 0.3}] $x2 [expr {$v1 + 0.2}]
    core::portlabel vdd m1 0 $v1 1.0 $v2 power

    # -- Capacitor nodes ------------------------------------------------------
    # z1 and z2 are the high-impedance nodes, so each keeps one riser and its
    # own track straight into its capacitor pin.
    foreach {z y buffer xg} [list z2 $y_z2 copal_drv 101.09 z1 $y_z1 copal_buf 62.9] {
        set xa [core::up copal_otas $z $y]
        lassign [core::pin copal_caps $z] cx1 cy1 cx2 cy2
        core::wire m2 0.4 $xa $y [expr {$cx1 + 0.8}] $y
        core::side $buffer in $xg $y
        core::up copal_clamps $z $y
        core::name $z m2 [expr {$xa + 5.0}] $y
    }

    # -- Buffer outputs and feedback ------------------------------------------
    # w1: BUF1 to OTA2 and its clamp, port on top
    core::side copal_otas w1 60.9 $y_w1
    core::side copal_buf w 95.59 $y_w1
    set xw [core::up copal_clamps w1 $y_w1]
    core::wire m2 0.4 60.9 $y_w1 $xw $y_w1
    core::wire m3 0.4 95.59 $y_w1 95.59 $H
    core::portlabel w1 m3 95.39 [expr {$H - 1.0}] 95.79 $H

    # fb1 port
    core::toport copal_buf fb 94.39 fb1 0.4

    # out: DRV to its clamp, port on top. It is 1.2 um wide, because it
    # carries the load current.
    set py [core::toport copal_drv out 175.65 out 1.2]
    core::up copal_clamps out $py

    # fb2 port
    core::toport copal_drv fb 153.12 fb2 0.4

    # -- Input and feed-forward capacitor -------------------------------------
    # in1: OTA1 and the clamps
    core::leftport in1 0.4 2.0 $y_in1
    core::wire m2 0.4 2.0 $y_in1 158.62 $y_in1
    core::side copal_clamps in1 158.62 $y_in1

    # XCD: bottom plate on in1, top plate on the z1 track. The via stack sits
    # beyond the end of the w1 track, so that z1 crosses no other net.
    core::rect m3 158.22 [expr {$y_in1 - 0.4}] [expr {$xc - $s_xcd / 2.0 - 0.73}] [expr {$y_in1 + 0.4}]
    set xs [expr {$xc + 1.9}]
    core::rect m4 [expr {$xs - 0.5}] [expr {$y_z1 - 0.4}] [expr {$xs + 0.5}] [expr {$yc - $s_xcd / 2.0 + 1.2}]
    core::rect via3 [expr {$xs - 0.2}] [expr {$y_z1 - 0.2}] [expr {$xs + 0.2}] [expr {$y_z1 + 0.2}]
    core::rect m3 [expr {$xs - 0.4}] [expr {$y_z1 - 0.4}] [expr {$xs + 1.4}] [expr {$y_z1 + 0.4}]
    core::v2 [expr {$xs + 1.0}] $y_z1

    # -- Bias and control lines -----------------------------------------------
    # vbt: OTA tails
    core::leftport vbt 0.4

    # pdb: OTAs, BUF1 and DRV
    core::leftport pdb 0.28 4.0 $y_pdb
    core::wire m2 0.4 4.0 $y_pdb 99.59 $y_pdb
    core::side copal_buf pdb 64.9 $y_pdb
    core::side copal_drv pdb 99.59 $y_pdb

    # vbb: buffer tails
    core::wire m2 0.4 0 $y_vbb 97.59 $y_vbb
    core::side copal_buf vbb 58.9 $y_vbb
    core::side copal_drv vbb 97.59 $y_vbb
    core::portlabel vbb m2 0 [expr {$y_vbb - 0.2}] 1.0 [expr {$y_vbb + 0.2}]

    # rel: clamps
    core::wire m2 0.4 0 $y_rel 155.12 $y_rel
    core::side copal_clamps rel 155.12 $y_rel
    core::portlabel rel m2 0 [expr {$y_rel - 0.2}] 1.0 [expr {$y_rel + 0.2}]

    # -- Capacitor bottom plates ----------------------------------------------
    foreach {p q} {b1 in2 b2 in3} {
        lassign [core::pin copal_caps $p] x1 y1 x2 y2
        core::portlabel $q metal2 $x1 $y1 $x2 $y2
    }

    # fixed outline
    select top cell
    box values 0um 0um ${W}um ${H}um
    property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
    box values 0um 0um 0um 0um
}

# -- Output -------------------------------------------------------------------

copal_core_draw
save copal_core
gds write copal_core.gds
quit -noprompt
