Design review
=============

The plan of ganlux was reviewed before design work started, from the requirements and the plan alone, by hand calculation. The table keeps each finding, the fix that the plan took, and the bench or row that now covers it. The findings R1 to R8 are those of that review. The findings C1 to C8 come from a review of the first transistor-level circuit, and F1 to F5 from the review of the plan change that answered them. E1 to E6 come from a review of the drawn and modelled design, and G1 to G3 from the review of the photodiode bias pin that answered E3. H1 to H6 come from a review of the landing with the receiver's own rows, K1 onward from the review of the plan change that answered H1, H2 and H4 and added the bandgap and the photocurrent monitor, A1 to A5 from the review of the AGC plan, A6 to A16 from the review of the AGC as built, and A17 from scratch runs of device voltages made after it.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The follower and wiring loaded XP with 100 to 180 fF against the 60 fF that a 2.2 GHz pole allows with a 1.2 kOhm R1, so the upper band edge fell below 1.0 GHz at tt and ss_hot.
     - serious
     - R1 of 0.9 kOhm, M1 at higher overdrive, follower sized from its load, cascoded gain pair so the follower drives no Miller load.
     - rgc bench (xp_pole_ghz, f3db_ghz with two isolators as load), row f3db at every corner.
   * - R2
     - RGC noise alone reached 12 pA/rtHz at tt and up to 15 at ss_hot, with the INP sinks at the tails' low overdrive.
     - serious
     - INP sinks on their own line NI at about 0.6 V overdrive and 2 um length, R1 kept at 0.9 kOhm.
     - rgc bench prints each contributor (r1_pa, inp_sinks_pa, servo_sinks_pa, boosters_pa, m1_pa, isolators_pa), row noise at every corner.
   * - R3
     - With the follower and gain pair in the DC path the output offset reached 41 to 43 mV at 3 sigma, because the AC-coupled loads leave 75 Ohm at DC.
     - serious
     - Couplings at the follower source and at the output-pair gates, so only the output stage is in the DC offset path.
     - offset bench over 50 mismatch samples (row offset), output bench prints the output-stage offset.
   * - R4
     - The servo loop gain spread tenfold over light and corners and a slow sink-gate filter cost phase.
     - serious
     - Degenerated servo sink, every filter pole inside the loop at least ten times above crossover, crossover between 100 kHz and 1 MHz.
     - servo bench, dark and at 200 uA (row servo_margin), startup bench in the dark (row startup).
   * - R5
     - Start-up with light on lets the OTA wind SERVO to its rail and an uncapped sink collapse INP, overstressing M2.
     - moderate
     - Servo sink capped near twice the full-light current by a series NI device, M1 and M2 at the rated 0.6 um length.
     - startup bench with light at every corner (row startup), printing device_vmax_v.
   * - R6
     - Without body effect the gain tail sat near 0.35 V at ss_cold, where its sink falls into triode.
     - moderate
     - VBG and VBO replicas hold both tails at 0.6 V.
     - gain and output benches print their tail voltages (rows at every corner), im3 at ss_cold.
   * - R7
     - The crossings of fast devices and cold with wcs resistors, and slow and hot with bcs resistors, are worse than the locked corners.
     - moderate
     - Peaking at tt held near 1 dB, 72 dBOhm at tt.
     - ``make crossings`` and its record, doc/crossings.rst; the fast hot crossing at low supply as rows of signoff/ganlux.toml.
   * - R8
     - One NB line forced every NMOS sink to the tails' overdrive.
     - moderate
     - Separate lines NB, NI and PB.
     - Part of R2's run.

Findings of the review of the first circuit
-------------------------------------------

