#!/bin/sh
# model_filter -- writes the model bench's model deck to stdout (benches/model.sh runs it):
# model/copal.spice with the fitted parameters ($1), in the same fixture as the transistor
# filter (50 ohm source, 1 pF load, iref through its own 0 V sense source, code and pd pins
# through 1 kohm); out/in1 in AC at codes 0, 8 and 15 (f0 where the phase crosses -90
# degrees, Q = |H(f0)|/|H(10k)|), then the 200 mV step at code 8 to step_model.dat.
# Environment: SIGNOFF_HEADER (the corner's temperature and vdd), SIGNOFF_DIR, SIGNOFF_VDD.
set -eu
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
params=${1:?model_filter.sh: give the fitted parameters file}
[ -s "$params" ] || { echo "model_filter.sh: no parameters in $params" >&2; exit 1; }
code() {
    for b in 0 1 2 3; do
        if [ $(( ($1 >> b) & 1 )) -eq 1 ]; then level=$vdd; else level=0; fi
        echo "alter vc$b dc = $level"
    done
}
cat <<EOT
COPAL model bench -- the model filter
.include $SIGNOFF_HEADER
.include $params
.include $root/model/copal.spice
.param code=8
.include $root/benches/copal_fixture.spice
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} ac 1 pulse({vdd/2-0.1} {vdd/2+0.1} 100n 1n 1n 10u 20u)
Vpd pds 0 0
Iref vref iref 10u
.control
EOT
for c in 0 8 15; do
    code $c
    echo "ac dec 100 1e4 1e9"
    echo "let h = v(out)/v(in1)"
    echo "let mg = mag(h)"
    echo "let ph = cph(h)*180/pi"
    echo "meas ac f0_mod_c$c when ph=-90 fall=1"
    echo "meas ac mf0_mod_c$c find mg when ph=-90 fall=1"
    echo "meas ac m0_mod_c$c find mg at=1e4"
    echo "let blk_v = f0_mod_c$c"
    echo "echo \"blk f0_mod_c$c = \$&blk_v\""
    echo "let blk_v = mf0_mod_c$c/m0_mod_c$c"
    echo "echo \"blk q_mod_c$c = \$&blk_v\""
done
code 8
# the step starts from its low level (ngspice takes a source's dc value for the
# transient's operating point)
echo "alter vsig dc = $(awk -v v="$vdd" 'BEGIN { print v / 2 - 0.1 }')"
echo "tran 0.1n 1.1u 0 0.1n"
echo "wrdata $dir/step_model.dat v(out) v(src)"
echo "quit"
echo ".endc"
echo ".end"
