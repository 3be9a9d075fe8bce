# =============================================================================
# plot_response.gp
# Gain and phase of out/in1 at mid code
# =============================================================================

if (!exists("data") || !exists("out")) {
  print "usage: gnuplot -e \"data='RESPONSE'; out='PNG'\" tools/plot_response.gp (the ac bench's response.dat)"
  exit status 1 }

set terminal pngcairo size 640,400 font ",9"
set output out
set logscale x
set grid
set xlabel "frequency"
set format x "%.0s%cHz"
set ylabel "|out/in1| (dB)"
set y2label "phase (deg)"
set ytics nomirror
set yrange [-60:10]
set y2range [-360:0]
set y2tics 45
set key bottom left
set title "COPAL out/in1, mid code, tt (extracted core and bias, benches/ac.sp)"
plot data using 1:2 with lines lw 2 title "gain", \
     data using 3:4 axes x1y2 with lines lw 2 dt 2 title "phase"
