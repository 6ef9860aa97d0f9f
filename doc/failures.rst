Design failures
===============

Each entry gives a failure met while the circuits were built, its cause and the fix.

RGC bandwidth at 0.3 mA
-----------------------

The first RGC ran M1 at 0.3 mA with R2 of 1.9 kOhm. With two isolators as load its band edge at XP was 1.65 GHz at tt and 1.41 GHz at ss_hot, with 1.6 dB of peaking, which left the whole chain near 1.0 GHz at ss_hot. M1 now runs at 0.4 mA on wider INP sinks, which lowers the input impedance, and R2 was cut to hold the peaking.

Noise above 15 pA/rtHz at the hot corners
-----------------------------------------

With 0.5 mA in each booster the whole-circuit noise was 15.4 pA/rtHz at ss_hot and 15.2 at ff_hot. The booster's gate noise reaches the input through the 0.6 pF of the photodiode and pad, so it falls as the booster transconductance rises. The boosters now run at 1 mA (10 PB units, M2 140 um wide) and R2 went down to 1.4 kOhm to keep the peaking near 1.6 dB, which brought both hot corners to 14.7 pA/rtHz.

Output offset of a merged pair
------------------------------

A single 40-finger output pair gave 17 mV of 1 sigma offset, 55 mV at 3 sigma in the whole circuit. The kit draws its length mismatch once for each instance whatever its width, so one wide device carries the mismatch of one narrow one. The pair is now one instance per finger pair with the diffusion areas of the shared-drain layout given, and the back-terminations are four times larger. The whole circuit then gave 11.2 mV at 3 sigma over 50 samples.

Merged and split devices
------------------------

The kit models a merged 40-finger device with about twice the drain capacitance of twenty 2-finger instances of the same geometry. Splitting raised the GP pole from 1.61 to 1.94 GHz and the output pole from 3.9 to 6.6 GHz in the stand-in runs. Both netlists describe the same layout, so the extraction of a drawn stage must decide which is right.

Mirror error at the fast corner
-------------------------------

A plain 2 um reference mirror put the unit currents 3 to 5 percent high at ff, because the legs' drains sat about 1.5 V above the diode's. The reference diode and every leg are now cascoded, which holds the units within 1.5 percent.

Cascode level
-------------

VCAS taken from the common PMOS master left the gain pair 0.19 V beyond saturation at ss_cold, and raising it pushed that leg into triode. VCAS now has its own weak-inversion PMOS master and a 12.5 kOhm level resistor, which gives 0.29 V at ss_cold.

Servo crossover below the window
--------------------------------

The OTA was first sized for 400 kHz of unity gain from an assumed loop factor of 0.45 to 0.9. The measured factor is 0.13 to 0.21, so the loop crossed at 48 to 142 kHz, below 100 kHz in the dark. The OTA tail current was doubled and the Miller capacitor cut from 10 pF to 2.9 pF, which puts the crossover at 153 to 447 kHz.

OTA tail headroom
-----------------

The OTA tail cascodes had 0.02 to 0.04 V of headroom at ss. Widening the input pair to 20 um raised it to 0.10 V.

Follower sinks above their current
----------------------------------

The NB unit is matched to the tails with its drain near 0.6 V, but the follower sinks sat near 1.5 V and drew 2.2 to 2.36 mA instead of 2 mA at L of 0.5 um. Each sink now has an 80 um cascode on VBG, which holds its drain at the NB unit's drain level, and the sinks draw within 1.5 percent of their current.

Bench faults
------------

The first photodiode include also carried the output loads, which left OUTP floating at DC in the RGC bench. The loads are now a separate include. In ngspice, ``ac lin 2`` between two frequencies returned one point, so the IM3 bench sweeps three points from 500 to 520 MHz. Plot numbers are shared between analyses, so ``setplot noise1`` failed after earlier analyses and the noise benches use ``setplot previous``. Tcl's ``expr`` reads a number with a leading zero as octal, so the measurement reader parses numbers with ``scan``.

XP wire of the first core layout
--------------------------------

The first floorplan lined the devices up by their bottom edges under the bus channel. The 96 um filter resistors set the channel height, so every connection up to the buses was about 100 um long and XP carried 97 fF of wiring. Hanging the row from its top edge, moving the followers and the sense resistor beside the M1 and R1 group and narrowing the XP and XN buses brought XP to 41 fF.

Metal2 spacing inside the drawn transistors
-------------------------------------------

The drain and source bars drawn over each transistor came within 0.195 um of the kit's gate-contact bars and broke M2.b and M2.e. The bars now stop 0.245 um short of them.

Stale layout after a script error
---------------------------------

Magic reports an error in its script and still exits with 0, so a broken layout script left the previous GDS in place and the checks ran on an old drawing. ``make layout`` now deletes the GDS first, runs Magic with no input and fails on any error line in its log.

Booster current raised to 1.5 mA
--------------------------------

Scaling M2 and its PMOS source together to 1.5 mA barely moved the RGC noise (13.32 to 13.23 pA/rtHz at ss_hot), because M2's gate capacitance grew with its width, the PMOS source's noise grew with its current and M1's share rose. Half of the booster current now flows through R2 from VDD, which per milliampere makes about half the noise of the PMOS source, and M2 went down to 100 um at its noise optimum against the photodiode.

INP sinks as single resistors
-----------------------------

Replacing the MOS INP sinks by one rppd each widened the dark spread of the servo sink current from 16.4 to 20.3 uA sigma, and a resistor of four times the area gave the same 20.3. The kit draws rppd mismatch once for each instance whatever its area, so each sink is now four parallel instances (eight on the dummy half), which gives 17.4.

