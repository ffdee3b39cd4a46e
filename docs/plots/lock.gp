# Generator of docs/img/lock_tt.png: the transistor loop's lock transient at tt, 25 C (schematic):
# phase error at the PFD inputs per reference cycle, and the fine and coarse controls, from the loop
# bench's lock.dat (loopmeas: t_ns phase_err_ps vf vc). make plots RUN=<signoff run folder>.
# Usage: gnuplot -e "data='lock.dat'; out='lock_tt.png'; label='...'" docs/plots/lock.gp
set terminal pngcairo size 720,560 font ",10"
set output out
set multiplot layout 2,1 title "Loop on transistors at tt, 25 C (schematic): ".label
set ylabel "phase error (ps), fdiv - refb"
set grid
set key off
set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lc rgb "red"
set arrow from graph 0, first -20 to graph 1, first -20 nohead dt 2 lc rgb "red"
plot data using 1:2 with linespoints pt 7 ps 0.5
unset arrow
set xlabel "time (ns)"
set ylabel "control (V)"
set key top right
plot data using 1:3 with lines title "vf (fine)", data using 1:4 with lines title "vc (coarse)"
unset multiplot