The first transistor-level circuit was reviewed by reading its netlists and benches and by simulating it at the corners, at the crossings and with separate decks for overload, dark mismatch and reference tolerance.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - tz100 was 64.96 dBOhm at ss, 85 C, 2.97 V with bcs passives and 64.74 dBOhm at ff_hot with the reference at 40 uA, because three rppd-loaded stages with tails from a fixed reference scale roughly as R cubed and lose gm when hot.
     - serious
     - A constant-gm core (a beta multiplier on rppd, started from the reference) sets 60 percent of every pair current and the reference the rest, and the output tail went to 24 mA. The change was reviewed again (F1 to F5).
     - Rows tz100 and function at every corner, tz100_reference and f3db_reference at 45 and 55 uA, tz100_fast_low_supply at ff_hot and 2.97 V, bias_constant_gm, and the crossings record.
   * - C2
     - Noise was 14.68 pA/rtHz at ss_hot and 14.75 at ff, 85 C, 2.97 V with wcs passives before any layout capacitance, with the boosters and the INP sinks dominant.
     - serious
     - INP sinks as rppd units, R2 from VDD carrying half the booster current, M2 at its noise optimum of 100 um, and the dummy half at twice the scale, which halves its noise power at the output.
     - Row noise on the extracted core at every corner, noise_fast_low_supply, rgc bench contributors, crossings record.
   * - C3
     - A 0.7 mA light pulse on 200 uA cut M1 off and charged INP to 3.9 V at tt and 4.4 V at ff_cold, and a 100 ns power-up with light gave 4.42 V.
     - serious
     - A PMOS clamp from INP to VSS, gated by the M1 gate, holds INP near 2.1 V, and R2 from VDD lifts the M1 gate during power-up. M1 is still cut off during the pulse, because keeping it on needs a level-shifted drive that was not attempted.
     - Overload bench (1 and 2 mA pulses, 100 ns power-up with light), row overload_stress at every corner.
   * - C4
     - In the dark under mismatch the servo sink spread from 0 to 69 uA around its 20 uA floor and railed in 3 of 24 samples, because the OTA's split tails turned tail mismatch into tens of mV of input offset.
     - serious
     - Undegenerated weak-inversion OTA pair on one tail with smaller mirrors, about 1.4 mV of offset sigma. The 20 uA floor stays.
     - servo_range bench over 50 samples at tt in the dark, rows servo_sink_dark, servo_low_dark and servo_high_dark.
   * - C5
     - The servo sink sat at the edge of triode at 200 uA at ss_hot and reached only 322 uA with SERVO at the rail.
     - moderate
     - Sink twice as wide with 1.2 kOhm of degeneration.
     - Rows servo_sink_headroom and servo_sink_reach at every corner, from copies of the sink stack in the rgc bench.
   * - C6
     - The readme held placeholders in place of the results table and the CI wall time.
     - moderate
     - Table and wall time filled from a named run.
     - The readme, its results table and run times.
   * - C7
     - Eight block-share rows missed their shares, so the budget no longer described the design.
     - moderate
     - Budget rebalanced with a reason for each move (Budget, Shares), the block rows moved to the new shares.
     - Block-share rows of signoff/ganlux.toml at every corner and at the crossings.
   * - C8
     - The follower sinks drew 2.2 to 2.36 mA instead of 2 mA, because their drains sat near 1.5 V and the NB unit near 0.6 V.
     - minor
     - Each sink has a cascode on VBG.
     - Row bias_follower_sink.

Review of the plan change
-------------------------

