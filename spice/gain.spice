.subckt gain IP IN OP ON NB VCAS VDD VSS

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

* cascodes, drains crossed so OP follows IP
xm2p1 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2    $ the pair's width and density, so its saturation voltage leaves the pair room at slow and hot
xm2p2 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p3 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p4 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p5 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p6 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p7 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p8 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p9 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p10 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p11 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p12 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p13 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p14 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p15 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p16 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p17 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p18 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p19 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2p20 ON VCAS dp VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n1 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n2 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n3 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n4 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n5 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n6 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n7 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n8 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n9 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n10 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n11 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n12 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n13 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n14 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n15 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n16 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n17 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n18 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n19 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2n20 OP VCAS dn VSS sg13_hv_nmos w=20u l=0.45u ng=2

* loads
xrlp VDD OP VSS rppd w=13u l=3.75u                      $ 80 Ohm, 0.8 V drop at tt, the pair and cascode keep 0.1 V beyond saturation at 2.97 V over the tail range
xrln VDD ON VSS rppd w=13u l=3.75u

* tail
xmt tail NB VSS VSS sg13_hv_nmos w=1900u l=0.5u ng=190   $ 190 NB units, 19 mA, the gain share keeps 0.1 dB at slow, hot and low resistors

.ends gain
