ganlux transimpedance front end
===============================

Design
------

ganlux turns the current of a PIN photodiode into a differential voltage across two 75 Ohm loads, with 66 dBOhm or more of transimpedance from 30 MHz to 1 GHz, for the optical receiver of an FTTH CATV chip. It is built in IHP SG13G2 with sg13_hv MOS devices, rppd and rsil resistors and cap_cmim capacitors, on one 3.3 V supply.

A regulated-cascode (RGC) stage takes the photodiode current at INP. Its booster holds INP at a low impedance, so the photodiode's capacitance does not set the band, and R1 turns the current into a voltage at XP. The far half of the pseudo-differential pair sits on an on-chip copy of the photodiode at twice the scale, so supply and substrate disturbances reach both halves alike. Source followers buffer XP and XN and are RC-coupled into a cascoded differential gain stage, which drives a differential output pair with 75 Ohm back-terminations through a second coupling. A bias block sets every pair current from a constant-gm core and a flat current, and holds the DC-restore servo, an OTA that senses the two RGC outputs and sinks the average photocurrent at INP. A tenth copy of that sink, less a copy of its dark floor, drives the monitor pin IMON. A bandgap gives the inner reference line VREF, from which the AGC takes its set point. With AGCEN high the AGC holds the output level by steering part of the gain stage's current away from its loads. The RGC with the monitor and the followers form the core, which is drawn.

.. code-block:: text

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

ganlux has no logic. It has no register, no digital testbench, no reset test and no place-and-route flow.

Pins
----

The DC levels are from the operating point of the whole circuit on the extracted core with 200 uA of average photocurrent and IMON held at 1.5 V, given at tt and as the range over ss_cold and ff_hot. They come from a scratch deck run 30 us past power-up on the tree of commit 3c99501, before the bandgap's resizing and the VBG capacitor, neither of which carries DC to another block.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Pin
     - Direction
     - DC level
     - Connection
   * - INP
     - input
     - 1.005 V (0.975 to 1.041 V)
     - Photodiode anode. The servo sinks the average photocurrent here.
   * - VPD
     - output
     - 3.260 V (2.926 to 3.594 V)
     - Photodiode cathode. VDD through 200 Ohm, held by 32 pF on chip, so it sits the photocurrent times 200 Ohm below VDD.
   * - IMON
     - output
     - set by the load
     - Sinks a tenth of the average photocurrent, 19.7 uA at 200 uA at tt, from a load that holds the pin within the compliance below.
   * - OUTP, OUTN
     - output
     - 2.38 V (2.19 to 2.52 V)
     - Each side through a coupling capacitor (100 nF in the testbenches) into a 75 Ohm load.
   * - AGCEN
     - input
     - VSS or VDD
     - AGC mode. Low holds the AGC off and the gain at full, high closes the AGC loop. A static CMOS level.
   * - IREF
     - input
     - 2.23 V (2.09 to 2.37 V)
     - 50 uA of reference current into the pin from a source at VDD.
   * - VDD
     - supply
     - 3.3 V
     - Supply, 57.5 mA at tt.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate.

VREF, the bandgap's output, is an inner line that sets the AGC's set point. The benches reach it as a test point, and no pin carries it.

Supply, reference and operating conditions
------------------------------------------

