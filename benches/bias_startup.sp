ganlux bias start-up, supply and reference ramping together
.param iph=200u iref=50u

vsupply vdd 0 pwl(0 0 2u {vdd})
ireference vdd iref pwl(0 0 2u {iref})
rreference vdd iref 1meg
creference vdd iref 1p
xbias iref sensep sensen servo nb ni pb vcas vbg vbo vdd 0 bias

* line loads, two tails and two follower sinks on NB, one finger's share on VBG, VBO and VCAS
vtail dtail 0 0.45
xtailg dtail nb 0 0 sg13_hv_nmos w=1900u l=0.5u ng=190
xtailo dtail nb 0 0 sg13_hv_nmos w=2480u l=0.5u ng=248
xsinkcascodep vdd vbg sinkp 0 sg13_hv_nmos w=80u l=0.45u ng=8
xsinkp sinkp nb 0 0 sg13_hv_nmos w=200u l=0.5u ng=20
xsinkcascoden vdd vbg sinkn 0 sg13_hv_nmos w=80u l=0.45u ng=8
xsinkn sinkn nb 0 0 sg13_hv_nmos w=200u l=0.5u ng=20
cvbg vbg 0 2p
cvbo vbo 0 2p
cvcas vcas 0 2p

* servo inputs on one divider near the RGC output level
xsensea vdd sensep 0 rppd w=1u l=7.6u
xsenseb sensep 0 0 rppd w=1u l=92u
vsense sensen sensep 0
cservo servo 0 0.5p

.control
save @n.xbias.xmg1.nsg13_hv_nmos[ids] xbias.st
tran 10n 20u uic
let core_ua = @n.xbias.xmg1.nsg13_hv_nmos[ids] * 1e6
meas tran core_final_ua find core_ua at=19.9u
let core_edge = 0.9 * core_final_ua
meas tran core_rise when core_ua=core_edge rise=last
let core_start_us = core_rise * 1e6
meas tran start_final_v find v(xbias.st) at=19.9u
print core_final_ua core_start_us start_final_v
.endc
.end
