#!/bin/sh
# trim -- COPAL's trim bench (a command bench): one ngspice run sweeps out/in1
# in AC at all 16 codes (the code pins' sources altered between sweeps), then
# tools/trim.tcl, the product's measurement, picks the code whose f0 lies
# closest to 20 MHz and prints f0_pole_mhz, code, f0_top_pole_mhz and f0_bottom_pole_mhz.
# Run by signoff from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_DIR set; exits non-zero when the simulation or the measurement fails.
set -eu
: "${SIGNOFF_HEADER:?trim.sh: SIGNOFF_HEADER is not set (run it through signoff)}"
: "${SIGNOFF_NETLIST:?trim.sh: SIGNOFF_NETLIST is not set (run it through signoff)}"
: "${SIGNOFF_DIR:?trim.sh: SIGNOFF_DIR is not set (run it through signoff)}"
: "${SIGNOFF_VDD:?trim.sh: SIGNOFF_VDD is not set (run it through signoff)}"
root=$(pwd)
vdd=$SIGNOFF_VDD
dir=$SIGNOFF_DIR
rm -f "$dir"/sweep_*.dat
deck=$dir/trim.sp
{
    echo "COPAL trim -- out/in1 in AC at codes 0..15"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/cells/copal.spice"
    echo ".param code=0"
    echo ".include $root/benches/copal_fixture.spice"
    echo "X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal"
    echo "Vsig src 0 dc {vdd/2} ac 1"
    echo "Vpd pds 0 0"
    echo "Iref vref iref 10u"
    echo ".control"
    echo "save v(out) v(in1)"
    c=0
    while [ $c -lt 16 ]; do
        for b in 0 1 2 3; do
            if [ $(( (c >> b) & 1 )) -eq 1 ]; then level=$vdd; else level=0; fi
            echo "alter Vc$b dc = $level"
        done
        echo "ac dec 100 1e4 1e9"
        echo "let h = v(out)/v(in1)"
        printf 'wrdata %s/sweep_%02d.dat h\n' "$dir" "$c"
        c=$((c + 1))
    done
    echo ".endc"
    echo ".end"
} > "$deck"
ngspice -b "$deck" > "$dir/trim_ngspice.log" 2>&1 || {
    tail -20 "$dir/trim_ngspice.log" >&2
    echo "trim.sh: ngspice failed (log: $dir/trim_ngspice.log)" >&2
    exit 1
}
if grep -q "Error" "$dir/trim_ngspice.log"; then
    grep "Error" "$dir/trim_ngspice.log" | head -5 >&2
    echo "trim.sh: ngspice reported an error (log: $dir/trim_ngspice.log)" >&2
    exit 1
fi
set --
c=0
while [ $c -lt 16 ]; do
    set -- "$@" "$(printf '%s/sweep_%02d.dat' "$dir" "$c")"
    c=$((c + 1))
done
exec tclsh "$root/tools/trim.tcl" -target 20 "$@"
