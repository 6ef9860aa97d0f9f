ganlux bandgap reference after a supply ramp

vsupply vdd 0 pwl(0 0 2u {vdd})
xdut vref vdd 0 reference

* replica detector gate of the gain control as the load
xload 0 vref 0 0 sg13_hv_nmos w=10u l=1u ng=1

.control
save vref vdd xdut.st i(vsupply)
tran 10n 20u uic
meas tran vref_v find v(vref) at=19.9u
meas tran start_final_v find v(xdut.st) at=19.9u
meas tran supply_a avg i(vsupply) from=19u to=20u
meas tran supply_v find v(vdd) at=19.9u
let power_mw = -supply_a * supply_v * 1e3

* first sample after the last one outside 1 percent of the final value
* A record that ends outside the band gives its own length, which fails the row.
let outside = abs(v(vref) - vref_v) gt 0.01 * vref_v
let index = vector(length(time))
let final_index = length(time) - 1
let last = vecmax(outside * index)
if last < final_index
  let vref_start_us = time[last + 1] * 1e6
else
  let vref_start_us = time[final_index] * 1e6
end
print vref_v vref_start_us start_final_v power_mw
.endc
.end
