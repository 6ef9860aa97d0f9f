set terminal pngcairo size 640,400 noenhanced font "DejaVu Sans,10" linewidth 1.0
set output "doc/carriers.png"
set title "Model output spectrum at tt, 158 carriers, one side"
set grid xtics ytics lc rgb "#d8d8d8" lw 0.5
set format x "%.0s %cHz"
set xlabel "Frequency"
set ylabel "Level per 250 kHz bin (dBmV)"
set xrange [0:1.2e9]
set yrange [-100:40]
set key top right box opaque
set linetype 1 lc rgb "#1f4e9c"
set linetype 2 lc rgb "#e07a1f"
plot table using 1:2 with impulses lt 1 title "full plan", \
     table using 1:($1 > middle * 1e6 - 5e6 && $1 < middle * 1e6 + 5e6 ? $3 : NaN) with impulses lt 2 lw 2 title sprintf("channel at %.2f MHz switched off", middle)
