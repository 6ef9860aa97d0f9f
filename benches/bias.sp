ganlux bias block with its line loads and the servo OTA
.param iph=200u iref=50u

* the block and its reference, on their own supply so that power is the block alone
vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
xbias iref sensep sensen servo nb ni pb vcas vbg vbo vdd 0 bias

* supply for the loads
vload vl 0 {vdd}

* nb loads, the 19 mA gain tail, the 24.8 mA output tail and two 2 mA follower sinks
vtail dtail 0 0.6
xtailg dtail nb 0 0 sg13_hv_nmos w=1900u l=0.5u ng=190
xtailo dtail nb 0 0 sg13_hv_nmos w=2480u l=0.5u ng=248
vfollower dfollower 0 1.5
xsinkcascodep dfollower vbg sinkp 0 sg13_hv_nmos w=80u l=0.45u ng=8
xsinkp sinkp nb 0 0 sg13_hv_nmos w=200u l=0.5u ng=20
xsinkcascoden dfollower vbg sinkn 0 sg13_hv_nmos w=80u l=0.45u ng=8
xsinkn sinkn nb 0 0 sg13_hv_nmos w=200u l=0.5u ng=20

* ni loads, the current caps of the servo sink, its dummy replica and the dark diode
vinp dinp 0 0.85
xcapp dinp ni 0 0 sg13_hv_nmos w=36u l=2u ng=6
xcapn dinp ni 0 0 sg13_hv_nmos w=72u l=2u ng=12
xcapd dinp ni 0 0 sg13_hv_nmos w=36u l=2u ng=6

* pb loads, the two booster sources at the M1 gate level and the dark-level source
vbooster dbooster 0 2.0
xboostp dbooster pb vl vl sg13_hv_pmos w=100u l=1u ng=10
xboostn dbooster pb vl vl sg13_hv_pmos w=200u l=1u ng=20
xdarksource dbooster pb vl vl sg13_hv_pmos w=4u l=1u ng=1

* unit devices at their lines, the NB unit is a fifth of the scaled gain tail
vfollowerunit dfollowerunit 0 1.5
xfollowercascode dfollowerunit vbg followerunit 0 sg13_hv_nmos w=4u l=0.45u ng=1
xfollowerunit followerunit nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
vniunit dniunit 0 0.85
xniunit dniunit ni 0 0 sg13_hv_nmos w=4u l=2u ng=1
vpbunit dpbunit 0 2.0
xpbunit dpbunit pb vl vl sg13_hv_pmos w=20u l=1u ng=2

* gain pair on 5 of its 190 tail units, one finger a side with its cascode, 80 Ohm loads scaled to 3.04 kOhm
xgrp ggp vbg 0 rppd w=0.5u l=12.6u
xgrn ggn vbg 0 rppd w=0.5u l=12.6u
xgpp gdp ggp gtail 0 sg13_hv_nmos w={400u*5/190} l=0.45u ng=1
xgpn gdn ggn gtail 0 sg13_hv_nmos w={400u*5/190} l=0.45u ng=1
xgcp gop vcas gdp 0 sg13_hv_nmos w={400u*5/190} l=0.45u ng=1
xgcn gon vcas gdn 0 sg13_hv_nmos w={400u*5/190} l=0.45u ng=1
xglp vl gop 0 rppd w=0.5u l=5.8u
xgln vl gon 0 rppd w=0.5u l=5.8u
vgtail gtail gtailsink 0
xgt gtailsink nb 0 0 sg13_hv_nmos w=50u l=0.5u ng=5

* output pair on 6 of its 248 tail units, 75 Ohm back-terminations scaled to 3.1 kOhm
xorp ogp vbo 0 rppd w=0.5u l=12.6u
xorn ogn vbo 0 rppd w=0.5u l=12.6u
xopp odp ogp otail 0 sg13_hv_nmos w={400u*6/248} l=0.45u ng=1
xopn odn ogn otail 0 sg13_hv_nmos w={400u*6/248} l=0.45u ng=1
xolp vl odp 0 rppd w=0.5u l=5.9u
xoln vl odn 0 rppd w=0.5u l=5.9u
xot otail nb 0 0 sg13_hv_nmos w=60u l=0.5u ng=6

