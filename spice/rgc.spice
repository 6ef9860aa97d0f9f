.subckt rgc INP XP XN SENSEP SENSEN SERVO NI PB VDD VSS

* bias line filters
xrni NI nif VSS rppd w=0.5u l=96u                  $ 50 kOhm, with 2 pF a 1.6 MHz pole
xcni nif VSS cap_cmim w=36.5u l=36.5u              $ 2 pF
xrpb PB pbf VDD rppd w=0.5u l=96u                  $ 50 kOhm into 2 pF to VDD
xcpb VDD pbf cap_cmim w=36.5u l=36.5u              $ 2 pF, holds the booster sources quiet
xrsv SERVO svf VSS rppd w=0.5u l=38u               $ 20 kOhm, 16 MHz with 0.5 pF, ten times above servo crossover
xcsv svf VSS cap_cmim w=18.3u l=18.3u              $ 0.5 pF

* signal half
xm1p XP g1p INP VSS sg13_hv_nmos w=30u l=0.6u ng=6     $ common gate, 0.4 mA, rated length for start-up
xr1p VDD XP VSS rppd w=2u l=6.6u                        $ R1 0.9 kOhm sets the 59 dBOhm share
xm2p g1p INP VSS VSS sg13_hv_nmos w=140u l=0.6u ng=14   $ booster, Vgs near 0.85 V at 1 mA, gm set by its noise into C_in
xmbp g1p pbf VDD VDD sg13_hv_pmos w=200u l=1u ng=20     $ booster source, 10 PB units, 1 mA
xr2p g1p r2p VSS rppd w=1u l=5u                         $ R2 about 1.4 kOhm, booster AC gain for 1.6 dB peaking at most
xc2p r2p VDD cap_cmim w=36.5u l=36.5u                   $ 2 pF blocks R2 at DC so PB alone sets the booster current
xmip INP nif VSS VSS sg13_hv_nmos w=30.4u l=2u ng=4      $ INP sink, 7.6 NI units, 380 uA at high overdrive for low noise

* servo sink, degenerated and capped
xmsp INP svf sdp VSS sg13_hv_nmos w=20u l=1u ng=2        $ servo sink, 20 uA dark to 220 uA full light
xrsp sdp scp VSS rppd w=1u l=5.5u                        $ 1.5 kOhm degeneration keeps gm within 2x over light
xmcp scp nif VSS VSS sg13_hv_nmos w=36u l=2u ng=6       $ cap, 9 NI units, limits the sink near 450 uA

* dummy half
xm1n XN g1n ind VSS sg13_hv_nmos w=30u l=0.6u ng=6
xr1n VDD XN VSS rppd w=2u l=6.6u
xm2n g1n ind VSS VSS sg13_hv_nmos w=140u l=0.6u ng=14
xmbn g1n pbf VDD VDD sg13_hv_pmos w=200u l=1u ng=20
xr2n g1n r2n VSS rppd w=1u l=5u
xc2n r2n VDD cap_cmim w=36.5u l=36.5u
xmin ind nif VSS VSS sg13_hv_nmos w=30.4u l=2u ng=4

* replica servo sink at the dark floor
xmsn ind dark sdn VSS sg13_hv_nmos w=20u l=1u ng=2
xrsn sdn scn VSS rppd w=1u l=5.5u
xmcn scn nif VSS VSS sg13_hv_nmos w=36u l=2u ng=6

* dark level from a 20 uA diode copy of the servo sink
xmdk dark pbf VDD VDD sg13_hv_pmos w=4u l=1u ng=1       $ one fifth of a PB unit, 20 uA
xmdd dark dark sdd VSS sg13_hv_nmos w=20u l=1u ng=2
xrdd sdd scd VSS rppd w=1u l=5.5u
xmcd scd nif VSS VSS sg13_hv_nmos w=36u l=2u ng=6
xcdk dark VSS cap_cmim w=18.3u l=18.3u                  $ 0.5 pF

* dummy photodiode network
xrpd ind pdn VSS rsil w=2u l=2u                         $ 10 Ohm series resistance
xcpd VDD pdn cap_cmim w=18.3u l=18.3u                   $ 0.5 pF junction copy, returned to VDD as the diode is
xcpad ind VSS cap_cmim w=8.2u l=8.2u                    $ 0.1 pF pad copy

* sense taps
xrtp XP SENSEP VSS rppd w=0.5u l=38u                    $ 20 kOhm, 16 MHz with 0.5 pF
xctp SENSEP VSS cap_cmim w=18.3u l=18.3u
xrtn XN SENSEN VSS rppd w=0.5u l=38u
xctn SENSEN VSS cap_cmim w=18.3u l=18.3u

.ends rgc
