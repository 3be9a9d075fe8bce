# =============================================================================
# plot_noise.gp
# Output noise density at mid code
# =============================================================================

if (!exists("data") || !exists("vn") || !exists("out")) {
  print "usage: gnuplot -e \"data='SPECTRUM'; vn='UVRMS'; out='PNG'\" tools/plot_noise.gp (the noise bench's wrdata and its vn_uv)"
  exit status 1 }
if (system(sprintf("test -s %s && echo ok", data)) ne "ok") { print "plot_noise.gp: no ".data; exit status 1 }

set terminal pngcairo size 640,400 font ",9"
set output out
set logscale xy
set xrange [1e3:2e7]
set yrange [9.99:300]
set ytics ("10" 10, "20" 20, "30" 30, "50" 50, "100" 100, "200" 200, "300" 300)
set format x "%.0s%cHz"
set grid xtics ytics mxtics mytics lw 0.5, lw 0.2
set xlabel "frequency"
set ylabel "output noise density (nV/sqrt(Hz))"
set key off
set title "COPAL output noise density, mid code (8), tt" font ",10"
set label 1 sprintf("integrated 1 kHz - 20 MHz: %.1f uVrms", vn + 0) at graph 0.98, graph 0.92 right
set label 2 "extracted core and bias, signoff sim noise (benches/noise.sp), tt" at graph 0.98, graph 0.84 right font ",8"
plot data using 1:($2*1e9) with lines lw 2
