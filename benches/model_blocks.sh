#!/bin/sh
# model_blocks -- writes the model bench's transistor deck to stdout (benches/model.sh runs
# it). copal_bias and copal_core are instanced as the macro wires them, inside the usual
# fixture (50 ohm source, 1 pF load, iref, code and pd pins through 1 kohm). Four holds,
# each a source behind a resistor that is 1e12 ohm (open) or 1 mohm (held):
#   z1, z2  the capacitor nodes, reached inside the core as xcore.z1 and xcore.z2 (labelled
#           nets of the drawn core; ngspice names a subcircuit's nets so, and a source on
#           that name is on that net)
#   w1      BUF1's output (a port of the core)
#   in1     the input, beside the fixture's 50 ohm source
# A hold is set to the node's own operating point before it is closed, so it moves nothing
# at DC. Every figure is echoed as "blk NAME = VALUE" (complex ones as _re and _im); the
# Gm-against-Vd sweeps go to vl1.dat and vl2.dat, the steps to step_tr.dat.
# Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP.
set -eu
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
t0=$SIGNOFF_TEMP
# the second temperature for Gm's temperature exponent: 15 K away, inward at the hot end
t1=$(awk -v t="$t0" 'BEGIN { print (t < 60) ? t + 15 : t - 15 }')
flo=1e5
fmid=5e6
fhi=2e7

. "$root/benches/model_common.sh"
# print a scalar vector expression as blk NAME = VALUE
pr() { echo "let blk_v = $2"; echo "echo \"blk $1 = \$&blk_v\""; }
# print a complex expression's real and imaginary parts
prc() { pr "$1_re" "real($2)"; pr "$1_im" "imag($2)"; }
# the closed filter's operating point, then the holds set to it (still open)
op_and_set() {
    echo "alter rz1 = 1e12"
    echo "alter rz2 = 1e12"
    echo "alter rw1 = 1e12"
    echo "alter rin1 = 1e12"
    echo "op"
    echo "let opz1 = v(xcore.z1)"
    echo "let opz2 = v(xcore.z2)"
    echo "let opw1 = v(w1)"
    echo "let opin1 = v(in1)"
    echo "set sz1 = \"\$&opz1\""
    echo "set sz2 = \"\$&opz2\""
    echo "set sw1 = \"\$&opw1\""
    echo "set sin1 = \"\$&opin1\""
    echo "alter vz1 dc = \$sz1"
    echo "alter vz2 dc = \$sz2"
    echo "alter vw1 dc = \$sw1"
    echo "alter vin1 dc = \$sin1"
}
# the AC measurements at one frequency ($1) with z1 and z2 held; names carry tag $2
ac_set() {
    f=$1; t=$2
    echo "alter rz1 = 1e-3"
    echo "alter rz2 = 1e-3"
    # OTA1's Gm: in1 moves, z1 and z2 held; the current into z1's hold
    echo "alter vsig acmag = 1"
    echo "ac lin 1 $f $f"
    prc "gm1_$t" "i(vz1)/v(in1)"
    prc "yin_$t" "(v(src) - v(in1))/50/v(in1)"
    # in1's feedthrough into z2 (OTA2 sees nothing: z1 held, so w1 is still)
    prc "f2_$t" "i(vz2)/v(in1)"
    echo "alter vsig acmag = 0"
    # z1's own admittance and BUF1's gain: z1 moves (w1 follows through BUF1), z2 held
    echo "alter vz1 acmag = 1"
    echo "ac lin 1 $f $f"
    prc "y1_$t" "-i(vz1)/v(xcore.z1)"
    prc "a1_$t" "v(w1)/v(xcore.z1)"
    # what reaches z2's hold: OTA2 through w1, and the coupling capacitance z1 - z2
    prc "y21_$t" "i(vz2)/v(xcore.z1)"
    # the in1 - z1 floating capacitance: z1 moves, in1, w1 and z2 held; the current into
    # in1's hold (OTA1 passes next to nothing back from its output to its input)
    echo "alter rin1 = 1e-3"
    echo "alter rw1 = 1e-3"
    echo "ac lin 1 $f $f"
    prc "yf1_$t" "i(vin1)/v(xcore.z1)"
    echo "alter rw1 = 1e12"
    echo "alter rin1 = 1e12"
    echo "alter vz1 acmag = 0"
    # OTA2's Gm: w1 held and moved, z2 held; the current into z2's hold
    echo "alter rw1 = 1e-3"
    echo "alter vw1 acmag = 1"
    echo "ac lin 1 $f $f"
    prc "gm2_$t" "i(vz2)/v(w1)"
    echo "alter vw1 acmag = 0"
    echo "alter rw1 = 1e12"
    # z2 in place and DRV's gain: z2 moves, w1 is BUF1's (z1 held), so OTA2's own current
    # and what w1 picks up from z2 are both in it; the fit takes OTA2's Gm off
    echo "alter vz2 acmag = 1"
    echo "ac lin 1 $f $f"
    prc "y2f_$t" "-i(vz2)/v(xcore.z2)"
    prc "a2_$t" "v(out)/v(xcore.z2)"
    echo "alter vz2 acmag = 0"
    # the filter capacitors: their bottom plates in2, in3 moved one at a time
    echo "alter vi2 acmag = 1"
    echo "ac lin 1 $f $f"
    prc "c1y_$t" "i(vz1)/v(in2)"
    echo "alter vi2 acmag = 0"
    echo "alter vi3 acmag = 1"
    echo "ac lin 1 $f $f"
    prc "c2y_$t" "i(vz2)/v(in3)"
    echo "alter vi3 acmag = 0"
}

