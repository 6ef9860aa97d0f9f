ganlux bandgap reference start-up from a slow and a fast supply ramp
.param ramp=100n

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrampend rampend 0 {ramp}
xdut vref vdd 0 reference
xload 0 vref 0 0 sg13_hv_nmos w=10u l=1u ng=1

.control
save vref xdut.st rampend
op
let start = v(rampend)
let stop = start + 25e-6
let largest = start / 1e4 + 10e-9
tran 10n $&stop $&start $&largest uic

* The record starts at the end of the ramp, so the settling time of the 1 ms ramp is
* counted like that of the short one.
let ramp_end = v(rampend)[0]
let since_ramp = time - ramp_end
let start_gate = v(xdut.st)
let reference_out = v(vref)
setscale since_ramp
set wr_singlescale
set wr_vecnames
wrdata startup.dat reference_out start_gate
.endc
.end