ganlux runs from one supply of 2.97 to 3.63 V and draws 192.5 mW at tt with the AGC off, and 194.2 mW with the reference at its upper tolerance of 55 uA, in the CI run of commit c12dcf0 (189.7 and 191.4 mW before the AGC, whose detector stays powered). The bias reference is 50 uA. The gains track the load resistors through the constant-gm core, which sets 60 percent of every pair current. The other 40 percent comes from a flat current, the Vgs of a wide diode near threshold across rppd, which stays within 8 percent of typical over the five corners and does not follow the reference, so a reference error of 10 percent either way moves the transimpedance by less than 0.1 dB and the power by less than 2 mW. The rows with the reference at 45 and 55 uA hold it to the specification. The testbenches feed the reference with 1 MOhm and 1 pF in parallel.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Testbench
   * - Supply VDD
     - 2.97 to 3.63 V
     - 3.3 V, with the corners at 2.97 and 3.63 V
   * - Ambient temperature
     - -40 to 85 C
     - 27 C, with the corners at -40 and 85 C
   * - Reference current into IREF
     - 45 to 55 uA
     - 50 uA through 1 MOhm and 1 pF
   * - Average photocurrent
     - 0 to 200 uA
     - 200 uA, and 0 for the servo and start-up rows
   * - Photodiode
     - 0.4 to 0.65 pF junction, 0.1 pF pad, 10 Ohm series, cathode at VPD
     - 0.5 pF, and 0.4 and 0.65 pF in the photodiode rows
   * - Load at each output
     - 75 Ohm and 0.5 pF, AC coupled
     - as stated
   * - IMON
     - 0.95 V to VDD
     - 1.5 V

No rate of the supply's ramp at power-up is specified. A 100 ns ramp, as in the overload, mode_change and bandgap start-up benches, drives the bandgap's PMOS mirror and its cascodes beyond 3.63 V for a moment, with AGCEN high or low.

The photodiode's cathode is bonded to VPD, which the core feeds from VDD through 200 Ohm and holds with 32 pF, and the on-chip copy of the photodiode returns to VPD as well. The filter's corner near 25 MHz keeps supply ripple in the band off the photodiode's junction, which would otherwise reach INP as a current that only the copy's tolerance cancels. VPD sits the photocurrent times 200 Ohm below VDD, 40 mV at 200 uA.

Under optical overload the booster pulls M1's gate below INP and cuts M1 off. A small PMOS with its source and well on INP then conducts and drives an NMOS sink, which takes the excess photocurrent and holds INP near 1.25 V, after a peak of 1.69 V within a nanosecond of a 2 mA edge at ss_hot. Through the overload bench's 1 and 2 mA pulses on 200 uA the photodiode keeps at least 1.18 V of reverse bias at every corner and junction run (row photodiode_bias), and every watched device stays below 3.63 V (row overload_stress). The differential output is still about 0.1 V from its level 300 ns after such a pulse, which the servo then takes out. During a longer burst a replica clamp holds SERVO near the level at which the servo sink reaches its cap current, so the servo does not wind up, and the output is back within 10 mV of its level within 1 us of the burst's end (row burst_recovery).

Every line that the reference sets runs at the larger of its reference share and a flat share of 37.5 uA of reference (35 to 40 uA over the corners). A weak or open reference therefore still biases the PB and NI lines and the servo OTA, so DC restore keeps working (rows reference_low at 10 and 25 uA and reference_open). The other rows run with the reference present only, so the part is specified with the reference present.

Bandgap reference
-----------------

The bandgap runs one pnpMPA unit against eight, with an NMOS pair in weak inversion that holds the two emitter branches at one level and a cascoded PMOS mirror of three legs. R1, two rppd units, sets 5.3 uA a branch at tt, and the output leg drives R2, 17 such units, in series with one pnpMPA unit, so VREF is a VBE and a ratio of rppd times the difference of two VBE. It follows neither the absolute rppd nor the reference current. A start-up pulls the mirror on from an always-on long PMOS and is released once the mirror conducts. The figures below and those of the monitor are from the CI run of commit 7232e8e.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Row
   * - VREF at tt
     - 1.2049 V
     - reference
   * - VREF over the corners
     - 1.1992 V (ss_cold) to 1.2072 V (ff_hot)
     - reference
   * - VREF over 50 mismatch samples at tt, mean less and plus three sigma
     - 1.1878 to 1.2211 V
     - reference_mismatch
   * - settled after a 2 us supply ramp
     - within 3.41 us at worst (ss_hot)
     - reference_start
   * - settled after a 100 ns and a 1 ms supply ramp
     - within 2.67 us at worst
     - reference_startup
   * - supply power
     - 0.069 mW at tt
     -

