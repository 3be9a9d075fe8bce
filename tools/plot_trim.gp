# plot_trim.gp -- doc/trim.png: f0 against the trim code, from the trim bench's
# per-code f0 list (two columns: code, f0 in MHz), as `make plot` calls it:
#   gnuplot -e "data='...trim_f0.dat'; out='doc/trim.png'" tools/plot_trim.gp
if (!exists("data") || !exists("out")) { print "plot_trim.gp: set data and out"; exit status 1 }
set terminal pngcairo size 640,400 font ",9"
set output out
set grid
set xlabel "trim code (code3..code0)"
set ylabel "f0 (MHz)"
set xrange [-0.5:15.5]
set xtics 1
set key top left
set title "COPAL f0 against code, tt (extracted core, benches/trim.sh + tools/trim.tcl)"
f(x) = a + b*x
set fit quiet
set fit logfile "/dev/null"
fit f(x) data using 1:2 via a, b
plot data using 1:2 with linespoints lw 2 pt 7 title "f0 of the fitted pole pair (tools/pole.tcl)", \
     f(x) with lines dt 2 title "least-squares line through the 16 codes", \
     20 with lines lc rgb "gray" title "target 20 MHz"
