#!/usr/bin/env tclsh
# =============================================================================
# centroid.tcl
# Centroids of the matched groups in extracted layout
# =============================================================================

namespace eval centroid {
    variable prefix   sky130_fd_pr__
    variable size_tol 0.005
}

# -- Matched groups -----------------------------------------------------------
# A group {model w l count gate pins} is count devices of one model (less the
# kit's prefix) and size (um), with the gate on gate ("-" for any) and each
# net of pins on a source, drain or plate. Internal nets carry no label, so
# each is traced from labelled ones. Rule {pin GROUP ...} gives the one
# source or drain net that every device of the groups shares, other than the
# nets the groups name, and {gate GROUP ...} their common gate. A pair
# {name a b pitch_x pitch_y} holds the centroids of a and b within one pitch
# of each other on both axes. A one-row array takes its finger pitch for y,
# and the bias block's unit array its closest row spacing.

namespace eval centroid {
    variable cells {
        copal_core {
            nets {
                cs1 {pin ota1_in1 ota1_z2}
                cs2 {pin ota2_w1 ota2_z2}
            }
            groups {
                ota1_in1  {nfet_01v8_lvt  5     0.2    8  in1  {}}
                ota1_z2   {nfet_01v8_lvt  5     0.2    8  z2   {}}
                ota2_w1   {nfet_01v8_lvt  6     0.2    8  w1   {}}
                ota2_z2   {nfet_01v8_lvt  6     0.2    8  z2   {}}
                tail1     {nfet_01v8      4     2     11  vbt  {vss cs1}}
                tail2     {nfet_01v8      4     2     14  vbt  {vss cs2}}
                buf1_z1   {nfet_01v8_lvt  7     0.6    8  z1   {}}
                buf1_fb1  {nfet_01v8_lvt  7     0.6    8  fb1  {}}
                drv_z2    {nfet_01v8_lvt  10    0.42  16  z2   {}}
                drv_fb2   {nfet_01v8_lvt  10    0.42  16  fb2  {}}
                c1        {cap_mim_m3_1   15.65 15.65  4  -    {z1 in2}}
                c2        {cap_mim_m3_1   15.65 15.65  2  -    {z2 in3}}
            }
            pairs {
                ota1_pair  ota1_in1 ota1_z2   1.05  1.05
                ota2_pair  ota2_w1  ota2_z2   1.05  1.05
                ota_tails  tail1    tail2     2.9   5.2
                buf1_pair  buf1_z1  buf1_fb1  0.89  0.89
                drv_pair   drv_z2   drv_fb2   0.71  0.71
                c1_c2      c1       c2        20.65 20.65
            }
        }
        copal_bias {
            nets {
                vgpd  {gate copies_vbt}
                vgpb  {gate copies_vbb}
                vcn   {gate cascodes_xr}
                xr    {pin cascodes_xr}
                xa0   {pin cascodes_xa0}
                vc0   {pin switch0}
                vc1   {pin switch1}
                vc2   {pin switch2}
                vc3   {pin switch3}
                xa1   {pin cascodes_xa1}
                xa2   {pin cascodes_xa2}
                xa3   {pin cascodes_xa3}
                xa4   {pin cascodes_xa4}
            }
            groups {
                cascodes_xr   {nfet_01v8  1.5   0.6   19  -      {iref}}
                cascodes_xa0  {nfet_01v8  1.5   0.6   10  vcn    {vgpd}}
                switch0       {nfet_01v8  0.42  0.15   1  code0  {vcn}}
                switch1       {nfet_01v8  0.42  0.15   1  code1  {vcn}}
                switch2       {nfet_01v8  0.42  0.15   1  code2  {vcn}}
                switch3       {nfet_01v8  0.42  0.15   1  code3  {vcn}}
                cascodes_xa1  {nfet_01v8  1.5   0.6    1  vc0    {vgpd}}
                cascodes_xa2  {nfet_01v8  1.5   0.6    2  vc1    {vgpd}}
                cascodes_xa3  {nfet_01v8  1.5   0.6    4  vc2    {vgpd}}
                cascodes_xa4  {nfet_01v8  1.5   0.6    8  vc3    {vgpd}}
                diode         {nfet_01v8  1.5   3     19  iref   {vss xr}}
                fixed         {nfet_01v8  1.5   3     10  iref   {vss xa0}}
                bit0          {nfet_01v8  1.5   3      1  iref   {vss xa1}}
                bit1          {nfet_01v8  1.5   3      2  iref   {vss xa2}}
                bit2          {nfet_01v8  1.5   3      4  iref   {vss xa3}}
                bit3          {nfet_01v8  1.5   3      8  iref   {vss xa4}}
                sink          {nfet_01v8  1.5   3      4  iref   {vss vgpb}}
                copies_vbt    {pfet_01v8  4     1.5   10  -      {vdd vbt}}
                diodes_vgpd   {pfet_01v8  4     1.5    9  vgpd   {vdd vgpd}}
                copies_vbb    {pfet_01v8  4     1.5   13  -      {vdd vbb}}
                diodes_vgpb   {pfet_01v8  4     1.5    3  vgpb   {vdd vgpb}}
                charge_vcn    {pfet_01v8  4     1.5    3  vgpb   {vdd vcn}}
            }
            pairs {
                fixed_diode     fixed       diode        4.0  6.7
                bit0_diode      bit0        diode        4.0  6.7
                bit1_diode      bit1        diode        4.0  6.7
                bit2_diode      bit2        diode        4.0  6.7
                bit3_diode      bit3        diode        4.0  6.7
                sink_diode      sink        diode        4.0  6.7
                vbt_mirror      copies_vbt  diodes_vgpd  2.5  8.06
                vbb_mirror      copies_vbb  diodes_vgpb  2.5  8.06
                vcn_charge      charge_vcn  diodes_vgpb  2.5  8.06
            }
        }
    }
}

