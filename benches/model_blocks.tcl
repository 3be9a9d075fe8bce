# =============================================================================
# model_blocks.tcl
# Model bench deck of the blocks and transistor filter
# =============================================================================

# -- Figures ------------------------------------------------------------------

# scalar printed as "blk NAME = VALUE"
proc model_bench::figure {channel name expression} {
    puts $channel "let blk_v = $expression"
    puts $channel [format {echo "blk %s = $&blk_v"} $name]
}

# complex figure as NAME_re and NAME_im
proc model_bench::complex_figure {channel name expression} {
    figure $channel ${name}_re "real($expression)"
    figure $channel ${name}_im "imag($expression)"
}

# -- Holds --------------------------------------------------------------------

# operating point of the closed filter, then every hold set to it, still open
proc model_bench::hold_operating_point {channel} {
    foreach line {
        {alter rz1 = 1e12}
        {alter rz2 = 1e12}
        {alter rw1 = 1e12}
        {alter rin1 = 1e12}
        {op}
        {let opz1 = v(xcore.z1)}
        {let opz2 = v(xcore.z2)}
        {let opw1 = v(w1)}
        {let opin1 = v(in1)}
        {set sz1 = "$&opz1"}
        {set sz2 = "$&opz2"}
        {set sw1 = "$&opw1"}
        {set sin1 = "$&opin1"}
        {alter vz1 dc = $sz1}
        {alter vz2 dc = $sz2}
        {alter vw1 dc = $sw1}
        {alter vin1 dc = $sin1}
    } {
        puts $channel $line
    }
}

# -- Measurements at one frequency --------------------------------------------

# z1 and z2 held; the figures' names carry the tag
proc model_bench::measure_at {channel frequency tag} {
    set analysis "ac lin 1 $frequency $frequency"
    puts $channel "alter rz1 = 1e-3"
    puts $channel "alter rz2 = 1e-3"

    # OTA1's Gm and in1's feedthrough to z2, in1 moved
    puts $channel "alter vsig acmag = 1"
    puts $channel $analysis
    complex_figure $channel gm1_$tag "i(vz1)/v(in1)"
    complex_figure $channel yin_$tag "(v(src) - v(in1))/50/v(in1)"
    complex_figure $channel f2_$tag "i(vz2)/v(in1)"
    puts $channel "alter vsig acmag = 0"

    # z1's admittance, BUF1's gain and what reaches z2, z1 moved
    puts $channel "alter vz1 acmag = 1"
    puts $channel $analysis
    complex_figure $channel y1_$tag "-i(vz1)/v(xcore.z1)"
    complex_figure $channel a1_$tag "v(w1)/v(xcore.z1)"
    complex_figure $channel y21_$tag "i(vz2)/v(xcore.z1)"

    # in1 - z1 capacitance, in1 and w1 held as well. OTA1 passes next to
    # nothing back from its output to its input.
    puts $channel "alter rin1 = 1e-3"
    puts $channel "alter rw1 = 1e-3"
    puts $channel $analysis
    complex_figure $channel yf1_$tag "i(vin1)/v(xcore.z1)"
    puts $channel "alter rw1 = 1e12"
    puts $channel "alter rin1 = 1e12"
    puts $channel "alter vz1 acmag = 0"

    # OTA2's Gm, w1 held and moved
    puts $channel "alter rw1 = 1e-3"
    puts $channel "alter vw1 acmag = 1"
    puts $channel $analysis
    complex_figure $channel gm2_$tag "i(vz2)/v(w1)"
    puts $channel "alter vw1 acmag = 0"
    puts $channel "alter rw1 = 1e12"

    # z2's admittance and DRV's gain, z2 moved. OTA2's own current is in it,
    # and the fit takes it off.
    puts $channel "alter vz2 acmag = 1"
    puts $channel $analysis
    complex_figure $channel y2f_$tag "-i(vz2)/v(xcore.z2)"
    complex_figure $channel a2_$tag "v(out)/v(xcore.z2)"
    puts $channel "alter vz2 acmag = 0"

    # filter capacitors, one bottom plate moved at a time
    puts $channel "alter vi2 acmag = 1"
    puts $channel $analysis
    complex_figure $channel c1y_$tag "i(vz1)/v(in2)"
    puts $channel "alter vi2 acmag = 0"
    puts $channel "alter vi3 acmag = 1"
    puts $channel $analysis
    complex_figure $channel c2y_$tag "i(vz2)/v(in3)"
    puts $channel "alter vi3 acmag = 0"
}

