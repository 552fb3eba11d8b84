set terminal pngcairo size 800,500 noenhanced font "DejaVu Sans,10"
set output out
set title "Comparator decision time against input, extracted core, ss_1p08V_m40C" font ",11"
set grid
set key top right
set logscale x
set xrange [0.1:100]
set yrange [0:*]
set xlabel "input, magnitude of top minus hold before the clock (mV)"
set ylabel "clk_cmp to the later of q and qb (ns)"

# The row's input
set arrow from 1.5, graph 0 to 1.5, graph 1 nohead dt 3
set label "1.5 mV" at 1.5, graph 0.05 offset 0.5, 0

plot data index 0 using 1:2 with linespoints lw 2 pt 7 title columnheader(2), \
     data index 1 using 1:2 with linespoints lw 2 pt 5 title columnheader(2), \
     data index 2 using 1:2 with points pt 2 ps 2 lc rgb "red" title columnheader(2)
