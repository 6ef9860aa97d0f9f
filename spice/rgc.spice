.subckt rgc INP XP XN SENSEP SENSEN SERVO NI PB VPD IMON VDD VSS

* bias line filters
xrni NI nif VSS rppd w=0.5u l=96u                  $ 50 kOhm, with 2 pF a 1.6 MHz pole
xcni nif VSS cap_cmim w=36.5u l=36.5u              $ 2 pF
xrpb PB pbf VDD rppd w=0.5u l=96u                  $ 50 kOhm into 2 pF to VDD
xcpb VDD pbf cap_cmim w=36.5u l=36.5u              $ 2 pF, holds the booster sources quiet
xrsv SERVO svf VSS rppd w=0.5u l=38u               $ 20 kOhm, 16 MHz with 0.5 pF, ten times above servo crossover
xcsv svf VSS cap_cmim w=18.3u l=18.3u              $ 0.5 pF

* signal half
xm1p XP g1p INP VSS sg13_hv_nmos w=30u l=0.6u ng=6     $ common gate, 0.72 to 0.81 mA against second order, rated length for start-up and overload
xr1p VDD XP VSS rppd w=2u l=6.8u                        $ R1 0.92 kOhm sets the RGC transimpedance, 57.8 to 59.5 dBOhm over the corners
* The booster runs short and at 1.8 to 2.6 mA so that its loop still has gain at 950 MHz. A slow
* booster makes the input inductive, which resonates with the photodiode near the band edge and
* lets the input capacitance take the second-order product of M1.
xm2p g1p INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=10   $ booster, narrower than the noise optimum for less INP capacitance and more M1 current at ff, 85 C, 2.97 V
xmbp g1p pbf VDD VDD sg13_hv_pmos w=300u l=1u ng=30     $ booster source, 15 PB units, 1.5 mA of the booster current
* R2 returns to VDD and sets the booster's loop gain. The PMOS source carries most of the current,
* which holds it within 1.5x over the supply range.
xr2p VDD g1p VSS rppd w=1u l=6.3u                     $ R2 1.7 kOhm, peaking enough for a band edge of 1.02 GHz at ss, 85 C with the reference high
* The kit draws rppd mismatch once for each instance, so each INP sink is
* seven 9.3 kOhm units in parallel.
xrip1 INP VSS VSS rppd w=1u l=35.4u                     $ INP sink 1.33 kOhm in all, 0.7 mA with half the noise of a MOS sink
xrip2 INP VSS VSS rppd w=1u l=35.4u
xrip3 INP VSS VSS rppd w=1u l=35.4u
xrip4 INP VSS VSS rppd w=1u l=35.4u
xrip5 INP VSS VSS rppd w=1u l=35.4u
xrip6 INP VSS VSS rppd w=1u l=35.4u
xrip7 INP VSS VSS rppd w=1u l=35.4u
* The clamp senses only once the booster has pulled g1p near VSS, so it is off and silent in
* normal operation and sinks the excess photocurrent when M1 is cut off. The sense device sits in
* a well of its own on INP and drives only the sink's gate, so the level carries neither body
* effect nor the overdrive of the sink current, and INP stays near 1.25 V at 2.2 mA of light.
xmkp kgp g1p INP INP sg13_hv_pmos w=8u l=0.4u ng=2      $ clamp sense, short and narrow, its gate area couples g1p to INP
xrkp kgp VSS VSS rppd w=0.5u l=96u                     $ 25 kOhm holds the sink off and releases it within a few ns
xmksp INP kgp VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4   $ clamp sink, 1.2 mA with its gate below INP

* servo sink, degenerated and capped
xmsp INP svf sdp VSS sg13_hv_nmos w=40u l=1u ng=4        $ servo sink, 20 uA dark to 220 uA full light, wide for a low Vdsat
xrsp sdp scp VSS rppd w=1u l=4.4u                        $ 1.2 kOhm degeneration keeps gm within 2x over light
xmcp scp nif VSS VSS sg13_hv_nmos w=36u l=2u ng=6       $ cap, 9 NI units, limits the sink to 370 to 440 uA with SERVO at the rail

