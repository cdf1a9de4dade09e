# Gain against input power

set terminal pngcairo size 640,400 font ",10"
set output output
set title "Gain at 5.25 GHz against available input power"
set xlabel "Available input power (dBm)"
set ylabel "Gain (dB)"
set xrange [-50:-10]
set grid
set key outside right center
set style line 1 linecolor rgb "#1f77b4" linewidth 2 pointtype 7 pointsize 1.2
set style line 2 linecolor rgb "#d62728" linewidth 2 pointtype 5 pointsize 1.2
set style line 3 linecolor rgb "#2ca02c" linewidth 2 pointtype 9 pointsize 1.2
set style line 4 linecolor rgb "#9467bd" linewidth 2 pointtype 13 pointsize 1.2

# Draw the model as lines and the transistors as points, one colour a corner
plot data . "/model_curve_tt.dat" using 1:2 with lines linestyle 1 title "tt, model", \
     data . "/gain_pin_tt.dat" using 1:2 with points linestyle 1 title "tt, extracted", \
     data . "/model_curve_slow_hot.dat" using 1:2 with lines linestyle 2 title "slow\\_hot, model", \
     data . "/gain_pin_slow_hot.dat" using 1:2 with points linestyle 2 title "slow\\_hot, extracted", \
     data . "/model_curve_slow_cold.dat" using 1:2 with lines linestyle 3 title "slow\\_cold, model", \
     data . "/gain_pin_slow_cold.dat" using 1:2 with points linestyle 3 title "slow\\_cold, extracted", \
     data . "/model_curve_fast_cold.dat" using 1:2 with lines linestyle 4 title "fast\\_cold, model", \
     data . "/gain_pin_fast_cold.dat" using 1:2 with points linestyle 4 title "fast\\_cold, extracted"
