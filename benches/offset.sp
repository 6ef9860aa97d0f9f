ganlux differential output offset
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph}
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
op
let vos_mv = (v(outp) - v(outn)) * 1000
let servo_v = v(xdut.servo)
print vos_mv servo_v
.endc
.end
