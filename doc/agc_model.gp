set terminal pngcairo size 640,520 noenhanced font "DejaVu Sans,10" linewidth 1.0
set output output
set grid xtics ytics lc rgb "#d8d8d8" lw 0.5
set linetype 1 lc rgb "#1f4e9c"
set linetype 2 lc rgb "#e07a1f"
set multiplot layout 2,1 title "Model with the AGC at tt, 2.5 uA tone at 100 MHz on 200 uA"

level(v2) = 10 * log10(2 * v2 / 1e-6)
set xlabel "Time (us)"
set ylabel "Level (dBmV)"
set y2label "Control (V)"
set ytics nomirror
set y2tics
set key top right box opaque
set autoscale xfix

set title "Tone up 6 dB and down again"
plot step using ($1 * 1e6):(level($2)) with lines lt 1 title "output level", \
     step using ($1 * 1e6):3 axes x1y2 with lines lt 2 title "agc"

set title "1 mA, 20 us burst of photocurrent"
set yrange [-10:50]
plot burst using ($1 * 1e6):(level($2)) with lines lt 1 title "output level", \
     burst using ($1 * 1e6):3 axes x1y2 with lines lt 2 title "agc"
unset multiplot
