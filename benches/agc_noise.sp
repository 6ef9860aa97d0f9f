ganlux input-referred noise with 10 dB of attenuation held by the AGC
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p vagc=1 attenuation=10
.csparam attenuation = {attenuation}
* Every node carries 1 TOhm to ground, because at ss_cold each operating point after a reset
* otherwise runs through gmin and source stepping for minutes. 1 pA per volt is far below the
* detector's error current.
.option rshunt=1e12

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 1
xdut inp vpd vdd outp outn iref vdd vdd 0 ganlux

* ngspice names a subcircuit's inner node after its instance path, so a source on that name
* holds the integrator node and opens the loop with AGCEN high.
vagc xdut.xagc.agc 0 dc {vagc}

.control
save outp outn xdut.xagc.xcontrol.tapdump xdut.xagc.xcontrol.tapkeep

* full gain at the dump threshold
op
let tap_low = v(xdut.xagc.xcontrol.tapdump)
let tap_high = v(xdut.xagc.xcontrol.tapkeep)
set low = "$&tap_low"
set high = "$&tap_high"
alterparam vagc = $low
reset
ac lin 1 100meg 100meg
let full = mag(v(outp) - v(outn))
set full_ohm = "$&full"

* bisection for the attenuation at 100 MHz
foreach step 1 2 3 4 5 6 7 8
  let middle = ($low + $high) / 2
  set vpoint = "$&middle"
  alterparam vagc = $vpoint
  reset
  ac lin 1 100meg 100meg
  let loss = 20 * log10($full_ohm / mag(v(outp) - v(outn)))
  if loss < attenuation
    set low = $vpoint
  else
    set high = $vpoint
  end
  echo "agc_noise_step $step $vpoint $&loss"
end

* noise at the bisection's last point
noise v(outp,outn) iphoto lin 195 25e6 1.0125e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