Gain lost to the resistor sinks
-------------------------------

The resistor sinks shunt part of the photocurrent at INP, which cost 0.25 dB of transimpedance. R1 went up 3 percent to 0.92 kOhm.

Overload bench measures
-----------------------

ngspice takes ``>`` inside a ``let`` as output redirection, so the comparison is written with ``gt``. A ``when ... fall=last`` search reported an early recovery while the output later drifted out of the band again, so the bench takes the last time that the output lies outside the band.

M2 gate-source missing from the start-up stress
-----------------------------------------------

The start-up bench watched M1's drain-source and gate-source voltages and M2's drain-source voltage, but not M2's gate-source voltage, which is INP itself and where the overstress of the first circuit sat. It now includes it.

Layout script procedure named after a Magic command
---------------------------------------------------

The reworked layout script drew its unit pieces through a procedure called ``units``, which replaced Magic's own command of that name. Every ``box values`` call then failed, the devices and capacitors were stacked at wrong places, and LVS found all ports shorted. Magic prints this as "wrong # args" rather than as an error line, so ``make layout`` passed. The procedure is now ``unit_pieces``, and the layout build also fails on "wrong # args" in Magic's log.

Probe labels with a slash
-------------------------

The inner nets that the whole-circuit benches probe were first labelled with their hierarchical schematic names, such as ``xrgc/g1p``. Magic wrote no such label into the GDS, because it reads a slash as a path into a subcell. The labels now carry the flattened names that signoff gives these nets, such as ``xrgc_g1p``.

Constant-gm core stuck off
--------------------------

The first start-up pushed current into M1's gate, but the gate of M2's cascode came from a leg of the core itself, so the core settled with its PMOS diode off. The start-up now pulls on the PMOS diode directly, and a deck with the start-up device removed shows the core staying at 86 pA, so the start-up is what brings it up.

Net name shared by two parts of the bias block
----------------------------------------------

A node of the constant-gm core was named ``d2``, as was a node of the servo OTA in the same subcircuit, which merged the two nets and gave a wrong operating point. The core's nodes are now ``g1``, ``g2d`` and ``g2s``.

Constant-gm core sensitive to the supply
----------------------------------------

Without cascodes, gm times R of the core fell from 0.90 at 3.63 V to 0.86 at 2.97 V at the fast hot corner, from the PMOS output conductance and the drain-induced threshold shift of M2. A cascoded PMOS mirror and a cascode on M2 hold it between 0.80 and 0.85 over the five corners.

Levels that scaled with the core current
----------------------------------------

Feeding the VBG and VCAS replicas through fixed resistors with pure core current raised the tail and the pair drain by about half at ss, 85 C, 2.97 V with bcs passives. The pair margin went to -0.31 V and the gain share to 8.4 dB. The tail levels now take most of their current from the reference, VCAS sits a core-current drop above VBG, and the cascodes are at the pair's width.

IM3 at the cold corners with pure constant-gm tails
---------------------------------------------------

Pure constant-gm current falls to 0.6 of typical at ff, -40 C with wcs passives, where IM3 reached -50.5 dBc (and -52.0 at ss_cold). Every pair current now takes 60 percent from the core and 40 percent from the reference, and the output tail went from 20 to 24 mA, which gives -58.1 and -58.6 dBc there.

Bias power of full replica stacks
---------------------------------

Constant-gm replica stacks for every level took 5.66 mW at ff_hot against the 5 mW share. Returning the VCAS leg through the VBG finger and halving the cascode-gate branch brought it to 4.24 mW.

Servo OTA offset and phase margin
---------------------------------

The first OTA split its tails with 50 kOhm between them, which turned any tail current mismatch into input offset (half the mismatch current times 50 kOhm) and let the servo sink rail in the dark. The new pair runs undegenerated in weak inversion on one tail. Large strong-inversion mirrors at 2.5 uA then put mirror poles near 8 to 10 MHz and the OTA margin at 39 degrees, so the mirrors are smaller (6/4 um PMOS, 2/6 um NMOS), which gives 70 to 80 degrees and still an offset of 1.1 to 1.4 mV sigma.

Bias bench measures
-------------------

ngspice does not allow ``i()`` of a current source in control code, and a device current measured in a transient must be saved explicitly or the measure fails with "out of interval".

Probes of the core's inner nets on the extracted layout
-------------------------------------------------------

Once the core was simulated from its extraction, the start-up, overload and servo range benches failed, because they probed nets two levels down as in the schematic (``xdut.xcore.xrgc.g1p``) while the flat extraction names them ``xrgc_g1p`` inside the core, and the servo range bench read the sink's current from a device that the extraction renumbers. The benches now probe the flattened names and read the sink current from the drop across its degeneration resistor, so they need the layout.

Overload transient on the extracted core
----------------------------------------

With the extracted core the overload bench took 3.5 minutes a corner at a 0.1 ns step. A 0.5 ns step gives the same device voltages to four digits in 1 minute.

Band edge of the extracted core
-------------------------------

The drawn core adds about 34 fF of wiring at XP and 71 fF at INP, and the band edge at ss_hot fell from 1.20 GHz on the schematic to 1.06 GHz extracted. The schematic meets the 1.1 GHz design target at every corner and crossing, and the extracted core keeps the specification's 1.0 GHz with 6 percent to spare at ss_hot. A shorter XP in the layout is the next step if more is needed.

IM3 run time on the extracted core
----------------------------------

