.subckt bias IREF SENSEP SENSEN SERVO NB NI PB VCAS VBG VBO VDD VSS

* reference mirror
xmrefc IREF IREF nr VSS sg13_hv_nmos w=10.25u l=1u ng=1     $ cascode diode, every leg bottom then sits at the diode's drain voltage
xmref nr nr VSS VSS sg13_hv_nmos w=10.25u l=2u ng=1         $ 2.5% wider than a leg, cancels the 1.2 uA the source resistance adds
xmnpmc pm IREF npm VSS sg13_hv_nmos w=10u l=1u ng=1         $ leg cascodes at the reference density
xmnpm npm nr VSS VSS sg13_hv_nmos w=10u l=2u ng=1           $ 50 uA into the PMOS master
xmnpbc PB IREF npb VSS sg13_hv_nmos w=20u l=1u ng=2
xmnpb npb nr VSS VSS sg13_hv_nmos w=20u l=2u ng=2           $ 100 uA, one PB unit

* pmos master
xmpm pm pm VDD VDD sg13_hv_pmos w=20u l=2u ng=2             $ long L, legs copy within 2% over their drain range
xcpm VDD pm cap_cmim w=26u l=26u                            $ 1 pF to VDD holds the legs off while VDD ramps

* pb line
xmpb PB PB VDD VDD sg13_hv_pmos w=20u l=1u ng=2             $ the PB unit
xcpb VDD PB cap_cmim w=26u l=26u                            $ 1 pF to VDD keeps the boosters off while VDD ramps

* ni line
xmpni NI pm VDD VDD sg13_hv_pmos w=20u l=2u ng=2            $ 50 uA
xmni NI NI VSS VSS sg13_hv_nmos w=4u l=2u ng=1               $ the NI unit

* constant-gm core
* A beta multiplier whose M1 copies a pair finger at the pairs' current density and whose
* resistor is rppd, so the pair transconductance follows 1/R of the stage loads.
xmga ga gx VDD VDD sg13_hv_pmos w=80u l=2u ng=8             $ wide and cascoded, the two branches copy within 1%
xmgac g1 gy ga VDD sg13_hv_pmos w=80u l=2u ng=8            $ cascode, holds both mirror drains at one level
xmgb gb gx VDD VDD sg13_hv_pmos w=80u l=2u ng=8             $ as xmga
xmgbc gx gy gb VDD sg13_hv_pmos w=80u l=2u ng=8             $ as xmgac
xrgy gx gy VSS rppd w=1u l=8u                               $ 2 kOhm, the cascode gate sits one drop below the diode
xmg1 g1 g1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1            $ pair density, 100 uA in 4 um
xmg2 g2d g1 g2s VSS sg13_hv_nmos w=16u l=0.45u ng=4            $ four times m1
xmg2c gy gn g2d VSS sg13_hv_nmos w=16u l=0.45u ng=4           $ holds m2's drain at m1's, no drain-induced error
xrg g2s VSS VSS rppd w=2u l=13.1u                            $ 1.73 kOhm sets 100 uA at tt
xcgx VDD gx cap_cmim w=26u l=26u                            $ 1 pF to VDD holds the legs off while VDD ramps

* constant-gm cascode gate
xmgnp gn gx VDD VDD sg13_hv_pmos w=40u l=2u ng=4            $ not cascoded, its current only sets a gate level
xmgn1 gn gn gn0 VSS sg13_hv_nmos w=4u l=0.45u ng=1           $ half the density of m1, puts m2 at m1's drain voltage
xmgn0 gn0 gn0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1         $ m1 at half its current

* start-up
* An always-on long PMOS pulls st up while the core is off, and xmsi then draws current from the
* PMOS diode gx. Once m1 conducts, xmsd takes many times the pull-up's current and pulls st to VSS.
* The pull-up takes nothing from the reference, so the core starts with IREF open too.
xmsk st VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1           $ about 2 uA at any supply, a weak start-up costs little
xmsd st g1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1            $ copy of m1, sinks the core current
xmsi gx st VSS VSS sg13_hv_nmos w=1u l=4u ng=1               $ weak pull on the PMOS diode gx

* flat current
* The Vgs of a wide diode near threshold across rppd. The threshold is high where the resistor is
* high, so the current stays within 8 percent of typical over the corners, where a constant-gm
* branch moves by a factor of 2.3, and it does not follow the reference.
xmflatleg flatlegp gx VDD VDD sg13_hv_pmos w=8u l=2u ng=1        $ 10 uA at tt from the core
xmflatlegc flattop gy flatlegp VDD sg13_hv_pmos w=8u l=2u ng=1   $ cascode at the core's drain level
xmflatupper flattop flattop flatmid VSS sg13_hv_nmos w=8u l=2u ng=1   $ the density of xmflat, cancels its Vgs
xmflatlower flatmid flatmid VSS VSS sg13_hv_nmos w=40u l=2u ng=4      $ wide, near threshold, so the core current barely moves it
xmflat flaty flattop flatsource VSS sg13_hv_nmos w=16u l=2u ng=2      $ xmflatupper's density
xrflat flatsource VSS VSS rppd w=1u l=129.5u                     $ 34 kOhm, 20 uA at tt
xrflatcas flatx flaty VSS rppd w=0.5u l=25u                          $ 13 kOhm, the cascode gate sits one drop below the diode
xmflatp flata flatx VDD VDD sg13_hv_pmos w=8u l=2u ng=1              $ the flat unit, 20 uA
xmflatpc flatx flaty flata VDD sg13_hv_pmos w=8u l=2u ng=1           $ cascode, as every flat leg

