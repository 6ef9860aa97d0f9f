.subckt agc_detector OUTP OUTN VREF AGC NB VDD VSS

* set point current
* The loop holds x at VREF, so VREF sees only a gate, and the current is VREF over an rppd string.
xma oa VREF ot VSS sg13_hv_nmos w=10u l=2u ng=1          $ large and long against offset, near threshold at 5 uA
xmb o x ot VSS sg13_hv_nmos w=10u l=2u ng=1
xla oa oa VDD VDD sg13_hv_pmos w=5u l=2u ng=1            $ diode on the VREF side, so o falls when x rises
xlb o oa VDD VDD sg13_hv_pmos w=5u l=2u ng=1
xmot ot NB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1         $ one tenth of a unit, 10 uA
xco o VSS cap_cmim w=26u l=26u                           $ 1 pF, dominant pole of the loop
xmf pd o x VSS sg13_hv_nmos w=10u l=1u ng=1              $ follower, the loop's second stage gains one
xr1u1 x r1n1 VSS rppd w=1u l=10u                         $ R1 of 40 units, 106 kOhm, 11.4 uA at tt
xr1u2 r1n1 r1n2 VSS rppd w=1u l=10u
xr1u3 r1n2 r1n3 VSS rppd w=1u l=10u
xr1u4 r1n3 r1n4 VSS rppd w=1u l=10u
xr1u5 r1n4 r1n5 VSS rppd w=1u l=10u
xr1u6 r1n5 r1n6 VSS rppd w=1u l=10u
xr1u7 r1n6 r1n7 VSS rppd w=1u l=10u
xr1u8 r1n7 r1n8 VSS rppd w=1u l=10u
xr1u9 r1n8 r1n9 VSS rppd w=1u l=10u
xr1u10 r1n9 r1n10 VSS rppd w=1u l=10u
xr1u11 r1n10 r1n11 VSS rppd w=1u l=10u
xr1u12 r1n11 r1n12 VSS rppd w=1u l=10u
xr1u13 r1n12 r1n13 VSS rppd w=1u l=10u
xr1u14 r1n13 r1n14 VSS rppd w=1u l=10u
xr1u15 r1n14 r1n15 VSS rppd w=1u l=10u
xr1u16 r1n15 r1n16 VSS rppd w=1u l=10u
xr1u17 r1n16 r1n17 VSS rppd w=1u l=10u
xr1u18 r1n17 r1n18 VSS rppd w=1u l=10u
xr1u19 r1n18 r1n19 VSS rppd w=1u l=10u
xr1u20 r1n19 r1n20 VSS rppd w=1u l=10u
xr1u21 r1n20 r1n21 VSS rppd w=1u l=10u
xr1u22 r1n21 r1n22 VSS rppd w=1u l=10u
xr1u23 r1n22 r1n23 VSS rppd w=1u l=10u
xr1u24 r1n23 r1n24 VSS rppd w=1u l=10u
xr1u25 r1n24 r1n25 VSS rppd w=1u l=10u
xr1u26 r1n25 r1n26 VSS rppd w=1u l=10u
xr1u27 r1n26 r1n27 VSS rppd w=1u l=10u
xr1u28 r1n27 r1n28 VSS rppd w=1u l=10u
xr1u29 r1n28 r1n29 VSS rppd w=1u l=10u
xr1u30 r1n29 r1n30 VSS rppd w=1u l=10u
xr1u31 r1n30 r1n31 VSS rppd w=1u l=10u
xr1u32 r1n31 r1n32 VSS rppd w=1u l=10u
xr1u33 r1n32 r1n33 VSS rppd w=1u l=10u
xr1u34 r1n33 r1n34 VSS rppd w=1u l=10u
xr1u35 r1n34 r1n35 VSS rppd w=1u l=10u
xr1u36 r1n35 r1n36 VSS rppd w=1u l=10u
xr1u37 r1n36 r1n37 VSS rppd w=1u l=10u
xr1u38 r1n37 r1n38 VSS rppd w=1u l=10u
xr1u39 r1n38 r1n39 VSS rppd w=1u l=10u
xr1u40 r1n39 VSS VSS rppd w=1u l=10u

* set point copy
* Both drains sit near VDD less 0.9 V, so the copy needs no cascode.
xpd1 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1           $ eight units carry the string's current
xpd2 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpd3 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpd4 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpd5 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpd6 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpd7 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpd8 pd pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xpc rp pd VDD VDD sg13_hv_pmos w=2u l=4u ng=1            $ one unit, an eighth of the string's current into Ra

