# DAC transfer with DNL and INL

set terminal pngcairo noenhanced size 640,420 font "Sans,9"
set output output

set multiplot layout 2,1 title run font ",8"
set xrange [-0.5:31.5]
set xtics 4
set grid lc rgb "#dddddd"

# Transfer
set ylabel "Electrode current (mA)"
unset xlabel
plot data using 1:2 with linespoints pt 7 ps 0.5 lc rgb "#2050a0" notitle

# Errors against the endpoint line
set xlabel "Code"
set ylabel "Error (LSB)"
set key top left
plot data using 1:3 with linespoints pt 7 ps 0.5 lc rgb "#c03020" title "DNL", \
     data using 1:4 with linespoints pt 5 ps 0.5 lc rgb "#208040" title "INL"

unset multiplot
