.subckt gain IP IN OP ON NB VKEEP VDUMP VDD VSS

* input pair
* Each device is repeated as two-finger instances, which the kit gives their own length
* mismatch and shared drains, as one interdigitated layout has.
xm1p1 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2    $ contract pair, 20 x 20 um is 400 um a side at 10 mA, gm near 47 mS
xm1p2 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p3 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p4 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p5 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p6 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p7 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p8 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p9 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p10 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p11 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p12 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p13 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p14 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p15 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p16 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p17 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p18 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p19 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1p20 dp IP tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n1 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n2 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n3 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n4 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n5 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n6 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n7 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n8 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n9 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n10 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n11 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n12 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n13 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n14 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n15 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n16 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n17 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n18 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n19 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm1n20 dn IN tail VSS sg13_hv_nmos w=20u l=0.45u ng=2

* keep cascodes, drains crossed so OP follows IP
xm2p1 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2    $ the pair's width and density, so its saturation voltage leaves the pair room at slow and hot
xm2p2 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p3 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p4 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p5 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p6 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p7 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p8 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p9 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p10 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p11 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p12 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p13 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p14 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p15 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p16 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p17 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p18 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p19 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p20 ON VKEEP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n1 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n2 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n3 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n4 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n5 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n6 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n7 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n8 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n9 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n10 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n11 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n12 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n13 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n14 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n15 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n16 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n17 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n18 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n19 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n20 OP VKEEP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2

* dump cascodes
xm3p1 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2    $ the keep width, so VDUMP at VCAS halves the kept current and the dump alone then holds the pair drain where the keep cascodes held it
xm3p2 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p3 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p4 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p5 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p6 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p7 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p8 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p9 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p10 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p11 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p12 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p13 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p14 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p15 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p16 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p17 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p18 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p19 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3p20 VDD VDUMP dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n1 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n2 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n3 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n4 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n5 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n6 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n7 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n8 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n9 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n10 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n11 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n12 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n13 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n14 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n15 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n16 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n17 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n18 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n19 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm3n20 VDD VDUMP dn VSS sg13_hv_nmos w=20u l=0.45u ng=2

* loads
xrlp VDD OP VSS rppd w=13u l=3.75u                      $ 80 Ohm, 0.8 V drop at tt, the pair and cascode keep 0.1 V beyond saturation at 2.97 V over the tail range
xrln VDD ON VSS rppd w=13u l=3.75u

* tail
xmt tail NB VSS VSS sg13_hv_nmos w=1900u l=0.5u ng=190   $ 190 NB units, 19 mA, the gain share keeps 0.1 dB at slow, hot and low resistors

.ends gain
