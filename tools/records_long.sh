#!/usr/bin/env bash
# records_long.sh -- COPAL's long records on the transistors (make records), through
# `signoff sim` on records/records.toml, with copal_core from Magic's extraction of the
# drawn core (build/layout/copal_core.gds, `make layout`) and copal_bias its schematic,
# as CI simulates them:
#   1. thd   THD, HD2, HD3 against amplitude: benches/thd.sp at tt, code 8,
#            vpp = 50, 100, 200, 300, 400 mVpp at in1
#   2. grid  the trim (benches/trim.sh) at typical process over -40, -10, 27, 55, 85 C
#            x 1.7, 1.8, 1.9 V (27 C, 1.8 V is the corner tt)
#   3. temp  f0 and Q against temperature at 1.8 V with the code that the trim picks at
#            tt held: benches/ac.sp (the fixture's constant 10 uA) and records/ac_ptat.sp
#            (a PTAT reference current, 10 uA at 27 C)
#   tools/records_long.sh        runs all three, writes the data files and docs/records.md
#   tools/records_long.sh doc    writes docs/records.md again from the data files alone
# Each run has its own copy of the sources under build/records/RECORD/POINT (one run
# folder a worker, one ngspice thread a run), three at a time. The raw figures go to
# whitespace-separated files build/records/{thd,grid,temp}.dat ("-" where a run gave no
# figure), which write_doc reads. A run that gives no figure makes the script exit
# non-zero after docs/records.md is written; a miss of the specification is recorded,
# not an error.
set -euo pipefail
cd "$(dirname "$0")/.."
mode=${1:-run}
top=build/records
out=docs/records.md
jobs=3
vpps="0.05 0.1 0.2 0.3 0.4"
temps="-40 -10 27 55 85"
vdds="1.7 1.8 1.9"

