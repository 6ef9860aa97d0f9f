ganlux DC-restore servo loop gain by double injection at SERVO
.include spice/core.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph}

* the loop is opened only for AC, between the OTA output and the sink side
xcore inp vpd vdd hp hn sensep sensen sinkside ni nb pb vbg vdd 0 core
xgain hp hn gp gn nb vcas 0 vdd 0 gain
xoutput gp gn outp outn nb vbo vdd 0 output
xbias iref sensep sensen otaside nb ni pb vcas vbg vbo vdd 0 bias
vinject sinkside otaside dc 0 ac 1
iinject 0 sinkside dc 0 ac 0

.control
op
ac dec 40 1e3 1e9
let voltage_ratio = -v(otaside) / v(sinkside)

alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1e3 1e9
let current_ratio = i(vinject) / (1 - i(vinject))
let tv = ac1.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac fu when loop_db=0 fall=1
meas ac phase_fu find loop_deg at=fu
meas ac dc_db find loop_db at=1e3
let fu_khz = fu / 1e3
let pm_deg = 180 + phase_fu
print fu_khz pm_deg dc_db

set wr_singlescale
set wr_vecnames
wrdata servo.dat loop_db loop_deg
.endc
.end
