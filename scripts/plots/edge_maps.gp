# Edge maps of both ranges

set terminal pngcairo noenhanced size 640,420 font "Sans,9"
set output output
load settings

set multiplot layout 2,1 title run font ",8"
set ylabel "Pixel"
set yrange [0.5:50.5]
set ytics (1, 10, 20, 30, 40, 50)
set xlabel "Time (ms)"
set grid xtics lc rgb "#dddddd"
set style fill solid noborder

# Bright bar, its lit pixels shaded and its judging window boxed
set title "Bright range, 25 nA on pixels 20 to 30, 10 pA elsewhere" font ",9"
set xrange [0:bright_end]
set object 1 rect from 0, 19.5 to bright_end, 30.5 fc rgb "#fff0b3" behind
set object 2 rect from bright_from, 0.5 to bright_to, 50.5 fs empty border lc rgb "#4060c0" dt 2 front
plot data index 0 using (($2 + $3) / 2):1:(($3 - $2) / 2):(0.4) with boxxyerror lc rgb "black" notitle

# Dim bar the same way
set title "Dim range, 10 pA on pixels 20 to 30, 0.5 pA elsewhere" font ",9"
set xrange [0:dim_end]
set object 1 rect from 0, 19.5 to dim_end, 30.5
set object 2 rect from dim_from, 0.5 to dim_to, 50.5
plot data index 1 using (($2 + $3) / 2):1:(($3 - $2) / 2):(0.4) with boxxyerror lc rgb "black" notitle

unset multiplot
