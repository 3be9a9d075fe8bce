# =============================================================================
# plot_codes.gp
# Response at codes 0, 8 and 15
# =============================================================================

if (!exists("dir") || !exists("out")) {
  print "usage: gnuplot -e \"dir='DIR'; out='PNG'\" tools/plot_codes.gp (DIR holds the trim bench's sweep_NN.dat and command.log)"
  exit status 1 }

# -- Inputs -------------------------------------------------------------------

f(c) = sprintf("%s/sweep_%02d.dat", dir, c)
do for [c in "0 8 15"] {
  if (system(sprintf("test -s %s && test -s %s/command.log && echo ok", f(int(c)), dir)) ne "ok") {
    print sprintf("plot_codes.gp: no %s or %s/command.log", f(int(c)), dir); exit status 1 }
}

# fitted f0 from command.log
f0(c) = system(sprintf("awk '$1 == \"code\" && $2 == \"%d:\" { printf \"%%.2f\", $4 }' %s/command.log", c, dir))

db(re, im) = 10*log10(re**2 + im**2)

# The phase runs past -180 degrees above f0, so it is unwrapped along each sweep.
uw(p) = (off = off + (p - last > 180 ? -360 : (p - last < -180 ? 360 : 0)), last = p, p + off)
deg(re, im) = uw(atan2(im, re)*180/pi)

# -- Page ---------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",9"
set output out
set multiplot title "COPAL out/in1 at codes 0, 8 and 15, tt" font ",10"
set logscale x
set xrange [1e5:1e9]
set format x "%.0s%cHz"
set grid
set lmargin 9
set rmargin 3

# magnitude
set size 1, 0.52
set origin 0, 0.42
set format x ""
set xlabel ""
set ylabel "|out/in1| (dB)"
set yrange [-70:5]
set ytics 10
set key bottom left
plot for [c in "0 8 15"] f(int(c)) using 1:(db($2, $3)) with lines lw 2 title sprintf("code %s, f0 %s MHz", c, f0(int(c)))

# phase
set size 1, 0.44
set origin 0, 0
set format x "%.0s%cHz"
set xlabel "frequency"
set ylabel "phase (deg)"
set yrange [-540:0]
set ytics 90
set key off
set label 1 "extracted core and bias, signoff sim trim, tt" at graph 0.02, graph 0.12 left font ",8"
plot for [c in "0 8 15"] off = 0, last = 0, f(int(c)) using 1:(deg($2, $3)) with lines lw 2 title "code ".c
unset multiplot