The answers to C1 to C5 changed the bias architecture and the RGC, so the change was written as plan text (constant-gm tails with a reference share, the low-offset OTA, resistor INP sinks, R2 from VDD, the dummy half at twice the scale, the overload clamp, the wider servo sink) and reviewed by one reviewer who had no part in it and saw only the specification and that text. The reviewer worked by hand and with small decks of its own built from the text, not with the project's netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The servo winds up during an overload, since XP rises when M1 is cut off and the OTA drives SERVO up. After a long pulse the sink stays at its cap current and the OTA's slew of about 0.9 V/us sets a recovery of microseconds.
     - moderate
     - Answered by E5, a replica clamp on SERVO near the sink's cap level.
     - Row burst_recovery at every corner. The overload bench still records the residual output error 300 ns after each pulse.
   * - F2
     - The tail currents fall lowest at fast devices, cold and high resistors with the reference 10 percent low, and IM3 had not been run there at the low supply.
     - moderate
     - That case added to the crossings and IM3 held with the reference low.
     - Crossing ff_cold_low_wcs_reference_low in the crossings record, row im3_reference at every corner.
   * - F3
     - One 16 um M2 in the constant-gm core behaves differently from four 4 um fingers in the kit's model (73 against 96 uA at tt).
     - minor
     - M2 is four fingers of M1's width (ng=4), as the netlist has it.
     - Row bias_constant_gm at every corner.
   * - F4
     - The plan text gave VCAS and the tail level inconsistently, and the reviewer's own build left the gain pair 94 mV beyond saturation at fast, cold, wcs.
     - minor
     - Figures taken from the bias bench instead.
     - Rows gain_pair_margin and gain_tail at every corner and at the crossings.
   * - F5
     - The plan text put VBO 20 mV low.
     - minor
     - Text only.
     - None needed.

Found to hold by the same review: the headroom of every stack over 73 combinations of process, resistor corner, temperature and reference at 2.97 V, the constant-gm core's release of its start-up, the clamp's off state in normal operation and its hold of INP below 2.5 V at 3 mA, the noise of the resistor sinks, the OTA's offset, and the power with the reference 10 percent high. Not checked by it: the servo loop margin, the transient start-up of the real core, supply and substrate rejection of the dummy at twice the scale near 1 GHz (there is no supply rejection row), and mismatch between the halves.

Findings of the review of the drawn and modelled design
-------------------------------------------------------

The landing with the drawn core, the model and the datasheet was reviewed by a clean-clone run of the sign-off, by reading the netlists, the layout script, the extraction and the documents, and by simulating the whole circuit with the extracted core in separate decks. The figures of the fix column are from ``signoff sim`` runs of the finished design on the extracted core, and the rows named hold them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss, 85 C, 2.97 V with wcs passives f3db was 1.064 GHz with the 0.5 pF junction and about 1.01 GHz with 0.7 pF, where a CATV PIN photodiode can have 0.65 pF. The drawn core added 34 fF at XP and 71 fF at INP.
     - serious
     - The RGC was retuned for second order (E2) with the band as a constraint: a short booster on 15 PB units keeps its loop gain to the band edge, and R2 of 1.5 kOhm holds the peaking. The core was redrawn. f3db at ss_hot is 1.10 GHz with 0.5 pF and 1.09 GHz with 0.65 pF. The in-band ripple at ss_hot stays above the 1 dB stretch row.
     - Rows tz100_photodiode, f3db_photodiode and rgc_peaking_photodiode at 0.4 and 0.65 pF, row f3db, stretch row ripple_stretch.
   * - E2
     - The sum product of tones at 400 and 550 MHz reached -42.3 dBc at tt and -39.2 dBc at ss_hot, made in the single-ended RGC, which the dummy half cannot cancel.
     - serious
     - Traced by the RGC block bench (benches/rgc_im2.sp) to M1, whose gate-source voltage carries the square of the signal and reaches INP through the booster, where the input capacitance takes it as current. M1 now runs at 0.72 to 0.81 mA on seven INP sinks and the booster at 1.8 to 2.6 mA. The worst corner is ff_hot at -50.8 dBc. The -58 dBc goal is open in signoff/pending, and the model has no even-order term yet.
     - Row im2 and its goal at every corner, im2_level, the RGC block bench.
   * - E3
     - XN carried 48.3 fF where twice XP's 33.9 fF was needed, and the photodiode's junction, returned to VDD, turned supply ripple into an input current that the cap_cmim copy cancels only within the cap corner. The supply reached the differential output at +7.0 dB at 1 GHz at tt and +9.9 dB at ss_cold.
     - moderate
     - A new pin VPD for the photodiode's cathode, fed from VDD through 400 Ohm and 16 pF on chip, with the dummy's copy returned there too, and a 40 fF cap_cmim at XN. The worst supply gain over the band is -11.2 dB (ff_cold). The change was reviewed again (G1 to G3).
     - Row supply_rejection at every corner, stretch row supply_rejection_photodiode, the datasheet's supply curve.
   * - E4
     - With IREF open the constant-gm core started by itself, the tails ran in triode and the servo sank nothing, while the transimpedance still looked in specification.
     - moderate
     - The constant-gm core has a start-up of its own. A core leg meets a copy of twice the reference, and with IREF open it feeds the PMOS master, the PB line and the OTA tail, so DC restore keeps working. With the reference present the fallback is off and the lines are unchanged.
     - Row reference_open at every corner, bias rows.
   * - E5
     - After a 1 mA, 20 us burst SERVO sat at 3.35 V, and the output came back within 10 mV after 2.36 us at ss_cold.
     - moderate
     - A replica of the servo sink at a ninth of its size sets the SERVO level of 0.9 of the sink's cap current, and a PMOS clamp into the OTA holds SERVO there. Recovery is at most 0.6 us.
     - Row burst_recovery at every corner, servo_margin and servo_crossover.
   * - E6
     - The output match was not measured.
     - moderate
     - Measured. The return loss is at least 12.7 dB over 30 MHz to 1 GHz at every corner, with no design change.
     - Row return_loss at every corner.