Photocurrent monitor
--------------------

A tenth copy of the degenerated servo sink on SERVO's filtered line carries a tenth of the servo sink's current, and a tenth copy of half the dummy's replica sink, returned through a PMOS mirror, takes out a tenth of the dark floor, so IMON sinks a tenth of the average photocurrent. A pin cascode holds the copies' drains near INP. The servo sink also carries every difference between the two RGC halves, so the monitor's spread under mismatch is that of the halves, not of the copies.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Row
   * - ten times IMON less the average photocurrent, 20 to 100 uA, over the corners
     - -2.74 uA (ff_hot) to -1.35 uA (ss_cold)
     - imon_low
   * - the same in percent, 100 to 200 uA, over the corners
     - -2.74 (ff_hot) to -0.74 percent (ss_cold)
     - imon_high
   * - 20 to 100 uA over 50 mismatch samples at tt
     - 4.9 uA rms, at worst -11.8 uA, 7 samples outside 8 uA, open
     - imon_low_mismatch
   * - 100 to 200 uA over the same samples
     - 4.8 percent rms, at worst -11.8 percent, 2 samples outside 10 percent, open
     - imon_high_mismatch
   * - compliance, IMON within 1 percent of its value at 1.5 V, at 200 uA
     - from 0.95 V (ss_hot) to VDD, read in 50 mV steps
     -

AGC mode
--------

With AGCEN high, ganlux holds its output level. It only attenuates, so at full gain the circuit is the one that meets the specification, and with AGCEN low the AGC is held off and every row of the specification applies.

Each cascode side of the gain stage is split into keep cascodes to the load, on the line VKEEP, and dump cascodes to VDD of the same size, on VDUMP. No steering gate rises above VCAS. As the control VAGC rises past the dump threshold, VDUMP rises from VSS toward VCAS and the dump cascodes take a share of the pair's current, which gives the first 6 dB. Past the keep threshold, VKEEP falls below VCAS and the keep cascodes give up the rest, down through weak inversion, where the gain falls by about 290 dB/V at tt. The pair and both cascodes stay saturated over the whole swing.

The detector couples OUTP and OUTN through 1 pF each into a two-stage preamplifier and a squarer pair. A replica preamplifier at half the scale and a second squarer pair take a DC difference made from VREF, the bandgap's output, through a string of rppd units and a current ratio, so the set point follows neither the absolute rppd nor the reference current, and the square law of the pairs cancels. The four squarer devices share one tail. Cascoded mirrors return the difference of the two pairs' currents, divided by sixteen in whole units, into VAGC, where 29.2 pF of cap_cmim integrate it. The detector stays powered with AGCEN low.

One rppd string fed from a PMOS copy sets the dump and keep thresholds of the steering map and the two clamp levels that hold VAGC in a window just past both ends of the range, so the window follows the map over the corners, VAGC never rails, and the loop starts from the edge of its range after an overload. A follower copies VCAS a few millivolts low for the keep line, so no steering gate rises above VCAS through the map's own offset.

The set point is the differential output level that full gain reaches with a 100 MHz tone of about 2.5 uA on 200 uA, and the hold range runs from there to a 25 uA tone. Tones near 1 GHz are held higher, because the detector's preamplifier gives 3.6 dB less at 1 GHz than at 100 MHz (detector block bench, tt).

Driving AGCEN
~~~~~~~~~~~~~

AGCEN is a static CMOS input referred to VDD and VSS. Low, it pulls VAGC and VDUMP to VSS, passes VCAS to VKEEP and holds the map's currents off, so the gain stage is that of the specification. High, it closes the loop, which starts from the low clamp at full gain. The pin may be changed with light and signal on, and tied high at power-up, and the row mode_change holds the steered cascodes, the steering lines, the integrator and the VCAS bypass within 3.63 V through both. The PMOS feed of the threshold string is not among them, and it goes beyond 3.63 V for a moment at an AGCEN edge.

