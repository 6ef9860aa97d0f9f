ganlux output return loss, each output in turn from a 75 Ohm port at its load
.include spice/core.spice
.include spice/ganlux.spice
.include benches/photodiode.inc
.include benches/loads.inc
.param iph=200u iref=50u cjunction=0.5p

vsupply vdd 0 {vdd}
ireference vdd iref {iref}
rreference vdd iref 1meg
creference vdd iref 1p
iphoto vpd pdj dc {iph} ac 0
xdut inp vpd vdd outp outn iref 0 vdd 0 ganlux

* A 1 V EMF behind 75 Ohm in the load's place is drawn as its Norton equivalent,
* 1/75 A across the 75 Ohm load, so the load include stays whole and the
* reflection is 2 V(load) - 1.
iportp 0 loadp dc 0 ac 13.333333m
iportn 0 loadn dc 0 ac 0

.control
op

* OUTP driven, OUTN loaded
ac lin 195 30e6 1e9
let rl = -db(2 * v(loadp) - 1)
meas ac rl_outp_db min rl
set wr_singlescale
set wr_vecnames
wrdata return_loss_outp.dat rl

* OUTN driven, OUTP loaded
alter @iportp[acmag] = 0
alter @iportn[acmag] = 0.013333333
ac lin 195 30e6 1e9
let rl = -db(2 * v(loadn) - 1)
meas ac rl_outn_db min rl
wrdata return_loss_outn.dat rl

let rl_db = ac1.rl_outp_db
if rl_outn_db < ac1.rl_outp_db
  let rl_db = rl_outn_db
end
print rl_db
.endc
.end