* replica input
* The replica preamplifier sees the outputs' common mode, so it works at the main one's point,
* and the set point current across Ra as its only difference.
xrcp OUTP cm VSS rppd w=0.5u l=20u                       $ 10.6 kOhm, a light load on the 37.5 Ohm output
xrcn OUTN cm VSS rppd w=0.5u l=20u
xccm cm VSS cap_cmim w=36u l=36u                         $ 2 pF
xra rp cm VSS rppd w=1u l=10.8u                           $ Ra, the set point with R1 and the copy ratio
xcra rp cm cap_cmim w=26u l=26u                          $ 1 pF

* main preamplifier
* The coupling is at the input, so the ganlux output offset is blocked and both preamplifiers
* drive their squarer pairs directly at one operating point.
xcip ip OUTP cap_cmim w=26u l=26u                        $ 1 pF, 20 times the gate, bottom plate on the low-impedance output
xcin in OUTN cap_cmim w=26u l=26u
xrip ip cm VSS rppd w=0.5u l=96u                         $ 50 kOhm to the replica's common mode, 3.2 MHz corner
xrin in cm VSS rppd w=0.5u l=96u
xm1p dp ip t1 VSS sg13_hv_nmos w=14u l=0.45u ng=2        $ gain near 5 with the 6 kOhm loads
xm1n dn in t1 VSS sg13_hv_nmos w=14u l=0.45u ng=2
xm2p an VDD dp VSS sg13_hv_nmos w=14u l=0.45u ng=2       $ cascode, keeps the Miller capacitance off OUTP
xm2n ap VDD dn VSS sg13_hv_nmos w=14u l=0.45u ng=2
xrlp VDD ap VSS rppd w=1u l=22.5u                        $ 6 kOhm
xrln VDD an VSS rppd w=1u l=22.5u
xmt1 t1 NB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2        $ two units, 200 uA

* replica preamplifier
xm3p er rp t2 VSS sg13_hv_nmos w=14u l=0.45u ng=2        $ the main preamplifier's copy
xm3n ep cm t2 VSS sg13_hv_nmos w=14u l=0.45u ng=2
xm4p en VDD er VSS sg13_hv_nmos w=14u l=0.45u ng=2
xm4n bp VDD ep VSS sg13_hv_nmos w=14u l=0.45u ng=2
xrlrp VDD bp VSS rppd w=1u l=22.5u
xrlrn VDD en VSS rppd w=1u l=22.5u
xmt2 t2 NB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2

* squarer
xq1 dm ap cs VSS sg13_hv_nmos w=20u l=1u ng=2            $ four equal devices near weak inversion at 10 uA
xq2 dm an cs VSS sg13_hv_nmos w=20u l=1u ng=2
xq3 dr bp cs VSS sg13_hv_nmos w=20u l=1u ng=2
xq4 dr en cs VSS sg13_hv_nmos w=20u l=1u ng=2
xqt cs NB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1          $ 40 uA
xccs cs VSS cap_cmim w=36u l=36u                         $ 2 pF against the second harmonic

* main mirror
xpm1 pm1 gmx VDD VDD sg13_hv_pmos w=20u l=2u ng=2        $ 20 uA near weak inversion
xpm1c gmx dm pm1 VDD sg13_hv_pmos w=20u l=2u ng=2
xrpm gmx dm VSS rppd w=0.5u l=14u                       $ 7.5 kOhm, the cascode gate 0.15 V below the diode
xpm2 pm2 gmx VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xpm2c AGC dm pm2 VDD sg13_hv_pmos w=20u l=2u ng=2

* replica mirror
xpr1 pr1 grx VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xpr1c grx dr pr1 VDD sg13_hv_pmos w=20u l=2u ng=2
xrpr grx dr VSS rppd w=0.5u l=14u
xpr2 pr2 grx VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xpr2c ny dr pr2 VDD sg13_hv_pmos w=20u l=2u ng=2

* output sink
xrnn ny nx VSS rppd w=0.5u l=14u                         $ 7.5 kOhm, the cascode gate 0.15 V above the diode
xnm1c nx ny n1 VSS sg13_hv_nmos w=10u l=2u ng=1          $ 20 uA
xnm1 n1 nx VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xnm2c AGC ny n2 VSS sg13_hv_nmos w=10u l=2u ng=1
xnm2 n2 nx VSS VSS sg13_hv_nmos w=10u l=2u ng=1

.ends agc_detector
