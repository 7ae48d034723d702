# Output spectrum at the 50 ohm load, lines on the record's bins
# Each name runs up beside its own stem, so that lines one bin apart keep
# their names apart.
set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set output output
set title title
set xlabel "frequency (GHz)"
set ylabel "power into 50 ohm (dBm)"
set xrange [1.73:2.27]
set yrange [floor:15]
set xtics 1.75, 0.05, 2.25 format "%.2f"
set grid ytics linecolor rgb "#dddddd"
set key off

plot data using 2:(floor):(0):($3 - floor) with vectors nohead linewidth 2 linecolor rgb "#1f4e99", \
     data using 2:3 with points pointtype 7 pointsize 0.5 linecolor rgb "#1f4e99", \
     data using ($2 + 0.007):(floor + 3):4 with labels rotate by 90 left font ",9"