Review of the photodiode bias change
------------------------------------

The VPD pin and the XN load changed the plan, so the change was written as plan text and reviewed by one reviewer who had no part in it and saw only the specification and that text. The reviewer worked by hand and with small decks of its own, without the project's netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The filter takes the supply off the photodiode, but supply ripple still reaches INP through the booster's R2 and the PMOS devices' wells, divided by the booster's loop gain, and the input capacitance then turns it into current. The photodiode's own spread (0.4 to 0.65 pF against a copy at 0.45 to 0.55 pF per half over the cap corners) leaves that current uncancelled. The reviewer's linear model reached +1.9 dB with 0.65 pF at bcs.
     - serious
     - Confirmed on the extracted core, where the worst is -4.4 dB at ff_hot with 0.65 pF against -11.2 dB with the nominal junction. Decks with each VDD connection of the core moved to a quiet source showed no single dominant path (R1 alone -8.8 dB, the rest alone -5.6 dB). A filtered rail for R1 and R2 would need about 50 pF and was not built. The in-band rejection against the photodiode's tolerance is stated in the datasheet.
     - Stretch row supply_rejection_photodiode, printed at every corner.
   * - G2
     - If a 2 mA pulse cuts M1 off, INP could charge past VPD, forward-bias the photodiode and put more than 3.63 V across the booster.
     - serious
     - None needed. The PMOS clamp from INP, gated by M1's gate, holds INP near 2.1 V, below VPD at every corner, which the reviewer's plan text did not show. The largest watched device voltage is 2.82 V.
     - Row overload_stress at every corner.
   * - G3
     - A photodiode model that is only a current source drives VPD negative at power-up with light, and INP then has no DC path.
     - moderate
     - None needed. The benches' photodiode has its junction diode to VPD, which carries the photocurrent at power-up.
     - Rows startup and overload_stress, which power up with light.

Found to hold by the same review: the drop across the filter (72 to 88 mV at 200 uA, 0.8 to 1.0 V at 2.2 mA), the filter corner (20 to 31 MHz), the current density of the filter resistor, the plate sizes under the kit's MIM area limit, the noise of the 400 Ohm (at most 0.08 pA/rtHz) and the recovery of VPD after a burst. Not checked by it: the match of XN's pole to XP's after extraction, IM3, the servo margin and start-up on transistors.

Findings of the review of the receiver-figures landing
------------------------------------------------------

