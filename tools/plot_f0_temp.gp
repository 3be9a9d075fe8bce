# =============================================================================
# plot_f0_temp.gp
# f0 against temperature at one held code
# =============================================================================

if (!exists("model") || !exists("tr") || !exists("out")) {
  print "usage: gnuplot -e \"model='MODEL_TEMP'; tr='TEMP'; out='PNG'\" tools/plot_f0_temp.gp (the long records' model_temp.dat and temp.dat)"
  exit status 1 }
if (system(sprintf("test -s %s && echo ok", model)) ne "ok") { print "plot_f0_temp.gp: no ".model; exit status 1 }
if (system(sprintf("test -s %s && echo ok", tr)) ne "ok") { print "plot_f0_temp.gp: no ".tr; exit status 1 }

# held code, third column of the model's data
code = system(sprintf("awk '!/^#/ { print $3; exit }' %s", model))

# -- Page ---------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",9"
set output out
set datafile missing "-"
set grid
set xlabel "temperature (C)"
set ylabel "f0 (MHz)"
set xrange [-45:90]
set xtics 20
set key top right noenhanced
set title sprintf("COPAL f0 against temperature at code %s (trimmed at 27 C), 1.8 V, typical process", code) font ",10"
set object 1 rect from graph 0, first 19 to graph 1, first 21 fc rgb "#b0b0b0" fs solid 0.4 noborder behind
set bmargin 5
set label 2 "lines: model (records/model_ac*.sp, fitted at tt); points: transistors (extracted core, bias schematic)" at screen 0.5, screen 0.03 center font ",8" noenhanced

# one reference current's column
sel(i, c) = (strcol(1) eq i) ? column(c) : NaN

plot model using 2:(sel("const", 5)) with lines lw 2 lc rgb "#d62728" title "model, constant 10 uA iref", \
     model using 2:(sel("ptat", 5)) with lines lw 2 lc rgb "#1f77b4" title "model, PTAT iref (10 uA at 27 C)", \
     tr using 2:(sel("const", 6)) with points pt 7 ps 1.2 lc rgb "#d62728" title "transistors, constant iref", \
     tr using 2:(sel("ptat", 6)) with points pt 5 ps 1.2 lc rgb "#1f77b4" title "transistors, PTAT iref", \
     keyentry with boxes fc rgb "#b0b0b0" fs solid 0.4 noborder title "19-21 MHz: f0 after trim"