* photocurrent monitor
* IMON sinks a tenth of the servo sink less a tenth of the dark floor, which leaves a tenth of the
* average photocurrent. Both copies sit on the gates of the sinks that they copy, and cascodes on
* vmb hold their drains near INP, where the sinks' own drains sit.
xmmp imp svf msp VSS sg13_hv_nmos w=4u l=1u ng=1        $ a tenth of xmsp
xrmpu1 msp rmp1 VSS rppd w=1u l=4.4u                     $ ten xrsp units in series, each drawn alike
xrmpu2 rmp1 rmp2 VSS rppd w=1u l=4.4u
xrmpu3 rmp2 rmp3 VSS rppd w=1u l=4.4u
xrmpu4 rmp3 rmp4 VSS rppd w=1u l=4.4u
xrmpu5 rmp4 rmp5 VSS rppd w=1u l=4.4u
xrmpu6 rmp5 rmp6 VSS rppd w=1u l=4.4u
xrmpu7 rmp6 rmp7 VSS rppd w=1u l=4.4u
xrmpu8 rmp7 rmp8 VSS rppd w=1u l=4.4u
xrmpu9 rmp8 rmp9 VSS rppd w=1u l=4.4u
xrmpu10 rmp9 mcp VSS rppd w=1u l=4.4u
xmmcp mcp nif VSS VSS sg13_hv_nmos w=3.6u l=2u ng=1     $ a tenth of xmcp
xmmcas IMON vmb imp VSS sg13_hv_nmos w=4u l=1u ng=1     $ pin cascode, IMON holds within 1 percent from 1.1 V to VDD

* dark floor copy
* The servo sink carries 1.9 uA more than half the replica sink at every corner, because xm1p
* carries 2.2 uA more than half of xm1n, so the dark copy is made wide enough to take it out too.
xmmd imd dark mdd VSS sg13_hv_nmos w=4.9u l=1u ng=1     $ a tenth of half xmsn, widened for the excess, 2.4 uA at tt
xrmdu1 mdd rmd1 VSS rppd w=1u l=4.4u                     $ as xrmpu1
xrmdu2 rmd1 rmd2 VSS rppd w=1u l=4.4u
xrmdu3 rmd2 rmd3 VSS rppd w=1u l=4.4u
xrmdu4 rmd3 rmd4 VSS rppd w=1u l=4.4u
xrmdu5 rmd4 rmd5 VSS rppd w=1u l=4.4u
xrmdu6 rmd5 rmd6 VSS rppd w=1u l=4.4u
xrmdu7 rmd6 rmd7 VSS rppd w=1u l=4.4u
xrmdu8 rmd7 rmd8 VSS rppd w=1u l=4.4u
xrmdu9 rmd8 rmd9 VSS rppd w=1u l=4.4u
xrmdu10 rmd9 mcd VSS rppd w=1u l=4.4u
xmmcd mcd nif VSS VSS sg13_hv_nmos w=3.6u l=2u ng=1     $ a tenth of half xmcn
xmmdc pmd vmb imd VSS sg13_hv_nmos w=2u l=2u ng=1       $ cascode near the pin cascode's density, 2 um fingers for the drawn rows
xmmpd pmd pmd VDD VDD sg13_hv_pmos w=2u l=20u ng=1      $ long, in strong inversion, copies within 0.1 percent
xmmpo imp pmd VDD VDD sg13_hv_pmos w=2u l=20u ng=1      $ returns the dark copy to the copy's drain

* cascode gate level
xmmb vmb pbf VDD VDD sg13_hv_pmos w=16u l=2u ng=4       $ 40 uA, so that the level diodes keep their densities at fingers the drawn rows allow
xmmbc vmb vmb vmr VSS sg13_hv_nmos w=16u l=1u ng=4      $ the pin cascode's density at mid light
xmmbr vmr vmr VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ near the booster's density, so vmr follows INP within 70 mV

