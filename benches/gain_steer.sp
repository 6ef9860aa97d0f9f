gain stage steered along the AGC law

.param iph=200u iref=50u
.param keep_drop=0 dump_gate=0
* Set intermodulation to 1 for the two-tone check at 10 dB and 24 dB of loss.
.param tone=0 intermodulation=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref {iref}
rref vdd iref 1meg
cref vdd iref 1p

* bias, servo inputs on one divider near the RGC output level
xbias iref sense sense servo nb ni pb vcas vbg vbo vdd 0 bias
xrsa vdd sense 0 rppd w=1u l=7.6u
xrsb sense 0 0 rppd w=1u l=92u
xcsv servo 0 cap_cmim w=11.5u l=11.5u

* source at the RGC outputs, 0.9 kOhm like R1, two tones for the transient
* The 500 MHz sines carry the DC level as their offset, because a transient source takes
* its sine in place of its dc value and would otherwise start the isolators from 0 V.
vsp srcp 0 dc {vdd-0.27} ac 0.5 sin({vdd-0.27} {tone} 500meg)
vsn srcn 0 dc {vdd-0.27} ac 0.5 180 sin({vdd-0.27} {-tone} 500meg)
vtp srcp2 srcp dc 0 sin(0 {tone} 510meg)
vtn srcn2 srcn dc 0 sin(0 {-tone} 510meg)
xrsp srcp2 xp 0 rppd w=2u l=6.6u
xrsn srcn2 xn 0 rppd w=2u l=6.6u

* isolators
xisop xp hp vbg nb vdd 0 isolator
xison xn hn vbg nb vdd 0 isolator

* wire loads
xwhp hp 0 cparasitic c=20f
xwhn hn 0 cparasitic c=20f
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f

* steering gates, VKEEP below VCAS by the keep source and VDUMP from VSS
vkeep vcas vkeep dc {keep_drop}
vdump vdump 0 dc {dump_gate}

* block under test
xgain hp hn gp gn nb vkeep vdump vdd 0 gain

* output stage as the load, with its own line loads
xout gp gn outp outn nb vbo vdd 0 output
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f
cbp outp lp 100n
cbn outn ln 100n
rlp lp 0 75
rln ln 0 75
clp lp 0 0.5p
cln ln 0 0.5p

.csparam intermodulation={intermodulation}

.control
* full gain with the AGC off
* Each result is carried out of its analysis in a variable and the plots are destroyed, so
* that the loop's vectors stay in the constant plot where every later plot can read them.
op
set value = "$&v(vcas)"
destroy all
let vcas_v = $value
echo "vcas_v = $&vcas_v"
ac lin 1 100meg 100meg
let gdb = 20*log10(mag(v(gp)-v(gn))/mag(v(hp)-v(hn)))
set value = "$&gdb"
destroy all
let full = $value
echo "full_gain_db = $&full"

* law in 101 steps, VDUMP from VSS to VCAS in 20, then VKEEP down by 10 mV a step
let step = 0
let row = 0
let previous = 0
let previous_dump = 0
let previous_drop = 0
let dump24 = 0
let dump10 = 0
let drop10 = 0
let keep24 = 0
let slope24 = 0
while step <= 100
  if step <= 20
    let gate_dump = vcas_v*step/20
    let drop = 0
  else
    let gate_dump = vcas_v
    let drop = (step - 20)*0.01
  end
  alter vdump dc = gate_dump
  alter vkeep dc = drop
  ac lin 1 100meg 100meg
  let gdb = 20*log10(mag(v(gp)-v(gn))/mag(v(hp)-v(hn)))
  set value = "$&gdb"
  destroy all
  let gdb = $value
  let loss = full - gdb
  let gate_keep = vcas_v - drop

  * crossings at 10 dB and 24 dB, interpolated along the law
  if abs(loss - previous) > 1e-6
    let share = (10 - previous)/(loss - previous)
    if share > 0
      if share <= 1
        let dump10 = gate_dump - (1 - share)*(gate_dump - previous_dump)
        let drop10 = drop - (1 - share)*(drop - previous_drop)
      end
    end
    let share = (24 - previous)/(loss - previous)
    if share > 0
      if share <= 1
        let keep24 = drop - (1 - share)*(drop - previous_drop)
        let dump24 = gate_dump - (1 - share)*(gate_dump - previous_dump)
        let slope24 = (loss - previous)/0.01
      end
    end
  end

  * table at every fifth step to 20, then every tenth
  let mark = 0
  if step <= 20
    if step % 5 = 0
      let mark = 1
    end
  else
    if step % 10 = 0
      let mark = 1
    end
  end
  if mark = 1
    let row = row + 1
    echo "law_vdump_v_$&row = $&gate_dump"
    echo "law_vkeep_v_$&row = $&gate_keep"
    echo "law_gain_db_$&row = $&gdb"
  end

  let previous = loss
  let previous_dump = gate_dump
  let previous_drop = drop
  let step = step + 1
