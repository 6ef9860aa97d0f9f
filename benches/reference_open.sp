ganlux DC restore with the reference pin open, against a copy with its reference, after a supply ramp
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

* IREF is left open, with neither the reference nor its leak
vsupply vdd 0 pwl(0 0 2u {vdd})
iphoto vpd pdj dc {iph}
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

* the copy with its reference, which ramps with the supply
ireferencecopy vdd irefc pwl(0 0 2u {iref})
rreferencecopy vdd irefc 1meg
creferencecopy vdd irefc 1p
iphotocopy vpdc pdjc dc {iph}
cjunctioncopy pdjc vpdc {cjunction}
djunctioncopy pdjc vpdc photodiode
rseriescopy pdjc inpc 10
cpadcopy inpc 0 0.1p
cpinpcopy outpc 0 0.5p
cblockpcopy outpc loadpc 100n
rloadpcopy loadpc 0 75
cpinncopy outnc 0 0.5p
cblockncopy outnc loadnc 100n
rloadncopy loadnc 0 75
xdutcopy inpc vpdc vdd outpc outnc irefc 0 vdd 0 ganlux

.control
* The core runs from the extraction of its layout, so the probes use its flattened inner names.
save xdut.xcore.xrgc_sdp xdut.xcore.xrgc_scp xdut.xcore.xp xdut.xcore.xn
+ xdutcopy.xcore.xrgc_sdp xdutcopy.xcore.xrgc_scp xdutcopy.xcore.xp xdutcopy.xcore.xn
* A 40 ns largest step reads the figures of the 10 ns run (budget, time step of the
* transient benches).
tran 40n 20u uic

* servo sinks from the drop across their 1.2 kOhm degeneration, over the last microsecond
let sink_open = (v(xdut.xcore.xrgc_sdp) - v(xdut.xcore.xrgc_scp)) / 1.2e3
let sink_reference = (v(xdutcopy.xcore.xrgc_sdp) - v(xdutcopy.xcore.xrgc_scp)) / 1.2e3
let xp_less_xn_open = v(xdut.xcore.xp) - v(xdut.xcore.xn)
let xp_less_xn_reference = v(xdutcopy.xcore.xp) - v(xdutcopy.xcore.xn)
meas tran sink_open_a avg sink_open from=19u to=20u
meas tran sink_reference_a avg sink_reference from=19u to=20u
meas tran xp_open_v avg xp_less_xn_open from=19u to=20u
meas tran xp_reference_v avg xp_less_xn_reference from=19u to=20u

let sink_open_ua = sink_open_a * 1e6
let sink_reference_ua = sink_reference_a * 1e6
* The error is taken against the copy's own sink, which carries the average photocurrent and the
* dark floor, so the resistor corner of the degeneration cancels.
let sink_error_pct = (sink_open_a - sink_reference_a) / sink_reference_a * 100
let xp_less_xn_open_mv = xp_open_v * 1000
let xp_less_xn_reference_mv = xp_reference_v * 1000
print sink_open_ua sink_reference_ua sink_error_pct xp_less_xn_open_mv xp_less_xn_reference_mv
.endc
.end