* dummy half
* Every device of the dummy half and its photodiode copy is twice the signal half, which halves
* its noise power at the output while the levels and the supply coupling stay matched.
xm1n XN g1n ind VSS sg13_hv_nmos w=60u l=0.6u ng=12    $ twice xm1p
xr1n VDD XN VSS rppd w=4u l=6.8u                        $ half of R1, so XN sits at the XP level
xm2n g1n ind VSS VSS sg13_hv_nmos w=160u l=0.45u ng=20
xmbn g1n pbf VDD VDD sg13_hv_pmos w=600u l=1u ng=60
xr2n VDD g1n VSS rppd w=2u l=6.3u
xrin1 ind VSS VSS rppd w=1u l=35.4u
xrin2 ind VSS VSS rppd w=1u l=35.4u
xrin3 ind VSS VSS rppd w=1u l=35.4u
xrin4 ind VSS VSS rppd w=1u l=35.4u
xrin5 ind VSS VSS rppd w=1u l=35.4u
xrin6 ind VSS VSS rppd w=1u l=35.4u
xrin7 ind VSS VSS rppd w=1u l=35.4u
xrin8 ind VSS VSS rppd w=1u l=35.4u
xrin9 ind VSS VSS rppd w=1u l=35.4u
xrin10 ind VSS VSS rppd w=1u l=35.4u
xrin11 ind VSS VSS rppd w=1u l=35.4u
xrin12 ind VSS VSS rppd w=1u l=35.4u
xrin13 ind VSS VSS rppd w=1u l=35.4u
xrin14 ind VSS VSS rppd w=1u l=35.4u
xmkn kgn g1n ind ind sg13_hv_pmos w=16u l=0.4u ng=4
xrkn kgn VSS VSS rppd w=1u l=96u
xmksn ind kgn VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8

* replica servo sink at twice the dark floor
xmsn ind dark sdn VSS sg13_hv_nmos w=80u l=1u ng=8
xrsn sdn scn VSS rppd w=2u l=4.4u
xmcn scn nif VSS VSS sg13_hv_nmos w=72u l=2u ng=12

* dark level from a 20 uA diode copy of the servo sink
xmdk dark pbf VDD VDD sg13_hv_pmos w=4u l=1u ng=1       $ one fifth of a PB unit, 20 uA
xmdd dark dark sdd VSS sg13_hv_nmos w=40u l=1u ng=4
xrdd sdd scd VSS rppd w=1u l=4.4u
xmcd scd nif VSS VSS sg13_hv_nmos w=36u l=2u ng=6
xcdk dark VSS cap_cmim w=18.3u l=18.3u                  $ 0.5 pF

* dummy photodiode network
xrpd ind pdn VSS rsil w=4u l=2u                         $ 5 Ohm, half the series resistance
xcpd VPD pdn cap_cmim w=25.9u l=25.9u                   $ 1 pF, twice the junction, returned to VPD as the diode is
xcpad ind VSS cap_cmim w=11.6u l=11.6u                  $ 0.2 pF, twice the pad

* photodiode bias
* The photodiode's cathode is bonded to VPD, not to VDD. Its junction would otherwise carry supply
* ripple into INP as a current, which the cap_cmim copy on the dummy half cancels only within
* the cap corner's 10 percent, so the filter keeps the ripple off both halves above 25 MHz.
xrvpd VDD VPD VSS rppd w=4u l=5.9u                       $ 400 Ohm, with xrvpd2 200 Ohm and 0.44 V of droop at 2.2 mA of overload light
xrvpd2 VDD VPD VSS rppd w=4u l=5.9u
xcvpd1 VPD VSS cap_cmim w=73u l=73u                      $ 8 pF, four of them with 200 Ohm a 25 MHz corner
xcvpd2 VPD VSS cap_cmim w=73u l=73u
xcvpd3 VPD VSS cap_cmim w=73u l=73u
xcvpd4 VPD VSS cap_cmim w=73u l=73u

* xn load
* XN must carry twice XP's capacitance, as half of R1 does, so that supply ripple through R1 leaves
* the halves alike. The follower and sense tap on XN are the signal half's size, so XN falls short.
xcxn XN VSS cap_cmim w=5u l=5u                           $ 40 fF, with its wiring the shortfall of the drawn core

* sense taps
xrtp XP SENSEP VSS rppd w=0.5u l=38u                    $ 20 kOhm, 16 MHz with 0.5 pF
xctp SENSEP VSS cap_cmim w=18.3u l=18.3u
xrtn XN SENSEN VSS rppd w=0.5u l=38u
xctn SENSEN VSS cap_cmim w=18.3u l=18.3u

.ends rgc
