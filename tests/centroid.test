# =============================================================================
# centroid.test
# Tests of the centroid check on extracted layout
# =============================================================================
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools centroid.tcl]

# groups of the pair, tail and capacitor cases
set core {
    nets {
        cs {pin pos neg}
    }
    groups {
        pos   {nfet_01v8_lvt  5      0.2    4  p    {}}
        neg   {nfet_01v8_lvt  5      0.2    4  n    {}}
        tail  {nfet_01v8      4      2      2  vbt  {vss cs}}
        c1    {cap_mim_m3_1   15.65  15.65  4  -    {z1 b1}}
        c2    {cap_mim_m3_1   15.65  15.65  2  -    {z2 b2}}
    }
    pairs {
        pair  pos  neg  1.05   1.05
        caps  c1   c2   20.65  20.65
    }
}

# groups of the unequal cases, in both orders
set unequal {
    nets {}
    groups {
        left   {nfet_01v8  4  2  3  vbt  {vss left}}
        right  {nfet_01v8  4  2  6  vbt  {vss right}}
    }
    pairs {
        left_right  left   right  2.9  2.9
        right_left  right  left   2.9  2.9
    }
}

proc run {definition name} {
    centroid::check test $definition [centroid::read_ext [file join $::cases $name]]
}

# {pair dx dy ok} of each row, offsets to 1 nm
proc offsets {definition name} {
    lmap row [run $definition $name] {
        lassign $row - pair - - - - dx dy - - ok
        list $pair [format %.3f $dx] [format %.3f $dy] $ok
    }
}

# a definition with one entry changed
proc with {definition args} {
    dict set definition {*}$args
    return $definition
}

# -- Placements ---------------------------------------------------------------

test matched-1 {ABBA pair and a C1 C2 C1 array: every centroid on its partner's} -body {
    offsets $core centroid_matched.ext
} -result {{pair 0.000 0.000 1} {caps 0.000 0.000 1}}

test aabb-1 {AAAABBBB: the halves 4.2 um apart, four finger pitches, fail} -body {
    offsets $core centroid_aabb.ext
} -result {{pair -4.200 0.000 0} {caps 0.000 0.000 1}}

test caps-1 {C2's two units in one column at the side: 1.5 pitches off, fail} -body {
    offsets $core centroid_caps_one_side.ext
} -result {{pair 0.000 0.000 1} {caps -30.975 0.000 0}}

test unequal-1 {3 against 6 units on one centre pass in both orders} -body {
    offsets $unequal centroid_unequal.ext
} -result {{left_right 0.000 0.000 1} {right_left 0.000 0.000 1}}

test unequal-2 {3 against 6 units apart fail in both orders, offsets of either sign} -body {
    offsets $unequal centroid_unequal_off.ext
} -result {{left_right -13.050 0.000 0} {right_left 13.050 0.000 0}}

test row-1 {a pair off its partner is printed as OFF} -body {
    string match *OFF [centroid::format_row [lindex [run $core centroid_aabb.ext] 0]]
} -result 1

# -- Groups from the extraction -----------------------------------------------

test trace-1 {the tail group takes the two units on the pair's traced source only} -body {
    lindex [run [with $core pairs {tails tail tail 1 1}] centroid_matched.ext] 0 3
} -result 2

test trace-2 {a traced net that is two nets is refused} -body {
    set definition [with $core nets cs {pin pos}]
    run [with $definition pairs {tails tail tail 1 1}] centroid_matched.ext
} -returnCodes error -match glob -result {*net cs (pin of pos) is not one net*}

test trace-3 {a traced net that no device shares is refused} -body {
    set definition [with $core nets cs {pin pos c1}]
    run [with $definition pairs {tails tail tail 1 1}] centroid_matched.ext
} -returnCodes error -match glob -result {*net cs (pin of pos c1) is not found*}

test trace-4 {a net traced through its own group is refused} -body {
    set definition [with $core nets cs {pin tail}]
    run [with $definition pairs {tails tail tail 1 1}] centroid_matched.ext
} -returnCodes error -match glob -result {*net cs is traced through itself*}

