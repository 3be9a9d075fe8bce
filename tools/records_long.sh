#!/usr/bin/env bash
# records_long.sh -- COPAL's long records (make records), on the transistors and on the
# model. The transistor runs go through `signoff sim` on records/records.toml, with
# copal_core from Magic's extraction of the drawn core (build/layout/copal_core.gds, `make
# layout`) and copal_bias its schematic, as CI simulates them; the model runs are plain
# ngspice decks (records/model_*.sp) on copal_model (model/copal.spice, the OSDI models of
# `make model`) with the parameters that the model bench fits at tt in the same make:
#   0. model the model bench (benches/model.sh) at tt: the blocks simulated in place, the
#            fit; its copal_params.spice is kept as build/records/copal_params.spice
#   1. thd   THD, HD2, HD3 against amplitude: benches/thd.sp at tt, code 8,
#            vpp = 50, 100, 200, 300, 400 mVpp at in1; the model: records/model_thd.sp
#   2. grid  the trim (benches/trim.sh) at typical process over -40, -10, 27, 55, 85 C
#            x 1.7, 1.8, 1.9 V (27 C, 1.8 V is the corner tt); transistors only
#   3. temp  f0 and Q against temperature at 1.8 V with the code that the trim picks at
#            tt held: benches/ac.sp (the fixture's constant 10 uA) and records/ac_ptat.sp
#            (a PTAT reference current, 10 uA at 27 C); the model: records/model_ac.sp and
#            records/model_ac_ptat.sp at the same points and every 5 K from -40 to 85 C
#            (the line of doc/records_f0_temp.png, tools/plot_f0_temp.gp)
#   tools/records_long.sh        runs them all, writes the data files, doc/records.md and
#                                doc/records_f0_temp.png
#   tools/records_long.sh doc    writes doc/records.md and the PNG again from the data files
# Each transistor run has its own copy of the sources under build/records/RECORD/POINT (one
# run folder a worker, one ngspice thread a run); each model run its own folder under
# build/records/model/, where the script writes point.spice (.temp, .param vdd, code, vpp
# and the fitted parameters' .include) that the deck includes; the OSDI files are loaded by
# build/records/model/spice/.spiceinit (SPICE_USERINIT_DIR). Three runs at a time. The raw
# figures go to whitespace-separated files build/records/{thd,grid,temp}.dat (transistors),
# build/records/model_{fit,thd,temp}.dat (model), "-" where a run gave no figure, which
# write_doc reads. A run that gives no figure makes the script exit non-zero after
# doc/records.md is written; a miss of the specification is recorded, not an error.
set -euo pipefail
cd "$(dirname "$0")/.."
mode=${1:-run}
top=build/records
out=doc/records.md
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

# figure $2 of an ngspice log $1/run.log ("NAME = VALUE" lines), or "-": also when the
# run failed (its status file says why) or printed nan
val() {
  [ "$(cat "$1/status" 2>/dev/null)" = ok ] || { echo -; return; }
  awk -v k="$2" '$1 == k && $2 == "=" { if ($3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) print $3; else print "-"; f=1; exit } END { if (!f) print "-" }' "$1/run.log"
}

