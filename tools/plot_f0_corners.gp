# =============================================================================
# plot_f0_corners.gp
# f0 against trim code at the five corners
# =============================================================================

if (!exists("dir") || !exists("out")) {
  print "usage: gnuplot -e \"dir='DIR'; out='PNG'\" tools/plot_f0_corners.gp (DIR holds f0_CORNER.dat: code, f0 in MHz)"
  exit status 1 }

corners = "tt ss_hot ff_cold ss_cold ff_hot"
colours = "#000000 #d62728 #1f77b4 #9467bd #ff7f0e"

# -- Page ---------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",9"
set output out
set grid
set xlabel "trim code (code3..code0)"
set ylabel "f0, fitted pole pair (MHz)"
set xrange [-0.5:15.5]
set xtics 1
set ytics 2
set key top left reverse Left noenhanced
set title "COPAL f0 against code at the five corners" font ",10"
set object 1 rect from graph 0, first 19 to graph 1, first 21 fc rgb "#b0b0b0" fs solid 0.4 noborder behind
set label 2 "extracted core and bias, signoff sim trim (tools/trim.tcl), each corner" at graph 0.98, graph 0.04 right font ",8"

# every corner's data first
do for [c in corners] {
  if (system(sprintf("test -s %s/f0_%s.dat && echo ok", dir, c)) ne "ok") {
    print sprintf("plot_f0_corners.gp: no %s/f0_%s.dat", dir, c); exit status 1 }
}

plot for [i=1:words(corners)] sprintf("%s/f0_%s.dat", dir, word(corners, i)) using 1:2 \
       with linespoints lw 2 lc rgb word(colours, i) pt (4 + i) ps 0.7 title word(corners, i), \
     keyentry with boxes fc rgb "#b0b0b0" fs solid 0.4 noborder title "19-21 MHz: f0 after trim"
