# model_common -- shell functions shared by the model bench's two deck writers
# (benches/model_blocks.sh for the transistors, benches/model_filter.sh for the model);
# sourced, not run. Both need $vdd and $dir (the run folder) set.

# the code pins' sources for code $1 (the fixture's Vc3..Vc0)
code() {
    for b in 0 1 2 3; do
        if [ $(( ($1 >> b) & 1 )) -eq 1 ]; then level=$vdd; else level=0; fi
        echo "alter vc$b dc = $level"
    done
}

# out/in1 in AC at the code set before, the complex response written to ac_$1_c$2.dat in
# the run folder for the pole-pair fit (benches/model.sh) ($1: tr or mod, $2: the code)
ac_response() {
    echo "ac dec 100 1e4 1e9"
    echo "let h = v(out)/v(in1)"
    echo "wrdata $dir/ac_$1_c$2.dat h"
}

# the 200 mV step at code 8 from VCM - 100 mV (ngspice takes a source's dc value, not
# its pulse's first level, for the transient's operating point), written to $1
step() {
    code 8
    echo "alter vsig dc = $(awk -v v="$vdd" 'BEGIN { print v / 2 - 0.1 }')"
    echo "tran 0.1n 1.1u 0 0.1n"
    echo "wrdata $1 v(out) v(src)"
}
