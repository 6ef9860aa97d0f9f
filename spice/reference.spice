.subckt reference VREF VDD VSS

* pnp pair
* Every pnp is the same 2 by 5 um unit, with its base and collector on the substrate. The pair's
* base current is about as large as its collector current, so the large emitter keeps the drop
* across the base resistance near 0.2 mV.
xq1 VSS VSS e1 pnpMPA a=10p p=14u                       $ one unit, 10 um2 emitter
xq2u1 VSS VSS e2 pnpMPA a=10p p=14u                     $ eight units, Vt ln 8 is 54 mV at tt
xq2u2 VSS VSS e2 pnpMPA a=10p p=14u
xq2u3 VSS VSS e2 pnpMPA a=10p p=14u
xq2u4 VSS VSS e2 pnpMPA a=10p p=14u
xq2u5 VSS VSS e2 pnpMPA a=10p p=14u
xq2u6 VSS VSS e2 pnpMPA a=10p p=14u
xq2u7 VSS VSS e2 pnpMPA a=10p p=14u
xq2u8 VSS VSS e2 pnpMPA a=10p p=14u

* ptat resistor
xr1u1 s2 r1m VSS rppd w=1u l=20u                        $ R1 of two 5.3 kOhm units, 5.3 uA a branch at tt
xr1u2 r1m e2 VSS rppd w=1u l=20u

* nmos pair
* Both stacks are alike, diode and cascode included, so the pair's sources sit at one level and
* neither the supply nor the channel-length modulation enters the difference of the two VBE.
xm1 a1 g e1 VSS sg13_hv_nmos w=40u l=8u ng=4            $ 320 um2 in weak inversion, its offset reaches VREF 8.5 times
xm1c g h a1 VSS sg13_hv_nmos w=20u l=4u ng=2            $ cascode, its drain is the pair's gate
xrn h g VSS rppd w=0.5u l=96u                           $ 50 kOhm, the cascode gate 0.26 V above the pair's
xm2 a2 g s2 VSS sg13_hv_nmos w=40u l=8u ng=4
xm2c gy h a2 VSS sg13_hv_nmos w=20u l=4u ng=2

* pmos mirror
xp1 p1 gx VDD VDD sg13_hv_pmos w=40u l=8u ng=4          $ long L, the three legs copy within 0.1 percent, 320 um2 against mismatch at VREF
xp1c h gy p1 VDD sg13_hv_pmos w=20u l=4u ng=2           $ cascode, holds the legs' drains at one level
xp2 p2 gx VDD VDD sg13_hv_pmos w=40u l=8u ng=4
xp2c gx gy p2 VDD sg13_hv_pmos w=20u l=4u ng=2
xrp gx gy VSS rppd w=0.5u l=96u                         $ 50 kOhm, the cascode gate one drop below the diode
xcgx VDD gx cap_cmim w=26u l=26u                        $ 1 pF to VDD holds the legs off while VDD ramps

* output leg
xp3 p3 gx VDD VDD sg13_hv_pmos w=40u l=8u ng=4          $ a third leg at the branch current
xp3c VREF gy p3 VDD sg13_hv_pmos w=20u l=4u ng=2
xr2u1 VREF r2n1 VSS rppd w=1u l=20u                     $ R2 of 17 units, 8.5 R1 puts VREF at its flattest over temperature
xr2u2 r2n1 r2n2 VSS rppd w=1u l=20u
xr2u3 r2n2 r2n3 VSS rppd w=1u l=20u
xr2u4 r2n3 r2n4 VSS rppd w=1u l=20u
xr2u5 r2n4 r2n5 VSS rppd w=1u l=20u
xr2u6 r2n5 r2n6 VSS rppd w=1u l=20u
xr2u7 r2n6 r2n7 VSS rppd w=1u l=20u
xr2u8 r2n7 r2n8 VSS rppd w=1u l=20u
xr2u9 r2n8 r2n9 VSS rppd w=1u l=20u
xr2u10 r2n9 r2n10 VSS rppd w=1u l=20u
xr2u11 r2n10 r2n11 VSS rppd w=1u l=20u
xr2u12 r2n11 r2n12 VSS rppd w=1u l=20u
xr2u13 r2n12 r2n13 VSS rppd w=1u l=20u
xr2u14 r2n13 r2n14 VSS rppd w=1u l=20u
xr2u15 r2n14 r2n15 VSS rppd w=1u l=20u
xr2u16 r2n15 r2n16 VSS rppd w=1u l=20u
xr2u17 r2n16 e3 VSS rppd w=1u l=20u
xq3 VSS VSS e3 pnpMPA a=10p p=14u                       $ one unit, as xq1
xcref VREF VSS cap_cmim w=26u l=26u                     $ 1 pF, a 1.8 MHz corner with R2 against gate kickback

* start-up
* An always-on long PMOS pulls st up while the core is off, and xmsi then draws current from the
* PMOS diode gx. Once the mirror conducts, a half leg into xmdk lets xmsd pull st to VSS.
xp4 p4 gx VDD VDD sg13_hv_pmos w=10u l=4u ng=1          $ half a leg, 2.6 uA at tt
xp4c dk gy p4 VDD sg13_hv_pmos w=10u l=4u ng=1
xmdk dk dk VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xmsd st dk VSS VSS sg13_hv_nmos w=8u l=4u ng=1          $ four times xmdk, takes far more than the pull-up gives
xmsk st VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1      $ 1.4 to 3.7 uA over the corners
xmsi gx st VSS VSS sg13_hv_nmos w=2u l=2u ng=1          $ pull on the PMOS diode gx, strong enough for the large mirror gates

.ends reference
