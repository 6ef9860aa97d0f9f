ganlux core transimpedance into the gain pair
.include spice/gain.spice
.include spice/bias.spice
.include benches/photodiode.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
xcore inp vpd vdd hp hn sensep sensen servo ni nb pb vbg vdd 0 core
xgain hp hn gp gn nb vcas 0 vdd 0 gain
xbias iref sensep sensen servo nb ni pb vcas vbg vbo vdd 0 bias

.control
op
ac dec 50 1e6 10e9
let tz = db(v(hp) - v(hn))
meas ac tz_dbohm find tz at=100e6
let core_response = v(hp) - v(hn)
set wr_singlescale
set wr_vecnames
wrdata core_response.dat core_response
.endc
.end
