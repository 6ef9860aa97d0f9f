ganlux supply rejection, supply ripple to the differential output
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 dc {vdd} ac 1
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 0
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
op

* supply to differential output
ac dec 50 1e5 10e9
let supply_gain_db = db(v(outp) - v(outn))
meas ac supply_gain_1mhz_db find supply_gain_db at=1e6
meas ac supply_gain_100mhz_db find supply_gain_db at=100e6
meas ac supply_gain_1ghz_db find supply_gain_db at=1e9

* band maximum
* A log sweep's last point can land just past 1 GHz and out of the range of
* meas max, so the value at each band edge is taken as well.
meas ac band_inner_max_db max supply_gain_db from=30e6 to=1e9
meas ac supply_gain_30mhz_db find supply_gain_db at=30e6
let supply_gain_max_db = band_inner_max_db
if supply_gain_30mhz_db > supply_gain_max_db
  let supply_gain_max_db = supply_gain_30mhz_db
end
if supply_gain_1ghz_db > supply_gain_max_db
  let supply_gain_max_db = supply_gain_1ghz_db
end
print supply_gain_max_db

set wr_singlescale
set wr_vecnames
wrdata psrr.dat supply_gain_db

* transimpedance for the input-referred ratio
alter @vsupply[acmag] = 0
alter @iphoto[acmag] = 1
ac dec 50 1e5 10e9
let tz = db(v(outp) - v(outn))
meas ac tz100_dbohm find tz at=100e6
let psrr_100mhz_dbohm = tz100_dbohm - ac1.supply_gain_100mhz_db
print psrr_100mhz_dbohm
.endc
.end
