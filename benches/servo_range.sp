ganlux servo range in the dark
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vdd pdj dc {iph}
xdut inp outp outn iref vdd 0 ganlux

.control
op

* sink current and the headroom of SERVO at both ends
* The sink is probed as a schematic device, so this bench judges the schematic core only.
let sink_ua = @n.xdut.xcore.xrgc.xmsp.nsg13_hv_nmos[ids] * 1e6
let sink_gate_v = v(xdut.xcore.xrgc.svf) - v(xdut.xcore.xrgc.sdp)
let sink_vth_v = @n.xdut.xcore.xrgc.xmsp.nsg13_hv_nmos[vth]
let servo_low_v = sink_gate_v - sink_vth_v
let servo_high_v = v(vdd) - v(xdut.servo)
let sense_mv = (v(xdut.sensep) - v(xdut.sensen)) * 1000
print sink_ua servo_low_v servo_high_v sense_mv sink_vth_v
.endc
.end
