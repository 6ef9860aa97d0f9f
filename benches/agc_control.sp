AGC integrator, clamps and steering map
.include spice/agc.spice
.param vcas_level=0

* supply, the block through its own ammeter
vsupply vdd 0 {vdd}
vblockmeter vdd vddblock 0

* nb from one diode-connected unit
inb vdd nb 100u
xmnb nb nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* vcas source model
* VBG sits 0.55 V under each corner's VCAS of the bias bench (tt 2.260 V, ss_cold 2.056 V,
* ss_hot 2.566 V, ff_cold 1.915 V, ff_hot 2.526 V) unless vcas_level sets one.
bvbg vbg 0 v = {vcas_level} > 0 ? {vcas_level} - 0.55 : ({vdd} < 3.1 ? (temper < 0 ? 1.506 : 2.016) : ({vdd} > 3.5 ? (temper < 0 ? 1.365 : 1.976) : 1.710))
xrcas vcassource vbg 0 rppd w=0.5u l=42u
icas vdd vcassource 25u
ccas vcassource 0 1p
vcasmeter vcassource vcas 0

* cascode gate loads
ckeepload vkeep 0 1.8p
cdumpload vdump 0 1.8p

* agc forced by a source, or by a current through ragc once it is opened
vagc agcdrive 0 dc 0 pwl(0 1.6 1u 1.6 1.001u 2.3 3u 2.3 3.001u 1.6 5u 1.6 5.001u 0.7 7u 0.7 7.001u 1.5 9u 1.5)
ragc agcdrive agc 1m
iagc 0 agc 0
vagcen agcen 0 {vdd}

xcontrol agc agcen vcas vkeep vdump nb vddblock 0 agc_control

.dc vagc 0 {vdd} 10m

.control
save v(vdd) v(agc) v(vkeep) v(vdump) v(vcas) i(vagc) i(vcasmeter) i(vblockmeter)

* map with AGCEN high
run
let vddv = v(vdd)[0]
set vddtext = "$&vddv"
let drop = v(vcas) - v(vkeep)
let dumpgap = v(vcas) - v(vdump)
let bottom = v(vdump)[0]
let dumprise = v(vdump) - bottom
meas dc agc_dump_start_v when dumprise=0.01 rise=1
meas dc agc_dump_top_v when dumpgap=0.01 fall=1
meas dc agc_keep_down_v when drop=0.7 rise=1
let vcasv = v(vcas)[0]
let dumpbottomgap = vcasv - bottom
let keepdropmax = vecmax(drop)
let keepdropmin = vecmin(drop)*1e3
let dumpgapmin = vecmin(dumpgap)*1e3
echo "vcas_v = $&vcasv"
echo "vdump_bottom_below_vcas_v = $&dumpbottomgap"
echo "agc_dump_start_v = $&agc_dump_start_v"
echo "agc_dump_top_v = $&agc_dump_top_v"
echo "agc_keep_down_v = $&agc_keep_down_v"
echo "keep_drop_max_v = $&keepdropmax"
echo "keep_below_vcas_least_mv = $&keepdropmin"
echo "dump_below_vcas_least_mv = $&dumpgapmin"

* vcas current and power with AGCEN high
let icasna = i(vcasmeter)*1e9
let icasmax = vecmax(icasna)
let icasmin = vecmin(icasna)
echo "vcas_current_high_max_na = $&icasmax"
echo "vcas_current_high_min_na = $&icasmin"
let pw = v(vdd)*i(vblockmeter)*1e3
let pwmax = vecmax(pw)
echo "power_high_worst_mw = $&pwmax"

* clamp leakage inside the map's range
let inside = (v(agc) ge agc_dump_start_v) * (v(agc) le agc_keep_down_v)
let leak = abs(i(vagc))*1e9*inside
let leakmax = vecmax(leak)
let pwinside = vecmax(pw*inside)
echo "clamp_leak_max_na = $&leakmax"
echo "power_high_map_mw = $&pwinside"

* table of the lines
set hightable = $curplot
echo "table agc vdump vkeep vcas clamp_na"
let k = 0
while k < length(v(agc))
  let a = v(agc)[k]
  let d = v(vdump)[k]
  let p = v(vkeep)[k]
  let c = v(vcas)[k]
  let l = i(vagc)[k]*1e9
  echo "table $&a $&d $&p $&c $&l"
  let k = k + 10
end

* AGCEN low
alter vagcen dc = 0
run
let vcasv = v(vcas)[0]
let offkeep = vecmax(abs(v(vkeep) - v(vcas)))*1e3
let offdump = vecmax(v(vdump))*1e3
let icasoff = vecmax(abs(i(vcasmeter)))*1e9
let pwoff = v(vdd)[0]*i(vblockmeter)[0]*1e6
echo "off_keep_from_vcas_mv = $&offkeep"
echo "off_dump_mv = $&offdump"
echo "vcas_current_low_max_na = $&icasoff"
echo "power_low_uw = $&pwoff"

* clamp window under 20 uA either way
alter vagcen dc = $vddtext
alter ragc resistance = 1e12
alter iagc dc = 20u
op
let wtop = v(agc)
echo "window_high_v = $&wtop"
alter iagc dc = -20u
op
let wbottom = v(agc)
echo "window_low_v = $&wbottom"

* settling of the lines after steps of AGC
alter ragc resistance = 1m
alter iagc dc = 0
tran 1n 9u
meas tran keepup find v(vkeep) at=2.95u
meas tran keepdown find v(vkeep) at=4.95u
meas tran dumpdown find v(vdump) at=6.95u
meas tran dumpup find v(vdump) at=8.95u
let errup = abs(v(vkeep) - keepup)
let errdown = abs(v(vkeep) - keepdown)
let errdumpdown = abs(v(vdump) - dumpdown)
let errdumpup = abs(v(vdump) - dumpup)
meas tran tup when errup=0.01 fall=last from=1u to=3u
meas tran tdown when errdown=0.01 fall=last from=3u to=5u
meas tran tdumpdown when errdumpdown=0.01 fall=last from=5u to=7u
meas tran tdumpup when errdumpup=0.01 fall=last from=7u to=9u
let settleup = (tup - 1.001u)*1e9
let settledown = (tdown - 3.001u)*1e9
let settledumpdown = (tdumpdown - 5.001u)*1e9
let settledumpup = (tdumpup - 7.001u)*1e9
echo "keep_settle_up_ns = $&settleup"
echo "keep_settle_down_ns = $&settledown"
echo "dump_settle_down_ns = $&settledumpdown"
echo "dump_settle_up_ns = $&settledumpup"
.endc

.end