Open-loop held points
~~~~~~~~~~~~~~~~~~~~~

The loop settles over tens of microseconds, far longer than a transistor transient of the whole circuit can run in CI, so the held level is found open loop. The bench benches/agc_hold.sp holds VAGC with a source, takes the 100 MHz gain on a 13-point grid from the dump to the keep threshold, and finds the level where the detector's current crosses zero from 40 ns transients with a tone near the set level and one about 1 dB above it, at full gain and at the last grid point within 24 dB. The held level over the hold range follows from the grid and the two zeros. The loop gain is the detector's slope times the steering slope through the steering line's own response, over the admittance of the VAGC node, both from AC runs with the photocurrent's AC off.

Figures
~~~~~~~

The figures are the worst over the five locked corners in the CI run of commit c12dcf0, from the rows named, with AGCEN high where a row needs the AGC.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Figure
     - Value
     - Row
   * - set point, held differential peak of a 100 MHz tone at full gain
     - 17.41 to 17.56 dBmV over the corners, 17.47 dBmV typical
     - agc_level
   * - the same with IREF at 45 and 55 uA
     - 17.41 to 17.57 dBmV
     - agc_level_reference
   * - held level over 2.5 to 25 uA tones at 100 MHz
     - within 0.058 dB
     - agc_hold
   * - gain lost over the control's window
     - at least 122.7 dB
     - agc_range
   * - loop crossover, flat and steep end
     - 1.1 to 8.7 kHz and 8.6 to 60.5 kHz
     - agc_crossover_flat, agc_crossover_steep
   * - loop phase margin
     - at least 89.3 degrees
     - agc_margin_flat, agc_margin_steep
   * - IM3 at the top of the range at the held level
     - -61.8 dBc at worst
     - agc_im3
   * - input-referred noise with 10 dB of attenuation
     - 11.99 pA/rtHz at worst
     - agc_noise
   * - largest voltage across the steered cascodes, the steering lines, the integrator and the VCAS bypass as AGCEN toggles and through a 100 ns power-up with AGC on
     - 3.27 V, from the CI run of commit 5c2b66d
     - mode_change
   * - supply power with the AGC on, IREF at 50 and 55 uA
     - 193.0 and 194.7 mW
     - power_agc
   * - detector zero under mismatch, 20 samples at tt
     - 19 samples outside 0.5 dB, open
     - agc_set_point_mismatch

The loop's settling on transistors is recorded in the AGC loop record, made with a 5 MHz tone on an earlier circuit whose detector divided its output by eight, and the model's steps and burst recovery in the AGC record of the real-number model.

Electrical characteristics
--------------------------

.. include:: electrical.rst
   :start-line: 4

Real-number model
-----------------

The SystemVerilog model (model/ganlux.sv) steps the photocurrent through the RGC's input pole pair with its Q, the follower behind its coupling high-pass, the gain stage, and the output stage into 37.5 Ohm behind the second coupling, each stage with its pole, and applies a compressive cubic at the output stage. It adds the input-referred noise density as a seeded Gaussian source and takes out the average photocurrent with the servo, an integrator with the servo's crossover. Icarus Verilog runs it at 20 ps a sample.

The model bench fits these parameters at every corner from the block benches on the same netlist. The RGC comes from the drawn core's response less the follower of the isolator bench, the stage gains and poles from magnitude fits over 30 MHz to 1.2 GHz, the two coupling corners from the isolator and output stage benches, the cubic from the output stage's two-tone bench, the noise from the RGC and gain stage benches and the servo crossover from the servo bench. Its 100 MHz transimpedance is compared with the whole-circuit small-signal bench on the extracted core by the row model_agreement. The model's own figures below come from the same runs and are for reference. Its IM3 is that of the output stage alone.