* servo load, the RGC gate filter and a degenerated sink that closes the loop at DC
* The sink drain returns to SENSEP through 1 GOhm and takes the AC drive through 1 F, so the loop is open above a fraction of a hertz.
xservofilter servo servogate 0 rppd w=0.5u l=38u
xservocap servogate 0 cap_cmim w=18.3u l=18.3u
xservosink sinkdrain servogate sinksource 0 sg13_hv_nmos w=20u l=1u ng=2
xservodegeneration sinksource 0 0 rppd w=1u l=5.5u
rsense vl sinkdrain {0.27/(20u+iph)}
rbreak sinkdrain sensep 1e9
cbreak sensep drive 1
vdrive drive 0 dc 0 ac 1
csensep sensep 0 0.5p

* reference side at VDD - 0.27 V behind the RGC sense tap
vreference sensereference 0 {vdd-0.27}
xsensetap sensereference sensen 0 rppd w=0.5u l=38u
xsensecap sensen 0 cap_cmim w=18.3u l=18.3u

.control
op

let nb_unit_ua = i(vgtail) / 5 * 1e6
let nb_follower_unit_ua = -i(vfollowerunit) * 1e6
let core_ua = @n.xbias.xmg1.nsg13_hv_nmos[ids] * 1e6
let core_gm_r = @n.xbias.xmg1.nsg13_hv_nmos[gm] * v(xbias.g2s) / @n.xbias.xmg2.nsg13_hv_nmos[ids]
let flat_ua = @n.xbias.xmflatp.nsg13_hv_pmos[ids] * 1e6
let nb_error_pct = (nb_unit_ua / (0.6 * core_ua + 2 * flat_ua) - 1) * 100
let start_v = v(xbias.st)
* fallback flat share in uA of reference
let flat_share_ua = 2 * @n.xbias.xmflatcopy.nsg13_hv_pmos[ids] * 1e6
let follower_sink_error_pct = (nb_follower_unit_ua / nb_unit_ua - 1) * 100
let gain_tail_margin_v = @n.xgt.nsg13_hv_nmos[vds] - @n.xgt.nsg13_hv_nmos[vdss]
let output_tail_margin_v = @n.xot.nsg13_hv_nmos[vds] - @n.xot.nsg13_hv_nmos[vdss]
let ni_unit_ua = -i(vniunit) * 1e6
let pb_unit_ua = i(vpbunit) * 1e6
let vbg_v = v(vbg)
let vbo_v = v(vbo)
let vcas_v = v(vcas)
let gain_tail_v = v(gtail)
let output_tail_v = v(otail)
let gain_drain_v = v(gdp)
let gain_pair_margin_v = @n.xgpp.nsg13_hv_nmos[vds] - @n.xgpp.nsg13_hv_nmos[vdss]
let cascode_margin_v = @n.xgcp.nsg13_hv_nmos[vds] - @n.xgcp.nsg13_hv_nmos[vdss]
let servo_v = v(servo)
let power_mw = -i(vsupply) * v(vdd) * 1e3
print core_ua flat_ua core_gm_r nb_error_pct start_v flat_share_ua
print nb_unit_ua nb_follower_unit_ua follower_sink_error_pct ni_unit_ua pb_unit_ua
print vbg_v vbo_v vcas_v gain_tail_v output_tail_v gain_tail_margin_v output_tail_margin_v gain_drain_v gain_pair_margin_v cascode_margin_v
print servo_v power_mw

* ota open loop with its load
ac dec 40 0.1 1e9
let gain = db(v(servo) / v(sensep))
let phase = 180 / pi * cph(v(servo) / v(sensep))
meas ac ota_gain_db find gain at=1
meas ac ota_ugf_hz when gain=0 fall=1
meas ac ota_phase_ugf_deg find phase at=ota_ugf_hz
let ota_ugf_khz = ota_ugf_hz / 1e3
let ota_pm_deg = 180 + ota_phase_ugf_deg
print ota_gain_db ota_ugf_khz ota_pm_deg
.endc
.end
