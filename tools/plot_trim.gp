# =============================================================================
# plot_trim.gp
# f0 against trim code at tt
# =============================================================================

if (!exists("data") || !exists("out")) {
  print "usage: gnuplot -e \"data='F0'; out='PNG'\" tools/plot_trim.gp (F0: code and f0 in MHz, one code a line)"
  exit status 1 }

set terminal pngcairo size 640,400 font ",9"
set output out
set grid
set xlabel "trim code (code3..code0)"
set ylabel "f0 (MHz)"
set xrange [-0.5:15.5]
set xtics 1
set key top left
set title "COPAL f0 against code, tt (extracted core and bias, the trim bench)"

# least-squares line
f(x) = a + b*x
set fit quiet
set fit logfile "/dev/null"
fit f(x) data using 1:2 via a, b

plot data using 1:2 with linespoints lw 2 pt 7 title "f0 of the fitted pole pair (tools/pole.tcl)", \
     f(x) with lines dt 2 title "least-squares line through the 16 codes", \
     20 with lines lc rgb "gray" title "target 20 MHz"
