# =============================================================================
# copal.tcl
# Placement and wiring of the COPAL macro
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here copal_buf.tcl]

# -- Floorplan ----------------------------------------------------------------

namespace eval macro {
    # leaf outlines, um
    variable bias_w 110.0
    variable bias_h 86.0
    variable core_w 284.15
    variable core_h 86.0
    # channel between the leaves, band above the core
    variable gap  13.0
    variable band  3.0
    # bias to core lines, metal2 centre y, and the vss shield
    variable lines {vbt 7.65 pdb 33.40 vbb 53.00 rel 55.00}
    variable y_shield 54.0
    # bias inputs on the left edge, centre y
    variable inputs {iref 20.0 code3 11.0 code2 9.0 code1 7.0 code0 5.0 pd 3.0}
    # core ports, core um
    variable y_in1 14.08
    variable in2 {42.9 43.4}
    variable in3 {44.3 44.6}
    variable fb1 {94.19 94.59}
    variable w1  {95.39 95.79}
    variable fb2 {152.92 153.32}
    variable out {175.05 176.25}
    variable vdd_core {40.3 42.3}
    variable vss_rail {0.0 1.2}
    # channel, x from the bias's right edge
    variable vss_strap {1.0 5.0}
    variable vdd_strap {6.0 10.0}
    variable x_in1 11.5
}

# -- Helpers ------------------------------------------------------------------

# drawing helpers of copal_buf.tcl
namespace eval macro { namespace path ::copal_buf }

