ganlux RGC input stage loaded by two isolators
.include benches/photodiode.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
iprobe 0 xp dc 0 ac 0
xrgc inp xp xn sensep sensen servo ni pb vpd vdd vdd 0 rgc
xisolatorp xp hp vbg nb vdd 0 isolator
xisolatorn xn hn vbg nb vdd 0 isolator
xbias iref sensep sensen servo nb ni pb vcas vbg vbo vdd 0 bias

* copies of the servo sink stack of spice/rgc.spice, one on the sink's gate and one with its gate at the rail
ecopydrain copydrain 0 inp 0 1
ecopygate copygate 0 xrgc.svf 0 1
xcopysink copydrain copygate copysource 0 sg13_hv_nmos w=40u l=1u ng=4
xcopydegeneration copysource copycap 0 rppd w=1u l=4.4u
xcopycap copycap ni 0 0 sg13_hv_nmos w=36u l=2u ng=6
erailsense raildrain 0 inp 0 1
vrailsense raildrain railsense 0
xrailsink railsense vdd railsource 0 sg13_hv_nmos w=40u l=1u ng=4
xraildegeneration railsource railcap 0 rppd w=1u l=4.4u
xrailcap railcap ni 0 0 sg13_hv_nmos w=36u l=2u ng=6

.control
op
let inp_v = v(inp)
let xp_v = v(xp)
let servo_v = v(servo)
print inp_v xp_v servo_v

* servo sink headroom and its current with SERVO at the rail
let sink_ua = -i(ecopydrain) * 1e6
let sink_headroom_v = v(copydrain) - v(copysource) - @n.xcopysink.nsg13_hv_nmos[vdss]
let sink_rail_ua = i(vrailsense) * 1e6
print sink_ua sink_headroom_v sink_rail_ua

* transimpedance, input impedance and peaking
ac dec 50 1e6 10e9
let tz = db(v(xp) - v(xn))
let zin = vm(inp)
meas ac tz_dbohm find tz at=100e6
let rgc_response = v(xp) - v(xn)
set wr_singlescale
set wr_vecnames
wrdata rgc_response.dat rgc_response
meas ac zin_ohm find zin at=100e6
meas ac tz_max max tz from=100e6 to=10e9
let edge = tz_dbohm - 3
meas ac f3db when tz=edge fall=last
let peak_db = tz_max - tz_dbohm
let f3db_ghz = f3db / 1e9
print peak_db f3db_ghz

* XP node pole, driven by a current into XP
alter @iphoto[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1e7 20e9
let zxp = db(v(xp))
meas ac zxp100 find zxp at=100e6
let xp_edge = zxp100 - 3
meas ac xp_pole when zxp=xp_edge fall=1
let xp_pole_ghz = xp_pole / 1e9
print xp_pole_ghz

* noise contributors, input-referred, rms over the band
alter @iprobe[acmag] = 0
alter @iphoto[acmag] = 1
noise v(xp,xn) iphoto lin 98 30e6 1e9 1
setplot previous
let z = onoise_spectrum / inoise_spectrum
let total_pa = sqrt(mean(inoise_spectrum^2)) * 1e12
let r1_pa = sqrt(mean((onoise_n.xrgc.xr1p.nr1^2 + onoise_n.xrgc.xr1n.nr1^2) / z^2)) * 1e12
let inp_sinks_pa = sqrt(mean((onoise_n.xrgc.xrip1.nr1^2 + onoise_n.xrgc.xrip2.nr1^2 + onoise_n.xrgc.xrip3.nr1^2 + onoise_n.xrgc.xrip4.nr1^2 + onoise_n.xrgc.xrip5.nr1^2 + onoise_n.xrgc.xrip6.nr1^2 + onoise_n.xrgc.xrip7.nr1^2 + onoise_n.xrgc.xrin1.nr1^2 + onoise_n.xrgc.xrin2.nr1^2 + onoise_n.xrgc.xrin3.nr1^2 + onoise_n.xrgc.xrin4.nr1^2 + onoise_n.xrgc.xrin5.nr1^2 + onoise_n.xrgc.xrin6.nr1^2 + onoise_n.xrgc.xrin7.nr1^2 + onoise_n.xrgc.xrin8.nr1^2 + onoise_n.xrgc.xrin9.nr1^2 + onoise_n.xrgc.xrin10.nr1^2 + onoise_n.xrgc.xrin11.nr1^2 + onoise_n.xrgc.xrin12.nr1^2 + onoise_n.xrgc.xrin13.nr1^2 + onoise_n.xrgc.xrin14.nr1^2) / z^2)) * 1e12
let servo_sinks_pa = sqrt(mean((onoise_n.xrgc.xmsp.nsg13_hv_nmos^2 + onoise_n.xrgc.xmsn.nsg13_hv_nmos^2 + onoise_n.xrgc.xrsp.nr1^2 + onoise_n.xrgc.xrsn.nr1^2 + onoise_n.xrgc.xmcp.nsg13_hv_nmos^2 + onoise_n.xrgc.xmcn.nsg13_hv_nmos^2) / z^2)) * 1e12
let boosters_pa = sqrt(mean((onoise_n.xrgc.xm2p.nsg13_hv_nmos^2 + onoise_n.xrgc.xm2n.nsg13_hv_nmos^2 + onoise_n.xrgc.xmbp.nsg13_hv_pmos^2 + onoise_n.xrgc.xmbn.nsg13_hv_pmos^2 + onoise_n.xrgc.xr2p.nr1^2 + onoise_n.xrgc.xr2n.nr1^2) / z^2)) * 1e12
let clamps_pa = sqrt(mean((onoise_n.xrgc.xmkp.nsg13_hv_pmos^2 + onoise_n.xrgc.xmkn.nsg13_hv_pmos^2) / z^2)) * 1e12
let m1_pa = sqrt(mean((onoise_n.xrgc.xm1p.nsg13_hv_nmos^2 + onoise_n.xrgc.xm1n.nsg13_hv_nmos^2) / z^2)) * 1e12
let isolators_pa = sqrt(mean((onoise_n.xisolatorp.xmf.nsg13_hv_nmos^2 + onoise_n.xisolatorn.xmf.nsg13_hv_nmos^2) / z^2)) * 1e12
print total_pa r1_pa inp_sinks_pa servo_sinks_pa boosters_pa clamps_pa m1_pa isolators_pa
.endc
.end
