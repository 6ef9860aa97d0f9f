ganlux power-up, supply, reference and photodiode bias ramping together
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 pwl(0 0 2u {vdd})
ireference vdd iref pwl(0 0 2u {iref})
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph}
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
* The core runs from the extraction of its layout, whose inner nets carry flattened
* names such as xrgc_g1p, so the probes use those names and the deck needs the layout.
* A 40 ns largest step reads the figures of the 10 ns run (budget, time step of the
* transient benches).
tran 40n 25u uic

let m1_drain_source = abs(v(xdut.xcore.xp) - v(inp))
let m1_gate_source = abs(v(xdut.xcore.xrgc_g1p) - v(inp))
let m2_drain_source = abs(v(xdut.xcore.xrgc_g1p))
let m2_gate_source = abs(v(inp))

* the clamp shares the M1 and M2 gate-source pairs
let device_vmax_v = 0
foreach pair m1_drain_source m1_gate_source m2_drain_source m2_gate_source
  meas tran peak max $pair
  if peak > device_vmax_v
    let device_vmax_v = peak
  end
end
print device_vmax_v

linearize
let servo = v(xdut.servo)
let sense_difference = v(xdut.sensep) - v(xdut.sensen)
let output_difference = v(outp) - v(outn)
let tail_bias = v(xdut.nb)
let gate_level = v(xdut.vbg)
set wr_singlescale
set wr_vecnames
wrdata startup.dat servo sense_difference output_difference tail_bias gate_level
.endc
.end
