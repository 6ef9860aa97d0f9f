set terminal pngcairo size 640,480 noenhanced font "DejaVu Sans,10" linewidth 1.0
set output "doc/carriers.png"
set grid xtics ytics lc rgb "#d8d8d8" lw 0.5
set linetype 1 lc rgb "#1f4e9c"
set linetype 2 lc rgb "#e07a1f"
set multiplot layout 2,1 title "Model output spectrum at tt, 158 carriers, one side, 250 kHz bins"

set xrange [0:1200]
set yrange [-100:40]
set ylabel "Level (dBmV)"
set key top right box opaque
plot table using ($1 / 1e6):2 with lines lt 1 title "full plan"

set xrange [middle - 15:middle + 15]
set yrange [-100:70]
set key horizontal
set xlabel "Frequency (MHz)"
plot table using ($1 / 1e6):2 with lines lt 1 title "full plan", \
     table using ($1 / 1e6):3 with lines lt 2 title sprintf("carrier at %.2f MHz switched off", middle)
unset multiplot
