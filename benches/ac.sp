ganlux transimpedance, small signal
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
op
ac dec 50 1e6 10e9
let tz = db(v(outp) - v(outn))

meas ac tz100_dbohm find tz at=100e6
let edge = tz100_dbohm - 3
meas ac f3db when tz=edge fall=last
meas ac flow when tz=edge rise=1
meas ac inner_max max tz from=30e6 to=1e9
meas ac inner_min min tz from=30e6 to=1e9

* band edges
* A log sweep's 1 GHz point can land just past the range of meas max and min,
* so the values at both band edges are taken as well.
meas ac tz_30mhz find tz at=30e6
meas ac tz_1ghz find tz at=1e9
let band_max = max(inner_max, max(tz_30mhz, tz_1ghz))
let band_min = min(inner_min, min(tz_30mhz, tz_1ghz))

let f3db_ghz = f3db / 1e9
let flow_mhz = flow / 1e6
let ripple_db = band_max - band_min
print f3db_ghz flow_mhz ripple_db

set wr_singlescale
set wr_vecnames
wrdata ac.dat tz
.endc
.end
