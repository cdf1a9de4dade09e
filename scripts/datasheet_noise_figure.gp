# Noise figure over the band

set terminal pngcairo size 640,400 font ",10"
set output output
set title "Noise figure with a 290 K source, extracted core with its coils"
set xlabel "Frequency (GHz)"
set ylabel "NF (dB)"
set xrange [5.15:5.35]
set grid
set key outside right center
set style line 1 linecolor rgb "#1f77b4" linewidth 2 pointtype 7 pointsize 0.6
set style line 2 linecolor rgb "#d62728" linewidth 2 pointtype 5 pointsize 0.6
set style line 3 linecolor rgb "#2ca02c" linewidth 2 pointtype 9 pointsize 0.6
set style line 4 linecolor rgb "#9467bd" linewidth 2 pointtype 13 pointsize 0.6

file = data . "/noise_figure.dat"
plot file using 1:2 with linespoints linestyle 1 title "tt", \
     file using 1:3 with linespoints linestyle 2 title "slow\\_hot", \
     file using 1:4 with linespoints linestyle 3 title "slow\\_cold", \
     file using 1:5 with linespoints linestyle 4 title "fast\\_cold"