The figures are from the CI run of commit 7232e8e. The model's are printed by the model bench, the transistors' are those of the rows tz100, f3db and im3 in the same run, and their difference at 100 MHz is the row model_agreement in the electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model tz100 (dBOhm)
     - Transistors tz100 (dBOhm)
     - Model f3db (GHz)
     - Transistors f3db (GHz)
     - Model IM3 (dBc)
     - Transistors IM3 (dBc)
   * - tt
     - 71.44
     - 71.42
     - 1.293
     - 1.271
     - -64.3
     - -62.6
   * - ss_cold
     - 72.61
     - 72.59
     - 1.177
     - 1.166
     - -60.5
     - -58.9
   * - ss_hot
     - 71.08
     - 71.07
     - 1.051
     - 1.049
     - -65.3
     - -63.2
   * - ff_cold
     - 71.36
     - 71.34
     - 1.441
     - 1.387
     - -62.3
     - -60.7
   * - ff_hot
     - 70.19
     - 70.17
     - 1.408
     - 1.357
     - -68.4
     - -66.5

The model's band edge reads up to 3.9 percent above the transistors' (ff_cold), and only the 100 MHz transimpedance is held by a row.

The model carries the AGC, off unless it is built with AGC_ENABLE set, and with it off every figure above is the same to the last bit. Its detector squares the output with a low-pass of its own, and its current follows the output power over the set power, from the idle current at no signal to the detector's sink and source limits. The current charges the integrator's capacitance inside the clamp window, and the control voltage sets the steered stage's gain through the steering law in dB. These parameters come from the held-point and detector benches at tt, at every corner. The model bench prints the model's held level for a tone 1 dB over the set level at full gain (model_agc_level_dbmv) beside the transistors' held level at full gain from the same tt run (transistor_agc_level_tt_dbmv), and no row holds them.

A multi-carrier record, which only the model can run in reasonable time, is kept in the Multi-carrier record, and the AGC's response to a step of the tone and to a burst of light in the AGC record of the real-number model.

Budget
------

Each block's bench is held to its share of the whole by a row of its own. The shares and the measured ranges are those of the Budget.

.. include:: budget.rst
   :start-after: The crossings are recorded in the crossings record.
   :end-before: Sums

Typical curves
--------------

The curves were made by ``make plots`` from the tree of commit b66f059, before the VPD feed, the clamp and the bias lines took their present form, and were not redrawn since, so they show that earlier design, and so do the figures quoted beside them. The electrical characteristics give the present design. The return loss curve was redrawn by gnuplot from the same run's tables once its axis labels were mended in doc/plots.gp. Each is from ``signoff sim`` runs of one bench at the corners named in its caption.

.. figure:: transimpedance.png

   Differential transimpedance at 200 uA at the five corners, extracted core.

.. figure:: noise_density.png

   Input-referred noise current density at tt and ss_hot, extracted core.

.. figure:: two_tone.png

   Output spectrum of OUTP less OUTN with two tones at 500 and 510 MHz, -20 dBm per tone per side, at tt.

.. figure:: servo_loop.png

   Loop gain of the DC-restore servo at tt, dark and at 200 uA, by double injection at SERVO.

Above its crossover the loop gain falls steadily, below -35 dB at 10 MHz and below -60 dB at 30 MHz in the runs of this figure, so the servo takes nothing out of the band.

.. figure:: supply_rejection.png

   Differential output per volt of supply ripple at tt, ss_cold and ff_cold, extracted core.

