# =============================================================================
# model_common.tcl
# Procedures shared by the model bench's two decks
# =============================================================================

namespace eval model_bench {
    # codes that no fit reads
    variable off_codes {4 11}
}

# -- Run helpers --------------------------------------------------------------

proc model_bench::fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

proc model_bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a number as awk prints it, integers whole and the rest to six digits
proc model_bench::number {value} {
    if {$value == floor($value) && abs($value) < 2147483647} {
        return [format %d [expr {entier($value)}]]
    }
    return [format %.6g $value]
}

# -- Deck lines ---------------------------------------------------------------

# code pins' sources
proc model_bench::code_pins {channel code vdd} {
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set level $vdd
        } else {
            set level 0
        }
        puts $channel "alter vc$bit dc = $level"
    }
}

# out/in1 at the code set before, for the pole-pair fit
proc model_bench::ac_response {channel dir who label} {
    puts $channel "ac dec 100 1e4 1e9"
    puts $channel "let h = v(out)/v(in1)"
    puts $channel "wrdata $dir/ac_${who}_$label.dat h"
}

# 200 mV step at code 8 from VCM - 100 mV. The source's dc value is set to the
# first level, because ngspice takes the dc value, not the pulse's first level,
# for the transient's operating point.
proc model_bench::step {channel vdd file} {
    code_pins $channel 8 $vdd
    puts $channel "alter vsig dc = [number [expr {$vdd / 2.0 - 0.1}]]"
    puts $channel "tran 0.1n 1.1u 0 0.1n"
    puts $channel "wrdata $file v(out) v(src)"
}

# -- Points off the fit -------------------------------------------------------

# 40 K from the corner's temperature, towards the inside of -40 .. 85 C
proc model_bench::off_temperature {temperature} {
    if {$temperature + 40 <= 85} {
        set off [expr {$temperature + 40}]
    } else {
        set off [expr {$temperature - 40}]
    }
    if {$off < -40 || $off > 85} {
        fail "no point 40 K from $temperature C lies inside -40 .. 85 C"
    }
    return [number $off]
}

# out/in1 at the off-fit codes and temperature, from VCM, then the corner's
# temperature again
proc model_bench::off_responses {channel dir who vdd temperature} {
    variable off_codes
    puts $channel "alter vsig dc = [number [expr {$vdd / 2.0}]]"
    puts $channel "alter vsig acmag = 1"
    puts $channel "option temp = [off_temperature $temperature]"
    foreach code $off_codes {
        code_pins $channel $code $vdd
        ac_response $channel $dir $who off_c$code
    }
    puts $channel "option temp = $temperature"
}
