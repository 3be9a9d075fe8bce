# plot_f0_temp.gp -- doc/records_f0_temp.png: f0 against temperature at the code trimmed
# at tt, held, 1.8 V: the model's lines every 5 K from -40 to 85 C with a constant and with
# a PTAT reference current, the transistors' points (extracted core, bias schematic) at
# -40, -10, 27, 55 and 85 C overlaid, and the 19-21 MHz band marked. Reads the data files
# of `make records` (tools/records_long.sh), "-" where a run gave no figure:
#   model: build/records/model_temp.dat (iref temp_c code iref_ua f0_mhz q run_s)
#   tr:    build/records/temp.dat (iref temp_c corner code iref_ua f0_mhz q f0_err_pct run_s)
#   gnuplot -e "model='build/records/model_temp.dat'; tr='build/records/temp.dat'; out='doc/records_f0_temp.png'" tools/plot_f0_temp.gp
if (!exists("model") || !exists("tr") || !exists("out")) { print "plot_f0_temp.gp: set model, tr and out"; exit status 1 }
if (system(sprintf("test -s %s && echo ok", model)) ne "ok") { print "plot_f0_temp.gp: no ".model; exit status 1 }
if (system(sprintf("test -s %s && echo ok", tr)) ne "ok") { print "plot_f0_temp.gp: no ".tr; exit status 1 }
code = system(sprintf("awk '!/^#/ { print $3; exit }' %s", model))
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
sel(i, c) = (strcol(1) eq i) ? column(c) : NaN
plot model using 2:(sel("const", 5)) with lines lw 2 lc rgb "#d62728" title "model, constant 10 uA iref", \
     model using 2:(sel("ptat", 5)) with lines lw 2 lc rgb "#1f77b4" title "model, PTAT iref (10 uA at 27 C)", \
     tr using 2:(sel("const", 6)) with points pt 7 ps 1.2 lc rgb "#d62728" title "transistors, constant iref", \
     tr using 2:(sel("ptat", 6)) with points pt 5 ps 1.2 lc rgb "#1f77b4" title "transistors, PTAT iref", \
     keyentry with boxes fc rgb "#b0b0b0" fs solid 0.4 noborder title "19-21 MHz: f0 after trim"