The landing with the receiver's own rows (second order, supply rejection, the photodiode's spread, the output match, the open reference and light bursts) was reviewed by a clean-clone CI run, by reading the RGC and bias netlists and the new benches, and by decks of the reviewer's own on the extracted core. The figures of the fix column are from ``signoff sim`` runs of one bench at one corner with the extracted core on commit ef9f009, or on c9ccb46 where the fix names the VBG capacitor, and the rows named hold them at every corner in the CI run of commit 7232e8e.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Under the overload bench's 1 and 2 mA pulses on 200 uA, the 400 Ohm feed let VPD droop 0.88 V at ss_hot while the clamp let INP rise to 1.93 V, which left the photodiode 65 mV of reverse bias (0.12 V at ss_cold).
     - serious
     - VPD is fed through 200 Ohm and held by 32 pF, which keeps the 25 MHz corner and halves the droop. The clamp now senses with a small PMOS in a well of its own on INP, gated by g1p, and drives an NMOS sink, so INP stays near 1.25 V at 2.2 mA. The least reverse bias is 1.197 V at ss_hot, and the supply gain is -11.1 dB at worst (ss_cold).
     - Row photodiode_bias at every corner, rows supply_rejection and overload_stress.
   * - H2
     - With IREF at 10 uA the fallback was off and every reference-set line ran on the weak reference alone. At ss_cold the servo sank 101 of the 240 uA it needed, and at 25 uA im2 read -48.1 dBc at ff_hot.
     - moderate
     - Every line that the reference sets runs at the larger of its reference share and a flat share of 37.5 uA of reference, taken from a flat current that moves by less than 8 percent over the corners. With IREF at 10 and 25 uA the servo sink lies within -2.4 to -1.6 percent of a copy with its reference at the corners run.
     - Row reference_low at every corner, beside reference_open.
   * - H3
     - The clean-clone CI took 166 core-minutes, about 5,300 CPU-seconds of it in the two-tone transients at a 5 ps step.
     - moderate
     - The IM3 and IM2 benches were run at steps from 2.5 to 160 ps at their worst corners, and both now step at 80 ps, the longest step whose figure moved by less than 0.3 dB. No row was dropped or moved off a corner.
     - The step check in the budget, section "Time step of the two-tone benches". The clean-clone run of 7232e8e took 156.8 core-minutes. With the AGC the CI run of c12dcf0 took 406 core-minutes, so the finding is open again in signoff/pending (ci:cpu_core_minutes).
   * - H4
     - Power followed a high reference one to one in its 40 percent share, 198.8 mW at tt with IREF at 55 uA.
     - moderate
     - The 40 percent share of every pair current comes from the flat current instead of the reference, with the gain tail at 19 mA and the output tail at 24.8 mA. Power is 191.4 mW at tt with IREF at 55 uA, with the bandgap and the monitor in.
     - Row power_reference, row power.
   * - H5
     - The row im2_fast_low_supply missed by 0.21 dB, -49.79 dBc at ff, 85 C, 2.97 V.
     - minor
     - A booster of 80 um with R2 of 1.7 kOhm gives -50.57 dBc there, and -50.83 dBc at ff_hot, with the VBG capacitor of K1 in. f3db_photodiode at ss_hot with 0.65 pF is 1.033 GHz and f3db_reference with 55 uA 1.020 GHz.
     - Row im2_fast_low_supply, the band rows with the 0.65 pF junction.
   * - H6
     - The extraction loaded the dummy input with 163.7 fF against twice INP's 76.0 fF, and HN with 28.7 fF against HP's 25.0 fF.
     - minor
     - The core was redrawn with the coupling capacitors on the centre line, the dummy's capacitors mirrored and a wider dummy input track. The dummy input carries 179.4 fF against twice INP's 90.4 fF (scale 0.993), the booster gates 213.9 against twice 111.1 fF (0.963), and HN 25.2 fF against HP's 26.0 fF (0.969).
     - The node-load record of the core's configuration with rows dummy_input_load, booster_gate_load and follower_output_load.


Review of the bias repairs, the bandgap and the monitor
-------------------------------------------------------

