#!/bin/sh
# model -- COPAL's model bench (a command bench). At each corner it:
#  1. simulates the blocks in place (benches/model_blocks.sh writes the deck): copal_bias
#     and copal_core as signoff gives them ($SIGNOFF_NETLIST: the extracted core, the bias
#     schematic), with the capacitor nodes z1, z2, the buffer output w1 and the input in1
#     held by sources where a measurement needs a loop open. It prints each OTA's Gm and
#     its phase at 20 MHz (codes 0, 8 and 15), the output conductance and capacitance of
#     each capacitor node, the floating capacitances among in1, z1 and z2, each buffer's
#     gain (at 0.1, 5 and 20 MHz) and output resistance, the Gm-against-Vd curves, the
#     operating point, and Gm at a second temperature; then the transistor filter's AC
#     response at codes 0, 8 and 15 and its 200 mV step;
#  2. fits the model's parameters from those (tools/model_fit.tcl fit), into
#     copal_params.spice in the run folder;
#  3. simulates the model filter (model/copal.spice, the OSDI models of `make model`) at
#     the same codes and the same step;
#  4. fits the pole pair of each AC response (tools/pole.tcl) and compares the two
#     (tools/model_fit.tcl compare): f0_pole_err_pct (row model_f0), q_pole_err_pct, and
#     the step's figures (row model_step).
# Nothing is shared with another bench or kept between runs. Exits non-zero when a
# simulation or a fit fails.
set -eu
: "${SIGNOFF_HEADER:?model.sh: SIGNOFF_HEADER is not set (run it through signoff)}"
: "${SIGNOFF_NETLIST:?model.sh: SIGNOFF_NETLIST is not set (run it through signoff)}"
: "${SIGNOFF_DIR:?model.sh: SIGNOFF_DIR is not set (run it through signoff)}"
: "${SIGNOFF_VDD:?model.sh: SIGNOFF_VDD is not set (run it through signoff)}"
: "${SIGNOFF_TEMP:?model.sh: SIGNOFF_TEMP is not set (run it through signoff)}"
root=$(pwd)
dir=$SIGNOFF_DIR
for f in build/model/copal_vdba.osdi build/model/copal_bias.osdi; do
    [ -s "$f" ] || { echo "model.sh: no $f: run 'make model' first" >&2; exit 1; }
done
rm -f "$dir"/blocks.* "$dir"/vl?.dat "$dir"/step_*.dat "$dir"/ac_*.dat "$dir"/pole_*.txt \
    "$dir"/copal_params.spice "$dir"/model_filter.*

# run one deck; fail on a non-zero exit or an error in the log
# (stdout and stderr apart, so that a note never splits a figure's line)
run() {
    ngspice -b "$1" > "$2" 2> "$2.err" || {
        tail -20 "$2" "$2.err" >&2
        echo "model.sh: ngspice failed on $1 (log: $2, $2.err)" >&2
        exit 1
    }
    if grep -q -i "^error\|error:" "$2" "$2.err"; then
        grep -h -i "^error\|error:" "$2" "$2.err" | head -5 >&2
        echo "model.sh: ngspice reported an error (log: $2, $2.err)" >&2
        exit 1
    fi
}

# 1. the blocks and the transistor filter
sh "$root/benches/model_blocks.sh" > "$dir/blocks.sp"
run "$dir/blocks.sp" "$dir/blocks.log"
grep '^blk ' "$dir/blocks.log" | sed 's/^blk //' > "$dir/blocks.txt"

# 2. the fit
tclsh "$root/tools/model_fit.tcl" fit "$dir/blocks.txt" "$dir/vl1.dat" "$dir/vl2.dat" \
    > "$dir/copal_params.spice"

# 3. the model filter
sh "$root/benches/model_filter.sh" "$dir/copal_params.spice" > "$dir/model_filter.sp"
run "$dir/model_filter.sp" "$dir/model_filter.log"
grep '^blk ' "$dir/model_filter.log" | sed 's/^blk //' > "$dir/model_filter.txt"

# the pole pair of each AC response, as f0_WHO_cN (Hz) and q_WHO_cN beside the other figures
pole() {
    for c in 0 8 15; do
        tclsh "$root/tools/pole.tcl" "$dir/ac_$1_c$c.dat" > "$dir/pole_$1_c$c.txt" || {
            echo "model.sh: the pole-pair fit failed on $dir/ac_$1_c$c.dat" >&2
            exit 1
        }
        awk -v w="$1" -v c="$c" '
            $1 == "f0_pole_mhz" && $2 == "=" { printf "f0_%s_c%s = %.9g\n", w, c, $3 * 1e6 }
            $1 == "q_pole" && $2 == "=" { printf "q_%s_c%s = %s\n", w, c, $3 }' \
            "$dir/pole_$1_c$c.txt" >> "$2"
    done
}
pole tr "$dir/blocks.txt"
pole mod "$dir/model_filter.txt"

# 4. the comparison, and the fitted parameters as figures
exec tclsh "$root/tools/model_fit.tcl" compare "$dir/blocks.txt" "$dir/model_filter.txt" \
    "$dir/step_tr.dat" "$dir/step_model.dat" "$dir/copal_params.spice"
