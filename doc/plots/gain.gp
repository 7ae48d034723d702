# Output power against the number of active units
set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set output output
set title title
set xlabel "active units"
set ylabel "power into 50 ohm (dBm)"
set logscale x 2
set xrange [0.8:10]
set xtics ("1" 1, "2" 2, "4" 4, "8" 8)
set grid linecolor rgb "#dddddd"
set key top left
set linetype 1 linecolor rgb "#1f4e99"
set linetype 2 linecolor rgb "#2a9d8f"
set linetype 3 linecolor rgb "#e76f51"

if (model) {
    plot for [i=1:3] data using 1:(column(i + 1)) with points linetype i pointtype 6 + i pointsize 1.4 \
             title word(corners, i)." transistors", \
         for [i=1:3] data using 1:(column(i + 4)) with lines linetype i title word(corners, i)." model"
} else {
    set label 1 "model figures not in this run" at graph 0.97, graph 0.06 right
    plot for [i=1:3] data using 1:(column(i + 1)) with points linetype i pointtype 6 + i pointsize 1.4 \
             title word(corners, i)." transistors"
}