# -- Extraction reader --------------------------------------------------------
# Magic's flat .ext file: every device with its model, location (um), size
# parameters and terminal nets. Nets joined by equiv records are one net.

# records that carry nothing the check needs
namespace eval centroid {
    variable skipped {timestamp version style resistclasses parameters node attr cap
        subcap port substrate killnode resist distance}
}

proc centroid::tokens {line} {
    set out {}
    foreach token [regexp -all -inline {"[^"]*"|\S+} $line] {
        if {[string index $token 0] eq "\""} {
            set token [string range $token 1 end-1]
        }
        lappend out $token
    }
    return $out
}

proc centroid::root {parentVar net} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $net]} { set net [dict get $parent $net] }
    return $net
}

proc centroid::read_ext {path} {
    variable skipped
    if {![file isfile $path] || ![file readable $path]} {
        error "centroid: extraction '$path' is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set lscale {}
    set tech {}
    set devices {}
    set parent [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [tokens $line]
        if {[llength $fields] == 0} continue
        set where "$path line $lineno"
        set kind [lindex $fields 0]
        switch -- $kind {
            tech { set tech [lindex $fields 1] }
            scale {
                set lscale [lindex $fields 3]
                if {[llength $fields] != 4 || ![string is double -strict $lscale]
                        || $lscale <= 0} {
                    error "centroid: $where: scale record is not 'scale R C L'"
                }
            }
            equiv {
                if {[llength $fields] != 3} {
                    error "centroid: $where: equiv record needs two nets"
                }
                set a [root parent [lindex $fields 1]]
                set b [root parent [lindex $fields 2]]
                if {$a ne $b} { dict set parent $b $a }
            }
            device { lappend devices [list $where {*}[lrange $fields 1 end]] }
            use - merge {
                error "centroid: $where: hierarchical extraction ($kind),\
                    the cell must be flattened first"
            }
            default {
                if {$kind ni $skipped} {
                    error "centroid: $where: unknown record '$kind'"
                }
            }
        }
    }
    if {$tech eq "" || $lscale eq ""} {
        error "centroid: $path: no tech or scale record, not a Magic extraction"
    }
    if {[llength $devices] == 0} {
        error "centroid: $path: no device"
    }

    set um [expr {$lscale / 100.0}]
    set out {}
    foreach record $devices {
        set fields [lassign $record where class model]
        set coords [lrange $fields 0 3]
        foreach c $coords {
            if {![string is integer -strict $c]} {
                error "centroid: $where: device location '$coords' is not four integers"
            }
        }
        # Magic places a device by a one-unit box at the lower-left corner of
        # its gate or plate, not at its centre. The corner stands in for the
        # centre, which keeps the offset between two groups of one size exact
        # unless one of them is turned by 90 degrees.
        lassign $coords x1 y1 x2 y2
        set rest [lrange $fields 4 end]
        set params [dict create]
        while {[llength $rest] && [regexp {^(\w+)=(\S+)$} [lindex $rest 0] -> key value]} {
            if {![string is double -strict $value]} {
                error "centroid: $where: parameter $key=$value is not a number"
            }
            dict set params $key [expr {$value * $um}]
            set rest [lrange $rest 1 end]
        }
        # substrate, then {net length attributes} for each terminal
        set terminals [lrange $rest 1 end]
        if {[llength $rest] < 7 || [llength $terminals] % 3} {
            error "centroid: $where: device record is cut short (substrate and terminals)"
        }
        set nets {}
        foreach {net length attributes} $terminals {
            if {![string is double -strict $length]} {
                error "centroid: $where: terminal length '$length' is not a number"
            }
            lappend nets [root parent $net]
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "centroid: $where: device has no $key parameter"
            }
        }
        lappend out [dict create class $class model $model \
            x [expr {($x1 + $x2) / 2.0 * $um}] y [expr {($y1 + $y2) / 2.0 * $um}] \
            w [dict get $params w] l [dict get $params l] nets $nets]
    }
    return $out
}

