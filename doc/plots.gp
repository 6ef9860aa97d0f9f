if (!exists("tables")) tables = "build/plots"
if (!exists("pictures")) pictures = "doc"
if (!exists("plots")) plots = "transimpedance noise_density two_tone servo_loop supply_rejection return_loss"

wanted(name) = strstrt(" ".plots." ", " ".name." ") > 0
table(name) = tables."/".name.".dat"
band_low = 30e6
band_high = 1e9

set terminal pngcairo size 640,400 noenhanced font "DejaVu Sans,10" linewidth 1.5
set grid xtics ytics mxtics lc rgb "#d8d8d8" lw 0.5
set key box opaque samplen 2 Left reverse
set format x "%.0s %cHz"
set xlabel "Frequency"
set linetype 1 lc rgb "#1f4e9c" dt solid
set linetype 2 lc rgb "#2a9d8f" dt solid
set linetype 3 lc rgb "#e07a1f" dt solid
set linetype 4 lc rgb "#7b3294" dt solid
set linetype 5 lc rgb "#c0392b" dt solid

if (wanted("transimpedance")) {
    set output pictures."/transimpedance.png"
    set title "Differential transimpedance at 200 uA, extracted core"
    set logscale x
    set xrange [1e6:10e9]
    set yrange [40:90]
    set ylabel "Transimpedance (dBOhm)"
    set key top left
    set object 1 rect from band_low, graph 0 to band_high, graph 1 behind fillcolor rgb "#eaf0f8" fillstyle solid noborder
    set label 1 "30 MHz to 1 GHz band" at sqrt(band_low * band_high), graph 0.06 center
    plot for [corner in "tt ss_cold ss_hot ff_cold ff_hot"] table("transimpedance_".corner) using 1:2 with lines title corner, \
         66 with lines lc rgb "#606060" dt 2 title "66 dBOhm limit"
    unset object 1
    unset label
    unset logscale x
    unset title
    set autoscale
}

if (wanted("noise_density")) {
    set output pictures."/noise_density.png"
    set title "Input-referred noise current density, extracted core"
    set logscale x
    set xrange [band_low:band_high]
    set xtics (30e6, 50e6, 100e6, 200e6, 500e6, 1e9)
    set yrange [0:*]
    set ylabel "Noise current density (pA/rtHz)"
    set key top left
    plot table("noise_density_tt") using 1:2 with lines lt 1 title "tt", \
         table("noise_density_ss_hot") using 1:2 with lines lt 3 title "ss_hot"
    set xtics autofreq
    unset logscale x
    unset title
    set autoscale
}

if (wanted("two_tone")) {
    stats table("two_tone_tt") using ($2 > -199 ? $2 : NaN) nooutput
    floor = 10 * floor(STATS_min / 10) - 10
    set output pictures."/two_tone.png"
    set title "Two-tone output spectrum, OUTP - OUTN, tt, tones at 500 and 510 MHz"
    set xrange [395:625]
    set yrange [floor:0]
    set xtics 20
    set mxtics 2
    set format x "%g"
    set xlabel "Frequency (MHz)"
    set ylabel "Level in a 10 MHz bin (dBV rms)"
    unset key
    plot table("two_tone_tt") using ($1 / 1e6):(floor):(0):($2 > floor ? $2 - floor : 0) with vectors nohead lw 3 lt 1, \
         "" using ($1 / 1e6):($2 > floor ? $2 : NaN) with points pt 7 ps 0.6 lt 1
    set xtics autofreq
    set mxtics default
    set format x "%.0s %cHz"
    set xlabel "Frequency"
    set key default
    set key box opaque samplen 2 Left reverse
    unset title
    set autoscale
}

if (wanted("servo_loop")) {
    set output pictures."/servo_loop.png"
    set multiplot title "DC-restore servo loop gain, tt, extracted core"
    set logscale x
    set xrange [1e3:1e9]
    set lmargin at screen 0.11
    set rmargin at screen 0.96

    unset title
    set tmargin at screen 0.90
    set bmargin at screen 0.54
    set yrange [-40:60]
    set ytics 20
    set ylabel "Magnitude (dB)"
    set format x ""
    unset xlabel
    set key top right
    plot table("servo_loop_200ua") using 1:2 with lines lt 1 title "200 uA", \
         table("servo_loop_dark") using 1:2 with lines lt 3 title "dark", \
         0 with lines lc rgb "#606060" dt 2 lw 1 notitle

    set tmargin at screen 0.48
    set bmargin at screen 0.12
    set yrange [-270:-45]
    set ylabel "Phase (deg)"
    set format x "%.0s %cHz"
    set xlabel "Frequency"
    set ytics 45
    unset key
    plot table("servo_loop_200ua") using 1:3 with lines lt 1, \
         table("servo_loop_dark") using 1:3 with lines lt 3
    unset multiplot
    set ytics autofreq
    set key default
    set key box opaque samplen 2 Left reverse
    set lmargin -1
    set rmargin -1
    set tmargin -1
    set bmargin -1
    unset logscale x
    unset title
    set autoscale
}

if (wanted("supply_rejection")) {
    set output pictures."/supply_rejection.png"
    set title "Differential output per volt of supply ripple, extracted core"
    set logscale x
    set xrange [1e5:10e9]
    set ylabel "Supply to differential output (dB)"
    set key bottom right
    set object 1 rect from band_low, graph 0 to band_high, graph 1 behind fillcolor rgb "#eaf0f8" fillstyle solid noborder
    set label 1 "30 MHz to 1 GHz band" at sqrt(band_low * band_high), graph 0.06 center
    plot table("supply_rejection_tt") using 1:2 with lines lt 1 title "tt", \
         table("supply_rejection_ss_cold") using 1:2 with lines lt 2 title "ss_cold", \
         table("supply_rejection_ff_cold") using 1:2 with lines lt 3 title "ff_cold"
    unset object 1
    unset label
    unset logscale x
    unset title
    set autoscale
}

set output

if (wanted("return_loss")) {
    set output pictures."/return_loss.png"
    set title "Output return loss into 75 Ohm, extracted core"
    set xrange [30e6:1e9]
    set logscale x
    set xtics ("30 MHz" 30e6, "100 MHz" 1e8, "300 MHz" 3e8, "1 GHz" 1e9)
    set yrange [10:30]
    set ylabel "Return loss (dB)"
    set key bottom left
    plot table("return_loss_tt") using 1:2 with lines lt 1 title "OUTP, tt", \
         table("return_loss_tt") using 1:3 with lines lt 2 title "OUTN, tt", \
         table("return_loss_ff_cold") using 1:2 with lines lt 3 title "OUTP, ff_cold", \
         table("return_loss_ff_cold") using 1:3 with lines lt 4 title "OUTN, ff_cold", \
         12 with lines lt 0 title "row limit"
    set xtics autofreq
    unset logscale x
    unset title
    set autoscale
}
