Budget
======

Each block has a share of the gain, noise, third-order distortion and bandwidth, and its own bench is held to that share by a row of signoff/ganlux.toml. Gain shares add in dB, noise shares add in rss, and IM3 shares add in amplitude. The whole-circuit rows of the specification decide in the end, so a block that misses its share is mended or its share is moved, and the budget below keeps the sum inside the specification with the layout allowance.

Gain is the 100 MHz transimpedance or voltage gain of the block with its real load, noise is referred to the input current and rms-averaged over 30 MHz to 1 GHz with both RGC halves included, and IM3 is referred to the output at -20 dBm per tone per side.

Shares
------

The measured range is the least and greatest value of the block bench over the five locked corners, from the block benches of ``signoff run signoff/ganlux.toml`` (schematic blocks) in the CI run of commit 7232e8e. The crossings are recorded in the crossings record.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 14 14 14

   * - Block
     - Figure
     - First plan
     - Share
     - Measured
     - Row
     - Reason for a move
   * - RGC
     - gain, dBOhm
     - 59
     - 57.5
     - 57.74 to 59.42
     - rgc_gain
     - R1 is the one absolute resistor left in the gain, so it follows the rppd corner (bcs at the fast corners). A larger R1 would cost the XP pole.
   * - RGC
     - noise, pA/rtHz
     - 10
     - 12
     - 8.86 to 11.30
     - rgc_noise
     - Both halves count, and the boosters' noise against the 0.6 pF photodiode sets a floor. The faster booster that the second order needs lowered it. The rest of the chain takes less than its plan share, so the whole stays inside 13.5.
   * - RGC
     - XP pole, GHz
     - 2.0
     - 1.7
     - 1.81 to 2.43
     - rgc_xp_pole
     - The follower gate and M1's drain load XP with about 100 fF. The RGC's input peaking buys back the band edge.
   * - Isolator
     - gain, dB
     - -2.5
     - -2.6
     - -2.31 to -2.24
     - isolator_gain
     - At ss, 85 C, 2.97 V with bcs passives the follower loses 2.55 dB, with 2 pF on VBG (design failures, "Follower gain at the slow hot crossing").
   * - Isolator
     - noise, pA/rtHz
     - 1.5
     - 1.5
     - 0.49 to 0.62
     - isolator_noise
     -
   * - Isolator
     - HP pole, GHz
     - 3.0
     - 2.3
     - 2.44 to 3.01
     - isolator_pole
     - The gain pair's cascodes at the pair's width load HP more than the plan assumed.
   * - Gain stage
     - gain, dB
     - 12
     - 9.8
     - 10.35 to 11.01
     - gain_gain
     - 12 dB with a 2.7 GHz pole needs twice the gain-bandwidth of a 10 mA a side pair into the output pair's gate. The constant-gm and flat shares hold the stage within 0.7 dB over the corners, which the first plan could not.
   * - Gain stage
     - noise, pA/rtHz
     - 1
     - 1.8
     - 1.18 to 1.71
     - gain_noise
     - The floor of a 10 mA a side pair with 80 Ohm loads, referred through the RGC.
   * - Gain stage
     - GP pole, GHz
     - 2.7
     - 1.4
     - 1.48 to 1.81
     - gain_pole
     - The output pair's gate at 24 mA of tail is the load.
   * - Output stage
     - gain into 37.5 Ohm, dB
     - 3.5
     - 3.5
     - 3.73 to 5.02
     - output_gain
     -
   * - Output stage
     - IM3, dBc
     - -59
     - -58
     - -68.5 to -60.7
     - output_im3
     - With the reference 10 percent low at fast devices, -40 C, 2.97 V and wcs passives the output tail carries 17.1 mA and the stage gives -58.4 dBc.
   * - Output stage
     - OUT pole, GHz
     - 5
     - 5
     - 6.1 to 7.0
     - output_pole
     -

The second-order product has no share. It arises in the single-ended RGC alone, where M1's gate-source voltage carries the square of the signal current and the input capacitance turns it into current, and the later stages are differential and carry it unchanged, so the row im2 holds the whole circuit to it and the RGC block bench (benches/rgc_im2.sp) shows where it arises.

The shares with no bench of their own stay as planned: IM3 of -76 dBc for the RGC, -74 dBc for the isolators and -70 dBc for the gain stage, 0.5 pA/rtHz of noise for the output stage and 1 pA/rtHz for the bias block.

Sums
----

The gain shares add to 57.5 - 2.6 + 9.8 + 3.5 = 68.2 dBOhm against the 66 dBOhm of the specification and the design target of 67 dBOhm. The whole circuit with the extracted core reads 70.17 dBOhm at worst (ff_hot), and the layout allowance of 0.1 dB stays.

The noise shares add in rss to 12.3 pA/rtHz against 15 pA/rtHz and the design target of 13.5. The whole circuit with the extracted core measured 11.34 pA/rtHz at worst (ss_hot), so no layout allowance is taken.

The IM3 shares add in amplitude to -54.3 dBc against -50 dBc and the design target of -52 dBc.

