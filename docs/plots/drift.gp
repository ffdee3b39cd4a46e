# Generator of docs/img/drift_tt.png: vc and phase error of the locked loop through the 50 K ramp,
# from the model bench's drift_<fref>.dat (model, on the block benches' tables at both temperatures).
# make plots RUN=<signoff run folder> feeds it the model bench at tt; by hand:
# Usage: gnuplot -e "dir='WORK'; out='drift_tt.png'; label='...'" docs/plots/drift.gp
set terminal pngcairo size 720,640 font ",10"
set output out
set multiplot layout 2,1 title "Locked loop under a 50 K die temperature ramp at tt (model): ".label noenhanced
set grid
set key outside right top
set xlabel "die temperature (C)"

# coarse control and its window
set ylabel "vc (V)"
set yrange [0.15:0.55]
plot 0.2 with lines dt 2 lc rgb "black" notitle, 0.5 with lines dt 2 lc rgb "black" notitle, \
     dir."/drift_225e6.dat" every 25 using 2:5 with lines lw 2 lc 1 title "3.6 GHz", \
     dir."/drift_250e6.dat" every 25 using 2:5 with lines lw 2 lc 2 title "4.0 GHz", \
     dir."/drift_275e6.dat" every 25 using 2:5 with lines lw 2 lc 3 title "4.4 GHz"

# phase error at the PFD
set ylabel "phase error (ps)"
set autoscale y
plot dir."/drift_225e6.dat" every 25 using 2:3 with lines lw 2 lc 1 title "3.6 GHz", \
     dir."/drift_250e6.dat" every 25 using 2:3 with lines lw 2 lc 2 title "4.0 GHz", \
     dir."/drift_275e6.dat" every 25 using 2:3 with lines lw 2 lc 3 title "4.4 GHz"
unset multiplot