# -- Deck ---------------------------------------------------------------------

# Each hold is a source behind a resistor of 1e12 ohm (open) or 1 mohm (held).
# The core's z1 and z2 are reached as xcore.z1 and xcore.z2, its labelled nets.
proc model_bench::write_blocks_deck {channel run} {
    variable off_codes
    dict with run {}
    set low 1e5
    set mid 5e6
    set high 2e7
    # second temperature, 15 K inward at the hot end
    set temperature2 [number [expr {$temperature < 60 ? $temperature + 15 : $temperature - 15}]]

    puts $channel [subst -nocommands -nobackslashes {COPAL model bench -- the blocks in place and the transistor filter
.include $header
.include $netlist
.param code=8
.include $root/benches/copal_fixture.spice
XBIAS vdd 0 ipin code3 code2 code1 code0 pd vbt vbb pdb rel copal_bias
* the reference pin's current, read by a 0 V source
Vmi iref ipin 0
XCORE vdd 0 in1 in2 in3 out out w1 w1 vbt vbb pdb rel copal_core
* the 200 mV step (tran) from VCM - 100 mV to VCM + 100 mV, 1 ns edge, at 100 ns;
* VCM for the operating point and AC
Vsig src 0 dc {vdd/2} ac 0 pulse({vdd/2-0.1} {vdd/2+0.1} 100n 1n 1n 10u 20u)
Vpd pds 0 0
Iref vref iref 10u
* capacitor bottom plates (vss for the lowpass), driven for the capacitor measurement
Vi2 in2 0 dc 0 ac 0
Vi3 in3 0 dc 0 ac 0
* holds: open (1e12) until a measurement closes them
Rz1 xcore.z1 hz1 1e12
Vz1 hz1 0 dc {vdd/2} ac 0
Rz2 xcore.z2 hz2 1e12
Vz2 hz2 0 dc {vdd/2} ac 0
Rw1 w1 hw1 1e12
Vw1 hw1 0 dc {vdd/2} ac 0
Rin1 in1 hin1 1e12
Vin1 hin1 0 dc {vdd/2} ac 0
* test currents into the buffer outputs (output resistance)
Iw1 0 w1 dc 0 ac 0
Iout 0 out dc 0 ac 0
.control}]
    puts $channel "save all"

    # each code: operating point, then the measurements at low and high
    foreach code {0 15 8} {
        puts $channel "* ---- code $code"
        code_pins $channel $code $vdd
        hold_operating_point $channel
        figure $channel op_z1_c$code "v(xcore.z1)"
        figure $channel op_z2_c$code "v(xcore.z2)"
        figure $channel op_w1_c$code "v(w1)"
        figure $channel op_out_c$code "v(out)"
        figure $channel op_in1_c$code "v(in1)"
        figure $channel op_iref_c$code "v(iref)"
        figure $channel op_idd_c$code "-i(vdd)"
        figure $channel op_ipin_c$code "i(vmi)"
        measure_at $channel $low lo_c$code
        measure_at $channel $high hi_c$code
        puts $channel "alter rz1 = 1e12"
        puts $channel "alter rz2 = 1e12"
    }

    # DRV's gain unloaded, because the model's rout drives the load
    puts $channel "* ---- code 8: DRV's gain with the fixture's 1 pF load taken off (the model's rout drives it)"
    puts $channel "alter rz1 = 1e-3"
    puts $channel "alter rz2 = 1e-3"
    puts $channel "alter rw1 = 1e-3"
    puts $channel "alter cload = 1e-18"
    puts $channel "alter vz2 acmag = 1"
    puts $channel "alter vw1 acmag = 1"
    foreach {frequency tag} [list $low lo $mid mid $high hi] {
        puts $channel "ac lin 1 $frequency $frequency"
        complex_figure $channel a2u_${tag}_c8 "v(out)/v(xcore.z2)"
    }
    puts $channel "alter vz2 acmag = 0"
    puts $channel "alter vw1 acmag = 0"
    puts $channel "alter rw1 = 1e12"
    puts $channel "alter cload = 1e-12"

    # BUF1's gain at mid
    puts $channel "* ---- code 8: BUF1's gain at $mid, for its sag between flo and fhi (z1 moved, z2 held)"
    puts $channel "alter vz1 acmag = 1"
    puts $channel "ac lin 1 $mid $mid"
    complex_figure $channel a1_mid_c8 "v(w1)/v(xcore.z1)"
    puts $channel "alter vz1 acmag = 0"

    # output impedances
    puts $channel "* ---- code 8: the buffers' output impedance (z1 and z2 held; out with its load off)"
    foreach {frequency tag} [list $low lo $high hi] {
        puts $channel "alter iw1 acmag = 1"
        puts $channel "ac lin 1 $frequency $frequency"
        complex_figure $channel zo1_$tag "v(w1)"
        puts $channel "alter iw1 acmag = 0"
        puts $channel "alter cload = 1e-18"
        puts $channel "alter iout acmag = 1"
        puts $channel "ac lin 1 $frequency $frequency"
        complex_figure $channel zo2_$tag "v(out)"
        puts $channel "alter iout acmag = 0"
        puts $channel "alter cload = 1e-12"
    }

    # Gm against Vd. The sweep spans +/-400 mV, because the tanh fit needs
    # 2.5 vl each side of balance and vl reaches about 120 mV at ff_hot.
    puts $channel "* ---- code 8: Gm against Vd, +/-400 mV about each OTA's operating point"
    foreach line {
        {let lo = $sz2 - 0.4}
        {let hi = $sz2 + 0.4}
        {set slo = "$&lo"}
        {set shi = "$&hi"}
        {dc vsig $slo $shi 5m}
        {let vd = v(in1) - v(xcore.z2)}
        {let iz = i(vz1)}
    } {
        puts $channel $line
    }
    puts $channel "wrdata $dir/vl1.dat vd iz"
    puts $channel "alter rw1 = 1e-3"
    puts $channel {dc vw1 $slo $shi 5m}
    puts $channel "let vd = v(w1) - v(xcore.z2)"
    puts $channel "let iz = i(vz2)"
    puts $channel "wrdata $dir/vl2.dat vd iz"
    puts $channel "alter rw1 = 1e12"
    puts $channel "alter rz1 = 1e12"
    puts $channel "alter rz2 = 1e12"

    # both Gm at the second temperature
    puts $channel "* ---- code 8 at the second temperature: both Gm at $low"
    figure $channel t0 $temperature
    figure $channel t1 $temperature2
    puts $channel "option temp = $temperature2"
    hold_operating_point $channel
    puts $channel "alter rz1 = 1e-3"
    puts $channel "alter rz2 = 1e-3"
    puts $channel "alter vsig acmag = 1"
    puts $channel "ac lin 1 $low $low"
    complex_figure $channel gm1_t1 "i(vz1)/v(in1)"
    puts $channel "alter vsig acmag = 0"
    puts $channel "alter rw1 = 1e-3"
    puts $channel "alter vw1 acmag = 1"
    puts $channel "ac lin 1 $low $low"
    complex_figure $channel gm2_t1 "i(vz2)/v(w1)"
    puts $channel "alter vw1 acmag = 0"
    puts $channel "alter rw1 = 1e12"
    puts $channel "alter rz1 = 1e12"
    puts $channel "alter rz2 = 1e12"
    puts $channel "option temp = $temperature"

    # clamp resistance in power-down
    puts $channel "* ---- power-down: the clamps' resistance, z1 held at its own level"
    puts $channel "alter vpd dc = $vdd"
    hold_operating_point $channel
    puts $channel "alter rz1 = 1e-3"
    puts $channel "alter vz1 acmag = 1"
    puts $channel "ac lin 1 $low $low"
    complex_figure $channel yclamp_lo "-i(vz1)/v(xcore.z1)"
    puts $channel "alter vz1 acmag = 0"
    puts $channel "alter rz1 = 1e12"
    puts $channel "alter vpd dc = 0"

    # transistor filter: responses, then the step
    puts $channel "* ---- the transistor filter: out/in1 at codes 0, 8, 15 (fitted in the model bench)"
    puts $channel "alter vsig acmag = 1"
    foreach code {0 8 15} {
        code_pins $channel $code $vdd
        ac_response $channel $dir tr c$code
    }
    puts $channel "alter vsig acmag = 0"
    puts $channel "* ---- the 200 mV step at code 8"
    step $channel $vdd $dir/step_tr.dat

    # responses off the fit
    puts $channel "* ---- the transistor filter at codes [join $off_codes {, }], 40 K from the corner"
    figure $channel t_off [off_temperature $temperature]
    off_responses $channel $dir tr $vdd $temperature

    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
}