* reference fallback
* Every line that the reference sets runs at the larger of its reference share and a flat share
* of 37.5 uA of reference at tt, so a weak reference degrades no line more than an open one. Over
* the corners the flat share stays at 35 to 40 uA, below the reference's low tolerance.
* A copy of half the reference meets the flat leg at excess. While the reference is above the flat
* share that copy holds the leg in triode and excess near VSS, so the devices on excess are off.
* Below it the leg's excess over the copy flows into the diode xmexcess, whose copies add to the
* PMOS master, the PB line and the OTA tail what each lacks of its flat share.
xmflatcopy flatcopyp flatx VDD VDD sg13_hv_pmos w=7.5u l=2u ng=1     $ the flat leg, 18.75 uA at tt
xmflatcopyc excess flaty flatcopyp VDD sg13_hv_pmos w=7.5u l=2u ng=1    $ cascode on the flat level
xmsense excess nr VSS VSS sg13_hv_nmos w=5u l=2u ng=1        $ half the reference, as the excess copies scale
xmexcess excess excess VSS VSS sg13_hv_nmos w=5u l=2u ng=1   $ the leg at the reference density
xmexcesspm pm excess VSS VSS sg13_hv_nmos w=10u l=2u ng=1    $ twice the excess into the PMOS master
xmexcesspb PB excess VSS VSS sg13_hv_nmos w=20u l=2u ng=2    $ four times, the PB unit
xmexcesstail s12 excess VSS VSS sg13_hv_nmos w=1u l=2u ng=1  $ a fifth, the OTA tail

* nb line
* Every line that sets a pair's current takes 60% from the constant-gm core and 40% from the flat
* current. Pure constant-gm current falls to 0.6 of typical at fast, cold and high resistors,
* where the output pair's IM3 then reached -50.5 dBc, and the flat share holds it up there. The
* share was first taken from the reference, which made the supply power follow the reference,
* 8 mW more at its upper tolerance.
xmpnb nbp gx VDD VDD sg13_hv_pmos w=48u l=2u ng=6           $ 60 uA at tt, 0.6 of a core branch
xmpnbc NB gy nbp VDD sg13_hv_pmos w=48u l=2u ng=6           $ cascode at the core's drain level
xmpnf nbf flatx VDD VDD sg13_hv_pmos w=16u l=2u ng=2          $ 40 uA, two flat units
xmpnfc NB flaty nbf VDD sg13_hv_pmos w=16u l=2u ng=2          $ cascode on the flat level
xmnbc NB VBG nbd VSS sg13_hv_nmos w=4u l=0.45u ng=1          $ replica density on VBG, so the unit drain sits at the tail voltage
xmnb nbd NB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1           $ the NB unit

* gain gate level
* The replica finger carries the NB mix at the pairs' density, so VBG less the tail level is
* the pairs' Vgs at every corner. The tail level itself takes most of its current from
* the reference, because a level proportional to the constant-gm current would rise by half at
* slow, hot and low resistors, where the stack has no room for it.
xmpbg bgp gx VDD VDD sg13_hv_pmos w=4u l=2u ng=1            $ 5 uA at tt, with the VCAS leg 30 uA from the core
xmpbgc VBG gy bgp VDD sg13_hv_pmos w=4u l=2u ng=1           $ cascode at the core's drain level
xmpfg bgf flatx VDD VDD sg13_hv_pmos w=8u l=2u ng=1          $ one flat unit, the finger carries the NB mix
xmpfgc VBG flaty bgf VDD sg13_hv_pmos w=8u l=2u ng=1          $ cascode on the flat level
xmbg VBG VBG sbg VSS sg13_hv_nmos w=2u l=0.45u ng=1          $ a pair finger at 25 uA/um, 50 uA at tt, 5% above the pairs
xmpxg sbg pm VDD VDD sg13_hv_pmos w=40u l=2u ng=4           $ 100 uA from the reference
xrbg sbg VSS VSS rppd w=2u l=23u                            $ 3 kOhm, 0.45 V tail level at tt
xcbg VBG VSS cap_cmim w=36.5u l=36.5u                      $ 2 pF, the follower couplings' 6.6 kOhm returns see a quiet VBG in the band

