ganlux two-tone second-order intermodulation, 400 and 550 MHz at -20 dBm per tone per side
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p
.param tone1=10u tone2=10u

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
itone1 vpd pdj dc 0 sin(0 {tone1} 400meg)
itone2 vpd pdj dc 0 sin(0 {tone2} 550meg)
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
* drive for 38.73 mV per tone at each side, -20 dBm into 75 Ohm
op
ac lin 3 400e6 550e6
let side = (vm(outp) + vm(outn)) / 2
let drive = 0.03873 / side
let drive1 = drive[0]
let drive2 = drive[2]
alterparam tone1 = $&drive1
alterparam tone2 = $&drive2
reset
let tone1_ua = drive1 * 1e6
let tone2_ua = drive2 * 1e6
print tone1_ua tone2_ua

* 20 ns to settle, then one 20 ns window, the period common to tones and products
save v(outp) v(outn) v(xdut.xcore.xp) v(xdut.hp) v(xdut.hn)
* 80 ps is the longest step that moved im2 at ff_hot by less than 0.3 dB against a 2.5 ps run (budget, time step of the transient benches).
tran 80p 40n 0 80p
linearize
set wr_singlescale
set wr_vecnames
wrdata im2.dat v(outp) v(outn) v(xdut.xcore.xp) v(xdut.hp) v(xdut.hn)
.endc
.end