The answers to H1, H2 and H4 changed the plan (the VPD feed, the clamp, the flat share of the bias lines), and the bandgap and the monitor are new, so the change was written as plan text and reviewed by one reviewer who had no part in it and saw only the specification and that text. The reviewer worked by hand and with small decks of its own built from the text, with values of its own choosing where the text gave none, and not with the project's netlists. The answers below were checked on the design with ``signoff sim`` runs of one bench at one corner on the extracted core, and at the crossings in the crossings record.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The reviewer's flat cell, a 40/1 diode across 34 kOhm, moved from -25 percent at ff, 85 C with high resistors to +29 percent at ss, -40 C with low resistors, because the kit's MOS and resistor corners are independent, so the plan's 8 percent holds only where they move together.
     - moderate
     - Confirmed in part. The plan's 8 percent is the spread over the five locked corners, where the design's cell gives 18.5 to 21.6 uA (bias bench). At the crossings that set the MOS and resistor corners apart it gives 16.0 uA (ff, 85 C, 2.97 V, high resistors) to 24.7 uA (ss, -40 C, 2.97 V, low resistors), -20 to +23 percent. The whole circuit and every stage are run again there, and the one row that then missed, the follower's gain at ss, 85 C, 2.97 V with low resistors by 0.01 dB, was mended with 2 pF on VBG (design failures, "Follower gain at the slow hot crossing").
     - The crossings record, with its transimpedance, IM3, stage and bias rows, and the bias rows at every corner.
   * - K2
     - The fallback share inherits K1, 28 to 48.5 uA over the reviewer's crossings, so at ss, -40 C with low resistors a 45 uA reference would leave the lines on the fallback.
     - moderate
     - Confirmed in part. The fallback share is 30.1 to 46.4 uA of reference at the crossings, so at ss with low resistors a 45 uA reference leaves the lines on a fallback slightly above it, which raises them and degrades nothing. With IREF at 10 and 25 uA the servo sink stays within -4.9 to -0.5 percent of a copy with its reference at the crossings.
     - Row reference_low at every corner and in the crossings record.
   * - K3
     - A Vgs-over-R cell has a state with no current, and the plan named no start-up for it.
     - moderate
     - None needed. The cell's diode current comes from the constant-gm core, which has its own start-up, and the cell has no loop of its own.
     - Rows bias_start and bias_start_current at every corner.
   * - K4
     - The reviewer's bandgap pair on a tail had 37 mV of tail headroom at ss, 85 C.
     - moderate
     - None needed. The design's pair has no tail; its sources sit on the two emitter branches. VREF holds at 1.2026 V at ss_hot with 2.97 V.
     - Row reference at every corner.
   * - K5
     - VREF moves by 8.5 times the pair's offset, 1.1 percent rms by the reviewer's hand estimate.
     - moderate
     - Confirmed on the design, 10.7 mV rms over 50 samples at tt, 9.1 mV of it from the pair and 6.2 mV from the mirror. Pair and mirror are now 320 um2 each and the start-up pull is stronger, which gives 5.5 mV rms, a mean less and plus three sigma of 1.1878 to 1.2211 V, and start-up within 3.41 us.
     - Row reference_mismatch, rows reference, reference_start and reference_startup.
   * - K6
     - INP peaks at 1.46 to 1.79 V within a nanosecond of a 2 mA edge before the clamp settles near 1.25 V.
     - minor
     - The row takes the least reverse bias over the whole of each pulse, edges included. On the design INP peaks at 1.688 V at ss_hot.
     - Row photodiode_bias.
   * - K7
     - At ss, 85 C, 2.97 V with high resistors the reviewer's deck left 1.10 V of reverse bias.
     - minor
     - That is the locked corner ss_hot, where the design keeps 1.184 V with a 0.4 pF junction and 1.197 V with 0.5 and 0.65 pF.
     - Row photodiode_bias at every corner.
   * - K8
     - After a pulse VPD recovers with 6.4 ns, and the junction's spread against the copy leaves a current into INP for several ns.
     - minor
     - Accepted. At ss_hot the differential output is still 104 to 108 mV from its level 300 ns after each pulse, the same as before the change (104.5 and 110.4 mV), which is the servo taking out the charge of the pulse, not the feed.
     - The overload bench's recovery record, row burst_recovery.

