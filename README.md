# ganlux

ganlux is the transimpedance front end of an FTTH CATV optical receiver in IHP SG13G2. A regulated-cascode (RGC) input stage turns the photodiode current into a voltage, and the far half of a pseudo-differential pair sits on an on-chip copy of the photodiode at twice the scale, so supply and substrate disturbances reach both halves alike while the copy adds half the noise. The photodiode's cathode is bonded to VPD, which the core feeds from VDD through 200 Ohm and holds with 32 pF, so supply ripple does not enter INP through the photodiode's junction. Resistor sinks and a booster fed partly through R2 from VDD keep the input quiet. Under optical overload a clamp, a small PMOS that senses from INP and drives an NMOS sink, holds INP near 1.25 V, so the photodiode keeps at least 1 V of reverse bias. Source followers buffer the RGC outputs and are RC-coupled into a cascoded differential gain stage, which drives a differential output pair with 75 Ohm back-terminations through a second coupling. A bias block sets 60 percent of every pair current from a constant-gm core on rppd and the rest from a flat current that follows neither the reference nor, by much, the corners, so the stage gains track their load resistors over process and temperature and the supply power holds at the reference's tolerance. It sets the gate levels behind both couplings from replicas and holds the low-offset DC-restore servo that sinks the average photocurrent at INP. Every line that the reference sets runs at the larger of its reference share and a flat share, so the servo keeps working with IREF weak or open, and a replica clamp on SERVO keeps it from winding up under a light burst. A tenth copy of the servo sink, less a copy of its dark floor, sinks a tenth of the average photocurrent from the IMON pin, and a bandgap on pnpMPA devices gives an inner reference line VREF. With the AGCEN pin high an AGC holds the output level: a squaring detector on the output works against a replica on VREF, its current is integrated on cap_cmim, and a steering map turns the integrated control into the gate lines of dump cascodes, which take part of the gain stage's current to VDD, and of keep cascodes, which give it up. With AGCEN low the AGC is off and the gain stage is the one that meets the specification. The RGC with the monitor and the followers form the core, which is drawn in Magic and simulated from its extraction in every whole-circuit row. The circuit uses sg13_hv MOS devices, pnpMPA devices, rppd and rsil resistors and cap_cmim capacitors on one 3.3 V supply.

```
 photodiode   +---------------- core (drawn) ----------------+
 VPD <--------| R, C   |                                |     |
 INP -------->| RGC +  | XP  isolator: SF, C, R to VBG  | HP  |    +------+ GP  +---------------+ OUTP
              | dummy, |                                |     |--->| gain |---->| C, R to VBO;  |----> 75 Ohm
 IMON <-------| monitor| XN  isolator                   | HN  |    +------+ GN  | output pair   | OUTN
              +----^---+-----------------------------+--------+                 +---------------+----> 75 Ohm
                   | SERVO          SENSEP, SENSEN |
              +----+-------------------------------v-------------------------------+
 IREF ------->| bias: constant-gm core, flat current, NB, NI, PB, VCAS, VBG, VBO,  |
              | reference fallback, servo OTA                                      |
              +--------------------------------------------------------------------+
              +------------------------------+           VKEEP, VDUMP to the gain stage's cascodes
              | reference: pnpMPA bandgap    |--VREF--->+-----------------------------------------+
              +------------------------------+          | agc: detector on OUTP less OUTN against |
 AGCEN ------------------------------------------------>| a replica on VREF, integrator, clamps,  |
                                                        | steering map                            |
                                                        +-----------------------------------------+
```

## Results

