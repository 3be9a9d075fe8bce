#!/usr/bin/env tclsh
# =============================================================================
# make_centroid_cases.tcl
# Writes the centroid check's test extractions
# =============================================================================
# Run: tclsh tests/cases/make_centroid_cases.tcl

set here [file dirname [file normalize [info script]]]

# -- Records ------------------------------------------------------------------
# Lengths are in Magic's 5 nm units, as its ngspice(si) style writes them.

set header {timestamp 0
version 8.3
tech sky130A
style ngspice(si)
scale 1000 1 0.5
parameters sky130_fd_pr__nfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd
parameters sky130_fd_pr__nfet_01v8_lvt l=l w=w a1=as p1=ps a2=ad p2=pd
parameters sky130_fd_pr__cap_mim_m3_1 w=w l=l
}

proc labels {names} {
    set out ""
    set k 0
    foreach name $names {
        incr k
        set y [expr {400 * $k}]
        append out "port \"$name\" $k 0 $y 200 [expr {$y + 80}] m2\n"
        append out "node \"$name\" 0 0 0 $y m2 0 0 0 0 0 0 0 0 0 0 0 0\n"
    }
    return $out
}

proc mos {model x y l w gate a b} {
    set attributes "[expr {58 * $w}],[expr {2 * $w + 116}]"
    return [format "device msubckt sky130_fd_pr__%s %d %d %d %d l=%d w=%d \"vss\" \"%s\" %d 0 \"%s\" %d %s \"%s\" %d %s\n" \
        $model $x $y [expr {$x + 1}] [expr {$y + 1}] $l $w $gate [expr {2 * $l}] \
        $a $w $attributes $b $w $attributes]
}

proc cap {x y top bottom} {
    return [format "device csubckt sky130_fd_pr__cap_mim_m3_1 %d %d %d %d w=3130 l=3130 \"None\" \"%s\" 12096 0 \"%s\" 0 11241420,13424\n" \
        $x $y [expr {$x + 1}] [expr {$y + 1}] $top $bottom]
}

# -- Blocks -------------------------------------------------------------------

# pair fingers W 5 L 0.2 at 1.05 um, end dummies on vss: A on gate p, B on n,
# one common source
proc pair {order} {
    set out ""
    set i 0
    foreach role [split D${order}D ""] {
        set x [expr {1000 + 210 * $i}]
        switch $role {
            D { append out [mos nfet_01v8_lvt $x 2000 40 1000 vss vss vss] }
            A { append out [mos nfet_01v8_lvt $x 2000 40 1000 p a_1210_2000# a_733_2000#] }
            B { append out [mos nfet_01v8_lvt $x 2000 40 1000 n a_1420_2000# a_733_2000#] }
        }
        incr i
    }
    return $out
}

# two tail units W 4 L 2 on the pair's common source, one on another net
proc tails {} {
    set out ""
    set i 0
    foreach net {a_733_2000# a_733_2000# a_900_600#} {
        append out [mos nfet_01v8 [expr {1000 + 580 * $i}] 600 400 800 vbt vss $net]
        incr i
    }
    return $out
}

# MIM units at 20.65 um, rows from the bottom: 1 is C1 (z1, b1), 2 is C2
proc caps {rows} {
    set out ""
    set r 0
    foreach row $rows {
        set c 0
        foreach unit [split $row ""] {
            set x [expr {6000 + 4130 * $c}]
            set y [expr {8000 + 4130 * $r}]
            if {$unit eq "1"} {
                append out [cap $x $y z1 b1]
            } else {
                append out [cap $x $y z2 b2]
            }
            incr c
        }
        incr r
    }
    return $out
}

# one row of tail units at 2.9 um: A on net left, B on net right
proc units {order} {
    set out ""
    set i 0
    foreach role [split $order ""] {
        set net [expr {$role eq "A" ? "left" : "right"}]
        append out [mos nfet_01v8 [expr {1000 + 580 * $i}] 600 400 800 vbt vss $net]
        incr i
    }
    return $out
}

# -- Cases --------------------------------------------------------------------
# Magic's extraction format has no comments, so the cases are described here.

proc write {name text} {
    set channel [open [file join $::here $name] w]
    puts -nonewline $channel $text
    close $channel
}

set core_labels [labels {p n vbt z1 z2 b1 b2 vss}]
set unit_labels [labels {vbt left right vss}]
set matched "$header$core_labels[pair ABBAABBA][tails][caps {121 121}]"

# pair ABBAABBA, C1 C2 C1 over C1 C2 C1
write centroid_matched.ext $matched

# pair AAAABBBB
write centroid_aabb.ext "$header$core_labels[pair AAAABBBB][tails][caps {121 121}]"

# C1 C1 C2 over C1 C1 C2
write centroid_caps_one_side.ext "$header$core_labels[pair ABBAABBA][tails][caps {112 112}]"

# 3 A and 6 B units on one centre, and apart
write centroid_unequal.ext "$header$unit_labels[units BABBABBAB]"
write centroid_unequal_off.ext "$header$unit_labels[units AAABBBBBB]"

# labels and no device
write centroid_no_device.ext "$header$core_labels"

# a device cell used, not flattened
write centroid_hierarchical.ext "$header${core_labels}use sky130_fd_pr__nfet_01v8_lvt_ER6YRD XM1 1 0 1000 0 1 2000
merge \"XM1/a_15_n50#\" \"p\" -1 0 0 0 0 0 0 0 0 0 0\n"

# the matched case with a letter O in the fourth finger's x
write centroid_garbled.ext [string map {"1630 2000 1631" "163O 2000 1631"} $matched]

# the matched case cut off after the first MIM unit's top plate
set cut [string first "\"z1\" 12096" $matched]
write centroid_truncated.ext "[string range $matched 0 [expr {$cut + 3}]]\n"
