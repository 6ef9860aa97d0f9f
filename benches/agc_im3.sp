ganlux two-tone intermodulation at the top of the AGC's hold range and at its held level
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p vagc=1 level=7.7m
.param tone1=17.68u tone2=17.68u
.csparam level = {level}
* Every node carries 1 TOhm to ground, because at ss_cold each operating point after a reset
* otherwise runs through gmin and source stepping for minutes. 1 pA per volt is far below the
* detector's error current.
.option rshunt=1e12

* Two tones at 500 and 510 MHz, each of 25 uA over the square root of two, carry the power of
* the range's top tone, and the AGC is held where each comes out at the held level over the
* square root of two, so the detector sees its set level.
vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
itone1 vpd pdj dc 0 sin(0 {tone1} 500meg)
itone2 vpd pdj dc 0 sin(0 {tone2} 510meg)
xdut inp vpd vdd outp outn iref vdd vdd 0 ganlux

* ngspice names a subcircuit's inner node after its instance path, so a source on that name
* holds the integrator node and opens the loop with AGCEN high.
vagc xdut.xagc.agc 0 dc {vagc}

.control
save outp outn xdut.xagc.xcontrol.tapdump xdut.xagc.xcontrol.tapkeep

* bisection for the held point at 500 MHz
op
let tap_low = v(xdut.xagc.xcontrol.tapdump)
let tap_high = v(xdut.xagc.xcontrol.tapkeep)
set low = "$&tap_low"
set high = "$&tap_high"
foreach step 1 2 3 4 5 6 7 8 9
  let middle = ($low + $high) / 2
  set vpoint = "$&middle"
  alterparam vagc = $vpoint
  reset
  ac lin 1 500meg 500meg
  let out = 17.68e-6 * mag(v(outp) - v(outn))
  if out > level / sqrt(2)
    set low = $vpoint
  else
    set high = $vpoint
  end
  echo "agc_im3_step $step $vpoint $&out"
end
alterparam vagc = $vpoint
reset

* 80 ps is the im3 bench's step (budget, time step of the transient benches).
tran 80p 150n 0 80p
linearize
set wr_singlescale
set wr_vecnames
wrdata im3.dat v(outp) v(outn)
.endc
.end
