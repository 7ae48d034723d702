# Noise estimate by term, one bar per corner
set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set output output
set title title
set ylabel "noise at LO + 80 MHz (dBc/Hz), estimate from .noise"
set xrange [-0.6:3.6]
set yrange [base:limit + 8]
set style fill solid 0.85 border -1
set grid ytics linecolor rgb "#dddddd"
set key top left
set linetype 1 linecolor rgb "#1f4e99"
set linetype 2 linecolor rgb "#2a9d8f"
set linetype 3 linecolor rgb "#e76f51"
width = 0.26

plot for [i=1:3] data using ($0 + (i - 2) * width):(column(i + 1)):($0 + (i - 2.5) * width):($0 + (i - 1.5) * width):(base):(column(i + 1)) \
         with boxxyerror linetype i title word(corners, i), \
     data using 0:(NaN):xtic(1) notitle, \
     limit with lines dashtype 2 linewidth 2 linecolor rgb "#c00000" title sprintf("limit %g dBc/Hz, specification", limit)
