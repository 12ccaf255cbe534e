# Smoothing-node profile, transistors against the row model

set terminal pngcairo noenhanced size 640,400 font "Sans,9"
set output output

set title run font ",8"
set xlabel "Pixel"
set ylabel "Vertical current (nA)"
set xrange [0.5:50.5]
set xtics (1, 10, 20, 30, 40, 50)
set grid lc rgb "#dddddd"
set key top right
plot data using 1:2 with points pt 7 ps 0.7 lc rgb "#2050a0" title "Transistors", \
     data using 1:3 with lines lw 1.5 lc rgb "#c03020" title "Row model"
