ganlux AGC loop closed on the whole circuit, a low tone on the average photocurrent
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p tone=4u freq=5meg start=1.24 periods=1000 samples=50
.csparam freq = {freq}
.csparam tone = {tone}
.csparam periods = {periods}
.csparam samples = {samples}

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdm dc {iph} sin({iph} {tone} {freq})
vphoto pdm pdj 0
xdut inp vpd vdd outp outn iref vdd vdd 0 ganlux

* The integrator starts off its held point, so the run shows the loop settling. The condition
* holds the node only through the operating point, and the loop is closed from the first step.
.ic v(xdut.xagc.agc)={start}

.control
save outp outn xdut.xagc.agc

* step and stop by count of the tone's periods
let tone_step = 1 / (freq * samples)
let tone_stop = periods / freq
set tstep = "$&tone_step"
set tstop = "$&tone_stop"
echo "agc_frequency $&freq"
echo "agc_tone $&tone"
tran $tstep $tstop 0 $tstep

let difference = v(outp) - v(outn)
let agc = v(xdut.xagc.agc)
let agc_end_v = agc[length(agc) - 1]
print agc_end_v
set wr_singlescale
set wr_vecnames
wrdata agc_loop.dat agc difference
.endc
.end