At tt supply ripple reaches the differential output at -44.5 dB at 1 MHz, -18.7 dB at 100 MHz and -16.7 dB at most within the band, and the worst corner over the band is ff_cold at -11.2 dB, which the row supply_rejection holds. Above the band it peaks at -10.9 dB near 1.6 GHz at tt and at -5.8 dB near 1.7 GHz at ff_cold, so the supply still needs decoupling there. Referred to the input, the rejection at 100 MHz is 90.2 dBOhm. The on-chip copy of the photodiode stays at the nominal junction, so the rejection depends on the photodiode's tolerance. At tt the largest gain in the band is -14.3 dB with a 0.4 pF junction and -6.0 dB with 0.65 pF, and over the corners it reaches -4.4 dB (ff_hot, 0.65 pF), which the stretch row supply_rejection_photodiode prints. At 100 MHz the gain stays at -15.6 dB or below over the spread at tt.

.. figure:: return_loss.png

   Return loss of each output into 75 Ohm at tt and ff_cold, extracted core.

Each output's return loss, seen from a 75 Ohm port in the load's place through the coupling and the 0.5 pF on the pin, is least at 1 GHz, where the pin capacitance and the output pair's drain capacitance shunt the 75 Ohm back-termination. The row return_loss holds it to 12 dB over 30 MHz to 1 GHz.

Layout
------

The core (RGC with its dummy half, the clamps, the photocurrent monitor and both followers) is drawn by layout/core.tcl in Magic, with the two halves mirrored about the centre line and the coupling capacitors of the two followers meeting on it. It carries the VPD filter (200 Ohm and four 8 pF plates) and the 40 fF load at XN beside the coupling capacitors. It covers 213 620 um2. Its own configuration passes the kit's DRC, an LVS match in Netgen, its transimpedance row at three corners and the node-load rows, which hold the dummy's input, booster gate and follower loads within 5 percent of the signal half's at its scale, and the extraction (capacitance only) is simulated in every whole-circuit row. The gain stage, the output stage, the bias block and the bandgap are not drawn and are simulated as schematics with estimated wire loads.

.. figure:: core_layout.png

   Layout of the core.

What is not covered
-------------------

- Supply rejection over the photodiode's spread. The rows with a 0.4 and a 0.65 pF junction hold the transimpedance, the band edge and the RGC peaking, but the supply rejection with 0.65 pF is a stretch row that misses, because the on-chip copy stays at the nominal junction.
- Bond wires and the package. No inductance is extracted or modelled, so the input and output networks are those of the testbenches.
- The gain stage, the output stage, the bias block, the bandgap and the AGC are not drawn, so their wiring is estimated.
- Supply ripple above 1 GHz is recorded only.
- Composite second order. The transistors' second order is held for one pair of tones by the row im2, but the model carries no even-order term, so the multi-carrier record cannot give the second-order beats. The -58 dBc goal of the row im2 is open in signoff/pending.
- M1 is cut off during an overload pulse. The servo's recovery after a light burst is held by the row burst_recovery, and the recovery after a 100 ns overload pulse is recorded by the overload bench only.
- The monitor under mismatch. The servo sink carries the two halves' mismatch, so the rows imon_low_mismatch and imon_high_mismatch miss (see Photocurrent monitor) and are open in signoff/pending.
- Noise in transient runs. ngspice devices are silent in transient, so every noise figure comes from .noise.
- The boosters of the two halves are not interdigitated in the core layout, so gradients across the core can add offset beyond the mismatch samples.
- The AGC's set point under mismatch. The detector's offsets and mirror ratios decide its zero, so the row agc_set_point_mismatch misses and is open in signoff/pending (see AGC mode).
- The closed AGC loop on transistors runs outside CI only, in the closed-loop record, and no transistor run of an overload with AGC on was made. The model's AGC record gives the steps and the recovery after a burst.
- Device voltages beyond the watched devices. Only the devices that the rows startup_stress, overload_stress and mode_change watch are held to 3.63 V. Two cases outside them fail that bound, a 100 ns power-up (see Supply, reference and operating conditions) and an AGCEN edge (see Driving AGCEN).
- The AGC holds tones near 1 GHz about 3.6 dB higher than tones at 100 MHz, from the detector preamplifier's response, and no row holds the detector's flatness.
