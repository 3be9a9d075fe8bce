# =============================================================================
# plot_enable.gp
# Power-down slot and wake-up at mid code
# =============================================================================

if (!exists("data") || !exists("tus") || !exists("out")) {
  print "usage: gnuplot -e \"data='WAVE'; tus='T_US'; out='PNG'\" tools/plot_enable.gp (WAVE: the enable bench's wrdata, T_US: its t_us)"
  exit status 1 }
if (system(sprintf("test -s %s && echo ok", data)) ne "ok") { print "plot_enable.gp: no ".data; exit status 1 }

# the pd edge falls at 3 us
tus = tus + 0
t_settle = 3 + tus

# -- Page ---------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",9"
set output out
set multiplot title "COPAL power-down slot and wake-up, mid code (8), tt" font ",10"
set xrange [0:6]
set grid
set lmargin 9
set rmargin 3
set arrow 1 from 3, graph 0 to 3, graph 1 nohead dt 2 lc rgb "gray40"
set arrow 2 from t_settle, graph 0 to t_settle, graph 1 nohead dt 3 lc rgb "gray40"

# pd and clamp release
set size 1, 0.42
set origin 0, 0.52
set format x ""
set ylabel "V"
set yrange [-0.2:2.1]
set ytics 0.6
set key at first 5.9, first 1.35 right noenhanced
set label 3 "power-down slot:\npd high, iref off" at 2, first 0.9 center font ",8"
plot data using ($1*1e6):4 with lines lw 2 lc rgb "#d62728" title "pd", \
     data using ($1*1e6):5 with lines lw 2 lc rgb "#1f77b4" title "x1.rel (clamp release)"

# in1 and out
set size 1, 0.54
set origin 0, 0
set format x "%g"
set xlabel "time (us)"
set ylabel "V"
set yrange [*:*]
set ytics 0.02
set format y "%.2f"
set key default
set key bottom right noenhanced
unset label 3
set label 1 sprintf("out within 2 mV of its final\nlevel %.2f us after pd falls", tus) at t_settle + 0.1, graph 0.5 left font ",8"
set label 2 "extracted core and bias, signoff sim enable (benches/enable.sp), tt" at graph 0.02, graph 0.08 left font ",8"
plot data using ($1*1e6):2 with lines lw 2 lc rgb "gray50" title "in1", \
     data using ($1*1e6):3 with lines lw 2 lc rgb "#000000" title "out"
unset multiplot
