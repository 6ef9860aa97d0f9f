ganlux recovery from a 1 mA, 20 us light burst on the average photocurrent
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

* 1 us settled, then 1 mA above the average for 20 us with 0.5 ns edges
vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj pwl(0 {iph} 1u {iph} 1.0005u {iph+1m} 21.0005u {iph+1m} 21.001u {iph})
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
* The 20 ns largest step keeps the flat stretches cheap, and the edges of the light set
* breakpoints, so the step still shrinks where the outputs move. It reads the recovery of
* the 10 ns run within 10 ns (budget, time step of the transient benches).
save outp outn xdut.servo
tran 1n 26u 0 20n

meas tran servo_peak_v max v(xdut.servo) from=1u to=21.001u

* last exit of the differential output from 10 mV around its level before the burst
let output_difference = v(outp) - v(outn)
meas tran settled avg output_difference from=0.5u to=1u
let error = abs(output_difference - settled)
meas tran last_exit when error=0.01 cross=last from=21.001u to=26u
meas tran residual find error at=26u
let recovery_us = (last_exit - 21.001e-6) * 1e6

* an output still outside the band at the end reads as the whole 5 us after the burst
if residual > 0.01
  let recovery_us = 5
end
let residual_mv = residual * 1000
print recovery_us residual_mv servo_peak_v
.endc
.end
