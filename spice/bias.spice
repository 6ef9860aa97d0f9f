.subckt bias IREF SENSEP SENSEN SERVO NB NI PB VCAS VBG VBO VDD VSS

* reference mirror
xmrefc IREF IREF nr VSS sg13_hv_nmos w=10.25u l=1u ng=1     $ cascode diode, every leg bottom then sits at the diode's drain voltage
xmref nr nr VSS VSS sg13_hv_nmos w=10.25u l=2u ng=1         $ 2.5% wider than a leg, cancels the 1.2 uA the source resistance adds
xmnpmc pm IREF npm VSS sg13_hv_nmos w=10u l=1u ng=1         $ leg cascodes at the reference density
xmnpm npm nr VSS VSS sg13_hv_nmos w=10u l=2u ng=1           $ 50 uA into the PMOS master
xmnpbc PB IREF npb VSS sg13_hv_nmos w=20u l=1u ng=2
xmnpb npb nr VSS VSS sg13_hv_nmos w=20u l=2u ng=2           $ 100 uA, one PB unit
xmnpcc pc IREF npc VSS sg13_hv_nmos w=10u l=1u ng=1
xmnpc npc nr VSS VSS sg13_hv_nmos w=10u l=2u ng=1           $ 50 uA into the cascode-level master

* pmos master
xmpm pm pm VDD VDD sg13_hv_pmos w=20u l=2u ng=2             $ long L, legs copy within 2% over their drain range
xcpm VDD pm cap_cmim w=26u l=26u                            $ 1 pF to VDD holds the legs off while VDD ramps

* wide pmos master for the cascode level
xmpc pc pc VDD VDD sg13_hv_pmos w=80u l=2u ng=8             $ weak inversion, its leg stays saturated 0.3 V below VDD
xcpc VDD pc cap_cmim w=26u l=26u                            $ 1 pF to VDD, as for pm

* pb line
xmpb PB PB VDD VDD sg13_hv_pmos w=20u l=1u ng=2             $ the PB unit
xcpb VDD PB cap_cmim w=26u l=26u                            $ 1 pF to VDD keeps the boosters off while VDD ramps

* nb line
xmpnb NB pm VDD VDD sg13_hv_pmos w=40u l=2u ng=4            $ 100 uA
xmnbc NB VBG nbd VSS sg13_hv_nmos w=4u l=0.45u ng=1          $ replica density on VBG, so the unit drain sits at the tail voltage
xmnb nbd NB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1           $ the NB unit

* ni line
xmpni NI pm VDD VDD sg13_hv_pmos w=20u l=2u ng=2            $ 50 uA
xmni NI NI VSS VSS sg13_hv_nmos w=4u l=2u ng=1               $ the NI unit

* gain gate level
xmpbg VBG pm VDD VDD sg13_hv_pmos w=100u l=2u ng=10         $ 250 uA, one finger's share of 10 mA
xmbg VBG VBG sbg VSS sg13_hv_nmos w=10u l=0.45u ng=1         $ one gain-pair finger
xrbg sbg VSS VSS rppd w=2u l=18.9u                          $ 2.5 kOhm, 4% above 0.6 V because the real pair sits at a lower drain voltage

* output gate level
xmpbo VBO pm VDD VDD sg13_hv_pmos w=100u l=2u ng=10         $ 250 uA, one finger's share of 10 mA
xmbo VBO VBO sbo VSS sg13_hv_nmos w=10u l=0.45u ng=1         $ one output-pair finger
xrbo sbo VSS VSS rppd w=2u l=17.8u                          $ 2.35 kOhm, 2% below 0.6 V because the real pair sits at a higher drain voltage

* cascode level
xmpcas VCAS pc VDD VDD sg13_hv_pmos w=160u l=2u ng=16       $ 100 uA, saturated down to 0.3 V
xmcas VCAS VCAS scas VSS sg13_hv_nmos w=2u l=0.45u ng=1      $ cascode density of the gain stage, 10 mA in 200 um
xrcas scas VSS VSS rppd w=1u l=47.5u                        $ 12.5 kOhm puts the gain pair drains 0.3 V beyond saturation at ss_cold

* servo ota input pair
xm1 d1 SENSEP s1 VSS sg13_hv_nmos w=20u l=2u ng=2            $ nmos takes a common mode near VDD, wide so the tail cascodes keep headroom
xm2 d2 SENSEN s2 VSS sg13_hv_nmos w=20u l=2u ng=2
xrdeg s1 s2 VSS rppd w=0.5u l=96u                           $ 50 kOhm between split tails holds the transconductance near 30 uS
xmt1c s1 IREF t1 VSS sg13_hv_nmos w=4u l=1u ng=1             $ reference density
xmt1 t1 nr VSS VSS sg13_hv_nmos w=4u l=2u ng=1               $ 20 uA
xmt2c s2 IREF t2 VSS sg13_hv_nmos w=4u l=1u ng=1
xmt2 t2 nr VSS VSS sg13_hv_nmos w=4u l=2u ng=1               $ 20 uA

* first stage mirrors
xm3 d1 d1 VDD VDD sg13_hv_pmos w=20u l=1u ng=2               $ wide for a low Vsg, keeps the pair saturated
xm4 d2 d2 VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xm5 d5 d1 VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xm6 o1 d2 VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xm7 d5 d5 VSS VSS sg13_hv_nmos w=8u l=2u ng=1                $ half of m9, sets the o1 level to the Vgs of m9
xm8 o1 d5 VSS VSS sg13_hv_nmos w=8u l=2u ng=1

* output stage
* The pull-up is a copy of the reference and the pull-down is the gain device, so SERVO cannot rise before the reference is up.
xm9 SERVO o1 VSS VSS sg13_hv_nmos w=16u l=2u ng=2            $ twice m7 at 40 uA, no systematic offset
xm10 SERVO pm VDD VDD sg13_hv_pmos w=16u l=2u ng=2           $ 40 uA, 0.8 of the master
xrz SERVO cz VSS rppd w=0.5u l=5.5u                         $ near 1/gm of m9, cancels the right-half-plane zero
xcc cz o1 cap_cmim w=44u l=44u                              $ 2.9 pF Miller capacitor, unity gain near 1.5 MHz

.ends bias