# metals over an area and the vias between them, stacked
proc macro::stack {x1 y1 x2 y2 metals} {
    rect $metals $x1 $y1 $x2 $y2
    set vias {metal1 via1 metal2 via2 metal3 via3}
    foreach lower [lrange $metals 0 end-1] {
        set via [dict get $vias $lower]
        rect $via [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

# macro pin with its LEF class and use
proc macro::pin {name layer x1 y1 x2 y2 class use} {
    copal_buf::pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

# leaf drawn within its outline
proc macro::fits {cell w h} {
    load $cell
    select top cell
    lassign [magic::box values] x1 y1 x2 y2
    magic::box values 0um 0um ${w}um ${h}um
    lassign [magic::box values] - - w2 h2
    if {$x1 < 0 || $y1 < 0 || $x2 > $w2 || $y2 > $h2} {
        error "copal.tcl: $cell reaches beyond its $w x $h um outline"
    }
}

# -- Macro --------------------------------------------------------------------

proc copal_draw {} {
    namespace upvar macro bias_w bias_w bias_h bias_h core_w core_w core_h core_h \
        gap gap band band lines lines y_shield y_shield inputs inputs y_in1 y_in1 \
        in2 in2 in3 in3 fb1 fb1 w1 w1 fb2 fb2 out out vdd_core vdd_core \
        vss_rail vss_rail vss_strap vss_strap vdd_strap vdd_strap x_in1 x_in1

    # Generated device cells are named by a hash of their parameters, so a
    # device that both leaves use is one cell, read once.
    gds noduplicates true
    foreach leaf {copal_core copal_bias} {
        if {![file readable $leaf.gds]} {
            error "copal.tcl: no $leaf.gds in [pwd]; draw the leaves first"
        }
        gds read $leaf.gds
    }
    macro::fits copal_core $core_w $core_h
    macro::fits copal_bias $bias_w $bias_h

    # placement
    set x0 [expr {$bias_w + $gap}]
    set W [expr {$x0 + $core_w}]
    set H [expr {$core_h + $band}]
    copal_buf::start copal
    copal_buf::place copal_bias 0 0
    identify XBIAS
    copal_buf::place copal_core $x0 0
    identify XCORE
    lassign $vss_strap s1 s2
    lassign $vdd_strap d1 d2
    set s1 [expr {$bias_w + $s1}]
    set s2 [expr {$bias_w + $s2}]
    set d1 [expr {$bias_w + $d1}]
    set d2 [expr {$bias_w + $d2}]
    set xi [expr {$bias_w + $x_in1}]

    # -- Bias lines -----------------------------------------------------------
    # Each line crosses the channel straight at its ports' y, with vss on
    # metal2 between vbb and rel, because a step on rel would otherwise
    # couple into every buffer tail.
    foreach {name y} $lines {
        copal_buf::rect metal2 $bias_w [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]
    }
    copal_buf::rect metal2 [expr {$bias_w + 0.6}] [expr {$y_shield - 0.2}] \
        [expr {$x0 - 0.6}] [expr {$y_shield + 0.2}]
    foreach dx {1.0 2.0 3.0} {
        copal_buf::v2 [expr {$s1 + $dx}] $y_shield
        copal_buf::v3 [expr {$s1 + $dx}] $y_shield
    }

    # -- Supplies -------------------------------------------------------------
    # vss rails joined in metal1, vss strap from the bottom edge to the shield
    lassign $vss_rail r1 r2
    copal_buf::rect metal1 $bias_w $r1 $x0 $r2
    macro::stack $s1 $r1 $s2 $r2 {metal1 metal2 metal3 metal4}
    copal_buf::rect metal4 $s1 0 $s2 [expr {$y_shield + 0.6}]

    # vdd strap from the core's rail past the bias's rail to the top edge
    lassign $vdd_core v1 v2
    copal_buf::rect metal1 $d1 $v1 $x0 $v2
    copal_buf::rect metal1 $bias_w [expr {$bias_h - 2.0}] $d2 $bias_h
    macro::stack $d1 $v1 $d2 $v2 {metal1 metal2 metal3 metal4}
    macro::stack $d1 [expr {$bias_h - 2.0}] $d2 $bias_h {metal1 metal2 metal3 metal4}
    copal_buf::rect metal4 $d1 $v1 $d2 $H

    # -- Input ----------------------------------------------------------------
    # in1 drops to the bottom edge on metal3, crossing vbt at a right angle
    copal_buf::rect metal2 [expr {$xi - 0.2}] [expr {$y_in1 - 0.2}] $x0 [expr {$y_in1 + 0.2}]
    copal_buf::v2 $xi $y_in1
    copal_buf::rect metal3 [expr {$xi - 0.2}] 0 [expr {$xi + 0.2}] $y_in1

    # -- Buffer feedback ------------------------------------------------------
    # fb1 to w1, and fb2 to out, in metal3 above the core
    lassign $fb1 a1 a2
    lassign $w1 b1 b2
    copal_buf::rect metal3 [expr {$x0 + $a1}] $core_h [expr {$x0 + $b2}] [expr {$core_h + 0.8}]
    lassign $fb2 a1 a2
    lassign $out b1 b2
    copal_buf::rect metal3 [expr {$x0 + $a1}] $core_h [expr {$x0 + $a2}] [expr {$core_h + 1.3}]
    copal_buf::rect metal3 [expr {$x0 + $a1}] [expr {$core_h + 0.5}] [expr {$x0 + $b2}] [expr {$core_h + 1.3}]
    copal_buf::rect metal3 [expr {$x0 + $b1}] $core_h [expr {$x0 + $b2}] $H

    # -- Pins -----------------------------------------------------------------
    macro::pin vdd metal4 $d1 [expr {$H - 1.0}] $d2 $H inout power
    macro::pin vss metal4 $s1 0 $s2 1.0 inout ground
    macro::pin in1 metal3 [expr {$xi - 0.2}] 0 [expr {$xi + 0.2}] 1.0 input analog
    foreach {name span} [list in2 $in2 in3 $in3] {
        lassign $span y1 y2
        macro::pin $name metal2 [expr {$W - 1.0}] $y1 $W $y2 input analog
    }
    macro::pin out metal3 [expr {$x0 + $b1}] [expr {$H - 1.0}] [expr {$x0 + $b2}] $H output analog
    foreach {name y} $inputs {
        set use [expr {$name eq "iref" ? "analog" : "signal"}]
        macro::pin $name metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}] input $use
    }

    # Fixed outline. Magic reads FIXED_BBOX in the units of its snap grid,
    # which stays at lambda (10 nm) unless a device generator has run, so the
    # grid is set to internal units (5 nm) first.
    snap internal
    select top cell
    magic::box values 0um 0um ${W}um ${H}um
    property FIXED_BBOX [magic::box values]
    magic::box values 0um 0um 0um 0um
}

# -- Output -------------------------------------------------------------------

if {[catch copal_draw message]} {
    puts stderr $message
    exit 1
}
gds write copal.gds
lef write copal.lef
quit -noprompt