The last CI run (`bash .ci/run` in a fresh clone of commit c12dcf0 beside a copy of the shared folder, with an empty HOME) compared the lock, signed off the drawn core with SIGNOFF PASS and ended SIGNOFF FAIL for the whole circuit: of its 95 rows 91 were met, three missed rows are open in signoff/pending (the monitor's two mismatch rows and agc_set_point_mismatch), and one, im2_fast_low_supply, missed at -49.99 dBc against -50 dBc at ff_hot and 2.97 V, where the run before the AGC read -50.57 dBc. It is now open in signoff/pending too. Its AGC rows are in the last table below.

The first two tables are from the earlier CI run of commit 7232e8e, before the AGC, which ended SIGNOFF OPEN with the three items that it did not meet listed in signoff/pending, after SIGNOFF PASS for the drawn core. In the run of c12dcf0 every row of them held again except im2_fast_low_supply, and the stretch row im3_stretch read -57.2 dBc at ss_cold. The whole-circuit rows simulate the extraction of the drawn core (RGC with the clamps and the monitor, and the followers) with the gain, output, bias, bandgap and AGC blocks as schematics with estimated wire loads. Each row gives the worst value over the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), unless the row is held at typical only.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| tz100, transimpedance at 100 MHz, 200 uA | at least 66 dBOhm | 70.17 dBOhm | ff_hot | extracted core |
| f3db, upper -3 dB frequency | at least 1.0 GHz | 1.049 GHz | ss_hot | extracted core |
| im3, tones at 500 and 510 MHz, -20 dBm per tone per side | at most -50 dBc | -58.9 dBc | ss_cold | extracted core |
| noise, input-referred, rms over 30 MHz to 1 GHz | at most 15 pA/rtHz | 11.34 pA/rtHz | ss_hot | extracted core |
| offset, differential output, 3 sigma of 50 samples | at most 40 mV | 11.3 mV | tt | extracted core |
| power | at most 200 mW | 189.7 mW | tt only | extracted core |
| function, transimpedance from the whole-circuit transient | at least 66 dBOhm | 70.15 dBOhm | ff_hot | extracted core |
| servo_margin, phase margin dark and at 200 uA | at least 60 deg | 80.3 deg | ff_cold, 200 uA | extracted core |
| rgc_peaking | at most 2 dB | 0.88 dB | ff_hot | schematic |
| startup, settling after the supply ramp | at most 20 us | 4.29 us | ss_hot, dark | extracted core |
| model_agreement, model less transistors at 100 MHz | within 0.5 dB | 0.017 dB | ff_hot | real-number model against the whole circuit, extracted core |
| im3_stretch (stretch) | at most -58 dBc | -58.9 dBc | ss_cold | extracted core |
| ripple_stretch (stretch) | at most 1 dB | 2.48 dB, missed | ss_hot | extracted core |

The project's own rows for a CATV receiver, in the same run:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| tz100_photodiode, junction 0.4 and 0.65 pF | at least 66 dBOhm | 70.14 dBOhm | ff_hot, 0.65 pF | extracted core |
| f3db_photodiode, junction 0.4 and 0.65 pF | at least 1.0 GHz | 1.033 GHz | ss_hot, 0.65 pF | extracted core |
| rgc_peaking_photodiode, junction 0.4 and 0.65 pF | at most 2 dB | 1.03 dB | ff_hot, 0.65 pF | schematic |
| im2, larger of the 950 and 150 MHz products of tones at 400 and 550 MHz | at most -50 dBc | -50.8 dBc | ff_hot | extracted core |
| im2 goal | at most -58 dBc | -50.8 dBc, open | ff_hot | extracted core |
| im2_fast_low_supply, ff_hot at 2.97 V | at most -50 dBc | -50.57 dBc | ff_hot, 2.97 V | extracted core |
| supply_rejection, VDD to the differential output over 30 MHz to 1 GHz | at most -6 dB | -11.1 dB | ss_cold | extracted core |
| supply_rejection_photodiode (stretch), junction 0.4 and 0.65 pF | at most -6 dB | -4.8 dB, missed | ff_hot, 0.65 pF | extracted core |
| return_loss, each output into 75 Ohm over 30 MHz to 1 GHz | at least 12 dB | 12.64 dB | ff_cold | extracted core |
| reference_open, servo sink with IREF open against the reference present | within 10 percent | -2.6 percent | ss_hot | extracted core |
| reference_low, the same with IREF at 10 and 25 uA | within 10 percent | -2.6 percent | ss_hot, 10 uA | extracted core |
| burst_recovery, 1 mA for 20 us on 200 uA, back within 10 mV | at most 1 us | 0.574 us | ss_hot | extracted core |
| photodiode_bias, least VPD less INP through the 1 and 2 mA overload pulses | at least 1 V | 1.197 V | ss_hot | extracted core |
| power_reference, power with IREF at 55 uA | at most 200 mW | 191.4 mW | tt only | extracted core |
| reference, VREF of the bandgap | 1.1808 to 1.2290 V | 1.1992 V | ss_cold | schematic |
| reference_mismatch, VREF mean less and plus 3 sigma of 50 samples | 1.1808 to 1.2290 V | 1.1878 to 1.2211 V | tt | schematic |
| reference_start, VREF settled after a 2 us supply ramp | at most 5 us | 3.41 us | ss_hot | schematic |
| reference_startup, VREF settled after a 100 ns and a 1 ms supply ramp | at most 20 us | 2.66 us | ss_hot, 100 ns | schematic |
| imon_low, ten times IMON less the photocurrent, 20 to 100 uA | within 8 uA | -2.74 uA | ff_hot | extracted core |
| imon_high, the same in percent, 100 to 200 uA | within 10 percent | -2.74 percent | ff_hot | extracted core |
| imon_low_mismatch, the same over 50 samples at tt | within 8 uA | -11.8 uA, open | tt, sample 27 | extracted core |
| imon_high_mismatch, the same over 50 samples at tt | within 10 percent | -11.8 percent, open | tt, sample 27 | extracted core |