end
echo "loss_end_db = $&loss"
echo "keep_drop_24db_v = $&keep24"
echo "slope_24db_db_per_v = $&slope24"

* operating point where the loss reaches 24 dB
alter vdump dc = dump24
alter vkeep dc = keep24
op
let pairmargin = @n.xgain.xm1p1.nsg13_hv_nmos[vds] - @n.xgain.xm1p1.nsg13_hv_nmos[vdss]
let keepmargin = @n.xgain.xm2n1.nsg13_hv_nmos[vds] - @n.xgain.xm2n1.nsg13_hv_nmos[vdss]
let dumpmargin = @n.xgain.xm3n1.nsg13_hv_nmos[vds] - @n.xgain.xm3n1.nsg13_hv_nmos[vdss]
let tailmargin = @n.xgain.xmt.nsg13_hv_nmos[vds] - @n.xgain.xmt.nsg13_hv_nmos[vdss]
let keepma = @n.xgain.xm2n1.nsg13_hv_nmos[ids]*20e3
let dumpma = @n.xgain.xm3n1.nsg13_hv_nmos[ids]*20e3
let vgp = v(gp)
echo "pair_margin_24db_v = $&pairmargin"
echo "keep_margin_24db_v = $&keepmargin"
echo "dump_margin_24db_v = $&dumpmargin"
echo "tail_margin_24db_v = $&tailmargin"
echo "keep_ma_24db = $&keepma"
echo "dump_ma_24db = $&dumpma"
echo "gp_dc_24db_v = $&vgp"
destroy all

if intermodulation > 0
  * two tones at 10 dB and 24 dB of loss, each sized for 5 mV per tone at GP less GN
  * A tone of 5 mV leaves the output pair nearly linear, so the products are the steered
  * stage's and the isolators', and the products at HP less HN give the isolators' part.
  let case = 0
  while case < 3
    if case = 0
      let dump_case = 0
      let drop_case = 0
    end
    if case = 1
      let dump_case = dump10
      let drop_case = drop10
    end
    if case = 2
      let dump_case = dump24
      let drop_case = keep24
    end
    alterparam dump_gate = $&dump_case
    alterparam keep_drop = $&drop_case
    alterparam tone = 0
    reset
    ac lin 3 500meg 520meg
    let drives = 0.005/(2*mag(v(gp)-v(gn)))
    let drive = drives[0]
    set value = "$&drive"
    destroy all
    let drive = $value
    alterparam tone = $&drive
    reset

    * 100 ns record after 50 ns, whole periods of every tone
    tran 80p 150n 50n 80p
    linearize
    let time_axis = time
    let n = length(time_axis)
    let t = time_axis[0,n-2]
    let vd = v(gp) - v(gn)
    let vd = vd[0,n-2]
    let vi = v(hp) - v(hn)
    let vi = vi[0,n-2]
    let w = 2*pi*490meg
    let o490 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
    let i490 = sqrt(mean(vi*cos(w*t))^2 + mean(vi*sin(w*t))^2)
    let w = 2*pi*500meg
    let o500 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
    let i500 = sqrt(mean(vi*cos(w*t))^2 + mean(vi*sin(w*t))^2)
    let w = 2*pi*510meg
    let o510 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
    let i510 = sqrt(mean(vi*cos(w*t))^2 + mean(vi*sin(w*t))^2)
    let w = 2*pi*520meg
    let o520 = sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
    let i520 = sqrt(mean(vi*cos(w*t))^2 + mean(vi*sin(w*t))^2)
    let im3_out = max(20*log10(o490/o500), 20*log10(o520/o510))
    let im3_in = max(20*log10(i490/i500), 20*log10(i520/i510))
    let tone_out = 2*o500*1e3
    let tone_in = 2*i500*1e3
    let loss_case = 20*log10(i500/o500) + full
    set im3_out = "$&im3_out"
    set im3_in = "$&im3_in"
    set tone_out = "$&tone_out"
    set tone_in = "$&tone_in"
    set loss_case = "$&loss_case"
    destroy all
    let label = 0
    if case = 1
      let label = 10
    end
    if case = 2
      let label = 24
    end
    echo "im3_gp_dbc_$&label = $im3_out"
    echo "im3_hp_dbc_$&label = $im3_in"
    echo "tone_gp_mv_$&label = $tone_out"
    echo "tone_hp_mv_$&label = $tone_in"
    echo "tone_loss_db_$&label = $loss_case"
    let case = case + 1
  end
end
.endc

.end
