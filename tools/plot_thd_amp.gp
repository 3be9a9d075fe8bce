# =============================================================================
# plot_thd_amp.gp
# Distortion at 2 MHz against input amplitude
# =============================================================================

if (!exists("model") || !exists("tr") || !exists("out")) {
  print "usage: gnuplot -e \"tr='THD'; model='MODEL_THD'; out='PNG'\" tools/plot_thd_amp.gp (the long records' thd.dat and model_thd.dat)"
  exit status 1 }
if (system(sprintf("test -s %s && echo ok", model)) ne "ok") { print "plot_thd_amp.gp: no ".model; exit status 1 }
if (system(sprintf("test -s %s && echo ok", tr)) ne "ok") { print "plot_thd_amp.gp: no ".tr; exit status 1 }

# -- Page ---------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",9"
set output out
set datafile missing "-"
set grid
set xlabel "in1 amplitude (mVpp)"
set ylabel "dBc"
set xrange [0:450]
set yrange [-110:-30]
set key bottom right noenhanced
set title "COPAL distortion at 2 MHz against amplitude, mid code, tt" font ",10"
set arrow 1 from 0, -40 to 450, -40 nohead dt 2 lc rgb "#555555"
set label 1 "limit -40 dBc (at 200 mVpp)" at 10, -38 font ",8"
set bmargin 5
set label 2 "transistors: extracted core, bias schematic (benches/thd.sp); model: records/model_thd.sp, fitted at tt" at screen 0.5, screen 0.03 center font ",8" noenhanced

# The model's tanh law is odd, so its HD2 is nil and is left off the plot.
clip(x) = (x < -110) ? NaN : x

plot tr using 1:3 with linespoints lw 2 pt 7 lc rgb "#d62728" title "THD, transistors", \
     tr using 1:4 with linespoints lw 1 pt 6 dt 2 lc rgb "#d62728" title "HD2, transistors", \
     tr using 1:5 with linespoints lw 1 pt 4 dt 3 lc rgb "#d62728" title "HD3, transistors", \
     model using 1:(clip($3)) with linespoints lw 2 pt 5 lc rgb "#1f77b4" title "THD (= HD3), model"