cat <<EOF
COPAL model bench -- the blocks in place and the transistor filter
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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
.control
EOF
echo "save all"
for c in 0 15 8; do
    echo "* ---- code $c"
    code $c
    op_and_set
    pr "op_z1_c$c" "v(xcore.z1)"
    pr "op_z2_c$c" "v(xcore.z2)"
    pr "op_w1_c$c" "v(w1)"
    pr "op_out_c$c" "v(out)"
    pr "op_in1_c$c" "v(in1)"
    pr "op_iref_c$c" "v(iref)"
    pr "op_idd_c$c" "-i(vdd)"
    pr "op_ipin_c$c" "i(vmi)"
    ac_set $flo "lo_c$c"
    ac_set $fhi "hi_c$c"
    echo "alter rz1 = 1e12"
    echo "alter rz2 = 1e12"
done
echo "* ---- code 8: DRV's gain with the fixture's 1 pF load taken off (the model's rout drives it)"
echo "alter rz1 = 1e-3"
echo "alter rz2 = 1e-3"
echo "alter rw1 = 1e-3"
echo "alter cload = 1e-18"
echo "alter vz2 acmag = 1"
echo "alter vw1 acmag = 1"
for f in $flo $fmid $fhi; do
    t=lo; [ "$f" = "$fmid" ] && t=mid; [ "$f" = "$fhi" ] && t=hi
    echo "ac lin 1 $f $f"
    prc "a2u_${t}_c8" "v(out)/v(xcore.z2)"
done
echo "alter vz2 acmag = 0"
echo "alter vw1 acmag = 0"
echo "alter rw1 = 1e12"
echo "alter cload = 1e-12"
echo "* ---- code 8: BUF1's gain at $fmid, for its sag between flo and fhi (z1 moved, z2 held)"
echo "alter vz1 acmag = 1"
echo "ac lin 1 $fmid $fmid"
prc "a1_mid_c8" "v(w1)/v(xcore.z1)"
echo "alter vz1 acmag = 0"
echo "* ---- code 8: the buffers' output impedance (z1 and z2 held; out with its load off)"
for f in $flo $fhi; do
    t=lo; [ "$f" = "$fhi" ] && t=hi
    echo "alter iw1 acmag = 1"
    echo "ac lin 1 $f $f"
    prc "zo1_$t" "v(w1)"
    echo "alter iw1 acmag = 0"
    echo "alter cload = 1e-18"
    echo "alter iout acmag = 1"
    echo "ac lin 1 $f $f"
    prc "zo2_$t" "v(out)"
    echo "alter iout acmag = 0"
    echo "alter cload = 1e-12"
done
# +/-400 mV: the tanh fit needs the curve to reach 2.5 vl each side of balance, and vl
# reaches ~120 mV at ff_hot
echo "* ---- code 8: Gm against Vd, +/-400 mV about each OTA's operating point"
echo "let lo = \$sz2 - 0.4"
echo "let hi = \$sz2 + 0.4"
echo "set slo = \"\$&lo\""
echo "set shi = \"\$&hi\""
echo "dc vsig \$slo \$shi 5m"
echo "let vd = v(in1) - v(xcore.z2)"
echo "let iz = i(vz1)"
echo "wrdata $dir/vl1.dat vd iz"
echo "alter rw1 = 1e-3"
echo "dc vw1 \$slo \$shi 5m"
echo "let vd = v(w1) - v(xcore.z2)"
echo "let iz = i(vz2)"
echo "wrdata $dir/vl2.dat vd iz"
echo "alter rw1 = 1e12"
echo "alter rz1 = 1e12"
echo "alter rz2 = 1e12"
echo "* ---- code 8 at the second temperature: both Gm at $flo"
pr "t0" "$t0"
pr "t1" "$t1"
echo "option temp = $t1"
op_and_set
echo "alter rz1 = 1e-3"
echo "alter rz2 = 1e-3"
echo "alter vsig acmag = 1"
echo "ac lin 1 $flo $flo"
prc "gm1_t1" "i(vz1)/v(in1)"
echo "alter vsig acmag = 0"
echo "alter rw1 = 1e-3"
echo "alter vw1 acmag = 1"
echo "ac lin 1 $flo $flo"
prc "gm2_t1" "i(vz2)/v(w1)"
echo "alter vw1 acmag = 0"
echo "alter rw1 = 1e12"
echo "alter rz1 = 1e12"
echo "alter rz2 = 1e12"
echo "option temp = $t0"
echo "* ---- power-down: the clamps' resistance, z1 held at its own level"
echo "alter vpd dc = $vdd"
op_and_set
echo "alter rz1 = 1e-3"
echo "alter vz1 acmag = 1"
echo "ac lin 1 $flo $flo"
prc "yclamp_lo" "-i(vz1)/v(xcore.z1)"
echo "alter vz1 acmag = 0"
echo "alter rz1 = 1e12"
echo "alter vpd dc = 0"
echo "* ---- the transistor filter: out/in1 at codes 0, 8, 15 (fitted in benches/model.sh)"
echo "alter vsig acmag = 1"
for c in 0 8 15; do
    code $c
    ac_response tr $c
done
echo "alter vsig acmag = 0"
echo "* ---- the 200 mV step at code 8"
step "$dir/step_tr.dat"
echo "quit"
echo ".endc"
echo ".end"
