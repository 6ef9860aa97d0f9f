gain control detector, current into a held AGC node against the output tone
.include spice/agc.spice

.param amp=7.7m freq=100meg vagc=1.5 vcm={vdd-0.92} center=7.45m
.csparam tone={freq}
.csparam supply={vdd}
.csparam level={center}
.option noinit

* supply, its current through an ammeter
vdd vdd 0 {vdd}
vmeas vdd vddd 0

* outputs, a differential tone at the output stage's level
voutp outp 0 dc {vcm} ac 1 sin({vcm} {amp/2} {freq})
voutn outn 0 dc {vcm} ac 1 180 sin({vcm} {-amp/2} {freq})
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

* bandgap output with its source impedance
vbandgap bandgap 0 1.2049
rbandgap bandgap vref 90k
cbandgap vref 0 1p

* one NB unit
inb vdd nb 100u
xmnb nb nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* held integrator node
vagc agc 0 {vagc}

xdet outp outn vref agc nb vddd 0 agc_detector

.control
save i(vagc) i(vmeas) i(voutp) outp outn vref xdet.x xdet.rp xdet.cm xdet.rp2 xdet.rn xdet.sp xdet.sn
op
let vref_v = v(vref)
let x_v = v(xdet.x)
let cm_v = v(xdet.cm)
let vs_mv = (v(xdet.rp) - v(xdet.cm)) * 1e3
let shift_mv = (v(xdet.rp2) - v(xdet.rn)) * 1e3
echo "vref_v = $&vref_v"
echo "x_v = $&x_v"
echo "vs_in_mv = $&vs_mv"
echo "vs_squarer_mv = $&shift_mv"
* Under mismatch the replica's output offset can exceed its input, so the gain is taken in magnitude.
let replica_gain = 20 * log10(abs(shift_mv / vs_mv))
echo "replica_gain_db = $&replica_gain"
print

* load on OUTP under a differential drive
ac lin 1 $&tone $&tone
let yp = -i(voutp) / v(outp)
let cload_ff = imag(yp) / (2 * pi * tone) * 1e15
echo "load_outp_ff = $&cload_ff"
let main_gain = 20 * log10(mag((v(xdet.sp) - v(xdet.sn)) / (v(outp) - v(outn))))
echo "main_gain_db = $&main_gain"
setplot op1

* main path flatness
ac lin 20 50meg 1g
let flat = 20 * log10(mag((v(xdet.sp) - v(xdet.sn)) / (v(outp) - v(outn))))
let gain_50m = flat[0]
let gain_1g = flat[19]
echo "main_gain_50m_db = $&gain_50m"
echo "main_gain_1g_db = $&gain_1g"
setplot op1

* output resistance at zero signal
* The held node is swept over the integrator's working range, and the least incremental
* resistance is kept.
dc vagc 0.9 2.1 0.1
let iout = i(vagc)
let rmin = 1e12
let k = 0
while k < 12
  let r = 0.1 / abs(iout[k+1] - iout[k] + 1e-18)
  if r lt rmin
    let rmin = r
  end
  let k = k + 1
end
let rout_mohm = rmin * 1e-6
echo "rout_mohm = $&rout_mohm"
setplot op1

* zero of the AGC current over the tone level
* The level is stepped in dB around the design set point. The zero is interpolated in dB
* between the two levels that bracket it.
let step = 80e-12
if 1 / (25 * tone) lt step
  let step = 1 / (25 * tone)
end
let levels_db = vector(9) - 3
let levels_db[7] = -100
let levels_db[8] = 20
let currents = levels_db * 0
let powers = levels_db * 0
let k = 0
while k < 9
  let a = level * 10^(levels_db[k] / 20)
  alterparam amp = $&a
  reset
  tran $&step 60n 0 $&step
  meas tran iavg avg i(vagc) from=40n to=60n
  meas tran isupply avg i(vmeas) from=40n to=60n
  set tranplot = $curplot
  setplot op1
  let currents[k] = {$tranplot}.iavg
  let powers[k] = {$tranplot}.isupply * supply * 1e3
  let k = k + 1
end
print levels_db currents

let below = -100
let above = 100
let k = 0
while k < 6
  if currents[k] lt 0
    if currents[k+1] ge 0
      let below = k
    end
  end
  let k = k + 1
end
if below ge 0
  let i0 = currents[below]
  let i1 = currents[below+1]
  let d0 = levels_db[below]
  let d1 = levels_db[below+1]
  let zero_db = d0 - i0 * (d1 - d0) / (i1 - i0)
  let zero_mv = level * 1e3 * 10^(zero_db / 20)
  let slope = (i1 - i0) / (d1 - d0) * 1e9
else
  let zero_db = 100
  let zero_mv = 0
  let slope = 0
end
let idle_na = currents[7] * 1e9
let high_na = currents[8] * 1e9
let power = powers[7]
echo "zero_mv = $&zero_mv"
echo "zero_db = $&zero_db"
echo "slope_na_per_db = $&slope"
echo "idle_na = $&idle_na"
echo "plus20_na = $&high_na"
echo "power_mw = $&power"
.endc

.end