# -- Groups -------------------------------------------------------------------

# Terminals of a device: the gate and the rest, a MOS device's gate first. A
# capacitor has no gate.
proc centroid::gate_of {device} {
    if {[dict get $device class] eq "csubckt"} { return {} }
    return [lindex [dict get $device nets] 0]
}
proc centroid::pins_of {device} {
    if {[dict get $device class] eq "csubckt"} { return [dict get $device nets] }
    return [lrange [dict get $device nets] 1 end]
}

# a traced net's name, or a label as it is
proc centroid::net {state name} {
    upvar 1 $state st
    set rules [dict get $st definition nets]
    if {![dict exists $rules $name]} { return $name }
    if {[dict exists $st traced $name]} { return [dict get $st traced $name] }
    if {[dict exists $st tracing $name]} {
        error "centroid: [dict get $st cell]: net $name is traced through itself"
    }
    dict set st tracing $name 1
    set groups [lassign [dict get $rules $name] how]
    set common {}
    set named {}
    set first 1
    foreach group $groups {
        set devices [members st $group]
        lassign [dict get $st definition groups $group] - - - - gate pins
        foreach p [concat [list $gate] $pins] { lappend named [net st $p] }
        foreach device $devices {
            set these [expr {$how eq "gate" ? [list [gate_of $device]] : [pins_of $device]}]
            if {$first} {
                set common [lsort -unique $these]
                set first 0
            } else {
                set common [lmap n $common { expr {$n in $these ? $n : [continue]} }]
            }
        }
    }
    set left [lmap n $common { expr {$n in $named ? [continue] : $n} }]
    if {[llength $left] != 1} {
        error "centroid: [dict get $st cell]: net $name ($how of $groups) is\
            [expr {[llength $left] ? "not one net: [join $left {, }]" : "not found"}]"
    }
    dict unset st tracing $name
    dict set st traced $name [lindex $left 0]
    return [lindex $left 0]
}

