ganlux AGCEN toggled with light and signal on, and a power-up with the AGC on
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p tone=25u ramp=0

* With ramp at 0 AGCEN rises at 20 ns and falls at 150 ns on a steady supply. With ramp at 1
* the supply and the reference rise in 100 ns with AGCEN tied to the supply and the light on.
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})
ireference vdd iref pwl(0 {iref*(1-ramp)} 100n {iref})
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} sin({iph} {tone} 10meg)
vagcen agcen 0 pwl(0 {ramp*0} 20n {ramp*0} 20.5n {vdd} 150n {vdd} 150.5n {ramp*vdd} 250n {ramp*vdd})
* Bracket every brace term of the B-source, because ngspice pastes its text in unbracketed and
* {1-ramp} * v(agcen) would read as 1 - ramp * v(agcen).
bagcen agcenramp 0 v = ({ramp}) * v(vdd) + ({1-ramp}) * v(agcen)
xdut inp vpd vdd outp outn iref agcenramp vdd 0 ganlux

.control
save vdd outp outn agcenramp xdut.vkeep xdut.vdump xdut.vcas xdut.gp xdut.gn xdut.xgain.dp xdut.xgain.dn
+ xdut.xagc.agc xdut.xagc.xcontrol.vcasb
tran 0.5n 250n

* terminal pairs of the devices that AGCEN switches, and of the cascodes they steer
* Pairs that span VDD to VSS, such as the dump cascode's gate-drain with VDUMP at VSS, are bounded
* by the supply itself.
let keep_gs = abs(v(xdut.vkeep) - v(xdut.xgain.dp))
let keep_ds = abs(v(xdut.gn) - v(xdut.xgain.dp))
let keep_gd = abs(v(xdut.gn) - v(xdut.vkeep))
let dump_gs = abs(v(xdut.vdump) - v(xdut.xgain.dp))
let dump_ds = abs(v(vdd) - v(xdut.xgain.dp))
let keep_gs_other = abs(v(xdut.vkeep) - v(xdut.xgain.dn))
let dump_gs_other = abs(v(xdut.vdump) - v(xdut.xgain.dn))
let keep_line = abs(v(xdut.vkeep))
let dump_line = abs(v(xdut.vdump))
let integrator = abs(v(xdut.xagc.agc))
let bypass = abs(v(xdut.xagc.xcontrol.vcasb) - v(xdut.vcas))
let device_vmax_v = 0
foreach pair keep_gs keep_ds keep_gd dump_gs dump_ds keep_gs_other dump_gs_other keep_line dump_line integrator bypass
  meas tran peak max $pair
  if peak > device_vmax_v
    let device_vmax_v = peak
  end
end

* AGCEN is high at 100 ns in both cases
meas tran agcen_100ns find v(agcenramp) at=100n
meas tran supply_100ns find v(vdd) at=100n
if agcen_100ns > 0.95 * supply_100ns
  print device_vmax_v
else
  echo "mode_change: AGCEN is not at the supply at 100 ns, so no figure is printed"
end
.endc
.end