Found to hold by the same review: the clamp is off at every corner in normal operation, leaks at most 0.24 nA and adds about 0.3 percent to the band noise in the reviewer's deck; the feed's corner is near 24 MHz; power at a 55 uA reference is near 192 mW by hand; the fallback at tt gives every line the larger of its reference and 37.5 uA; the monitor alone, without the halves' mismatch, errs by -1.3 to +3.0 uA over the corners with the pin from 1.1 V to VDD. Not checked by it: the real start-up circuits, the servo loop, the fallback on transistors and the full chain with extracted parasitics.

Review of the AGC plan
----------------------

The plan of the AGC mode was reviewed before design work by one reviewer who had the specification, the plan and the landed design, and its findings A1 to A5 shaped the plan that was built. The rows named below hold every finding at the five locked corners in the CI run of commit c12dcf0, except the monitor's mismatch rows named under A3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Steering by raising the dump gates above VCAS reached only 15.6 dB at ss_hot with equal dump cascodes, and wider ones cost the GP pole 4 to 8.5 percent.
     - serious
     - No steering gate rises above VCAS. The dump gates rise from VSS to VCAS, then the keep gates fall below it. The dump cascodes are the keep cascodes' size, and the keep line comes from a follower that sits a few millivolts below VCAS.
     - agc_range, agc_steering_gates and agc_steered_pair in the gain block bench, and gain_pole with AGC off.
   * - A2
     - A set point of IREF times an rppd follows the absolute resistor and the reference, about 1 dB each way.
     - serious
     - The replica's DC input is VREF, the bandgap's output, times a ratio of rppd units and a current ratio.
     - agc_level at every corner, agc_level_reference with IREF at 45 and 55 uA, and agc_set_point on the detector block.
   * - A3
     - IMON as a copy of the servo sink carries the two RGC halves' mismatch.
     - serious
     - The monitor's figure is split at 100 uA, and the mismatch rows run over 50 samples.
     - imon_low and imon_high at every corner. imon_low_mismatch and imon_high_mismatch miss and are open in signoff/pending.
   * - A4
     - A closed-loop transistor transient cannot fail in CI, since the loop's time constant is many times the microsecond that CI can afford.
     - moderate
     - The held point is the zero of the detector error in short open-loop runs, the margin comes from the AC loop gain, a make target closes the loop with a 5 MHz tone outside CI, and the model runs the steps.
     - agc_hold, agc_margin_flat, agc_margin_steep, agc_crossover_flat and agc_crossover_steep, the closed-loop record and the model's AGC record.
   * - A5
     - After an overload the integrator rails and needs about 0.3 ms to return, and below the dump threshold the control has a dead zone.
     - moderate
     - Clamps hold the control between a low tap below the dump threshold and a high tap just past the keep threshold of the same string as the map.
     - agc_range, which the gain block bench measures over the clamp window at every corner, and the model's burst record. No transistor run of an overload with AGC on was made.

Review of the AGC as built
--------------------------