# devices of a group, checked against its count
proc centroid::members {state group} {
    variable prefix
    variable size_tol
    upvar 1 $state st
    if {[dict exists $st members $group]} { return [dict get $st members $group] }
    set cell [dict get $st cell]
    if {![dict exists $st definition groups $group]} {
        error "centroid: $cell: no group $group"
    }
    lassign [dict get $st definition groups $group] model w l count gate pins
    if {$gate ne "-"} { set gate [net st $gate] }
    set pins [lmap p $pins { net st $p }]
    set found {}
    foreach device [dict get $st devices] {
        if {[dict get $device model] ne "$prefix$model"} continue
        if {abs([dict get $device w] - $w) > $size_tol} continue
        if {abs([dict get $device l] - $l) > $size_tol} continue
        if {$gate ne "-" && [gate_of $device] ne $gate} continue
        set own [pins_of $device]
        set ok 1
        foreach p $pins {
            set k [lsearch -exact $own $p]
            if {$k < 0} { set ok 0; break }
            set own [lreplace $own $k $k]
        }
        if {$ok} { lappend found $device }
    }
    if {[llength $found] == 0} {
        error "centroid: $cell: group $group has no device"
    }
    if {[llength $found] != $count} {
        error "centroid: $cell: group $group has [llength $found] devices, $count expected"
    }
    dict set st members $group $found
    return $found
}

proc centroid::centre {devices} {
    set sx 0.0
    set sy 0.0
    foreach device $devices {
        set sx [expr {$sx + [dict get $device x]}]
        set sy [expr {$sy + [dict get $device y]}]
    }
    set n [llength $devices]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# -- Check --------------------------------------------------------------------

# One row a pair: {cell pair a count_a b count_b dx dy pitch_x pitch_y ok}
proc centroid::check {cell definition devices} {
    set st [dict create cell $cell definition $definition devices $devices \
        traced {} tracing {} members {}]
    set rows {}
    foreach {pair a b px py} [dict get $definition pairs] {
        set ma [members st $a]
        set mb [members st $b]
        set size_a [lrange [dict get $definition groups $a] 0 2]
        if {$size_a ne [lrange [dict get $definition groups $b] 0 2]} {
            error "centroid: $cell: pair $pair holds groups of two models or sizes"
        }
        lassign [centre $ma] xa ya
        lassign [centre $mb] xb yb
        set dx [expr {$xa - $xb}]
        set dy [expr {$ya - $yb}]
        # 1 nm of slack for rounding
        set ok [expr {abs($dx) <= $px + 0.001 && abs($dy) <= $py + 0.001}]
        lappend rows [list $cell $pair $a [llength $ma] $b [llength $mb] $dx $dy $px $py $ok]
    }
    return $rows
}

proc centroid::format_row {row} {
    lassign $row cell pair a na b nb dx dy px py ok
    # no -0.000
    set dx [expr {abs($dx) < 0.0005 ? 0.0 : $dx}]
    set dy [expr {abs($dy) < 0.0005 ? 0.0 : $dy}]
    return [format "%-11s %-12s %-16s %-16s %8.3f %8.3f   %5.2f x %-5.2f  %s" \
        $cell $pair "$a ($na)" "$b ($nb)" $dx $dy $px $py [expr {$ok ? "ok" : "OFF"}]]
}

# -- Command line -------------------------------------------------------------

proc centroid::main {argv} {
    variable cells
    if {[llength $argv] == 0 || [llength $argv] % 2} {
        error "usage: centroid.tcl CELL EXTRACTION \[CELL EXTRACTION ...\]"
    }
    # every extraction is read and every group found before a row is printed
    set rows {}
    foreach {cell path} $argv {
        if {![dict exists $cells $cell]} {
            error "centroid: no matched groups are defined for cell '$cell'"
        }
        lappend rows {*}[check $cell [dict get $cells $cell] [read_ext $path]]
    }
    puts [format "%-11s %-12s %-16s %-16s %8s %8s   %-13s  %s" \
        cell pair "group a" "group b" "dx (um)" "dy (um)" "pitch (um)" verdict]
    set off {}
    foreach row $rows {
        puts [format_row $row]
        if {![lindex $row end]} { lappend off "[lindex $row 0] [lindex $row 1]" }
    }
    if {[llength $off]} {
        error "centroid: [join $off {, }]: centroids more than one pitch apart"
    }
    puts "centroid: [llength $rows] pairs within one pitch"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
