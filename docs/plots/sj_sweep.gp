# Supply jitter by tone
# Usage: gnuplot -e "dir='<folder holding tt/, ss/, ff/ model runs>'; out='sj_sweep.png'; label='...'" docs/plots/sj_sweep.gp
set terminal pngcairo size 720,480 font ",10"
set output out
set title "Supply jitter, 10 mV pp tone on vdd, 4.0 GHz (model): ".label noenhanced
set xlabel "tone (MHz)"
set ylabel "jitter (ps pp)"
set logscale xy
set xrange [0.08:120]
set yrange [0.3:200]
set grid
set key top right noenhanced
limit = 10
tones(c) = sprintf("< awk '/^sj_[0-9m]+_pp_ps/ { f = $1; sub(/^sj_/, \"\", f); sub(/_pp_ps$/, \"\", f); sub(/m/, \".\", f); print f, $3 }' %s/%s/work/sj.out", dir, c)
plot tones("tt") using 1:2 with linespoints lw 2 pt 7 title "tt 25 C", \
     tones("ss") using 1:2 with linespoints lw 2 pt 5 title "ss 125 C", \
     tones("ff") using 1:2 with linespoints lw 2 pt 9 title "ff -40 C", \
     limit with lines dt 2 lc rgb "black" title "row sj_sweep"
