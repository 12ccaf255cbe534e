# Edge maps of both ranges

set terminal pngcairo noenhanced size 640,440 font "Sans,9"
set output output
load settings

set multiplot layout 2,1 title run font ",8"
set xlabel "Pixel"
set xrange [0.5:50.5]
set xtics (1, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50)
set ylabel "Time (ms)"
set grid ytics lc rgb "#dddddd"
set style fill solid noborder

# Bright bar, its lit pixels shaded and its judging window boxed
set title "Bright range, 25 nA on pixels 20 to 30, 10 pA elsewhere" font ",9"
set yrange [0:bright_end]
set object 1 rect from 19.5, 0 to 30.5, bright_end fc rgb "#fff0b3" fs solid noborder behind
set object 2 rect from 0.5, bright_from to 50.5, bright_to fs empty border lc rgb "#4060c0" dt 2 front
plot data index 0 using 1:(($2 + $3) / 2):(0.35):(($3 - $2) / 2) with boxxyerror lc rgb "black" notitle

# Dim bar the same way
set title "Dim range, 10 pA on pixels 20 to 30, 0.5 pA elsewhere" font ",9"
set yrange [0:dim_end]
set object 1 rect from 19.5, 0 to 30.5, dim_end
set object 2 rect from 0.5, dim_from to 50.5, dim_to
plot data index 1 using 1:(($2 + $3) / 2):(0.35):(($3 - $2) / 2) with boxxyerror lc rgb "black" notitle

unset multiplot
