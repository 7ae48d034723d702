# Output power and counter-IM against baseband level
set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set output output
set title title."\ntransistors: ".point_title
set xlabel "baseband level (dB of full scale)"
set ylabel "power into 50 ohm (dBm)"
set y2label "counter-IM (dBc)"
set xrange [xmin:xmax]
set ytics nomirror
set y2tics
set grid linecolor rgb "#dddddd"
set key bottom right font ",9"
set linetype 1 linecolor rgb "#1f4e99"
set linetype 2 linecolor rgb "#e76f51"

# the single points sample '+' once
set samples 2
plot data using 1:2 with lines linetype 1 linewidth 2 title "output power, model", \
     reference_dbm + x - reference_dbfs with lines linetype 1 dashtype 2 title "linear gain, model", \
     data using 1:3 axes x1y2 with lines linetype 2 linewidth 2 title "counter-IM, model (right axis)", \
     '+' using (p1db_input_dbfs):(p1db_output_dbm) every ::0::0 with points linetype 1 pointtype 6 pointsize 2 \
         title p1db_note, \
     '+' using (0):(point_usb_dbm) every ::0::0 with points linetype 1 pointtype 7 pointsize 1.2 \
         title "output power, transistors", \
     '+' using (0):(point_cim3_dbc) every ::0::0 axes x1y2 with points linetype 2 pointtype 5 pointsize 1.2 \
         title "counter-IM, transistors"
