# Generator of docs/img/tuning_tt.png: the oscillator's tuning curves, f against the coarse control
# for every band with the fine control at mid-rail, from the osc bench's tune.dat (schematic).
# make plots RUN=<signoff run folder> feeds it the model bench's osc run at tt, 25 C.
# Usage: gnuplot -e "data='tune.dat'; out='tuning_tt.png'; label='...'" docs/plots/tuning.gp
set terminal pngcairo size 720,480 font ",10"
set output out
set title "Tuning curves at tt, 25 C (schematic): ".label
set xlabel "coarse control vc (V), fine control at mid-rail"
set ylabel "f (GHz)"
set xrange [0.2:0.5]
set yrange [2:7]
set grid
set key off
set cbrange [0:31]
set cblabel "band code"
set arrow from 0.2,3.6 to 0.5,3.6 nohead dt 2 lc rgb "red"
set arrow from 0.2,4.0 to 0.5,4.0 nohead dt 2 lc rgb "red"
set arrow from 0.2,4.4 to 0.5,4.4 nohead dt 2 lc rgb "red"
plot for [b=0:31] data using ($1==b ? $2 : 1/0):($3>0 ? $3 : 1/0) with lines lc palette cb b
