.subckt output IP IN OUTP OUTN NB VBO VDD VSS

* coupling, 3 MHz corner
xccp gp IP cap_cmim w=73u l=73u                         $ 8 pF, bottom plate on the 80 Ohm gain drain
xccn gn IN cap_cmim w=73u l=73u
xrbp gp VBO VSS rppd w=0.5u l=12.6u                     $ 6.6 kOhm to the VBO replica
xrbn gn VBO VSS rppd w=0.5u l=12.6u

* output pair, drains crossed so OUTP follows IP
* Each finger is its own instance because the kit draws its 3 nm length mismatch once an
* instance, whatever its width. The areas are given as one finger of the interdigitated
* 40-finger layout, with every drain shared by two fingers, since the kit would count
* unshared diffusions for ng=1.
xm1p1 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u    $ contract finger, 40 a side at 250 uA each
xm1p2 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p3 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p4 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p5 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p6 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p7 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p8 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p9 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p10 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p11 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p12 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p13 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p14 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p15 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p16 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p17 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p18 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p19 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p20 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p21 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p22 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p23 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p24 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p25 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p26 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p27 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p28 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p29 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p30 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p31 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p32 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p33 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p34 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p35 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p36 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p37 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p38 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p39 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1p40 OUTN gp tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n1 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n2 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n3 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n4 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n5 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n6 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n7 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n8 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n9 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n10 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n11 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n12 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n13 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n14 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n15 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n16 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n17 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n18 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n19 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n20 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n21 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n22 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n23 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n24 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n25 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n26 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n27 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n28 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n29 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n30 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n31 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n32 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n33 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n34 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n35 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n36 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n37 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n38 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n39 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u
xm1n40 OUTP gn tail VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p pd=10.38u as=1.9p ps=10.38u

* back-terminations
xrtp VDD OUTP VSS rppd w=30u l=8.39u                    $ 75 Ohm, four times the minimum area for 0.7 mV of offset
xrtn VDD OUTN VSS rppd w=30u l=8.39u

* tail
xmt tail NB VSS VSS sg13_hv_nmos w=2480u l=0.5u ng=248   $ 248 NB units, 24.8 mA at tt, holds the IM3 share at fast, cold and high resistors where both shares of the current fall

.ends output