# one transistor run: copy the sources into its folder (the model bench needs model/ and
# the OSDI files of `make model`; signoff loads those in every run), run signoff sim
# there, keep what it printed (sim.txt) and its time in seconds (time.txt)
run_point() {
  local d=$1; shift
  rm -rf "$d"; mkdir -p "$d/build/layout" "$d/build/model"
  cp -r Makefile benches cells model signoff records tools "$d"/
  cp build/layout/copal_core.gds "$d/build/layout/"
  cp build/model/*.osdi "$d/build/model/"
  local t0=$SECONDS
  ( cd "$d" && signoff sim records/records.toml "$@" -j 1 --samples 0 > sim.txt 2>&1 ) || true
  echo $((SECONDS - t0)) > "$d/time.txt"
  echo "done: $d ($(cat "$d/time.txt") s)"
}

# one model run: folder $1, deck $2 (under records/), then .param NAME=VALUE pairs; the
# temperature is the pair temp=T. Writes point.spice (.temp, .param vdd = 1.8, the pairs,
# the fitted parameters), runs ngspice there, keeps run.log, status ("ok" or why not) and
# time.txt (seconds, to the millisecond)
run_model() {
  local d=$1 deck=$2 kv; shift 2
  rm -rf "$d"; mkdir -p "$d"
  {
    echo "* written by tools/records_long.sh: the point of $deck"
    for kv in "$@"; do
      case $kv in temp=*) echo ".temp ${kv#temp=}" ;; *) echo ".param $kv" ;; esac
    done
    echo ".param vdd=1.8"
    echo ".include $PWD/$top/copal_params.spice"
  } > "$d/point.spice"
  local root=$PWD t0 t1 rc=0
  t0=$(date +%s%N)
  ( cd "$d" && SPICE_USERINIT_DIR="$root/$top/model/spice" ngspice -b "$root/$deck" > run.log 2> run.log.err ) || rc=$?
  t1=$(date +%s%N)
  awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.3f\n", (b - a) / 1e9 }' > "$d/time.txt"
  if [ $rc -ne 0 ]; then echo "ngspice exited $rc" > "$d/status"
  elif grep -q -i "^error\|error:" "$d/run.log" "$d/run.log.err"; then echo "ngspice reported an error" > "$d/status"
  elif [ -e "$d/h.dat" ] && ! tclsh "$root/tools/pole.tcl" "$d/h.dat" >> "$d/run.log" 2>> "$d/run.log.err"; then
    echo "the pole-pair fit failed" > "$d/status"
  else echo ok > "$d/status"; fi
  [ "$(cat "$d/status")" = ok ] || echo "error: $d: $(cat "$d/status") (see $d/run.log, run.log.err)" >&2
}
export -f run_point run_model
export top

# the jobs, one a line: run_point FOLDER BENCH --corner CORNER [--at NAME=VALUE ...]
# or run_model FOLDER DECK [NAME=VALUE ...]
pool() { xargs -P "$jobs" -L 1 bash -c '"$@"' _; }

secs() { cat "$1/time.txt" 2>/dev/null || echo -; }

# the model's temperatures: every 5 K from -40 to 85 C, and 27 C (the trim's)
model_temps() { awk 'BEGIN { for (t = -40; t <= 85; t += 5) { if (t - 5 < 27 && t > 27) print 27; print t } }'; }

run_records() {
  for t in signoff ngspice; do
    command -v $t >/dev/null || { echo "error: the tool '$t' is not on PATH" >&2; exit 1; }
  done
  [ -s build/layout/copal_core.gds ] || { echo "error: no build/layout/copal_core.gds: run 'make layout' first" >&2; exit 1; }
  for f in build/model/copal_vdba.osdi build/model/copal_bias.osdi; do
    [ -s "$f" ] || { echo "error: no $f: run 'make model' first" >&2; exit 1; }
  done
  rm -rf "$top/thd" "$top/grid" "$top/temp" "$top/model" "$top"/{thd,grid,temp,model_fit,model_thd,model_temp}.dat \
    "$top/wall.dat" "$top/copal_params.spice"
  mkdir -p "$top/model/spice"
  # ngspice's start-up for the model runs: signoff's settings and the OSDI files
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    echo "set ngbehavior=hsa"
    echo "osdi '$PWD/build/model/copal_vdba.osdi'"
    echo "osdi '$PWD/build/model/copal_bias.osdi'"
  } > "$top/model/spice/.spiceinit"
  local t0=$SECONDS t v c code
  # the model bench first (the longest run), the grid (its tt point sets the held code),
  # then THD against amplitude
  {
    echo "run_point $top/model/fit model --corner tt"
    for t in $temps; do for v in $vdds; do
      c=$(corner_of "$t" "$v"); echo "run_point $top/grid/$c trim --corner $c"
    done; done
    for v in $vpps; do
      echo "run_point $top/thd/vpp_$(awk -v v="$v" 'BEGIN { printf "%03d", v*1000 }') thd --corner tt --at code=8 --at vpp=$v"
    done
  } | pool
  local t1=$SECONDS
  {
    echo "# the trim (benches/trim.sh) at typical process; run_s = seconds of the signoff sim run"
    echo "# temp_c vdd_v corner code f0_mhz f0_top_mhz f0_bottom_mhz q_trimmed run_s"
    for t in $temps; do for v in $vdds; do
      c=$(corner_of "$t" "$v"); f=$top/grid/$c/sim.txt
      echo "$t $v $c $(fig "$f" trim code) $(fig "$f" trim f0_pole_mhz) $(fig "$f" trim f0_top_pole_mhz) $(fig "$f" trim f0_bottom_pole_mhz) $(fig "$f" trim q_trimmed) $(secs "$top/grid/$c")"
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
  # the model's parameters, fitted at tt: kept beside the data
  local pf=$top/model/fit/build/signoff/copal.sim.model/spec/model/tt/copal_params.spice
  if [ -s "$pf" ]; then
    cp "$pf" "$top/copal_params.spice"
  else
    echo "error: the model bench at tt wrote no copal_params.spice ($top/model/fit/sim.txt); the model runs are not run" >&2
  fi
  {
    echo "# the model bench (benches/model.sh) at tt: its rows' figures and the fitted temperature"
    echo "# exponents of Gm (copal_params.spice); run_s = seconds of the signoff sim run"
    echo "# f0_pole_err_pct q_pole_err_pct step_err_pct xt1 xt2 run_s"
    f=$top/model/fit/sim.txt
    local xt1=- xt2=-
    if [ -s "$top/copal_params.spice" ]; then
      xt1=$(awk '$2 == "copal_vdba1_fit" { for (k = 1; k <= NF; k++) if ($k ~ /^xt=/) { sub(/^xt=/, "", $k); print $k } }' "$top/copal_params.spice")
      xt2=$(awk '$2 == "copal_vdba2_fit" { for (k = 1; k <= NF; k++) if ($k ~ /^xt=/) { sub(/^xt=/, "", $k); print $k } }' "$top/copal_params.spice")
    fi
    echo "$(fig "$f" model f0_pole_err_pct) $(fig "$f" model q_pole_err_pct) $(fig "$f" model step_err_pct) ${xt1:--} ${xt2:--} $(secs "$top/model/fit")"
  } > "$top/model_fit.dat"
  # the code that the trim picks at tt (27 C, 1.8 V), held over temperature
  code=$(awk '$3=="tt" { print $4 }' "$top/grid.dat")
  [ "$code" != "-" ] || echo "error: the trim at tt gave no code; the temperature records are not run" >&2
  {
    if [ "$code" != "-" ]; then
      for t in $temps; do
        c=$(corner_of "$t" 1.8)
        echo "run_point $top/temp/const_$c ac --corner $c --at code=$code"
        echo "run_point $top/temp/ptat_$c ac_ptat --corner $c --at code=$code"
      done
    fi
    if [ -s "$top/copal_params.spice" ]; then
      for v in $vpps; do
        echo "run_model $top/model/thd/vpp_$(awk -v v="$v" 'BEGIN { printf "%03d", v*1000 }') records/model_thd.sp temp=27 code=8 vpp=$v"
      done
      if [ "$code" != "-" ]; then
        for t in $(model_temps); do
          echo "run_model $top/model/temp/const_$t records/model_ac.sp temp=$t code=$code"
          echo "run_model $top/model/temp/ptat_$t records/model_ac_ptat.sp temp=$t code=$code"
        done
      fi
    fi
  } | pool
  local t2=$SECONDS
  {
    echo "# f0 and Q at 1.8 V, typical process, the code picked at tt held; iref: const"
    echo "# (benches/ac.sp, the fixture's 10 uA) or ptat (records/ac_ptat.sp); run_s = seconds"
    echo "# iref temp_c corner code iref_ua f0_mhz q f0_err_pct run_s"
    for i in const ptat; do for t in $temps; do
      c=$(corner_of "$t" 1.8); d=$top/temp/${i}_$c
      local b=ac iu=10 f0
      [ $i = ptat ] && { b=ac_ptat; iu=$(fig "$d/sim.txt" ac_ptat iref_ua); }
      f0=$(fig "$d/sim.txt" $b f0_pole_mhz)
      echo "$i $t $c $code $iu $f0 $(fig "$d/sim.txt" $b q_pole) $(awk -v f="$f0" 'BEGIN { if (f == "-") print "-"; else printf "%.3f", (f/20 - 1)*100 }') $(secs "$d")"
    done; done
  } > "$top/temp.dat"
  {
    echo "# the model (records/model_thd.sp) at 27 C, 1.8 V, code 8, 2 MHz, the parameters fitted at tt;"
    echo "# run_s = seconds of the ngspice run"
    echo "# vpp_mv fund_mv thd_db h2_db h3_db run_s"
    for v in $vpps; do
      d=$top/model/thd/vpp_$(awk -v v="$v" 'BEGIN { printf "%03d", v*1000 }')
      echo "$(awk -v v="$v" 'BEGIN { print v*1000 }') $(val "$d" fund_mv) $(val "$d" thd_db) $(val "$d" h2_db) $(val "$d" h3_db) $(secs "$d")"
    done
  } > "$top/model_thd.dat"
  {
    echo "# the model at 1.8 V, the parameters fitted at tt, the code picked at tt held; iref: const"
    echo "# (records/model_ac.sp, the fixture's 10 uA) or ptat (records/model_ac_ptat.sp);"
    echo "# run_s = seconds of the ngspice run"
    echo "# iref temp_c code iref_ua f0_mhz q run_s"
    for i in const ptat; do for t in $(model_temps); do
      d=$top/model/temp/${i}_$t
      local iu=10
      [ $i = ptat ] && iu=$(val "$d" iref_ua)
      echo "$i $t $code $iu $(val "$d" f0_pole_mhz) $(val "$d" q_pole) $(secs "$d")"
    done; done
  } > "$top/model_temp.dat"
  printf '# wall seconds: the model bench, grid and thd (one pool of three); temp on the transistors and all model runs (one pool of three)\n%d %d\n' \
    $((t1 - t0)) $((t2 - t1)) > "$top/wall.dat"
}

# slope and span of f0 against temperature, one iref: file $1, iref $2, columns of the
# temperature $3 and f0 $4; the text names the source $5
span() {
  awk -v i="$2" -v tc="$3" -v fc="$4" -v src="$5" '
    !/^#/ && $1==i && $fc != "-" { n++; T[n]=$tc; F[n]=$fc; E[n]=($fc/20 - 1)*100; if ($tc == 27) f27 = $fc }
    END {
      if (n < 2 || f27 == "") { printf "%s: slope and span not computed (points missing).\n", src; exit }
      printf "%s: mean slope %+.3f %%/K from %d to %d C (against f0 at 27 C, %d points). ", src, (F[n]-F[1])/f27/(T[n]-T[1])*100, T[1], T[n], n
      lo = ""; hi = ""
      for (k = 1; k <= n; k++) if (E[k] >= -5 && E[k] <= 5) { if (lo == "") lo = k; hi = k }
      if (lo == "") { print "No point lies within 19..21 MHz."; exit }
      a = T[lo]; b = T[hi]; la = "at the point"; lb = "at the point"
      if (lo > 1) { e = (E[lo-1] > 5) ? 5 : -5; a = T[lo-1] + (e - E[lo-1]) * (T[lo] - T[lo-1]) / (E[lo] - E[lo-1]); la = "interpolated" }
      if (hi < n) { e = (E[hi+1] > 5) ? 5 : -5; b = T[hi] + (e - E[hi]) * (T[hi+1] - T[hi]) / (E[hi+1] - E[hi]); lb = "interpolated" }
      printf "Within 19..21 MHz from %.0f C (%s) to %.0f C (%s), linear between points.\n", a, la, b, lb
    }' "$1"
}

# doc/records_f0_temp.png from the model's line and the transistors' points, and
# doc/records_thd_amp.png (THD against amplitude, both); non-zero when gnuplot is missing
# or fails
write_plot() {
  command -v gnuplot >/dev/null || { echo "error: the tool 'gnuplot' is not on PATH; doc/records_f0_temp.png not drawn" >&2; return 1; }
  gnuplot -e "model='$top/model_temp.dat'; tr='$top/temp.dat'; out='doc/records_f0_temp.png'" tools/plot_f0_temp.gp ||
    { echo "error: tools/plot_f0_temp.gp failed; doc/records_f0_temp.png not drawn" >&2; return 1; }
  echo "wrote doc/records_f0_temp.png"
  gnuplot -e "tr='$top/thd.dat'; model='$top/model_thd.dat'; out='doc/records_thd_amp.png'" tools/plot_thd_amp.gp ||
    { echo "error: tools/plot_thd_amp.gp failed; doc/records_thd_amp.png not drawn" >&2; return 1; }
  echo "wrote doc/records_thd_amp.png"
}

# the data files -> doc/records.md; the model's columns beside the transistors'
write_doc() {
  local g=$top/grid.dat h=$top/thd.dat m=$top/temp.dat mf=$top/model_fit.dat mh=$top/model_thd.dat mm=$top/model_temp.dat
  for f in "$g" "$h" "$m" "$mf" "$mh" "$mm"; do
    [ -s "$f" ] || { echo "error: no $f: run 'make records' first" >&2; exit 1; }
  done
  local code; code=$(awk '$3=="tt" { print $4 }' "$g")
  local fit; fit=$(awk '!/^#/' "$mf")
  local f0e qe se xt1 xt2 fs; read -r f0e qe se xt1 xt2 fs <<< "$fit"
  {
    echo "<!-- generated by tools/records_long.sh (make records) from build/records/*.dat; do not edit by hand -->"
    echo "# COPAL long records: the transistors and the model"
    echo
    echo "Made by \`make records\` (tools/records_long.sh): records too long for CI. A record, not a"
    echo "row: nothing gates on it. Misses are listed as they came. Every column names its source:"
    echo
    echo "- **transistors**: each run through \`signoff sim records/records.toml BENCH --corner C -j 1"
    echo "  --samples 0\` in its own copy of the sources under build/records/RECORD/POINT; copal_core"
    echo "  is Magic's extraction of the drawn core (build/layout/copal_core.gds), copal_bias its"
    echo "  schematic, as CI simulates them (signoff's row lines say \"on the schematic\" because the"
    echo "  bias block is one); no mismatch; typical process, res and cap throughout."
    echo "- **model**: copal_model (model/copal.spice over model/copal_vdba.va and"
    echo "  model/copal_bias.va, compiled by \`make model\`) with the parameters that the model bench"
    echo "  fits at tt in the same make: \`signoff sim records/records.toml model --corner tt -j 1"
    echo "  --samples 0\` (benches/model.sh: the blocks of the extracted core and the bias schematic"
    echo "  simulated in place, then tools/model_fit.tcl), kept as build/records/copal_params.spice."
    echo "  Each model point is \`ngspice -b records/model_DECK.sp\` run in its own folder under"
    echo "  build/records/model/, where point.spice sets .temp, vdd = 1.8 V, the code (and vpp) and"
    echo "  includes those parameters; the OSDI files are loaded by build/records/model/spice/.spiceinit."
    echo "  The model decks use the transistor benches' fixture (benches/copal_fixture.spice) and"
    echo "  their measurement, line for line."
    echo
    if [ "$f0e" = "-" ]; then
      echo "The model bench at tt gave no figures (FAILED: build/records/model/fit/sim.txt); no model column can be trusted."
    else
      printf 'That fit, checked by the model bench itself at tt against the transistors (codes 0, 8 and 15):\n'
      printf 'f0 within %.2f %%, Q within %.2f %% (row model_f0: at most 3 %%), the 200 mV step within\n' "$f0e" "$qe"
      printf '%.3f %% (row model_step: at most 1 %%).\n' "$se"
    fi
    echo
    echo "The model carries temperature only in its OTAs' Gm: gm = gm8 r^agm (T / 300.15 K)^-xt, with"
    printf 'the exponent xt fitted from Gm at 27 and 42 C (xt = %s for OTA1, %s for OTA2). Its output\n' \
      "$(awk -v x="$xt1" 'BEGIN { if (x == "-") print "FAILED"; else printf "%.3f", x }')" \
      "$(awk -v x="$xt2" 'BEGIN { if (x == "-") print "FAILED"; else printf "%.3f", x }')"
    echo "conductances, node capacitances, excess phase, buffers and the iref pin are fitted at 27 C"
    echo "and held at every temperature, and it has no supply dependence: so it has no column in the"
    echo "trim over temperature and supply (record 3), and its temperature columns below extrapolate"
    echo "a two-point fit over -40..85 C."
    echo
    echo "## 1. THD against amplitude (2 MHz, mid code, 27 C, 1.8 V)"
    echo
    echo "Transistors: \`signoff sim records/records.toml thd --corner tt -j 1 --samples 0 --at code=8"
    echo "--at vpp=V\` for V = 0.05 .. 0.4 (benches/thd.sp; vpp is the tone's amplitude at in1 in"
    echo "Vpp, 0.2 unless set, so CI's row is unchanged). Model: records/model_thd.sp (benches/thd.sp's"
    echo "tone, window and harmonic sums) at code 8, vpp = V. The specification asks THD <= -40 dBc"
    echo "at 200 mVpp; the other amplitudes are recorded against the same figure. The model's only"
    echo "large-signal law is each OTA's I = gm vl tanh(vd / vl), an odd function: it makes HD3 and"
    echo "no HD2 (its HD2 is the solver's floor, shown as < -150), so its THD is its HD3, while the"
    echo "transistors' THD is their HD2. doc/records_thd_amp.png draws both (tools/plot_thd_amp.gp,"
    echo "from build/records/thd.dat and model_thd.dat, by the same \`make records\`)."
    echo
    echo "| in1 (mVpp) | out fundamental (mV peak), transistors | THD (dBc), transistors | HD2 (dBc), transistors | HD3 (dBc), transistors | out fundamental (mV peak), model | THD (dBc), model | HD2 (dBc), model | HD3 (dBc), model |"
    echo "|---|---|---|---|---|---|---|---|---|"
    awk 'function f(x, p) { if (x == "-") return "FAILED"; if (x < -150) return "< -150"; return sprintf(p, x) }
         FNR == NR { if (!/^#/) { F[$1]=$2; T[$1]=$3; H2[$1]=$4; H3[$1]=$5 }; next }
         !/^#/ { printf "| %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", $1, f($2, "%.1f"), f($3, "%.1f"), f($4, "%.1f"), f($5, "%.1f"),
                 f(F[$1], "%.1f"), f(T[$1], "%.1f"), f(H2[$1], "%.1f"), f(H3[$1], "%.1f") }' "$mh" "$h"
    if awk '!/^#/ { for (k = 1; k <= NF; k++) if ($k == "-") bad = 1 } END { exit !bad }' "$h" "$mh"; then
      echo
      echo "FAILED: the run gave no figure (build/records/thd/vpp_MV/sim.txt, build/records/model/thd/vpp_MV/run.log)."
    fi
    echo
    echo "## 2. f0 against temperature at one code"
    echo
    echo "The code that the trim bench picks at tt (27 C, 1.8 V; record 3, transistors): code $code,"
    echo "held at -40, -10, 27, 55 and 85 C, 1.8 V, typical process (the corners r_<T>c_1v8 of"
    echo "records/records.toml, and tt). Transistors: (a) \`signoff sim records/records.toml ac"
    echo "--corner C -j 1 --samples 0 --at code=$code\` (benches/ac.sp, the fixture's constant 10 uA"
    echo "reference current); (b) the same with the bench ac_ptat (records/ac_ptat.sp: the same deck"
    echo "with a PTAT reference current, a B source 10 uA (temper + 273.15) / 300.15, so 10 uA at"
    echo "27 C). Model: (a) records/model_ac.sp, (b) records/model_ac_ptat.sp (the same reference"
    echo "currents and measurement) at code $code and the same temperatures. \"f0 - 20 MHz\" is the"
    echo "transistors' f0 against 20 MHz; \"model - transistors\" is the model's f0 (Q) against the"
    echo "transistors' at the same point. The specification asks f0 19..21 MHz (+/-5 %) after trim;"
    echo "the trim row trims at each corner, so a part trimmed once at 27 C holds it only as far as"
    echo "this record shows. The design review (R5, doc/review.md) found, with a constant iref,"
    echo "about -0.21 %/K, so +/-5 % only within about +/-23 K of the trim temperature."
    for i in const ptat; do
      echo
      if [ $i = const ]; then echo "(a) Constant reference current, 10 uA:"; else echo "(b) PTAT reference current, 10 uA at 27 C:"; fi
      echo
      echo "| T (C) | iref (uA) | f0 (MHz), transistors | Q, transistors | f0 - 20 MHz (%), transistors | f0 (MHz), model | Q, model | f0, model - transistors (%) | Q, model - transistors (%) |"
      echo "|---|---|---|---|---|---|---|---|---|"
      awk -v i=$i '
        function f(x, p) { return (x == "-") ? "FAILED" : sprintf(p, x) }
        function e(a, b) { return (a == "-" || b == "-") ? "-" : sprintf("%+.2f", (a / b - 1) * 100) }
        FNR == NR { if (!/^#/ && $1 == i) { MF[$2]=$5; MQ[$2]=$6; seen[$2]=1 }; next }
        !/^#/ && $1 == i {
          mf = ($2 in seen) ? MF[$2] : "-"; mq = ($2 in seen) ? MQ[$2] : "-"
          printf "| %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", $2, f($5, "%.2f"), f($6, "%.2f"), f($7, "%.3f"), f($8, "%+.1f"),
            f(mf, "%.2f"), f(mq, "%.3f"), e(mf, $6), e(mq, $7) }' "$mm" "$m"
      echo
      span "$m" $i 2 6 "Transistors"
      echo
      span "$mm" $i 2 5 "Model, every 5 K (2c)"
    done
    if awk '!/^#/ { for (k = 1; k <= NF; k++) if ($k == "-") bad = 1 } END { exit !bad }' "$m" "$mm"; then
      echo
      echo "FAILED: the run gave no figure (build/records/temp/IREF_CORNER/sim.txt, build/records/model/temp/IREF_T/run.log)."
    fi
    echo
    echo "(c) The model alone, every 5 K from -40 to 85 C (and 27 C), code $code, 1.8 V: the same"
    echo "decks as the model's columns above (records/model_ac.sp, records/model_ac_ptat.sp)."
    echo
    echo "![f0 against temperature at code $code: the model every 5 K, the transistors' points](records_f0_temp.png)"
    echo
    echo "doc/records_f0_temp.png is drawn by tools/plot_f0_temp.gp (gnuplot) from"
    echo "build/records/model_temp.dat (the model's lines) and build/records/temp.dat (the"
    echo "transistors' points), by the same \`make records\` (\`tools/records_long.sh doc\` redraws it)."
    echo
    echo "| T (C) | f0 (MHz), model, constant iref | Q, model, constant iref | iref (uA), PTAT | f0 (MHz), model, PTAT iref | Q, model, PTAT iref |"
    echo "|---|---|---|---|---|---|"
    awk 'function f(x, p) { return (x == "-") ? "FAILED" : sprintf(p, x) }
         !/^#/ && $1 == "ptat" { PI[$2]=$4; PF[$2]=$5; PQ[$2]=$6 }
         !/^#/ && $1 == "const" { n++; T[n]=$2; CF[$2]=$5; CQ[$2]=$6 }
         END { for (k = 1; k <= n; k++) { t = T[k]; printf "| %s | %s | %s | %s | %s | %s |\n", t, f(CF[t], "%.2f"), f(CQ[t], "%.3f"), f(PI[t], "%.2f"), f(PF[t], "%.2f"), f(PQ[t], "%.3f") } }' "$mm"
    echo
    echo "## 3. The trim over temperature and supply (transistors)"
    echo
    echo "Command: \`signoff sim records/records.toml trim --corner C -j 1 --samples 0\` at the"
    echo "corners r_<T>c_<V> of records/records.toml and tt (typical process): benches/trim.sh"
    echo "sweeps out/in1 at all 16 codes and tools/trim.tcl picks the code whose f0 lies closest"
    echo "to 20 MHz. The specification asks f0 19..21 MHz after trim (signoff's row f0_trimmed,"
    echo "printed for each point under Misses if missed). f0 top and bottom are codes 15 and 0."
    echo "Transistors only: the model has no supply dependence, and its temperature is in Gm alone."
    echo
    echo "| T (C) | Vdd (V) | code, transistors | f0 after trim (MHz), transistors | Q at the code, transistors | f0 code 15 (MHz), transistors | f0 code 0 (MHz), transistors |"
    echo "|---|---|---|---|---|---|---|"
    awk '!/^#/ { if ($5 == "-") printf "| %s | %s | FAILED: no figure (build/records/grid/%s/sim.txt) | | | | |\n", $1, $2, $3
                 else printf "| %s | %s | %d | %.2f | %.3f | %.2f | %.2f |\n", $1, $2, $4, $5, $8, $6, $7 }' "$g"
    echo
    echo "## Misses"
    echo
    local ms
    ms=$( {
      awk '!/^#/ && $3 != "-" && $3 > -40 { printf "transistors: THD %.1f dBc at %s mVpp (above -40 dBc; the row asks it at 200 mVpp)\n", $3, $1 }' "$h"
      awk '!/^#/ && $3 != "-" && $3 > -40 { printf "model: THD %.1f dBc at %s mVpp (above -40 dBc; the row asks it at 200 mVpp)\n", $3, $1 }' "$mh"
      awk '!/^#/ && $6 != "-" && ($8 > 5 || $8 < -5) { printf "transistors: f0 %.2f MHz (%+.1f %%) at %s C, %s iref, code %s held (outside 19..21 MHz)\n", $6, $8, $2, $1, $4 }' "$m"
      awk '!/^#/ && $5 != "-" && ($2 == -40 || $2 == -10 || $2 == 27 || $2 == 55 || $2 == 85) && ($5 > 21 || $5 < 19) { printf "model: f0 %.2f MHz (%+.1f %%) at %s C, %s iref, code %s held (outside 19..21 MHz; the dense line is in 2c)\n", $5, ($5/20 - 1)*100, $2, $1, $3 }' "$mm"
      grep -h "^row .*missed" "$top"/grid/*/sim.txt "$top"/temp/*/sim.txt 2>/dev/null | grep -v "^row f0_top_slow," | sed 's/^/transistors: /' || true
      grep -h "^row .*missed" "$top"/model/fit/sim.txt 2>/dev/null | sed 's/^/model bench: /' || true
    } )
    if [ -z "$ms" ]; then echo "None."; else printf '%s\n' "$ms" | sed 's/^/- /'; fi
    echo
    echo "signoff also prints the stretch row f0_top_slow (f0 at code 15 >= 35 MHz) at every point"
    echo "of the grid; the specification asks it of ss_hot alone, so it is left out here (the"
    echo "table's code-15 column holds the figure)."
    echo
    echo "## Run times"
    echo
    awk '!/^#/ { printf "Wall time: %d s for the model bench, the grid and the transistors'"'"' THD runs (21 runs), %d s for the transistors'"'"' temperature runs and all the model runs, three at a time on one ngspice thread each.\n", $1, $2 }' "$top/wall.dat" 2>/dev/null || true
    echo
    echo "Transistors:"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "grid: %d trim runs, %d s in all, at most %d s each (copying the sources included); ", n, s, mx }' "$g"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "THD: %d runs, %d s in all, at most %d s each; ", n, s, mx }' "$h"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "temperature: %d ac runs, %d s in all, at most %d s each.\n", n, s, mx }' "$m"
    echo
    echo "Model:"
    awk '!/^#/ { if ($NF == "-") printf "the model bench at tt (blocks in place, fit, model filter): no time recorded; "; else printf "the model bench at tt (blocks in place, fit, model filter): %d s; ", $NF }' "$mf"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "THD: %d ngspice runs, %.1f s in all, at most %.2f s each; ", n, s, mx }' "$mh"
    awk '!/^#/ && $NF != "-" { s += $NF; n++; if ($NF > mx) mx = $NF } END { printf "temperature: %d ngspice runs, %.1f s in all, at most %.2f s each.\n", n, s, mx }' "$mm"
  } > "$out"
  echo "wrote $out"
  local rc=0
  write_plot || rc=1
  # a run that gave no figure: non-zero, after the file is written
  if awk '!/^#/ { for (k = 1; k <= NF; k++) if ($k == "-") bad = 1 } END { exit !bad }' "$g" "$h" "$m" "$mf" "$mh" "$mm"; then
    echo "error: some runs gave no figures; see $out" >&2; rc=1
  fi
  return $rc
}

case "$mode" in
  run) run_records; write_doc ;;
  doc) write_doc ;;
  *) echo "usage: tools/records_long.sh [run|doc]" >&2; exit 2 ;;
esac
