# Gain against supply

set terminal pngcairo size 640,400 font ",10"
set output output
set title "Gain at 5.25 GHz against supply, extracted core with its coils"
set xlabel "Supply (V)"
set ylabel "Gain (dB)"
set xrange [1.06:1.34]
set xtics (1.08, 1.2, 1.32)
set grid
set key outside right center
set style line 1 linecolor rgb "#1f77b4" linewidth 2 pointtype 7
set style line 2 linecolor rgb "#d62728" linewidth 2 pointtype 5
set style line 3 linecolor rgb "#2ca02c" linewidth 2 pointtype 9
set style line 4 linecolor rgb "#9467bd" linewidth 2 pointtype 13

# Draw S21 solid and the gain at -22 dBm dashed, one colour a corner
file = data . "/gain_supply.dat"
plot file using 1:2 with linespoints linestyle 1 title "tt, S21", \
     file using 1:3 with linespoints linestyle 1 dashtype 2 title "tt, -22 dBm", \
     file using 1:4 with linespoints linestyle 2 title "slow\\_hot, S21", \
     file using 1:5 with linespoints linestyle 2 dashtype 2 title "slow\\_hot, -22 dBm", \
     file using 1:6 with linespoints linestyle 3 title "slow\\_cold, S21", \
     file using 1:7 with linespoints linestyle 3 dashtype 2 title "slow\\_cold, -22 dBm", \
     file using 1:8 with linespoints linestyle 4 title "fast\\_cold, S21", \
     file using 1:9 with linespoints linestyle 4 dashtype 2 title "fast\\_cold, -22 dBm"
