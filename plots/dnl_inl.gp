set terminal pngcairo size 800,500 noenhanced font "DejaVu Sans,10"
set output out
set multiplot layout 2,1 title "Model DNL and INL of the worst of 100 mismatch draws at each corner (key: largest magnitude)" font ",11"
set grid
set key top center horizontal maxcols 3 samplen 2 width -2 font ",9"
set offsets 0, 0, graph 0.22, 0
set lmargin 10
set rmargin 3
set xrange [0:255]
set style data steps

# DNL
set ylabel "DNL (LSB)"
set format x ""
set bmargin 0.5
plot for [block = 0:2] data index block using 1:2 title columnheader(2) lw 1.5

# INL
set ylabel "INL (LSB)"
set xlabel "code"
set format x "%g"
set tmargin 0.5
set bmargin 3.5
plot for [block = 0:2] data index block using 1:3 title columnheader(3) lw 1.5

unset multiplot
