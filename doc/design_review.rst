Design review
=============

The plan of ganlux was reviewed before design work started, from the requirements and the plan alone, by hand calculation. The table keeps each finding, the fix that the plan took, and the bench or row that now covers it. The findings R1 to R8 are those of that review. Findings made while the transistor netlists were built are listed after them.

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
     - Crossing runs outside CI, not yet run (listed in signoff/pending).
   * - R8
     - One NB line forced every NMOS sink to the tails' overdrive.
     - moderate
     - Separate lines NB, NI and PB.
     - Part of R2's run.