The two-tone transient took 66 s of one core on the schematic and 307 s at ss_cold once the core was simulated from its extraction, slightly over the plan's 5 minutes for the longest run. It is not mended yet. A coarser step or a shorter settling interval would bring it back, once it is shown that the IM3 figure does not move with it.

Model fitted to the phase of its stages
---------------------------------------

The first parameter fit solved for each stage's gain and pole from the real and imaginary parts of its response over 30 MHz to 5 GHz. The stages carry phase that no pole of the model has (wiring and the next stage's input), so the fitted gains came out 0.2 to 0.6 dB high and the model read 0.88 dB above the transistors at tt. The fit now uses the magnitude alone, over 30 MHz to 1.2 GHz, and fails when it strays more than 0.25 dB from the response anywhere in that band. The model then read 0.10 dB above the transistors at tt.

Model RGC from the schematic
----------------------------

With the RGC fitted to its schematic block bench, the model's upper band edge was 1.43 GHz at tt and 1.17 GHz at ss_hot, while the whole circuit on the extracted core gives 1.27 and 1.06 GHz. The wiring of the drawn core slows the input pair. The RGC is now fitted to the drawn core's response less the follower of the isolator bench, which brought the model to within 0.01 GHz of the transistors at both corners and its 100 MHz transimpedance to within 0.01 dB at tt. The drawn RGC falls faster than one pole pair above about 1.2 GHz, which sets the top of the fitting band.

Sign of the servo bench's current ratio
---------------------------------------

The servo bench took the current ratio of its double injection with the wrong sign. Where the loop gain is large the voltage ratio dominates and the error was small, but above the crossover the formula gave a flat +3 to +4.5 dB from about 20 MHz to 1 GHz, which the loop gain plot showed as a second crossing. The current ratio is now the current into the OTA side over the current into the sink side, and a test runs the bench's own lines on a loop of known gain. At tt the phase margin at 200 uA moved from 83.8 to 82.0 degrees and the crossover from 359 to 369 kHz, and the loop gain now falls steadily to -111 dB at 1 GHz.

Model without the output coupling
---------------------------------

The first model carried the follower's coupling high-pass alone and left out the second coupling in front of the output pair, so below the band it rolled off with one coupling pole at the isolator's 1.75 MHz corner, where the transistors' lower band edge is 3.43 MHz at tt. The model's own lower band edge was not measured, before or after. The output stage bench now sweeps from 100 kHz and prints its coupling corner (2.69 MHz at tt), which the model takes as a second high-pass, and a model test at 5 MHz fails without it.

Second-order products of the single-ended RGC
---------------------------------------------

The IM2 bench (tones at 400 and 550 MHz, -20 dBm per tone per side) reads a sum product of -42.5 dBc at tt and -39.4 dBc at ss_hot, against the row's -50 dBc. The same product stands at -41.1 dBc at XP and -41.6 dBc at HP less HN at tt, so it is made in the RGC and carried unchanged through the followers and the gain and output stages. The far half of the pseudo-differential pair sits on the dummy network and carries no signal, so it cancels no even-order product of the near half. The next entries trace it to M1 and record its mending.

Difference product under the couplings' recovery
-------------------------------------------------

The first IM2 pick took its bins untapered over one 20 ns window after 20 ns of settling, and read the 150 MHz difference product at -63.9 dBc at tt. With 40 and 60 ns of settling it read -61.9 and -60.8 dBc. The tones shift the operating point as they start, and the shift decays through the 3 MHz couplings across the window, where it leaks into the 150 MHz bin. The pick now tapers the window with 1 - cos, which reads -58.2, -58.4 and -58.5 dBc for the same three records. The sum product, which sets the figure, moved by less than 0.1 dB either way.

Band maximum at the end of a log sweep
--------------------------------------

The supply rejection bench first took its band maximum with ``meas max`` from 30 MHz to 1 GHz over a log sweep, and read 6.31 dB at tt where the gain at 1 GHz is 6.96 dB. The sweep's point at 1 GHz lands just past the range and is left out. The bench now also takes the gain at each band edge and reports the largest of the three. The whole-circuit small-signal bench had the same fault in its in-band ripple, which read 1.81 dB at ss_hot where the transimpedance at 1 GHz gives 2.39 dB, and it now takes both band edges as well.

Supply gain at the top of the band
----------------------------------

The largest gain from a ripple at the VDD pin to the differential output over 30 MHz to 1 GHz is 7.0 dB at tt and 9.9 dB at ss_cold, against the row's -6 dB, and it is largest at 1 GHz at every corner. A run at tt that also probed the inner nets read -3.3 dB at XP less XN, -6.8 dB at HP less HN and 2.7 dB at GP less GN at 1 GHz, so the supply enters the difference between the RGC's signal and dummy halves, and the gain and output stages then carry it as signal. XP alone follows the supply with 11.3 dB of gain there.

Two causes were found in separate decks built from the whole-circuit supply bench. First, XN carried 48.3 fF of wiring where twice XP's 33.9 fF was needed, and its follower and sense tap are the signal half's size, so XN's R1 pole sat above XP's. A cap at XN alone brought the worst corner to -1.0 dB at ss_cold with 60 fF and -3.2 dB with 80 fF, but left ff_cold at +2.3 to +3.8 dB. Second, the photodiode's junction was returned to VDD, so supply ripple entered INP as a current of the junction's admittance and met the full transimpedance. The cap_cmim copy on the dummy half cancels that current only within the cap corner's 10 percent, which alone is about 0 dB at 1 GHz. With the junction scaled by hand to the cap corner the worst corner reached -5.6 dB, which showed the copy's tolerance to be the larger cause.

