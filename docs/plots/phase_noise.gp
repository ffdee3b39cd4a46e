# Generator of docs/img/phase_noise_tt.png: the closed loop's output phase noise by source at
# 4.0 GHz, from the model bench's phase_noise.dat (model, on the noise benches' spectra).
# make plots RUN=<signoff run folder> feeds it the model bench at tt; by hand:
# Usage: gnuplot -e "data='phase_noise.dat'; out='phase_noise_tt.png'; label='...'" docs/plots/phase_noise.gp
set terminal pngcairo size 720,480 font ",10"
set output out
set title "Phase noise by source at tt, 4.0 GHz (model estimate): ".label
set xlabel "offset (Hz)"
set ylabel "L (dBc/Hz)"
set logscale x
set format x "%.0e"
set xrange [1e6:1e8]
set yrange [-180:-70]
set grid
set key outside right top autotitle columnhead noenhanced
stats data skip 1 nooutput
plot for [i=2:STATS_columns-1] data using 1:i with lines lw 1.5, \
     data using 1:STATS_columns with lines lw 3 lc rgb "black"
