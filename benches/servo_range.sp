ganlux servo range in the dark
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph}
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

.control
* The core runs from the extraction of its layout, whose inner nets carry flattened
* names such as xrgc_g1p, so the probes use those names and the deck needs the layout.
op

* sink current and the headroom of SERVO at both ends
* The extracted core renumbers its devices, so the sink current is read from the drop across its
* 1.2 kOhm degeneration at the typical sheet value, which is within 2 percent in any sample.
let sink_ua = (v(xdut.xcore.xrgc_sdp) - v(xdut.xcore.xrgc_scp)) / 1.2e3 * 1e6
let sink_gate_v = v(xdut.xcore.xrgc_svf) - v(xdut.xcore.xrgc_sdp)
let servo_low_v = v(xdut.servo)
let servo_high_v = v(vdd) - v(xdut.servo)
let sense_mv = (v(xdut.sensep) - v(xdut.sensen)) * 1000
print sink_ua sink_gate_v servo_low_v servo_high_v sense_mv
.endc
.end
