ganlux input-referred noise
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

* the ideal photocurrent source is noiseless, so photodiode shot noise stays out
.control
op
noise v(outp,outn) iphoto lin 195 25e6 1.0125e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
