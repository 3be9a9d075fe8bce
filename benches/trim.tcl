# =============================================================================
# trim.tcl
# Trim bench: AC sweeps at all sixteen codes
# =============================================================================

proc fail {message} {
    puts stderr "trim.tcl: $message"
    exit 1
}

# -- Settings from signoff ----------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run it through signoff)"
    }
}
set root [pwd]
set vdd  $::env(SIGNOFF_VDD)
set dir  $::env(SIGNOFF_DIR)

# -- Deck ---------------------------------------------------------------------
# One ngspice run sweeps every code; the code pins' sources are altered between
# the sweeps.

file delete {*}[glob -nocomplain -directory $dir sweep_*.dat]
set deck [file join $dir trim.sp]

set lines [list \
    "COPAL trim -- out/in1 in AC at codes 0..15" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include $root/cells/copal.spice" \
    ".param code=0" \
    ".include $root/benches/copal_fixture.spice" \
    "X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal" \
    "Vsig src 0 dc {vdd/2} ac 1" \
    "Vpd pds 0 0" \
    "Iref vref iref 10u" \
    ".control" \
    "save v(out) v(in1)"]

set sweeps {}
for {set code 0} {$code < 16} {incr code} {
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend lines "alter Vc$bit dc = $vdd"
        } else {
            lappend lines "alter Vc$bit dc = 0"
        }
    }
    set sweep [format %s/sweep_%02d.dat $dir $code]
    lappend sweeps $sweep
    lappend lines "ac dec 100 1e4 1e9" "let h = v(out)/v(in1)" "wrdata $sweep h"
}
lappend lines ".endc" ".end"

if {[catch {open $deck w} channel]} { fail "cannot write the deck: $channel" }
puts $channel [join $lines \n]
close $channel

# -- Simulation ---------------------------------------------------------------

set log [file join $dir trim_ngspice.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    if {[file exists $log]} {
        catch {exec tail -20 $log >@ stderr}
    }
    fail "ngspice failed: $message (log: $log)"
}

set channel [open $log r]
set errors [lsearch -all -inline [split [read $channel] \n] *Error*]
close $channel
if {[llength $errors] > 0} {
    puts stderr [join [lrange $errors 0 4] \n]
    fail "ngspice reported an error (log: $log)"
}

# -- Measurement --------------------------------------------------------------
# tools/trim.tcl fits each code's sweep and picks the code closest to 20 MHz;
# its output is the bench's.

set trim [file join $root tools trim.tcl]
if {[catch {exec [info nameofexecutable] $trim -target 20 {*}$sweeps >@ stdout 2>@ stderr} message options]} {
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        exit [lindex [dict get $options -errorcode] 2]
    }
    fail "could not run $trim: $message"
}
