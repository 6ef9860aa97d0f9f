ganlux RGC second-order products, tones at 400 and 550 MHz at -20 dBm per tone per side
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p
.param tone1=25u tone2=25u

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
itone1 vpd pdj dc 0 sin(0 {tone1} 400meg)
itone2 vpd pdj dc 0 sin(0 {tone2} 550meg)
xrgc inp xp xn sensep sensen servo ni pb vpd vdd vdd 0 rgc
xisolatorp xp hp vbg nb vdd 0 isolator
xisolatorn xn hn vbg nb vdd 0 isolator
xgain hp hn gp gn nb vcas 0 vdd 0 gain
xoutput gp gn outp outn nb vbo vdd 0 output
xbias iref sensep sensen servo nb ni pb vcas vbg vbo vdd 0 bias

.control
* drive for 38.73 mV per tone at each output side, -20 dBm into 75 Ohm
op
ac lin 4 400e6 550e6
let side = (vm(outp) + vm(outn)) / 2
let drive = 0.03873 / side
let drive1 = drive[0]
let drive2 = drive[3]
alterparam tone1 = $&drive1
alterparam tone2 = $&drive2
reset
let tone1_ua = drive1 * 1e6
let tone2_ua = drive2 * 1e6
print tone1_ua tone2_ua

* The last 20 ns of 60 ns, one period of the 50 MHz common fundamental, on an even grid. The
* couplings settle far slower, but a run to 100 ns moves the sum products by less than 0.1 dB
* and the difference products by about 1 dB.
* M1 is read by its channel current, because the model gives no terminal current in a transient.
save inp xp hp hn @n.xrgc.xm1p.nsg13_hv_nmos[ids]
tran 5p 60n 40n 5p
linearize
let last = length(time) - 2
let t = time[0,last]
let m1 = @n.xrgc.xm1p.nsg13_hv_nmos[ids][0,last]
let vinp = v(inp)[0,last]
let vxp = v(xp)[0,last]
let vh = v(hp)[0,last] - v(hn)[0,last]

* each line by its Fourier sum, each product against the geometric mean of its tones
let w = 2 * pi * 50e6 * t
foreach signal m1 vinp vxp vh
  foreach harmonic 3 8 11 19
    let line_c = mean($signal * cos($harmonic * w))
    let line_s = mean($signal * sin($harmonic * w))
    let {$signal}_{$harmonic} = 2 * sqrt(line_c^2 + line_s^2)
  end
  let tones = sqrt({$signal}_8 * {$signal}_11)
  let {$signal}_sum_dbc = db({$signal}_19 / tones)
  let {$signal}_difference_dbc = db({$signal}_3 / tones)
end
print m1_sum_dbc m1_difference_dbc vinp_sum_dbc vinp_difference_dbc
print vxp_sum_dbc vxp_difference_dbc vh_sum_dbc vh_difference_dbc
.endc
.end