# records/records.toml's name of the typical corner at temperature $1, supply $2
corner_of() {
  if [ "$1" = 27 ] && [ "$2" = 1.8 ]; then echo tt; return; fi
  local t=$1 v=${2/./v}
  [ "${t#-}" != "$t" ] && t=m${t#-}
  echo "r_${t}c_$v"
}

# figure $3 of the first line of bench $2 in signoff's output $1, or "-" (also for nan)
fig() {
  local line
  line=$(grep -m1 "^$2 " "$1" 2>/dev/null || true)
  line=${line#*: }
  printf '%s\n' "$line" | tr ',' '\n' | awk -v k="$3" -F= '{ gsub(/ /, "", $1) } $1==k { if ($2 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) print $2; else print "-"; f=1; exit } END { if (!f) print "-" }'
}

# one run: copy the sources into its folder, run signoff sim there, keep what it
# printed (sim.txt) and its time in seconds (time.txt)
run_point() {
  local d=$1; shift
  rm -rf "$d"; mkdir -p "$d/build/layout"
  cp -r Makefile benches cells signoff records tools "$d"/
  cp build/layout/copal_core.gds "$d/build/layout/"
  local t0=$SECONDS
  ( cd "$d" && signoff sim records/records.toml "$@" -j 1 --samples 0 > sim.txt 2>&1 ) || true
  echo $((SECONDS - t0)) > "$d/time.txt"
  echo "done: $d ($(cat "$d/time.txt") s)"
}
export -f run_point

# the jobs, one a line: FOLDER BENCH --corner CORNER [--at NAME=VALUE ...]
pool() { xargs -P "$jobs" -L 1 bash -c 'run_point "$@"' _; }

secs() { cat "$1/time.txt" 2>/dev/null || echo -; }

run_records() {
  command -v signoff >/dev/null || { echo "error: the tool 'signoff' is not on PATH" >&2; exit 1; }
  [ -s build/layout/copal_core.gds ] || { echo "error: no build/layout/copal_core.gds: run 'make layout' first" >&2; exit 1; }
  rm -rf "$top/thd" "$top/grid" "$top/temp" "$top"/{thd,grid,temp}.dat "$top/wall.dat"
  mkdir -p "$top"
  local t0=$SECONDS t v c code
  # the grid first (its tt point sets the held code), then THD against amplitude
  {
    for t in $temps; do for v in $vdds; do
      c=$(corner_of "$t" "$v"); echo "$top/grid/$c trim --corner $c"
    done; done
    for v in $vpps; do
      echo "$top/thd/vpp_$(awk -v v="$v" 'BEGIN { printf "%03d", v*1000 }') thd --corner tt --at code=8 --at vpp=$v"
    done
  } | pool
  local t1=$SECONDS
  {
    echo "# the trim (benches/trim.sh) at typical process; run_s = seconds of the signoff sim run"
    echo "# temp_c vdd_v corner code f0_mhz f0_top_mhz f0_bottom_mhz q_trimmed run_s"
    for t in $temps; do for v in $vdds; do
      c=$(corner_of "$t" "$v"); f=$top/grid/$c/sim.txt
      echo "$t $v $c $(fig "$f" trim code) $(fig "$f" trim f0_mhz) $(fig "$f" trim f0_top_mhz) $(fig "$f" trim f0_bottom_mhz) $(fig "$f" trim q_trimmed) $(secs "$top/grid/$c")"
    done; done
  } > "$top/grid.dat"
  {
    echo "# benches/thd.sp at tt, code 8, 2 MHz; run_s = seconds of the signoff sim run"
    echo "# vpp_mv fund_mv thd_db h2_db h3_db run_s"
    for v in $vpps; do
      d=$top/thd/vpp_$(awk -v v="$v" 'BEGIN { printf "%03d", v*1000 }')
      echo "$(awk -v v="$v" 'BEGIN { print v*1000 }') $(fig "$d/sim.txt" thd fund_mv) $(fig "$d/sim.txt" thd thd_db) $(fig "$d/sim.txt" thd h2_db) $(fig "$d/sim.txt" thd h3_db) $(secs "$d")"
    done
  } > "$top/thd.dat"
  # the code that the trim picks at tt (27 C, 1.8 V), held over temperature
  code=$(awk '$3=="tt" { print $4 }' "$top/grid.dat")
  if [ "$code" != "-" ]; then
    {
      for t in $temps; do
        c=$(corner_of "$t" 1.8)
        echo "$top/temp/const_$c ac --corner $c --at code=$code"
        echo "$top/temp/ptat_$c ac_ptat --corner $c --at code=$code"
      done
    } | pool
  else
    echo "error: the trim at tt gave no code; the temperature record is not run" >&2
  fi
  local t2=$SECONDS
  {
    echo "# f0 and Q at 1.8 V, typical process, the code picked at tt held; iref: const"
    echo "# (benches/ac.sp, the fixture's 10 uA) or ptat (records/ac_ptat.sp); run_s = seconds"
    echo "# iref temp_c corner code iref_ua f0_mhz q f0_err_pct run_s"
    for i in const ptat; do for t in $temps; do
      c=$(corner_of "$t" 1.8); d=$top/temp/${i}_$c
      local b=ac iu=10 f0
      [ $i = ptat ] && { b=ac_ptat; iu=$(fig "$d/sim.txt" ac_ptat iref_ua); }
      f0=$(fig "$d/sim.txt" $b f0_mhz)
      echo "$i $t $c $code $iu $f0 $(fig "$d/sim.txt" $b q) $(awk -v f="$f0" 'BEGIN { if (f == "-") print "-"; else printf "%.3f", (f/20 - 1)*100 }') $(secs "$d")"
    done; done
  } > "$top/temp.dat"
  printf '# wall seconds: grid and thd (one pool of three), temp (one pool of three)\n%d %d\n' \
    $((t1 - t0)) $((t2 - t1)) > "$top/wall.dat"
}

# the data files -> docs/records.md; a model column goes beside each transistor column
write_doc() {
  local g=$top/grid.dat h=$top/thd.dat m=$top/temp.dat
  for f in "$g" "$h" "$m"; do
    [ -s "$f" ] || { echo "error: no $f: run 'make records' first" >&2; exit 1; }
  done
  local code; code=$(awk '$3=="tt" { print $4 }' "$g")
  {
    echo "<!-- generated by tools/records_long.sh (make records) from build/records/*.dat; do not edit by hand -->"
    echo "# COPAL records on the transistors"
    echo
    echo "Made by \`make records\` (tools/records_long.sh): records too long for CI, each run through"
    echo "\`signoff sim records/records.toml BENCH --corner C -j 1 --samples 0\` in its own copy of"
    echo "the sources under build/records/RECORD/POINT. Source: copal_core is Magic's extraction of"
    echo "the drawn core (build/layout/copal_core.gds), copal_bias its schematic, as CI simulates"
    echo "them (signoff's row lines say \"on the schematic\" because the bias block is one); no"
    echo "mismatch. Typical process, typical res and cap throughout. The raw figures are in"
    echo "build/records/{thd,grid,temp}.dat, which \`tools/records_long.sh doc\` turns into this file."
    echo "A record, not a row: nothing gates on it. Misses are listed as they came."
    echo
    echo "## 1. THD against amplitude (2 MHz, mid code, tt)"
    echo
    echo "Command: \`signoff sim records/records.toml thd --corner tt -j 1 --samples 0 --at code=8"
    echo "--at vpp=V\` for V = 0.05 .. 0.4 (benches/thd.sp; vpp is the tone's amplitude at in1 in"
    echo "Vpp, 0.2 unless set, so CI's row is unchanged). The specification asks THD <= -40 dBc at"
    echo "200 mVpp; the other amplitudes are recorded against the same figure."
    echo
    echo "| in1 (mVpp) | out fundamental (mV peak) | THD (dBc), transistors | HD2 (dBc) | HD3 (dBc) |"
    echo "|---|---|---|---|---|"
    awk '!/^#/ { if ($3 == "-") printf "| %s | FAILED: no figure (build/records/thd/vpp_%03d/sim.txt) | | | |\n", $1, $1
                 else printf "| %s | %.1f | %.1f | %.1f | %.1f |\n", $1, $2, $3, $4, $5 }' "$h"
    echo
    echo "## 2. f0 against temperature at one code"
    echo
    echo "The code that the trim bench picks at tt (27 C, 1.8 V; record 3): code $code, held at"
    echo "-40, -10, 27, 55 and 85 C, 1.8 V, typical process (the corners r_<T>c_1v8 of"
    echo "records/records.toml, and tt). Commands: (a) \`signoff sim records/records.toml ac"
    echo "--corner C -j 1 --samples 0 --at code=$code\` (benches/ac.sp, the fixture's constant"
    echo "10 uA reference current); (b) the same with the bench ac_ptat (records/ac_ptat.sp: the"
    echo "same deck with a PTAT reference current, a B source 10 uA (temper + 273.15) / 300.15,"
    echo "so 10 uA at 27 C). The error is f0 against 20 MHz. The specification asks f0 19..21 MHz"
    echo "(+/-5 %) after trim; the trim row trims at each corner, so a part trimmed once at 27 C"
    echo "holds it only as far as this record shows. The design review (R5, docs/review.md)"
    echo "found, with a constant iref, about -0.21 %/K, so +/-5 % only within about +/-23 K of"
    echo "the trim temperature."
    for i in const ptat; do
      echo
      if [ $i = const ]; then echo "(a) Constant reference current, 10 uA:"; else echo "(b) PTAT reference current, 10 uA at 27 C:"; fi
      echo
      echo "| T (C) | iref (uA) | f0 (MHz), transistors | Q | f0 - 20 MHz (%) |"
      echo "|---|---|---|---|---|"
      awk -v i=$i '!/^#/ && $1==i { if ($6 == "-") printf "| %s | | FAILED: no figure (build/records/temp/%s_%s/sim.txt) | | |\n", $2, i, $3
                     else printf "| %s | %.2f | %.2f | %.3f | %+.1f |\n", $2, $5, $6, $7, $8 }' "$m"
      echo
      awk -v i=$i '
        !/^#/ && $1==i && $6 != "-" { n++; T[n]=$2; F[n]=$6; E[n]=$8; if ($2 == 27) f27 = $6 }
        END {
          if (n < 2 || f27 == "") { print "Slope and span: not computed (points missing)."; exit }
          printf "Mean slope %+.3f %%/K from %d to %d C (against f0 at 27 C). ", (F[n]-F[1])/f27/(T[n]-T[1])*100, T[1], T[n]
          lo = ""; hi = ""
          for (k = 1; k <= n; k++) if (E[k] >= -5 && E[k] <= 5) { if (lo == "") lo = k; hi = k }
          if (lo == "") { print "No point lies within 19..21 MHz."; exit }
          a = T[lo]; b = T[hi]; la = "at the point"; lb = "at the point"
          if (lo > 1) { e = (E[lo-1] > 5) ? 5 : -5; a = T[lo-1] + (e - E[lo-1]) * (T[lo] - T[lo-1]) / (E[lo] - E[lo-1]); la = "interpolated" }
          if (hi < n) { e = (E[hi+1] > 5) ? 5 : -5; b = T[hi] + (e - E[hi]) * (T[hi+1] - T[hi]) / (E[hi+1] - E[hi]); lb = "interpolated" }
          printf "Within 19..21 MHz from %.0f C (%s) to %.0f C (%s), linear between points.\n", a, la, b, lb
        }' "$m"
    done
    echo
    echo "## 3. The trim over temperature and supply"
    echo
    echo "Command: \`signoff sim records/records.toml trim --corner C -j 1 --samples 0\` at the"
    echo "corners r_<T>c_<V> of records/records.toml and tt (typical process): benches/trim.sh"
    echo "sweeps out/in1 at all 16 codes and tools/trim.tcl picks the code whose f0 lies closest"
    echo "to 20 MHz. The specification asks f0 19..21 MHz after trim (signoff's row f0_trimmed,"
    echo "printed for each point under Misses if missed). f0 top and bottom are codes 15 and 0."
    echo
    echo "| T (C) | Vdd (V) | code, transistors | f0 after trim (MHz), transistors | Q at the code | f0 code 15 (MHz) | f0 code 0 (MHz) |"
    echo "|---|---|---|---|---|---|---|"
    awk '!/^#/ { if ($5 == "-") printf "| %s | %s | FAILED: no figure (build/records/grid/%s/sim.txt) | | | | |\n", $1, $2, $3
                 else printf "| %s | %s | %d | %.2f | %.3f | %.2f | %.2f |\n", $1, $2, $4, $5, $8, $6, $7 }' "$g"
    echo
    echo "## Misses"
    echo
    local ms
    ms=$( {
      awk '!/^#/ && $3 != "-" && $3 > -40 { printf "THD %.1f dBc at %s mVpp (above -40 dBc; the row asks it at 200 mVpp)\n", $3, $1 }' "$h"
      awk '!/^#/ && $6 != "-" && ($8 > 5 || $8 < -5) { printf "f0 %.2f MHz (%+.1f %%) at %s C, %s iref, code %s held (outside 19..21 MHz)\n", $6, $8, $2, $1, $4 }' "$m"
      grep -h "^row .*missed" "$top"/grid/*/sim.txt "$top"/temp/*/sim.txt 2>/dev/null | grep -v "^row f0_top_slow," || true
    } )
    if [ -z "$ms" ]; then echo "None."; else printf '%s\n' "$ms" | sed 's/^/- /'; fi
    echo
    echo "signoff also prints the stretch row f0_top_slow (f0 at code 15 >= 35 MHz) at every point"
    echo "of the grid; the specification asks it of ss_hot alone, so it is left out here (the"
    echo "table's code-15 column holds the figure)."
    echo
    echo "## Run times"
    echo
    awk '!/^#/ { printf "Wall time: %d s for the grid and the THD runs (20 runs), %d s for the temperature runs (10 runs), three at a time on one ngspice thread each.", $1, $2 }' "$top/wall.dat" 2>/dev/null || true
    echo
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "Grid: %d trim runs, %d s in all, at most %d s each (copying the sources included). ", n, s, mx }' "$g"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "THD: %d runs, %d s in all, at most %d s each. ", n, s, mx }' "$h"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "Temperature: %d ac runs, %d s in all, at most %d s each.\n", n, s, mx }' "$m"
  } > "$out"
  echo "wrote $out"
  # a run that gave no figure: non-zero, after the file is written
  if awk '!/^#/ { for (k = 1; k <= NF; k++) if ($k == "-") bad = 1 } END { exit !bad }' "$g" "$h" "$m"; then
    echo "error: some runs gave no figures; see $out" >&2; exit 1
  fi
}

case "$mode" in
  run) run_records; write_doc ;;
  doc) write_doc ;;
  *) echo "usage: tools/records_long.sh [run|doc]" >&2; exit 2 ;;
esac
