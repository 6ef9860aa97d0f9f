ganlux isolator into the gain pair
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph}
xrgc inp xp xn sensep sensen servo ni pb vpd vdd vdd 0 rgc
xbias iref sensep sensen servo nb ni pb vcas vbg vbo vdd 0 bias

* the follower is driven from XP through its own test source
vdrive xp drive dc 0 ac 0
xisolatorp drive hp vbg nb vdd 0 isolator
xisolatorn xn hn vbg nb vdd 0 isolator
xgain hp hn gp gn nb vcas 0 vdd 0 gain
xoutput gp gn outp outn nb vbo vdd 0 output

.control
op
let source_v = v(xisolatorp.src)
let hp_v = v(hp)
print source_v hp_v

alter @vdrive[acmag] = 1
ac dec 50 1e5 20e9
let gain = db(v(hp) / v(drive))
meas ac gain_db find gain at=100e6
let isolator_response = v(hp) / v(drive)
set wr_singlescale
set wr_vecnames
wrdata isolator_response.dat isolator_response
let edge = gain_db - 3
meas ac hp_pole when gain=edge fall=last
meas ac corner when gain=edge rise=1
let hp_pole_ghz = hp_pole / 1e9
let corner_mhz = corner / 1e6
print hp_pole_ghz corner_mhz
.endc
.end