The bandwidth shares do not add as poles, because the RGC's input pair peaks by 1 to 1.3 dB and extends the band. At ss_hot, the worst corner, the whole circuit with the extracted core reaches 1.049 GHz, 1.033 GHz with a 0.65 pF photodiode and 1.020 GHz with the reference at 55 uA, after the narrower booster that the second order at 2.97 V took.

Power
-----

Supply power is held at tt by the row power with the reference at 50 uA and by power_reference at 55 uA. The pair currents take 60 percent from the constant-gm core and 40 percent from the flat current, so only the lines that the reference sets alone, the tail levels, the PB and NI lines and the OTA, follow the reference. The figures are from the CI run of commit 7232e8e.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - At tt
     - Source
   * - whole circuit, reference at 50 uA
     - 189.7 mW
     - row power
   * - whole circuit, reference at 55 uA
     - 191.4 mW
     - row power_reference
   * - gain stage tail, 190 NB units of 100.1 uA
     - 19.0 mA
     - bias bench NB unit
   * - output stage tail, 248 NB units
     - 24.8 mA
     - bias bench NB unit
   * - bias block
     - 3.50 mW
     - row bias_power
   * - bandgap
     - 0.069 mW
     - bandgap bench
   * - left below 200 mW at 55 uA, for the AGC
     - 8.6 mW
     -

Time step of the transient benches
----------------------------------

The two-tone transients were the largest part of CI's CPU time at a 5 ps step. Each bench was run at its worst corner with the step from 2.5 to 160 ps by ``signoff sim`` on the extracted core of commit 6f05895, with the step passed in as a parameter in a scratch copy of the deck. The CPU time is that of all the runs of one ``signoff sim`` (three for im3 at ss_cold, two for im2 at ff_hot), taken while other simulations shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Step
     - im3 at ss_cold, dBc
     - CPU, s
     - im2 at ff_hot, dBc
     - CPU, s
   * - 2.5 ps
     - -58.591
     - 3288
     - -50.821
     - 368
   * - 5 ps
     - -58.601
     - 1731
     - -50.818
     - 193
   * - 10 ps
     - -58.623
     - 946
     - -50.809
     - 105
   * - 20 ps
     - -58.612
     - 525
     - -50.788
     - 75
   * - 40 ps
     - -58.602
     - 321
     - -50.734
     - 64
   * - 80 ps
     - -58.683
     - 212
     - -50.716
     - 43
   * - 160 ps
     - -59.335
     - 138
     - -52.136
     - 35

Both benches now run at 80 ps, the longest step whose figure lies within 0.3 dB of the 2.5 ps run. The tone power at each side reads 0.11 dB lower at 80 ps than at 2.5 ps for im3 and 0.14 dB lower for im2, which keeps the level rows inside their window, because the linear interpolation onto the step's grid loses a little of each tone.

With the bandgap, the monitor and their rows in, a CI run on commit c9ccb46 took 192 core-minutes, so the other transient benches were stepped the same way. Each was run alone in ngspice on the run decks of that CI run, at the corner where it is slowest, with only its step or largest step changed. The CPU time is the user time of that one run, taken while up to eight such runs shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 18 14 38 30

   * - Bench and corner
     - Step
     - Figures
     - CPU, s
   * - tran, tt
     - 5, 10, 20, 40 ps
     - 189.685 mW and 71.3982 dBOhm at every step
     - 191, 98, 53, 31
   * - tran, ss_cold
     - 5, 10, 20, 40 ps
     - 135.70 mW and 72.5686 dBOhm at 20 and 40 ps, as at 5 ps
     - 456, 225, 119, 67
   * - output, tt
     - 5, 20, 40, 80 ps
     - IM3 -64.498, -64.556, -64.509, -64.572 dBc
     - 5 ps not timed, 12.8, 8.2, 5.3
   * - output, ss_cold
     - 5, 40, 80 ps
     - IM3 -60.722, -60.727, -60.791 dBc
     - 5 ps not timed, 9.0, 5.4
   * - burst, ss_cold
     - 10, 20, 40 ns largest
     - recovery 0.5555, 0.5503, 0.5318 us
     - 142, 90, 66
   * - reference_low, ss_cold, 10 uA
     - 10, 20, 40 ns
     - sink error -2.3654 percent at every step
     - 52, 34, 25
   * - startup, ss_hot, dark
     - 10, 20, 40 ns
     - settling 3.3517, 3.3513, 3.3499 us, device voltage 2.4902 V at 10 and 40 ns
     - 22, 14, 10
   * - overload, ss_cold
     - 0.5, 1, 2 ns
     - reverse bias 1.2447 V, device voltage 2.6935, 2.6918, 2.6934 V
     - 570 in the CI run, 459, 425

The tran and output benches now run at 40 ps, burst at a 20 ns largest step, and startup, reference_low and reference_open at 40 ns. reference_open has reference_low's structure, a copy without its reference beside one with it, and was not stepped alone. The overload bench keeps 0.5 ns, because its time is set by the clamp's edges and a longer step saves little. The monitor bench sweeps the photocurrent in 20 uA steps and the pin in 50 mV steps, which gives the errors of the 10 uA sweep within 0.001 uA at tt and reads the low end of the pin's compliance at 0.85 V against 0.83 V at 10 mV steps.

