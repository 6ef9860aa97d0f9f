ganlux photocurrent monitor against the average photocurrent, and its compliance
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p vimon=1.5

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdm dc {iph}
vphoto pdm pdj 0
vmonitor imon 0 {vimon}
vlevel level 0 {vimon}
xdut inp vpd imon outp outn iref 0 vdd 0 ganlux

.control
save i(vphoto) i(vmonitor) vdd level imon xdut.vref

* monitor over the photocurrent
dc iphoto 20u 200u 20u
let photocurrent = i(vphoto)
let monitor = -i(vmonitor)
set wr_singlescale
set wr_vecnames
wrdata imon.dat photocurrent monitor
meas dc whole_vref_v find v(xdut.vref) at=200u
let supply = v(vdd)[0]
let bench_level = v(level)[0]
set supply_v = $&supply
set bench_v = $&bench_level

* compliance at full light
* The pin holds when ten times IMON stays within 1 percent of its value at the bench level.
alter iphoto dc = 200u
dc vmonitor 0 $supply_v 50m
meas dc source_current_a find i(vmonitor) at=$bench_v
let bench_level = v(level)[0]
let pin = v(imon)
let index = vector(length(pin))
let final_index = length(pin) - 1
let outside = abs(i(vmonitor) / source_current_a - 1) gt 0.01
let outside_low = outside * (pin lt bench_level)
let outside_high = outside * (pin gt bench_level)
if vecmax(outside_low) > 0
  let compliance_low_v = pin[vecmax(outside_low * index) + 1]
else
  let compliance_low_v = pin[0]
end
let first_high = vecmin(index + length(pin) * (1 - outside_high))
if first_high <= final_index
  let compliance_high_v = pin[first_high - 1]
else
  let compliance_high_v = pin[final_index]
end
print compliance_low_v compliance_high_v
.endc
.end
