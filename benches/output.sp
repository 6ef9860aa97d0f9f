output block bench

.param iph=200u iref=50u
.param tone1=25.8m tone2=25.8m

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

* 80 Ohm source at the gain drain level, two tones for the transient
vsp srcp 0 dc {vdd-0.8} ac 0.5 sin({vdd-0.8} {tone1} 500meg)
vsn srcn 0 dc {vdd-0.8} ac 0.5 180 sin({vdd-0.8} {-tone1} 500meg)
vtp srcp2 srcp dc 0 sin(0 {tone2} 510meg)
vtn srcn2 srcn dc 0 sin(0 {-tone2} 510meg)
xrsp srcp2 gp 0 rppd w=13u l=3.75u
xrsn srcn2 gn 0 rppd w=13u l=3.75u
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f

* block under test, its supply through an ammeter
vmeas vdd vddo 0
xout gp gn outp outn nb vbo vddo 0 output

* line loads
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f
clp outp 0 0.5p
cln outn 0 0.5p
cbp outp lp 100n
cbn outn ln 100n
rlp lp 0 75
rln ln 0 75

.control
op
let tail = v(xout.tail)
let pw = {vdd}*i(vmeas)*1e3
let vos = (v(outp)-v(outn))*1e3
echo "tail_v = $&tail"
echo "power_mw = $&pw"
echo "vos_mv = $&vos"
let tailmargin = @n.xout.xmt.nsg13_hv_nmos[vds] - @n.xout.xmt.nsg13_hv_nmos[vdss]
let pairmargin = @n.xout.xm1p1.nsg13_hv_nmos[vds] - @n.xout.xm1p1.nsg13_hv_nmos[vdss]
let tailma = @n.xout.xmt.nsg13_hv_nmos[ids] * 1e3
echo "tail_margin_v = $&tailmargin"
echo "pair_margin_v = $&pairmargin"
echo "tail_ma = $&tailma"

ac dec 50 1e5 30g
let aout = mag(v(outp)-v(outn))/mag(v(gp)-v(gn))
meas ac ratio_100mhz find aout at=100meg
let output_response = (v(outp)-v(outn))/(v(gp)-v(gn))
set wr_singlescale
set wr_vecnames
wrdata output_response.dat output_response
let gdb = 20*log10(ratio_100mhz)
echo "gain_db = $&gdb"
let a3 = ratio_100mhz/sqrt(2)
meas ac pole_hz when aout=a3 fall=1
let fo = pole_hz/1e9
echo "out_pole_ghz = $&fo"
meas ac coupling_hz when aout=a3 rise=1
let coupling_mhz = coupling_hz/1e6
echo "coupling_mhz = $&coupling_mhz"

* drive for -20 dBm per tone per side into 75 Ohm, 38.73 mV
ac lin 3 500meg 520meg
let side = vm(outp) / 0.5
let drive = 0.03873 / side
let drive1 = drive[0]
let drive2 = drive[1]
alterparam tone1 = $&drive1
alterparam tone2 = $&drive2
reset

* two tones, 100 ns record after 50 ns, whole periods of every tone
* A 40 ps step moves the IM3 of the 5 ps run by 0.01 dB at tt and ss_cold (budget, time
* step of the transient benches).
tran 40p 150n 50n 40p
linearize
let vd = v(outp) - v(outn)
let t = time
let n = length(t)
let vd = vd[0,n-2]
let t = t[0,n-2]
let w = 2*pi*490meg
let a490 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
let w = 2*pi*500meg
let a500 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
let w = 2*pi*510meg
let a510 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
let w = 2*pi*520meg
let a520 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
let low = 20*log10(a490/a500)
let high = 20*log10(a520/a510)
let im3 = max(low, high)
echo "im3_dbc = $&im3"
let vp = v(outp)
let vp = vp[0,n-2] - mean(vp[0,n-2])
let w = 2*pi*500meg
let ap = 2*sqrt(mean(vp*cos(w*t))^2 + mean(vp*sin(w*t))^2)
let pout = 10*log10(ap^2/2/75/1e-3)
echo "pout_dbm = $&pout"
.endc

.end
