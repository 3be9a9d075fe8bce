#!/bin/sh
# model_filter -- writes the model bench's model deck to stdout (benches/model.sh runs it):
# model/copal.spice with the fitted parameters ($1), in the same fixture as the transistor
# filter (50 ohm source, 1 pF load, iref through its own 0 V sense source, code and pd pins
# through 1 kohm); out/in1 in AC at codes 0, 8 and 15 (ac_mod_cN.dat, fitted in
# benches/model.sh), then the 200 mV step at code 8 to step_model.dat.
# Environment: SIGNOFF_HEADER (the corner's temperature and vdd), SIGNOFF_DIR, SIGNOFF_VDD.
set -eu
root=$(pwd)
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
params=${1:?model_filter.sh: give the fitted parameters file}
[ -s "$params" ] || { echo "model_filter.sh: no parameters in $params" >&2; exit 1; }
. "$root/benches/model_common.sh"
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
    ac_response mod $c
done
step "$dir/step_model.dat"
echo "quit"
echo ".endc"
echo ".end"