The AGC rows of the project's own, from the CI run of commit c12dcf0, with AGCEN high where the row needs the AGC and low everywhere else:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| agc_range, gain lost over the control's window, gain block bench | at least 24 dB | 122.7 dB | ss_cold | schematic |
| agc_steering_gates, VCAS less the higher steering gate | at least 0 mV | 4.13 mV | ss_cold | schematic |
| agc_steered_pair, gain pair margin with the dump cascodes carrying the current | at least 0.1 V | 0.188 V | ss_cold | schematic |
| agc_set_point, detector zero against its typical 7.45 mV | within 0.5 dB | -0.24 dB | ff_hot | schematic |
| agc_set_point_mismatch, the same over 20 samples at tt | within 0.5 dB | 19 outside, open | tt | schematic |
| agc_hold, held level over 2.5 to 25 uA tones at 100 MHz | within 1 dB | 0.058 dB | ff_hot | extracted core |
| agc_level, held level at full gain | 16.97 to 17.97 dBmV | 17.41 to 17.56 dBmV | ss_hot, ff_cold | extracted core |
| agc_level_reference, the same with IREF at 45 and 55 uA | 16.97 to 17.97 dBmV | 17.41 to 17.57 dBmV | ff_cold, 45 uA | extracted core |
| agc_margin_flat and agc_margin_steep, loop phase margin | at least 60 deg | 89.3 deg | ff_cold, steep end | extracted core |
| agc_crossover_flat and agc_crossover_steep, loop crossover | at most 100 kHz | 60.5 kHz | ff_cold, steep end | extracted core |
| agc_im3, tones at the top of the range at the held level | at most -50 dBc | -61.8 dBc | ss_cold | extracted core |
| agc_noise, with 10 dB of attenuation held | at most 15 pA/rtHz | 11.99 pA/rtHz | ff_hot | extracted core |
| mode_change, largest voltage across the steered cascodes, the steering lines, the integrator and the VCAS bypass as AGCEN toggles and through a 100 ns power-up with AGC on, from the CI run of commit 5c2b66d | at most 3.63 V | 3.27 V | ff_cold, toggling | extracted core |
| power_agc, power with the AGC on at 50 and 55 uA | at most 200 mW | 194.7 mW | tt, 55 uA | extracted core |

The real-number model, fitted at each corner by the model bench of the same run, agrees with the transistors at 100 MHz within 0.017 dB in the run of 7232e8e and 0.054 dB in the run of c12dcf0 (row model_agreement). It carries the AGC, whose parameters come from the held-point and detector benches at tt, and `make carriers` has not been rerun on the final design, with AGC off or held. The model has no even-order term, so it gives no composite second order, and the multi-carrier record, doc/carriers.rst, was made with the model of an earlier design and gates nothing.

The other rows of the project's own in the same run hold the reference at 45 and 55 uA (tz100 at least 70.16 dBOhm, f3db at least 1.020 GHz, IM3 at most -58.9 dBc with the reference low), the fast hot crossing at 2.97 V (tz100 69.72 dBOhm, f3db 1.292 GHz, noise 11.54 pA/rtHz, IM3 -65.1 dBc), the overload stress (2.84 V at most across any watched device), the servo in the dark under mismatch, the block shares of the budget and the bias lines. The full table is written by signoff to build/signoff/ganlux/spec/table.md. The core's own configuration, signoff/core.toml, signs off with zero DRC errors, an LVS match, its transimpedance row met at three corners, the node-load rows met and the planted layout fault caught. The three circuit faults of the whole circuit, the bandgap's exchanged ratio resistors among them, were caught in the same run. The crossings of process, temperature, supply and passives outside the locked corners are recorded in doc/crossings.rst, the budget in doc/budget.rst and the reviews in doc/design_review.rst. signoff/pending holds the second-order goal and the two mismatch rows of the monitor, each with its best figure and its tries.

The bench of the row mode_change held AGCEN at 1 V in the run of c12dcf0, so its row is given from the CI run of commit 5c2b66d, whose bench toggles AGCEN and ties it to the supply (design failures, "AGCEN of the mode-change bench held at 1 V"). That run, on a fresh clone with an empty HOME and nothing else running on the machine, ended SIGNOFF PASS for the core and SIGNOFF OPEN for the whole circuit with the same 91 of 95 rows and 4 of 4 faults, and took 70.1 minutes of wall time on 8 cores and 489 core-minutes (29,220 s of user and 111 s of system time, `/usr/bin/time`). A run of commit 3d73fff earlier on the same machine, whose bench still held AGCEN at 1 V, took 51.5 minutes and 340 core-minutes. The mode-change runs account for about 600 s of the difference in wall time, and the rest was not traced.

