# Mode-change transient

set terminal pngcairo size 720,520 font ",10"
set output output
set multiplot layout 2,1 title "Mode changes at tt, 1.2 V and 27 °C, extracted"
set grid
set xrange [0:1250]
set key outside right center
set style line 1 linecolor rgb "#1f77b4" linewidth 1.5
set style line 2 linecolor rgb "#d62728" linewidth 1.5
set style line 3 linecolor rgb "#2ca02c" linewidth 1.5
set style line 4 linecolor rgb "#9467bd" linewidth 1.5
set style line 5 linecolor rgb "#7f7f7f" linewidth 1.5

# Stack the control pins, each as a share of vcc
set ylabel "Pin / vcc"
set yrange [-0.2:5.4]
set ytics ("bias\\_off" 0.5, "byp\\_on" 1.5, "byp\\_iso" 2.5, "ready" 3.5, "mode code" 4.5)
set format x ""
plot data . "/modes.dat" using 1:($3 * 0.8) with lines linestyle 1 notitle, \
     data . "/modes.dat" using 1:($4 * 0.8 + 1) with lines linestyle 2 notitle, \
     data . "/modes.dat" using 1:($5 * 0.8 + 2) with lines linestyle 3 notitle, \
     data . "/modes.dat" using 1:($6 * 0.8 + 3) with lines linestyle 4 notitle, \
     data . "/modes.dat" using 1:($2 * 0.27 + 4) with steps linestyle 5 notitle

# Draw both emitter currents
set ylabel "Emitter current (mA)"
set yrange [-0.5:9]
set ytics auto
set format x "%g"
set xlabel "Time (ns)"
plot data . "/modes.dat" using 1:7 with lines linestyle 1 title "Q1", \
     data . "/modes.dat" using 1:8 with lines linestyle 2 title "Q2"
unset multiplot
