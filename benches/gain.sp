gain block bench
.include spice/agc.spice

.param iph=200u iref=50u

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref {iref}
rref vdd iref 1meg
cref vdd iref 1p

* bias, servo inputs on one divider near the RGC output level
xbias iref sense sense servo nb ni pb vcas vbg vbo vdd 0 bias
xrsa vdd sense 0 rppd w=1u l=7.6u
xrsb sense 0 0 rppd w=1u l=92u
xcsv servo 0 cap_cmim w=11.5u l=11.5u

* source at the RGC outputs, 0.9 kOhm like R1
vsp srcp 0 dc {vdd-0.27} ac 1
vsn srcn 0 dc {vdd-0.27} ac 0
xrsp srcp xp 0 rppd w=2u l=6.6u
xrsn srcn xn 0 rppd w=2u l=6.6u

* isolators
xisop xp hp vbg nb vdd 0 isolator
xison xn hn vbg nb vdd 0 isolator

* wire loads
xwhp hp 0 cparasitic c=20f
xwhn hn 0 cparasitic c=20f
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f

* block under test, its supply through an ammeter, steered by the AGC's map
* The integrator node is held by a source. With AGCEN low the map holds VKEEP at VCAS and
* VDUMP at VSS, which is the stage of every row but the range rows.
vmeas vdd vddg 0
xgain hp hn gp gn nb vkeep vdump vddg 0 gain
xcontrol agc agcen vcas vkeep vdump nb vdd 0 agc_control
vagc agc 0 0
vagcen agcen 0 0
xwvk vkeep 0 cparasitic c=20f
xwvd vdump 0 cparasitic c=20f

* output stage as the load, with its own line loads
xout gp gn outp outn nb vbo vdd 0 output
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f
cbp outp lp 100n
cbn outn ln 100n
rlp lp 0 75
rln ln 0 75
clp lp 0 0.5p
cln ln 0 0.5p

.control
op
let tail = v(xgain.tail)
let pw = {vdd}*i(vmeas)*1e3
echo "tail_v = $&tail"
echo "power_mw = $&pw"
let vgp = v(gp)
let pairvds = v(xgain.dp) - v(xgain.tail)
let cascvds = v(gn) - v(xgain.dp)
echo "gp_dc_v = $&vgp"
echo "pair_vds_v = $&pairvds"
echo "cascode_vds_v = $&cascvds"
let tailmargin = @n.xgain.xmt.nsg13_hv_nmos[vds] - @n.xgain.xmt.nsg13_hv_nmos[vdss]
let pairmargin = @n.xgain.xm1p1.nsg13_hv_nmos[vds] - @n.xgain.xm1p1.nsg13_hv_nmos[vdss]
let cascmargin = @n.xgain.xm2n1.nsg13_hv_nmos[vds] - @n.xgain.xm2n1.nsg13_hv_nmos[vdss]
let tailma = @n.xgain.xmt.nsg13_hv_nmos[ids] * 1e3
echo "tail_margin_v = $&tailmargin"
echo "pair_margin_v = $&pairmargin"
echo "cascode_margin_v = $&cascmargin"
echo "tail_ma = $&tailma"

ac dec 50 1meg 20g
let adiff = mag(v(gp)-v(gn))/mag(v(hp)-v(hn))
meas ac ratio_100mhz find adiff at=100meg
set full_ratio = "$&ratio_100mhz"
let gain_response = (v(gp)-v(gn))/(v(hp)-v(hn))
set wr_singlescale
set wr_vecnames
wrdata gain_response.dat gain_response
let gdb = 20*log10(ratio_100mhz)
echo "gain_db = $&gdb"
let a3 = ratio_100mhz/sqrt(2)
meas ac pole_hz when adiff=a3 fall=1
let fg = pole_hz/1e9
echo "gp_pole_ghz = $&fg"

* noise share, the gain cell alone referred to the input current through the 675 Ohm before it
ac dec 20 30meg 1g
let gain2 = mag((v(gp)-v(gn))/(v(hp)-v(hn)))^2
set gainplot = $curplot
noise v(gp,gn) vsp dec 20 30meg 1g 1
setplot previous
set device = .nsg13_hv_nmos
let own = onoise_n.xgain.xrlp.nr1^2 + onoise_n.xgain.xrln.nr1^2 + onoise_n.xgain.xmt.nsg13_hv_nmos^2
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let own = own + onoise_n.xgain.xm1p$k$device^2 + onoise_n.xgain.xm1n$k$device^2
end
foreach k 1 2 3 4 5 6 7 8 9 10
  let own = own + onoise_n.xgain.xm2p$k$device^2 + onoise_n.xgain.xm2n$k$device^2
end
let in2 = own / {$gainplot}.gain2 / 675^2
let f = real(frequency)
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let strip = df * (in2[1,n-1] + in2[0,n-2]) / 2
let band = mean(strip) * length(strip)
let inpa = sqrt(band / (f[n-1] - f[0])) * 1e12
echo "in_pa = $&inpa"

* steering over the clamps' window
* The range is the gain lost from the low clamp level to the high one. A steering line above
* VCAS would show as a negative gate margin, and the pair margin is read where the most is dumped.
op
let supply = v(vdd)
alter vagcen dc = $&supply
op
let tap_low = v(xcontrol.tapl)
let tap_high = v(xcontrol.taph)
set window_low = "$&tap_low"
set window_high = "$&tap_high"
set gate_margin = 10
foreach k 0 1 2 3 4 5 6 7 8
  let vk = $window_low + $k * ($window_high - $window_low) / 8
  set vpoint = "$&vk"
  alter vagc dc = $vpoint
  op
  let keep_margin = v(vcas) - v(vkeep)
  let dump_margin = v(vcas) - v(vdump)
  let margin = (keep_margin lt dump_margin) * keep_margin + (keep_margin ge dump_margin) * dump_margin
  let pair = @n.xgain.xm1p1.nsg13_hv_nmos[vds] - @n.xgain.xm1p1.nsg13_hv_nmos[vdss]
  let dump = @n.xgain.xm3p1.nsg13_hv_nmos[vds] - @n.xgain.xm3p1.nsg13_hv_nmos[vdss]
  if margin < $gate_margin
    set gate_margin = "$&margin"
  end
  set pair_point = "$&pair"
  set dump_point = "$&dump"
  set margin_point = "$&margin"
  ac lin 1 100meg 100meg
  let ratio = mag(v(gp)-v(gn))/mag(v(hp)-v(hn))
  let loss = 20*log10($full_ratio / ratio)
  echo "steer $k $vpoint $&loss $margin_point $pair_point $dump_point"
  set last_loss = "$&loss"
  set last_pair = $pair_point
end
let agc_range_db = $last_loss
let steer_gate_margin_mv = $gate_margin * 1000
let steered_pair_margin_v = $last_pair
echo "agc_range_db = $&agc_range_db"
echo "steer_gate_margin_mv = $&steer_gate_margin_mv"
echo "steered_pair_margin_v = $&steered_pair_margin_v"
.endc

.end
