ganlux whole-circuit transient, 20 uA at 100 MHz on the average photocurrent
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p agcen=0

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdm dc {iph} sin({iph} 20u 100meg)
vphoto pdm pdj 0
vagcen agcen 0 {agcen * vdd}
xdut inp vpd vdd outp outn iref agcen vdd 0 ganlux

.control
* A 40 ps step gives the power and the transimpedance of the 5 ps run to four digits
* (budget, time step of the transient benches).
tran 40p 60n
let supply_power = -v(vdd) * i(vsupply)
meas tran average_power avg supply_power from=10n to=60n
let power_mw = average_power * 1000
print power_mw

linearize
let vdiff = v(outp) - v(outn)
let iin = i(vphoto)
set wr_singlescale
set wr_vecnames
wrdata tran.dat vdiff iin
.endc
.end