The built AGC departs from its plan in its detector (a two-stage preamplifier and a half-scale replica preamplifier before one shared squarer, the output divided by sixteen), its integrator (the detector's current on 29.2 pF, with no amplifier) and its map (one rppd string for the thresholds and the clamps, a follower copy of VCAS). The change was written as plan text and reviewed by one reviewer who had no part in it and saw only the specification and that text. The reviewer worked by hand and with small decks of its own, with values of its own choosing where the text gave none, and not with the project's netlists. The answers below come from ``signoff sim`` runs of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A6
     - The held level follows the preamplifiers' offsets against a DC input of about 5.2 mV. In the reviewer's deck a one-sigma offset of the replica moved the level by +5.3 or -16 dB.
     - serious
     - Confirmed. Over 20 mismatch samples at tt the detector block's zero lay within the bench's 3 dB of typical in 1 sample, and the replica preamplifier's output offset exceeded its DC input in some. Not mended. The fix is a replica whose offset enters to second order, by chopping its input or by auto-zeroing.
     - agc_set_point_mismatch, open in signoff/pending.
   * - A7
     - The error is a small difference of two sums near 15 uA each, so a 1 percent error in either sum or a millivolt at one squarer device moves the level by several dB, and the division by sixteen adds three ratios.
     - serious
     - Confirmed by the same run, where the current at zero signal spread from -790 to +480 nA. The corner shifts of the ratios were mended by whole units (design failures, "Detector output divided by narrow devices"), which holds agc_set_point within 0.24 dB of typical over the corners. The mismatch is not mended. Forming the difference before any ratio, larger mirror devices and more swing at the squarer are the directions.
     - agc_set_point at every corner, agc_set_point_mismatch open in signoff/pending.
   * - A8
     - The detector's finite output resistance moves the held level along the 0.8 V that the control travels over the hold range.
     - moderate
     - The held-point bench finds the zero at both ends of the range at every corner, and the held level over the hold range spreads by less than 0.1 dB.
     - agc_hold at every corner.
   * - A9
     - Partition noise in the keep and dump split raises the gain stage's input-referred noise at 10 dB of attenuation by about 6.5 dB in the reviewer's deck.
     - moderate
     - Measured with the control held at 10 dB of attenuation. The whole circuit stays under 12 pA/rtHz.
     - agc_noise at every corner.
   * - A10
     - IM3 rises steeply past about 24 dB of attenuation, and the top of the range can lie past it.
     - moderate
     - The IM3 bench finds the held point of the top of the range at each corner and runs the two tones there.
     - agc_im3 at every corner. Not run under mismatch.
   * - A11
     - Steering the current away from the load moves the gain stage's output common mode, which a DC-coupled output pair would follow.
     - moderate
     - Holds as built. The gain stage drives the output pair through a coupling capacitor onto VBO.
     - agc_steered_pair and the gain block's margins over the steering sweep.
   * - A12
     - 24 dB of range may be less than 20 dB and the gain spread.
     - moderate
     - The control's window covers far more than 24 dB at every corner, and the held-point bench fails when a tone of the hold range is not held inside the window.
     - agc_range and agc_hold at every corner.
   * - A13
     - The VCAS copy may sit above VCAS, since the feedback side of the follower's NMOS pair is the narrower in total width.
     - minor
     - The margin of every steering gate below VCAS is measured.
     - agc_steering_gates at every corner. Not run under mismatch.
   * - A14
     - The tone amplitude of the set point is not said to be peak or rms.
     - minor
     - The benches take the photocurrent tone's peak and print the held level as the differential peak in dBmV.
     - The rows' descriptions in signoff/ganlux.toml and the datasheet.
   * - A15
     - The nearly flat 0.14 V of the steering law sits inside the hold range, where the loop gain is small and a level error takes about a millisecond to cross.
     - minor
     - Not mended. The loop is checked only at the two ends of the range, and the model's step record shows the settling through the flat part.
     - The model's AGC record. No row.
   * - A16
     - The detector's 45 fF load on each output leaves out the coupling capacitor's bottom plate, which the schematic model of cap_cmim does not carry.
     - minor
     - The bottom plates face OUTP and OUTN, which are low-impedance outputs. The load is checked only when the AGC is drawn.
     - Not covered until the AGC block is drawn.
   * - A17
     - A 100 ns power-up drives the bandgap's PMOS mirror and cascodes past 3.63 V, and an AGCEN edge the threshold string's feed.
     - moderate
     - Not mended. The datasheet names both cases.
     - No row.

Found to hold by the same review: the square law cancels between the tone and the DC replica at every corner of the reviewer's deck, the held level does not follow the squarer's tail current, the ratio of the set point's resistors stays within 0.1 percent over the resistor corners and temperature, and the loop crosses over well under 100 kHz at the steepest steering. Not checked by it: the phase margin with the steering lines' own poles, the follower's stability, power, device voltages at AGCEN changes and power-up, any row with AGC off, and any closed loop on transistors.