The photodiode's cathode now goes to a new pin, VPD, fed from VDD through 400 Ohm and held by 16 pF on chip, and the dummy's copy returns to VPD too. XN carries a 40 fF cap_cmim, which with its wiring brings it to the dummy's scale. The drawn core with both changes gave -19.5 dB at tt and -13.0 dB at worst (ff_cold) in ``signoff sim`` runs of the supply bench.

Second-order product of the RGC
-------------------------------

With tones at 400 and 550 MHz at -20 dBm per tone per side, the sum product at 950 MHz was -44.0 dBc at tt and -41.0 dBc at ss_hot in the whole circuit (schematic core with the drawn core's wire loads). The RGC block bench traced it to M1: the sum product in M1's channel current was -43.8 dBc of its tones at tt and -40.4 dBc at ss_hot, XP and HP less HN carried the same within 0.8 dB, and neither the follower nor the capacitance at XP added to it. M1's gate-source voltage carries the square of the signal current, and the booster passes that voltage to INP divided by its loop gain, where the input capacitance takes it as current away from M1. At ss_hot the admittance at INP was 6.9 mS at 950 MHz (1.15 pF), the booster's loop gain fell from 7.0 at 100 MHz to 3.7 at 950 MHz, and the input impedance rose from 65 to 150 Ohm, so the input resonated just above the product's frequency. A 0.25 pF junction in place of 0.5 pF lowered the product by 2.1 dB. M1 now runs at 0.69 to 0.78 mA on seven INP sinks, and a booster of 0.45 um length on 12 PB units keeps its loop gain up to the sum frequency, which gives -50.6 dBc at worst (ff_hot).

More M1 current alone
---------------------

Six INP sinks in place of four raised M1's current by about half and lowered the sum product from -41.0 to -47.4 dBc, but the XP pole of the RGC bench fell from 1.76 to 1.66 GHz, under its 1.7 GHz share, and the noise rose from 12.7 to 13.1 pA/rtHz. A booster source of twice the width brought the XP pole back to 1.70 GHz, so the slow booster loop rather than the lower XP level cost it.

Cascoded booster
----------------

A cascode on M2 with its gate on a divider at 0.62 of VDD was to take M2's gate-drain capacitance off INP. It also raised the booster's gain through its output resistance, and the RGC peaked by 3.4 dB at ss_hot, its XP pole fell to 1.57 GHz and the sum product rose to -39.8 dBc.

Booster without peaking
-----------------------

R2 halved to 0.75 kOhm, alone or with a booster source of twice the width, damped the input and gave a sum product of -42.7 and -44.4 dBc at ss_hot, and -55.6 dBc with six INP sinks. The band edge with the layout loads then fell to 0.93 to 0.95 GHz, because the whole chain relies on the RGC's peaking against the XP and GP poles, and R2 of 1 kOhm gave only 1.01 GHz. A booster of twice the width at twice the current gave -41.0 dBc, because its gate capacitance at INP grew as fast as its transconductance.

Eight INP sinks
---------------

Eight INP sinks put 0.8 mA into M1 and XP at 2.12 V at ss_hot, where the cascode of the follower's sink had no margin left (-0.002 V).

Booster at 0.6 um with R2 of 2 kOhm
-----------------------------------

Six INP sinks, a booster source of twice the width and R2 of 2 kOhm met the band edge at ss_hot (1.11 GHz, 1.09 GHz with a 0.65 pF junction) and gave -52.0 dBc, but the XP pole was 1.67 GHz. A booster source of three times the width instead left the PMOS 0.03 V from triode at ss_hot and the band edge at 1.03 GHz.

Short booster on six sinks
--------------------------

At 0.45 um the booster needs less gate voltage, so INP sat lower, the six sinks drew less and M1's current fell, which gave -48.8 dBc at ss_hot. A seventh sink restored M1's current.

R1 split into narrow units
--------------------------

With M1 at 0.74 mA the dark servo sink current spread to 5.55 uA sigma over 50 samples at tt, so its mean less three sigma was 6.74 uA against the 5 uA row. R1 as four parallel 0.5 um units (eight on the dummy half) widened the spread to 5.69 uA and gave 4.65 uA, because the narrow units match worse, so R1 stays one unit.

Toward -58 dBc of second order
------------------------------

Nine INP sinks gave a sum product of -56.5 dBc at tt and -54.3 dBc at ff_hot, but at ss, 2.97 V the drop across R1 leaves no margin for the follower's sink cascode, as eight sinks showed. M1 at 40 um lowered its gate-source swing but put the XP pole at 1.63 GHz at ss_hot. A booster of 80 um gave -63.6 dBc at ss_hot and -51.3 dBc at ff_hot, with the band edge at ss_hot down to 1.09 GHz. R2 of 1.5 kOhm with the short booster gave -51.0 dBc at ff_hot, 0.4 dB better than 2 kOhm, but a band edge of 1.08 GHz at ss_hot. So the design stays at seven sinks, and ff_hot at -50.6 dBc is its worst corner.

Dark servo spread with M1 at 0.74 mA
------------------------------------

The servo corrects any mismatch of R1 between the halves with M1's current, so at 0.74 mA the dark servo sink current spread from 3.00 to 5.55 uA sigma over 50 samples at tt, and its mean less three sigma fell from 13.3 to 6.7 uA against the 5 uA row. R1 as two 1 um units in parallel (four on the dummy half) widened the spread to 7.13 uA, because the kit's rppd mismatch grows as the width falls. R1 at 4 um by 13.6 um narrowed it to 4.58 uA (8.25 uA at three sigma), but it lowered the RGC gain by 0.13 dB to 57.60 dBOhm at ff_cold and the XP pole to 1.71 GHz at ss_hot, and it left ff_hot at -50.4 dBc. R1 stays at 2 um, which keeps those margins.

DC restore with the reference open
----------------------------------

The OTA tail, the SERVO pull-up, the NI line of the sink caps and the PB line of the dark replica took only reference current, and the core's start-up pulled from the reference too. With IREF open and the supply ramped at 200 uA, the servo sink carried nothing at tt (the reference-open bench read -110 percent) and XP sat 178 mV above XN. A core leg now meets a copy of twice the reference, and only the leg's excess over that copy feeds the PMOS master, the PB line and the OTA tail, so the lines carry the same currents as before while the reference is present. An always-on long PMOS starts the core. With IREF open the sink now lies within -3.6 to +5.0 percent of the photocurrent of a copy with its reference, over the five corners.

Servo windup after a light burst
--------------------------------

During a 1 mA, 20 us burst on 200 uA the OTA drove SERVO to VDD and o1 to VSS, with the sink held at its cap current. After the light fell the OTA first spent about 1.2 us bringing o1 back to the gate level of its output device through the Miller capacitor, and then slewed SERVO down by 1.4 V, so the output came back within 10 mV after 0.45 us at tt but 2.28 us at ss_cold. A clamp set by a ninth-size replica of the sink now holds SERVO where the sink draws 0.9 of its cap current, by feeding o1, so o1 stays at its working level and SERVO starts its slew from 2.0 to 2.4 V. Recovery now takes 0.36 to 0.54 us over the five corners.

Parameters in control code
--------------------------

ngspice does not replace ``{iph}`` inside a ``.control`` section, and the line that used it failed with "vector iph is not available". The reference-open bench takes the photocurrent into control code through ``.csparam``.

Second order of the extracted core at ff_hot
--------------------------------------------

The retuned RGC gave -50.6 dBc at ff_hot with the drawn core's XP, XN and INP loads added to the schematic, but -49.8 dBc on the redrawn core, whose wider booster source put 108 fF of wiring on M1's gate where the estimate had none. With the extraction's band edge at ss_hot of 1.142 GHz there was room to trade, so three variants were drawn and extracted. R2 of 1.5 kOhm gave -50.3 dBc at ff_hot and 1.113 GHz at ss_hot, a booster source of 15 PB units gave -50.3 dBc and 1.130 GHz, and both together gave -50.8 dBc and 1.102 GHz (1.090 GHz with a 0.65 pF junction). The design takes both, which costs 4.6 mW at tt.

In-band ripple at ss_hot
------------------------

The retuned and redrawn core met the band targets of 1.1 GHz with the 0.5 pF junction and 1.05 GHz with 0.65 pF at every corner (1.102 and 1.090 GHz at ss_hot), but the in-band ripple at ss_hot stayed near 2 dB against the 1 dB stretch row, once the ripple bench took the transimpedance at 1 GHz itself. The ripple is the roll-off toward the band edge, and R2 of 1.5 kOhm, taken for the second-order product at ff_hot, peaks the RGC less. A flatter response needs the XP or GP pole higher, which was not attempted.

Goal on a bench figure
----------------------

The second-order goal first named the bench figure (im2.im2_dbc), and the sign-off reported that the run measured no such figure. A goal takes the figures of the run, where a row's worst value is named after the row (spec.im2).

Second order at the fast hot crossing
-------------------------------------

The crossings run gave -49.79 dBc at ff, 85 C, 2.97 V, with bcs and with wcs passives, where INP sits lowest and the resistor sinks give M1 the least current. A booster source of 18 PB units gave -50.47 dBc there and -51.1 dBc at ff_hot, but f3db at ss_hot fell to 1.080 GHz, under the 1.1 GHz target, and the power rose by another 4.6 mW. The design keeps 15 units, and the case is kept as the row im2_fast_low_supply, open in signoff/pending.

The row was met later by a narrower booster. On the extracted core at ff, 85 C, 2.97 V, 18 booster source units gave -50.21 dBc and R2 of 1.3 kOhm -49.74 dBc, while a booster of 80 um with R2 of 1.7 kOhm gave -50.70 dBc, because the narrower booster puts less capacitance at INP, where the square of M1's gate-source voltage turns into current, and leaves M1 more current there. The narrower booster puts f3db at ss_hot with the reference at 55 uA near 1.02 GHz, which the row f3db_reference holds.

IM3 runs past the time-out
--------------------------

The first crossings run of the final circuit let each ``signoff sim`` simulate its conditions side by side, so eight queued benches held up to 24 simulations, and a CI run shared the machine. The IM3 runs at ss_cold_bcs, ff_cold_wcs and ff_cold_low_wcs_reference_low, and the CI run's IM3 at ss_cold, passed signoff's 30 minute time-out and gave no value. The crossings now pass ``-j 1``, so the queue never holds more simulations than cores, and the crossings, the curves and CI are run one after another or with a few cores to spare. The crossings run that followed the change and a second CI run, which shared the machine with the last two crossings runs and then with the curves, gave every value.


Bandgap start-up left on in the cold
------------------------------------

With the start-up's pull-down xmsd the size of the half-leg diode xmdk, the start-up gate stayed at 0.84 V at -40 C (tt) and kept pulling current from the mirror, so VREF read 1.367 V at -40 C against 1.230 V at 27 C. xmsd at four times xmdk releases the gate to 0.02 to 0.05 V at every corner, and VREF then stays within 2.3 mV from -40 to 85 C at tt.

Reference bench under the planted fault
---------------------------------------

With the ratio resistors exchanged, VREF never settled at ff_hot, the settling measure read past the end of the record, and ngspice stopped, which gave no value instead of a missed row. The bench now gives the record's length for a VREF that ends outside its band, so the row fails cleanly.

Monitor copy with one long resistor
-----------------------------------

A tenth copy of the servo sink degenerated by a single 44 um rppd read 3 percent high at 200 uA (tt), because its heads are a tenth of those of ten units. Ten units of the sink's own resistor in series bring that to 0.4 percent.

Monitor error from the servo sink's excess
------------------------------------------

With the dark copy at exactly a tenth of half the replica sink, ten times IMON read 2.4 uA high at tt and up to 3.5 uA at ss_cold over 20 to 100 uA. The servo sink carries 1.9 uA more than half the replica sink at every corner, because xm1p carries 2.2 uA more than half of xm1n. A dark copy of 4.4 um moved the error by only 1.1 uA, because the degeneration weakens the effect of its width, and 4.9 um brings it to 0.14 uA at tt and -0.80 to 1.35 uA over the corners on the schematic.

Monitor level diodes in the drawn rows
--------------------------------------

The monitor's cascode level came from a 0.25 um wide diode at the booster's density, which the core's drawing procedures cannot draw, and a 2 um finger at the same 5 uA put ten times IMON 3.9 percent low at 200 uA, because the copies' drains then sat too low. The level diodes and their source now run at 40 uA with fingers of 2 to 4 um, which brings the error back to 0.5 percent at tt on the schematic at 0.12 mW. The drawing procedures also needed a shorter inset of the drain and source bars on a 2 um finger, so that each bar still holds a via, and jumpers that reach both ends of resistor pieces of unequal length.

Monitor spread under mismatch
-----------------------------

Over 50 mismatch samples at tt on the schematic the monitor's error over 20 to 100 uA has a sigma of 6.2 uA and reaches 20.6 uA, with 7 samples outside the 8 uA of its row. Split at 200 uA over the same samples, the servo sink's own excess over half the replica has a sigma of 6.06 uA, the tenth copy adds 1.56 uA and the dark copy 0.55 uA, so even an exact copy of the sink would miss in 8 of the 50 samples. The servo corrects every difference between the two RGC halves with the sink's current, which is what the monitor copies. R1 at four times its area on both halves brought the sigma to 4.96 uA and the worst sample to 16.8 uA, and INP sinks at four times their area to 19.7 uA, so no single pair dominates, and the larger R1 costs the XP pole its margin (see "Dark servo spread with M1 at 0.74 mA"). The plan's 2.6 uA sigma was taken before M1's current was raised for second order. The two mismatch rows of the monitor stay open in signoff/pending.

Photodiode bias under overload
------------------------------

With the 400 Ohm feed and the PMOS clamp from INP to VSS gated by g1p, the overload bench's 2.2 mA left the photodiode 65 mV of reverse bias at ss_hot, because VPD drooped 0.88 V and the clamp let INP rise to 1.93 V. Halving the feed alone could not reach 1 V at ss_hot, since the clamp's level at INP was too high. VPD now has two 400 Ohm resistors in parallel with four 8 pF plates, and the clamp senses with a small PMOS whose source and well sit on INP and drives an NMOS sink, so the clamp's level carries neither the sink's overdrive nor body effect. The least reverse bias through the pulses is 1.197 V at ss_hot.

Clamp sink and its release
--------------------------

The sense device drives the sink's gate against a pull-down to VSS. The sink has to take the whole excess of the 2 mA pulse with its gate below INP at slow and hot, so it is 40 um (80 um on the dummy side), and the 25 kOhm pull-down releases it within a few ns once the pulse ends. The clamp still rings for about 10 ns at the 2 mA edge, which no row judges.

Sense well on INP
-----------------

The sense PMOS has its well on INP, so its well capacitance loads INP in normal operation, and a wide sense device cost band edge at ss_hot. The sense device is kept short and narrow, 8 um by 0.4 um, because it drives only the sink's gate.

Integer widths in the core script
---------------------------------

The core script divides each device's width among its drawn pieces. Tcl divides two integers to an integer, so a 1 um resistor in two pieces was drawn as two pieces of no width, and a MOS finger width would lose its fraction the same way. The script now divides widths as reals.

Power at the reference's upper tolerance
----------------------------------------

Every pair current took 40 percent from the reference, so the supply power followed the reference one to one in that share, 198.8 mW at tt with IREF at 55 uA. The share now comes from a flat current, the Vgs of a wide diode near threshold across rppd, which moves by less than 8 percent over the corners and does not follow the reference. With it the gain tail is trimmed to 19 mA and the output tail raised to 24.8 mA, so that the gain and output rows keep their margins at the corners where the constant-gm share falls. Power at tt is 191.4 mW with IREF at 55 uA.

Weak reference below the fallback
---------------------------------

The fallback's sense device took twice the reference against a 25 uA core leg, so it was off once IREF passed about 12 uA, and every line that the reference sets then ran on the weak reference alone. At 10 uA and ss_cold the servo sank 101 of the 240 uA that it needed. Every such line now runs at the larger of its reference share and a flat share of 37.5 uA of reference, and with IREF at 10 and 25 uA the servo sink stays within 2.4 percent of a copy with its reference at the corners run.

Bandgap spread under mismatch
-----------------------------

With the NMOS pair and the PMOS mirror at 80 um2 each, VREF had 10.7 mV rms over 50 samples at tt, 2.7 percent at three sigma, because the pair's offset reaches VREF 8.5 times. Runs with the mismatch of one group switched off gave 9.1 mV from the pair, 6.2 mV from the mirror and 2.5 mV from the resistors. Pair and mirror at 320 um2 bring it to 5.5 mV. Their gates then slowed the start-up to 4.6 us at tt against the 5 us of the row, and a start-up pull of 2 by 2 um in place of 1 by 4 um brings it back to 2.0 us.

Monitor spread on the extracted core
------------------------------------

On the extracted core at tt, 50 mismatch samples put the monitor's error over 20 to 100 uA at -9.90 uA at worst, with 7 samples outside the 8 uA of imon_low_mismatch, and the error over 100 to 200 uA at 9.85 percent. To find the dominant devices, each drawn device was moved by one sigma of the kit's mismatch for its pieces, one device at a time, in threshold, mobility and length (MOS) or sheet resistance and width (rppd), with every finger and resistor piece of the extraction shifted alike, and the change of ten times IMON less the photocurrent was read at 20 and 200 uA. The contributions below add in quadrature to 4.9 uA at both currents, around a nominal error of -1.9 uA.

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma at 20 uA
     - Sigma at 200 uA
   * - R1 of the signal half, xr1p
     - 3.43 uA
     - 3.33 uA
   * - R1 of the dummy half, xr1n
     - 2.43 uA
     - 2.36 uA
   * - servo OTA, xm1 to xm8 of the bias block
     - 1.41 uA
     - 1.37 uA
   * - boosters, xm2p and xm2n
     - 1.39 uA
     - 1.35 uA
   * - INP sinks, xrip and xrin
     - 1.04 uA
     - 1.00 uA
   * - tenth copy, xmmp, xrmp, xmmcp and the sink's xmsp, xrsp, xmcp
     - 0.85 uA
     - 1.45 uA
   * - dark copy, xmmd
     - 0.61 uA
     - 0.61 uA
   * - R2, xr2p and xr2n
     - 0.34 uA
     - 0.33 uA
   * - all other devices together
     - 0.25 uA
     - 0.26 uA

R1 carries three quarters of the variance, almost all of it from the sheet resistance and the width shift of a single 2 um by 6.8 um piece. The other devices add to 2.5 uA together, and none of them exceeds 1.45 uA.

R1 was then drawn at 3.75 um by 12.95 um on the signal half and 7.5 um by 12.95 um on the dummy half, the dummy still in two pieces, which gives 3.6 times the area at the same value and keeps each piece below the fold length. Its two terms fell to 1.77 and 1.25 uA. The core signed off with it (zero DRC errors, an LVS match, its rows and its fault), and the whole-circuit benches on the extraction gave the figures below.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - With the wider R1
   * - imon_low_mismatch, tt, 50 samples
     - -9.90 uA, 7 outside
     - -9.78 uA, 3 outside
   * - imon_high_mismatch, tt, 50 samples
     - 9.85 percent
     - -9.78 percent, none outside
   * - f3db, ss_hot
     - 1.048 GHz
     - 1.036 GHz
   * - f3db_reference, ss_hot, 55 uA
     - 1.0185 GHz
     - 1.007 GHz
   * - f3db_photodiode, ss_hot, 0.65 pF
     - 1.032 GHz
     - 1.021 GHz
   * - im2, ff_hot
     - -51.00 dBc
     - -51.06 dBc
   * - im2_fast_low_supply, ff_hot, 2.97 V
     - -50.67 dBc
     - -50.72 dBc

Noise at ff_hot (11.35 pA/rtHz) and the offset at tt (11.3 mV at three sigma) held. The worst error of each sample had a sigma of 3.98 uA over the 50 samples with the wider R1, and three samples stayed below -8 uA, so the change was not kept. The nominal -1.9 uA puts the lower bound only about 1.5 sigma away at this spread, and the 1.1 percent of band edge that the wider R1 cost leaves f3db_reference 0.7 percent above its limit, so R1 cannot grow much further. Even an exact R1 would leave 2.5 uA spread over four unrelated pairs.

Scratch copies of the kit's mismatch libraries for such a sweep must include their own files by absolute path. With relative paths, ngspice resolved them in the kit's folder once sg13g2_bondpad.lib had been included, so the runs drew the kit's random mismatch and ignored the set shifts.

Follower gain at the slow hot crossing
--------------------------------------

After the flat share went in, the crossings run gave the follower's gain as -2.610 dB at ss, 85 C, 2.97 V with low resistors, against -2.6 dB for isolator_gain, where the earlier design gave -2.589 dB. The isolator bench drives one side only, so the signal reaches VBG through the coupling's 6.6 kOhm return and the NB line through the replica's cascode, and the follower's sink and cascode then take part of it back. With VBG held by an ideal capacitor the bench gained 0.12 dB, while a narrower or wider follower cascode and more sink current moved the gain the wrong way or left the cascode in triode. 2 pF of cap_cmim on VBG in the bias block gives -2.555 dB at that crossing. Of the rows run again at their worst corners, f3db at ss_hot moved from 1.048 to 1.049 GHz and the supply gain at ff_cold from -11.6 to -12.0 dB, and the bias and start-up rows held. The CI run that followed gave im2 at ff_hot as -50.83 dBc against -51.00 dBc before, and -50.57 against -50.67 dBc at 2.97 V, still inside the row.


Overload cases in one deck
--------------------------

The overload bench first held the light pulses and the power-up with light as two copies of the whole circuit in one deck. The power-up's fast edges set the step for both, and the deck took 498 s at tt where the two cases run apart take 62 and 58 s. The bench now holds one copy, and its ramp parameter selects the case.

Output bench tones without their level
--------------------------------------

The output stage bench drove its inputs with ``sin(0 ...)`` beside a DC level, and in a transient ngspice takes the sine's offset in place of the DC value, so the stage's inputs sat at 0 V through every transient. The sources now carry the DC level as the sine's offset.

Admittance of the integrator node under the photocurrent's AC
-------------------------------------------------------------

The held-point bench first took the integrator node's admittance from the same AC run that drove the photocurrent, so the tone's response through the detector reached the node and read as admittance, and the loop at the steep end seemed to cross over at 19 MHz. The admittance and the steering lines' response now come from runs with the photocurrent's AC at zero and the node's source alone driven.

One-point vector in a control block
-----------------------------------

An ``ac lin 1`` analysis leaves a vector of one point, and ngspice refuses to index it (``indexing a scalar``), so the held-point bench's gain grid printed no gains and every figure of the bench was lost. The grid now takes the point with ``vecmax``.

Detector output divided by narrow devices
-----------------------------------------

The detector's output current was first cut to an eighth by output devices an eighth of the width of the mirrors' diodes, 2.5 um against 20 um PMOS and 1.25 um against 10 um NMOS. The narrow-width shift of the threshold then differed between the main and replica sides, and in the detector block bench the zero of the error stood at 8.23 mV at tt, 6.84 mV at ss_hot and 9.14 mV at ff_cold, 2.5 dB apart, where equal devices had kept it within 0.12 dB. The division is now made in whole units of one size on both mirrors. With eight units against one the same three corners gave 7.59, 7.56 and 7.65 mV, and with the sixteen units of the design the five corners lie within -0.24 to +0.12 dB of the typical 7.45 mV.

Loop crossover at the steep end
-------------------------------

With the detector's full output the loop crossed over at 34 kHz at the flat end of the range at tt, and far above 100 kHz at the steep end, where the keep cascodes run in weak inversion and the gain falls by about 290 dB/V. At an eighth of the output the steep end crossed over at 121 kHz at ff_cold, where the detector is steepest, and at a sixteenth the loop crosses within the 100 kHz of its row at every corner, still with about 90 degrees of margin. A gentler map at the top of the range, from a degenerated keep pair, would cut that slope without the loss of detector current, and was not tried.

Operating points at ss_cold after a reset
-----------------------------------------

Each ``reset`` in the held-point bench makes ngspice solve the whole circuit's operating point again. At ss_cold with the control near the keep threshold, Newton's method and gmin stepping failed there, source stepping followed, and three operating points took 7 minutes 15 s. With 1 TOhm from every node to ground (``.option rshunt``) they took 30 s. The AGC benches that reset carry that option, which adds 1 pA per volt at the integrator node against a detector slope of several nA per dB.

Model bench without the AGC block
---------------------------------

Once the AGC joined the top level, the model bench's own netlist still listed the blocks without it, and its AC step stopped at an unknown subcircuit. The bench's cell list now holds the AGC block.

Detector set point under mismatch
---------------------------------

The detector holds the square of the main preamplifier's output against that of a replica driven by about 5.2 mV, so an input-referred offset of either preamplifier or a mismatch of the squarer devices and mirror ratios enters the error at first order. Over 20 mismatch samples at tt the detector block's zero lay within the bench's -3 to +3 dB of typical in 1 sample, the replica preamplifier's output changed sign in some samples, and the current at zero signal ranged from -790 to +480 nA, where typical is -65 nA. It is not mended. The row agc_set_point_mismatch is open in signoff/pending, and the design review of the AGC as built (A6, A7) gives the directions.

Second order at the fast hot crossing with the AGC
--------------------------------------------------

In the first CI run with the AGC, of commit c12dcf0, the row im2_fast_low_supply read -49.99 dBc at ff_hot and 2.97 V, where the run before the AGC read -50.57 dBc, and the stretch row im3_stretch read -57.2 dBc at ss_cold against -58.9 dBc. The detector's couplings and preamplifier gates on OUTP and OUTN and the dump cascodes' junctions at the gain pair's drains are what the AGC added to the signal path with AGCEN low. A scratch run at ff_hot and 2.97 V with the detector's two couplings taken off OUTP and OUTN, and nothing else changed, read -51.70 dBc, so the detector's input makes the difference: its preamplifier pair's gates and tail carry the tones' second order back through the 1 pF couplings onto the outputs. It is not mended, and the row is open in signoff/pending. A series resistor in each coupling, a smaller coupling or a degenerated input pair are the directions.

CI time with the AGC in every whole-circuit run
-----------------------------------------------

The same CI run took 406 core-minutes, against 156.8 before the AGC. The AGC's own benches took about 4,100 s of wall time, and the detector and control in every whole-circuit deck made the older whole-circuit benches slower as well. It is not mended and is open in signoff/pending.

AGCEN of the mode-change bench held at 1 V
------------------------------------------

The mode-change bench drives AGCEN from a B-source that blends the supply and the toggling source by the ramp parameter. ngspice pastes the text of a brace term into a B-source expression without brackets, so {1-ramp} * v(agcen) read as 1 - ramp * v(agcen). With the ramp parameter at 0 AGCEN stayed at 1 V and never toggled, and on the power-up it sat 1 V above the supply for 20 ns and then at 1 V, so the AGC stayed off in both cases and the row mode_change read 3.60 V at ff_cold in the CI run of c12dcf0 without the AGC on. Each brace term is now bracketed, and the bench prints its figure only when AGCEN is at the supply at 100 ns. In the CI run of commit 5c2b66d the row reads 3.27 V at worst, at ff_cold with AGCEN toggling, and 2.91 V at worst through the power-up with AGCEN tied high, at ff_hot.
