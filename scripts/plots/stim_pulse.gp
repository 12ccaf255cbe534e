# Electrode current of one pulse pair

set terminal pngcairo noenhanced size 640,400 font "Sans,9"
set output output

set title run font ",8"
set xlabel "Time (us)"
set ylabel "Electrode current, E1 to E2 (mA)"
set grid lc rgb "#dddddd"
set offsets 0, 0, 0.2, 0.2
set ytics 0.5
plot data using 1:2 with lines lw 1.5 lc rgb "#2050a0" notitle, \
     0 with lines lc rgb "#888888" notitle
