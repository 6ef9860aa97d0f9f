ganlux AGC held points, open loop over the control window
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p tone=2.5u vagc=0.5 level=7.7m grid=1 freq=100meg
.csparam level = {level}
.csparam grid = {grid}
.csparam freq = {freq}
* Every node carries 1 TOhm to ground, because at ss_cold each operating point after a reset
* otherwise runs through gmin and source stepping for minutes. 1 pA per volt is far below the
* detector's error current.
.option rshunt=1e12

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdm dc {iph} ac 1 sin({iph} {tone} {freq})
vphoto pdm pdj 0
xdut inp vpd vdd outp outn iref vdd vdd 0 ganlux

* ngspice names a subcircuit's inner node after its instance path, so a source on that name
* holds the integrator node and opens the loop with AGCEN high.
vagc xdut.xagc.agc 0 dc {vagc} ac 0

.control
set wr_singlescale
set wr_vecnames
save outp outn vagc#branch xdut.vkeep xdut.vdump xdut.xagc.xcontrol.tapdump xdut.xagc.xcontrol.tapkeep

* Values that outlive an analysis are kept in variables, because each analysis makes a new
* plot and the vectors of the last one go out of reach.

* window from the dump threshold to the keep threshold
* The dump lines are still off at the dump threshold, so the gain there is full, and the keep
* threshold lies past the needed range at every corner. Both stay inside the detector's output
* compliance, which the clamp levels do not at 2.97 V.
op
let tap_low = v(xdut.xagc.xcontrol.tapdump)
let tap_high = v(xdut.xagc.xcontrol.tapkeep)
set window_low = "$&tap_low"
set window_high = "$&tap_high"

* tone timing
* The runs scale with the tone's period, so at 100 MHz they are 160 ps steps to 40 ns. A step
* of 160 ps gives the detector error of an 80 ps run within 0.2 nA, 0.005 dB of level, at
* ss_cold and at tt.
let tone_step = 0.016 / freq
let tone_settle = 2 / freq
let tone_stop = 4 / freq
set fpoint = "$&freq"
set tstep = "$&tone_step"
set tsettle = "$&tone_settle"
set tstop = "$&tone_stop"
echo "agc_frequency $fpoint"

* steered gain over the window
set index_high = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  if $k < 1 + 12 * grid
    let vk = $window_low + $k * ($window_high - $window_low) / 12
    set vpoint = "$&vk"
    alterparam vagc = $vpoint
    reset
    ac lin 1 $fpoint $fpoint
    let ohm = mag(v(outp) - v(outn))
    let last_ohm = vecmax(ohm)
    echo "agc_grid $k $vpoint $&last_ohm"
    if $k = 0
      set ohm_low = "$&last_ohm"
    end
    if last_ohm > $ohm_low / 16
      set ohm_high = "$&last_ohm"
      set vagc_high = $vpoint
      set index_high = $k
    end
  end
end

* the integrator node's admittance and the steering lines' response
* The photocurrent's AC is off here, because its response reaches the lines and the detector.
* They are taken at full gain and at the last point within 24 dB of it, where the loop's two
* ends lie.
foreach k 0 $index_high
  if grid = 0
    break
  end
  if $k = 0
    set vpoint = $window_low
  else
    set vpoint = $vagc_high
  end
  alterparam vagc = $vpoint
  reset
  alter iphoto acmag = 0
  alter vagc acmag = 1
  ac dec 10 1 100meg
  let admittance_db = db(-i(vagc))
  let admittance_deg = cph(-i(vagc)) * 180 / pi
  let keep_db = db(v(xdut.vkeep))
  let keep_deg = cph(v(xdut.vkeep)) * 180 / pi
  let dump_db = db(v(xdut.vdump))
  let dump_deg = cph(v(xdut.vdump)) * 180 / pi
  set file = agc_ac_{$k}.dat
  wrdata $file admittance_db admittance_deg keep_db keep_deg dump_db dump_deg
end

* detector error at full gain and at the last point within 24 dB of it, each with a tone near
* the set level and one 1 dB above it
* The first two periods let the couplings and the squarers' common node settle, and the last
* two hold four periods of the tone's second harmonic.
foreach k 0 1 2 3
  if $k < 2 + 2 * grid
    if $k < 2
      set vpoint = $window_low
      let tk = level / $ohm_low * (1 + 0.122 * $k)
    else
      set vpoint = $vagc_high
      let tk = level / $ohm_high * (1 + 0.122 * ($k - 2))
    end
    set tpoint = "$&tk"
    alterparam vagc = $vpoint
    alterparam tone = $tpoint
    reset
    tran $tstep $tstop
    let difference = v(outp) - v(outn)
    meas tran error avg i(vagc) from=$tsettle to=$tstop
    meas tran difference_rms rms difference from=$tsettle to=$tstop
    meas tran difference_mean avg difference from=$tsettle to=$tstop
    let amplitude = sqrt(2 * (difference_rms^2 - difference_mean^2))
    echo "agc_point $k $vpoint $tpoint $&error $&amplitude"
  end
end
.endc
.end
