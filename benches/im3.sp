ganlux two-tone intermodulation, 500 and 510 MHz at -20 dBm per tone per side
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
itone1 vpd pdj dc 0 sin(0 {tone1} 500meg)
itone2 vpd pdj dc 0 sin(0 {tone2} 510meg)
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
* drive for 38.73 mV per tone at each side, -20 dBm into 75 Ohm
op
ac lin 3 500e6 520e6
let side = (vm(outp) + vm(outn)) / 2
let drive = 0.03873 / side
let drive1 = drive[0]
let drive2 = drive[1]
alterparam tone1 = $&drive1
alterparam tone2 = $&drive2
reset
let tone1_ua = drive1 * 1e6
let tone2_ua = drive2 * 1e6
print tone1_ua tone2_ua

* 80 ps is the longest step that moved im3 at ss_cold by less than 0.3 dB against a 2.5 ps run (budget, time step of the transient benches).
tran 80p 150n 0 80p
linearize
set wr_singlescale
set wr_vecnames
wrdata im3.dat v(outp) v(outn)
.endc
.end
