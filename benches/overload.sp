ganlux optical overload, light pulses and a fast power-up with light on
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

* light pulses of 1 mA and 2 mA above the average, 100 ns each with 0.5 ns edges
* With ramp at 1 the same circuit powers up in 100 ns with the average light already on and no
* pulses. The two cases run apart, because one netlist holding both took four times their sum.
.param ramp=0
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})
ireference vdd iref pwl(0 {iref*(1-ramp)} 100n {iref})
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj pwl(0 {iph} 20n {iph} 20.5n {iph+(1-ramp)*1m} 120n {iph+(1-ramp)*1m} 120.5n {iph}
+ 420n {iph} 420.5n {iph+(1-ramp)*2m} 520n {iph+(1-ramp)*2m} 520.5n {iph})
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
* The core runs from the extraction of its layout, whose inner nets carry flattened
* names such as xrgc_g1p, so the probes use those names and the deck needs the layout.
save inp vpd outp outn vdd xdut.xcore.xp xdut.xcore.xrgc_g1p xdut.xcore.xrgc_sdp xdut.xcore.xrgc_svf
tran 0.5n 820n

* terminal voltages of M1, M2, the INP sink and the servo sink
let m1_ds = abs(v(xdut.xcore.xp) - v(inp))
let m1_gs = abs(v(xdut.xcore.xrgc_g1p) - v(inp))
let m2_ds = abs(v(xdut.xcore.xrgc_g1p))
let m2_gs = abs(v(inp))
let servo_ds = abs(v(inp) - v(xdut.xcore.xrgc_sdp))
let servo_gs = abs(v(xdut.xcore.xrgc_svf) - v(xdut.xcore.xrgc_sdp))

* The clamp's sense device sees M1's gate-source pair, and its sink and the INP sinks see INP. Pairs
* that span VDD to VSS, such as M1's gate-drain while g1p sits at VSS, are bounded by the supply itself.
let device_vmax_v = 0
foreach pair m1_ds m1_gs m2_ds m2_gs servo_ds servo_gs
  meas tran peak max $pair
  if peak > device_vmax_v
    let device_vmax_v = peak
  end
end
meas tran inp_max_v max v(inp)
print device_vmax_v inp_max_v

* photodiode reverse bias through both pulses
let photodiode_bias = v(vpd) - v(inp)
meas tran bias_first min photodiode_bias from=20n to=120.5n
meas tran bias_second min photodiode_bias from=420n to=520.5n
let photodiode_bias_v = min(bias_first, bias_second)
print photodiode_bias_v

* recovery of the differential output to within 10 mV of its settled value, a record only
let output_difference = v(outp) - v(outn)
meas tran settled avg output_difference from=10n to=20n
let error = abs(output_difference - settled)
let outside = (error gt 0.01) * time
meas tran last_first max outside from=120.5n to=420n
meas tran last_second max outside from=520.5n to=820n
meas tran residual_first find error at=420n
meas tran residual_second find error at=820n

* an output still outside the band at the end of its window reads as the whole 300 ns
let recovery_1ma_ns = (last_first - 120.5e-9) * 1e9
let recovery_2ma_ns = (last_second - 520.5e-9) * 1e9
let residual_1ma_mv = residual_first * 1000
let residual_2ma_mv = residual_second * 1000
print recovery_1ma_ns recovery_2ma_ns residual_1ma_mv residual_2ma_mv
.endc
.end
