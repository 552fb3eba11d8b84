set terminal pngcairo size 800,500 noenhanced font "DejaVu Sans,10"
set output out
set multiplot layout 2,1 title "MSB evaluation at half an LSB, extracted core, ff_1p32V_105C" font ",11"
set grid
set key top center horizontal samplen 2
set lmargin 10
set rmargin 3
set autoscale xfix

# PLATES
set ylabel "against hold at the edge (mV)"
set format x ""
set bmargin 0.5
set offsets 0, 0, graph 0.15, graph 0.05
plot data using 1:2 with lines lw 2 title "top", \
     data using 1:3 with lines lw 2 title "hold"

# COMPARATOR
set ylabel "(V)"
set xlabel "time from clk_cmp rising at the comparator (ns)"
set format x "%g"
set tmargin 0.5
set bmargin 3.5
set offsets 0, 0, 0, 0
set yrange [-0.1:1.75]
plot data using 1:4 with lines lw 2 title "clk_cmp", \
     data using 1:5 with lines lw 2 title "q", \
     data using 1:6 with lines lw 2 dt 2 title "qb"

unset multiplot
