# Lock transient plot (generator of docs/img/lock_tt.png; make plots)
# Loop bench at tt, 25 C (schematic): the settling run's phase error and controls per reference
# cycle (lock.dat from loopmeas: t_ns phase_err_ps vf vc), and the whole transistor deck's ten
# cycles from lock (lock_tr.dat from loopprep tr: t_ns phase_err_ps vf).
# Usage: gnuplot -e "dir='RUN/spec/loop/tt/work'; out='lock_tt.png'" docs/plots/lock.gp
set terminal pngcairo size 720,760 font ",10"
set output out
set multiplot layout 3,1 title "Loop bench at tt, 25 C (schematic)"
set grid
set key off
set ylabel "phase error (ps)"
set title "settling run (behavioural oscillator and divider fitted at the corner), after a kick"
set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lc rgb "red"
set arrow from graph 0, first -20 to graph 1, first -20 nohead dt 2 lc rgb "red"
plot dir.'/lock.dat' using 1:2 with linespoints pt 7 ps 0.5
unset arrow
set title ""
set ylabel "control (V)"
set key top right
plot dir.'/lock.dat' using 1:3 with lines title "vf (fine)", dir.'/lock.dat' using 1:4 with lines title "vc (coarse)"
set title "whole transistor deck, ten cycles started in lock"
set xlabel "time (ns)"
set ylabel "phase error (ps)"
set key off
plot dir.'/lock_tr.dat' using 1:2 with linespoints pt 7 ps 0.6
unset multiplot
