# S-parameters at tt

set terminal pngcairo size 640,400 font ",10"
set output output
set title "S-parameters at tt, extracted core with its coils"
set xlabel "Frequency (GHz)"
set ylabel "Magnitude (dB)"
set xrange [0.5:15]
set yrange [-40:25]
set grid
set key top right
set style line 1 linecolor rgb "#1f77b4" linewidth 2
set style line 2 linecolor rgb "#d62728" linewidth 2
set style line 3 linecolor rgb "#7f7f7f" linewidth 2
set style line 4 linecolor rgb "#2ca02c" linewidth 2

# Shade the band
set object 1 rectangle from 5.15, graph 0 to 5.35, graph 1 fillcolor rgb "#e0e0e0" fillstyle solid noborder behind

file = data . "/sparameters.dat"
plot file using 1:3 with lines linestyle 2 title "S21", \
     file using 1:2 with lines linestyle 1 title "S11", \
     file using 1:5 with lines linestyle 4 title "S22", \
     file using 1:4 with lines linestyle 3 title "S12"