test group-1 {a group with no device fails} -body {
    set definition [with $core groups neg {nfet_01v8_lvt 5 0.2 4 fb {}}]
    run $definition centroid_matched.ext
} -returnCodes error -match glob -result {*group neg has no device*}

test group-2 {a group with fewer devices than its count fails} -body {
    set definition [with $core groups c2 {cap_mim_m3_1 15.65 15.65 3 - {z2 b2}}]
    run $definition centroid_matched.ext
} -returnCodes error -match glob -result {*group c2 has 2 devices, 3 expected*}

test group-3 {a pair naming no group fails} -body {
    run [with $core pairs {pair pos inverse 1 1}] centroid_matched.ext
} -returnCodes error -match glob -result {*no group inverse*}

test group-4 {a pair of two sizes is refused} -body {
    run [with $core pairs {mixed pos c1 1 1}] centroid_matched.ext
} -returnCodes error -match glob -result {*pair mixed holds groups of two models or sizes}

# -- Extractions that can't be read -------------------------------------------

test read-1 {a missing extraction fails} -body {
    centroid::read_ext [file join $cases centroid_none.ext]
} -returnCodes error -match glob -result {*is missing or unreadable*}

test read-2 {a letter in a device's location fails} -body {
    centroid::read_ext [file join $cases centroid_garbled.ext]
} -returnCodes error -match glob -result {*line 28: device location '163O 2000 1631 2001' is not four integers}

test read-3 {an extraction cut off inside a device record fails} -body {
    centroid::read_ext [file join $cases centroid_truncated.ext]
} -returnCodes error -match glob -result {*device record is cut short*}

test read-4 {an extraction with no device fails} -body {
    centroid::read_ext [file join $cases centroid_no_device.ext]
} -returnCodes error -match glob -result {*no device}

test read-5 {a hierarchical extraction is refused} -body {
    centroid::read_ext [file join $cases centroid_hierarchical.ext]
} -returnCodes error -match glob -result {*hierarchical extraction (use)*}

test read-6 {a SPICE netlist is no extraction} -body {
    centroid::read_ext [file join $root cells copal_caps.spice]
} -returnCodes error -match glob -result {*unknown record '\*'}

# -- Command line -------------------------------------------------------------

proc command {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root tools centroid.tcl] {*}$args} output]
    list $code [lindex [split $output \n] end]
}

test command-1 {a missing extraction exits non-zero} -body {
    command copal_core [file join $cases centroid_none.ext]
} -match glob -result {1 {*is missing or unreadable}}

test command-2 {a cell with no groups exits non-zero} -body {
    command copal_otas [file join $cases centroid_matched.ext]
} -match glob -result {1 {*no matched groups are defined for cell 'copal_otas'}}

test command-3 {the core's groups on an extraction without them exit non-zero} -body {
    command copal_core [file join $cases centroid_matched.ext]
} -match glob -result {1 {*group ota1_in1 has no device}}

test command-4 {an odd argument count prints the usage} -body {
    command copal_core
} -match glob -result {1 {usage: *}}

test main-1 {an off pair stops the run with the pair named} -setup {
    set saved $centroid::cells
    set centroid::cells [dict create test $core]
} -body {
    list [catch {centroid::main [list test [file join $cases centroid_aabb.ext]]} message] $message
} -cleanup {
    set centroid::cells $saved
} -output {*OFF*} -match glob -result {1 {centroid: test pair: centroids more than one pitch apart}}

test main-2 {every pair of the drawn cells names defined groups, and every rule too} -body {
    set bad {}
    dict for {cell definition} $centroid::cells {
        set groups [dict get $definition groups]
        foreach {pair a b px py} [dict get $definition pairs] {
            foreach g [list $a $b] { if {![dict exists $groups $g]} { lappend bad $cell:$pair:$g } }
        }
        dict for {net rule} [dict get $definition nets] {
            foreach g [lrange $rule 1 end] { if {![dict exists $groups $g]} { lappend bad $cell:$net:$g } }
        }
    }
    set bad
} -result {}

cleanupTests
