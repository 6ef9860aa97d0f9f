ganlux bandgap reference start-up from a slow and a fast supply ramp
.param ramp=100n

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrampend rampend 0 {ramp}
xdut vref vdd 0 reference

* replica detector gate of the gain control as the load
xload 0 vref 0 0 sg13_hv_nmos w=10u l=1u ng=1

.control
save vref xdut.st rampend

* The control block cannot read a parameter, so an operating point gives the ramp's length.
op
let start = v(rampend)
let stop = start + 25e-6

* The largest step follows the ramp, which holds the 1 ms ramp to about ten thousand steps.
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

* level at the end, the bandgap has not stayed off
let vref_final_v = reference_out[length(reference_out) - 1]
print vref_final_v
.endc
.end