* output gate level
xmpbo bop gx VDD VDD sg13_hv_pmos w=28.8u l=2u ng=3         $ 36 uA at tt from the core
xmpboc VBO gy bop VDD sg13_hv_pmos w=28.8u l=2u ng=3          $ as xmpbgc
xmpfo bof flatx VDD VDD sg13_hv_pmos w=9.6u l=2u ng=1        $ 24 uA, 1.2 flat units
xmpfoc VBO flaty bof VDD sg13_hv_pmos w=9.6u l=2u ng=1        $ cascode on the flat level
xmbo VBO VBO sbo VSS sg13_hv_nmos w=2u l=0.45u ng=1          $ an output-pair finger at 30 uA/um, 3% under the pair
xmpxo sbo pm VDD VDD sg13_hv_pmos w=40u l=2u ng=4           $ 100 uA from the reference
xrbo sbo VSS VSS rppd w=2u l=21u                            $ 2.75 kOhm, 0.45 V tail level at tt

* cascode level
* VCAS sits a constant-gm drop above VBG, so the pair's drain margin grows with its saturation
* voltage. Its leg returns through the VBG finger. The leg is not cascoded because VCAS comes
* within 0.3 V of VDD at slow and hot, where a cascoded leg would fall out of saturation; there
* the leg loses some current and the tail level falls by a few tens of mV.
xmpcas VCAS gx VDD VDD sg13_hv_pmos w=20u l=2u ng=2          $ 25 uA at tt
xrcas VCAS VBG VSS rppd w=0.5u l=42u                        $ 22 kOhm, 0.55 V above VBG at tt
xccas VCAS VSS cap_cmim w=26u l=26u                         $ 1 pF, quiet cascode gates

* servo ota input pair
* The pair runs undegenerated in weak inversion on one tail, so a tail mismatch causes no
* offset and a mirror mismatch of d refers to the input as d times n Ut only. Each mV at the
* input moves the servo sink by about 1.1 uA.
xm1 d1 SENSEP s12 VSS sg13_hv_nmos w=40u l=4u ng=4           $ 160 um2 for a low Vth mismatch, 2.5 uA a side
xm2 d2 SENSEN s12 VSS sg13_hv_nmos w=40u l=4u ng=4
xmtc s12 IREF t12 VSS sg13_hv_nmos w=1u l=1u ng=1            $ tail cascode
xmt t12 nr VSS VSS sg13_hv_nmos w=1u l=2u ng=1               $ 5 uA, a tenth of the reference

* first stage mirrors
* The mirrors run in strong inversion at large area, so their mismatch reaches the input
* reduced by the ratio of their gm to the pair's.
xm3 d1 d1 VDD VDD sg13_hv_pmos w=6u l=4u ng=1              $ strong inversion at 2.5 uA, a low Vsg keeps the pair drain above its source
xm4 d2 d2 VDD VDD sg13_hv_pmos w=6u l=4u ng=1
xm5 d5 d1 VDD VDD sg13_hv_pmos w=6u l=4u ng=1
xm6 o1 d2 VDD VDD sg13_hv_pmos w=6u l=4u ng=1
xm7 d5 d5 VSS VSS sg13_hv_nmos w=2u l=6u ng=1                $ 12 um2, sets the o1 level to the Vgs of m9
xm8 o1 d5 VSS VSS sg13_hv_nmos w=2u l=6u ng=1

* output stage
* The pull-up is a copy of the PMOS master and the pull-down is the gain device, so SERVO cannot rise before the master is up.
xm9 SERVO o1 VSS VSS sg13_hv_nmos w=16u l=6u ng=2           $ eight times m7 at 20 uA, no systematic offset
xm10 SERVO pm VDD VDD sg13_hv_pmos w=8u l=2u ng=1            $ 20 uA, 0.4 of the master
xrz SERVO cz VSS rppd w=0.5u l=19u                          $ 10 kOhm near 1/gm of m9, cancels the right-half-plane zero
xcc cz o1 cap_cmim w=60u l=60u                              $ 5.4 pF Miller capacitor, OTA unity gain near 1.3 MHz

* servo clamp
* A diode copy of the servo sink at a ninth of its size, with one NI unit as its cap, carries
* 0.9 of that unit, so sinklevel is the SERVO level at which the sink draws 0.9 of its cap current.
* The clamp conducts once SERVO rises a diode drop above clampgate, which sits a diode drop below
* sinklevel, and feeds o1, so the OTA's own output device holds SERVO there and o1 stays at its
* working level. After a burst the OTA then slews SERVO down from sinklevel instead of from VDD.
xmfeed sinklevel pm VDD VDD sg13_hv_pmos w=19u l=2u ng=2      $ 48 uA, 0.9 of an NI unit and the clamp diode current
xmreplica sinklevel sinklevel replicasource VSS sg13_hv_nmos w=4.4u l=1u ng=1   $ a ninth of the servo sink
xrreplica replicasource replicacap VSS rppd w=1u l=40.9u      $ 10.8 kOhm, nine times the sink's degeneration
xmreplicacap replicacap NI VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ one NI unit, a ninth of the sink's cap
xmclampdiode clampgate clampgate sinklevel VDD sg13_hv_pmos w=2u l=1u ng=1   $ same device as the clamp
xmclampsink clampgate NI VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1   $ about 3 uA, a sixteenth of an NI unit
xmclamp o1 clampgate SERVO VDD sg13_hv_pmos w=2u l=1u ng=1    $ holds SERVO near sinklevel at the OTA's full 5 uA

.ends bias