The CI run of commit c12dcf0 took 67.8 minutes of wall time on 8 cores, which it shared for about its first 45 minutes with outside runs of the AGC's closed loop and model, and 406 core-minutes of CPU time (24,126 s of user and 123 s of system time of `bash .ci/run` and everything that it started, measured with `/usr/bin/time`), against 156.8 core-minutes for the run of 7232e8e before the AGC. That is far over the 160 core-minutes that keep a 2-core machine inside its 120 minutes, and it is open in signoff/pending. The AGC rows add about 4,100 s of wall time in their own benches, and the AGC block in every whole-circuit run makes the older benches slower too: the IM3 runs took 4,127 s, the monitor's 2,786 s and the small-signal runs 2,125 s of wall time in that run. The earlier run of 7232e8e took 23 minutes 6 seconds of wall time and 156.8 core-minutes (9,358 s of user and 48 s of system time, with nothing else running). The longest benches are the overload transient, whose step the clamp's edges set, and the whole-circuit transients, whose steps are recorded in the budget under "Time step of the transient benches".

## Pins

| Pin | Direction | Connection |
|---|---|---|
| INP | input | photodiode anode, where the servo sinks the average photocurrent |
| VPD | output | photodiode cathode, fed from VDD through 200 Ohm and held by 32 pF on chip |
| IMON | output | sinks a tenth of the average photocurrent from an external load that holds it between 0.95 V and VDD |
| OUTP, OUTN | output | each through a coupling capacitor into a 75 Ohm load |
| AGCEN | input | AGC mode, a static CMOS level: low holds the AGC off at full gain, high closes the AGC loop |
| IREF | input | 50 uA of reference current from a source at VDD |
| VDD | supply | 2.97 to 3.63 V |
| VSS | ground | ground and substrate |

VREF, the bandgap's output, is an inner line that sets the AGC's set point. The benches reach it as a test point and no pin carries it.

## Use

The project needs the sign-off command `signoff`, ngspice, tclsh with tcllib, Icarus Verilog for the real-number model, gnuplot for the curves, Magic, Netgen, KLayout with its Python module (found through `PYTHON_EXE`), and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main bench (the small-signal transimpedance) at typical, which builds the core's layout first:

    make bench

Run the tests (the tcltest suite of the measurements, then the core layout build and `signoff run` on every configuration in signoff/, the drawn core's and the whole circuit's):

    make test

`make layout` builds the core's GDS into build/layout/ from layout/core.tcl, `make layout-png` redraws doc/core_layout.png from it, and `make crossings` runs the crossings outside CI (about 20 minutes of wall time on 8 cores for the record in the tree, made on commit 517e8c1 with the circuit of 7232e8e, whose CPU time was not measured) and rewrites doc/crossings.rst. `make plots` redraws the datasheet's curves, and `make carriers` runs the model with a full channel plan at tt and rewrites the multi-carrier record, doc/carriers.rst with doc/carriers.png. `make agc-parameters` runs the held-point and detector benches at tt and rewrites the model's AGC parameters, model/agc_parameters.sv, which is committed. `make agc-model` closes the model's AGC loop over two milliseconds at tt and rewrites its record, doc/agc_model.rst with doc/agc_model.png. `make agc-loop` closes the AGC loop on the whole circuit at tt with a 5 MHz tone, compares where it settles with the open-loop held point of the same tone, and rewrites doc/agc_loop.rst, also outside CI (about 30 minutes of wall time, with the two closed-loop runs side by side on one thread each). The record in the tree was made on commit edbcb4d, whose detector still divided its output by eight, so its loop ran twice as fast as the present one's. `tclsh tcl/electrical_table.tcl --run LABEL` writes the datasheet's table of electrical characteristics, doc/electrical.rst, from the values of a `signoff run` and the crossings record.

ganlux has no logic. It has no register, no digital testbench, no reset test and no place-and-route flow, and the only SystemVerilog is the real-number model.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (rgc with the monitor, isolator, gain, output, bias, reference, agc) and the levels above (core, ganlux) |
| benches/ | ngspice decks, one for each row group, and the photodiode and load includes |
| model/ | the real-number SystemVerilog model, its testbench and its generated AGC parameters |
| tcl/ | measurements that ngspice cannot make (IM3 pick, band noise average, tone amplitude, settling, monitor error), the node-load record of the core's extraction, the model's parameter fits and measurement, the model bench, and the scripts of the crossings, the curves, the multi-carrier record, the model's AGC record, the closed AGC loop record and the electrical table |
| layout/ | the Magic script of the core, the step that adds the resistor marker layer, and the picture script |
| tests/ | tcltest files, tests/cases/ with their inputs, tests/faults/ with the planted layout and circuit faults |
| signoff/ | the configurations of the whole circuit and the drawn core, the copied locked limits and the pending list |
| doc/ | datasheet with its electrical table and curves, design review, budget, crossings record, multi-carrier record, design failures and the core layout picture |
