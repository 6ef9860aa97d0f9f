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
xra rp cm VSS rppd w=1u l=14u                             $ Ra, the set point with R1 and the copy ratio
xcra rp cm cap_cmim w=26u l=26u                          $ 1 pF

* main preamplifier
* The coupling is at the input, so the ganlux output offset is blocked and both preamplifiers
* drive their squarer pairs directly at one operating point.
xcip ip OUTP cap_cmim w=26u l=26u                        $ 1 pF, 20 times the gate, bottom plate on the low-impedance output
xcin in OUTN cap_cmim w=26u l=26u
xrip ip cm VSS rppd w=0.5u l=96u                         $ 50 kOhm to the replica's common mode, 3.2 MHz corner
xrin in cm VSS rppd w=0.5u l=96u
xm1p dp ip t1 VSS sg13_hv_nmos w=14u l=0.45u ng=2        $ 14 um holds OUTP under 50 fF, gain near 3 on 3 kOhm
xm1n dn in t1 VSS sg13_hv_nmos w=14u l=0.45u ng=2
xm2p an VDD dp VSS sg13_hv_nmos w=14u l=0.45u ng=2       $ cascode, keeps the Miller capacitance off OUTP
xm2n ap VDD dn VSS sg13_hv_nmos w=14u l=0.45u ng=2
xrlp VDD ap VSS rppd w=1u l=11.25u                       $ 3 kOhm, 0.38 V of drop leaves the second pair its drain room
xrln VDD an VSS rppd w=1u l=11.25u
xmt1a t1 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1        $ four half units, about 250 uA
xmt1b t1 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt1c t1 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt1d t1 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xm5p dq ap t3 VSS sg13_hv_nmos w=14u l=0.45u ng=2        $ second stage, the first one's pair and cascode
xm5n dr an t3 VSS sg13_hv_nmos w=14u l=0.45u ng=2
xm6p sn VDD dq VSS sg13_hv_nmos w=14u l=0.45u ng=2
xm6n sp VDD dr VSS sg13_hv_nmos w=14u l=0.45u ng=2
xrl2p VDD sp VSS rppd w=1u l=16.9u                       $ 4.5 kOhm, the squarer gates near VDD less 0.45 V
xrl2n VDD sn VSS rppd w=1u l=16.9u
xmt3a t3 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt3b t3 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt3c t3 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt3d t3 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1

* replica preamplifier
* Half the main preamplifier's width and current with twice its load, so its DC gain and output
* level follow the main one's at every corner.
xm3p er rp t2 VSS sg13_hv_nmos w=7u l=0.45u ng=1         $ half of the main preamplifier at its density
xm3n ep cm t2 VSS sg13_hv_nmos w=7u l=0.45u ng=1
xm4p en VDD er VSS sg13_hv_nmos w=7u l=0.45u ng=1
xm4n bp VDD ep VSS sg13_hv_nmos w=7u l=0.45u ng=1
xrlrp1 VDD bpx VSS rppd w=1u l=11.25u                    $ two main load units in series, so the drop matches
xrlrp2 bpx bp VSS rppd w=1u l=11.25u
xrlrn1 VDD enx VSS rppd w=1u l=11.25u
xrlrn2 enx en VSS rppd w=1u l=11.25u
xmt2a t2 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt2b t2 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xm7p eq bp t4 VSS sg13_hv_nmos w=7u l=0.45u ng=1
xm7n es en t4 VSS sg13_hv_nmos w=7u l=0.45u ng=1
xm8p rn VDD eq VSS sg13_hv_nmos w=7u l=0.45u ng=1
xm8n rp2 VDD es VSS sg13_hv_nmos w=7u l=0.45u ng=1
xrl2rp1 VDD rpx VSS rppd w=1u l=16.9u
xrl2rp2 rpx rp2 VSS rppd w=1u l=16.9u
xrl2rn1 VDD rnx VSS rppd w=1u l=16.9u
xrl2rn2 rnx rn VSS rppd w=1u l=16.9u
xmt4a t4 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xmt4b t4 NB VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1

* squarer
xq1 dm sp cs VSS sg13_hv_nmos w=10u l=0.5u ng=2         $ four equal devices, small so the second stage keeps its bandwidth
xq2 dm sn cs VSS sg13_hv_nmos w=10u l=0.5u ng=2
xq3 dx rp2 cs VSS sg13_hv_nmos w=10u l=0.5u ng=2
xq4 dx rn cs VSS sg13_hv_nmos w=10u l=0.5u ng=2
xqt cs NB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1          $ about 30 uA, near 7 uA a device
xccs cs VSS cap_cmim w=36u l=36u                         $ 2 pF against the second harmonic

* cascode bias
* The mirrors' cascodes take their gates from a bias branch, not from the squarer drains, so the
* squarer keeps its drain room and the mirror devices stay saturated for the output resistance.
xpb pbd pbd VDD VDD sg13_hv_pmos w=10u l=2u ng=1         $ half a mirror device near its density
xrbp pbd vbp VSS rppd w=0.5u l=65u                       $ 35 kOhm, 0.35 V of drain for the mirror devices
xmbp vbp NB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1        $ a tenth of a unit, 10 uA
xpbn vbn pbd VDD VDD sg13_hv_pmos w=10u l=2u ng=1
xrbn vbn nbd VSS rppd w=0.5u l=65u
xnbd nbd nbd VSS VSS sg13_hv_nmos w=5u l=2u ng=1         $ half a sink device near its density

* main mirror
* Both mirrors divide by sixteen in whole units of one size, so the narrow-width shift of the
* output device cancels and the set point holds over the corners.
xpm1u1 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1         $ sixteen units, 15 uA, drain held 0.4 V below VDD by the cascode
xpm1u2 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u3 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u4 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u5 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u6 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u7 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u8 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u9 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u10 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u11 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u12 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u13 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u14 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u15 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1u16 pm1 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu1 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1         $ one cascode unit on each mirror unit, at the unit's width
xpm1cu2 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu3 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu4 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu5 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu6 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu7 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu8 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu9 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu10 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu11 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu12 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu13 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu14 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu15 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm1cu16 dm vbp pm1 VDD sg13_hv_pmos w=1.25u l=2u ng=1
xpm2 pm2 dm VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1        $ one unit, so the loop crosses under 100 kHz at ff_cold where the steering is steepest
xpm2c AGC vbp pm2 VDD sg13_hv_pmos w=1.25u l=2u ng=1       $ its cascode unit, for the output resistance at AGC

* replica mirror
xpr1 pr1 dx VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xpr1c dx vbp pr1 VDD sg13_hv_pmos w=20u l=2u ng=2
xpr2 pr2 dx VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xpr2c ny vbp pr2 VDD sg13_hv_pmos w=20u l=2u ng=2

* output sink
xnm1cu1 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1         $ sixteen units, as the main mirror
xnm1cu2 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu3 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu4 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu5 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu6 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu7 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu8 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu9 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu10 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu11 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu12 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu13 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu14 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu15 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1cu16 ny vbn n1 VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u1 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1          $ the sink's own units, 0.94 uA each
xnm1u2 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u3 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u4 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u5 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u6 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u7 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u8 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u9 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u10 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u11 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u12 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u13 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u14 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u15 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm1u16 n1 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1
xnm2c AGC vbn n2 VSS sg13_hv_nmos w=0.625u l=2u ng=1       $ one unit
xnm2 n2 ny VSS VSS sg13_hv_nmos w=0.625u l=2u ng=1        $ one unit against the sixteen of the diode

.ends agc_detector

.subckt agc_control AGC AGCEN VCAS VKEEP VDUMP NB VDD VSS

* enable
xmenp ENB AGCEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1       $ minimum inverter, AGCEN is a static pin
xmenn ENB AGCEN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1     $ rated length, ENB swings the full supply

* switched tail line
xmnbpass nbe AGCEN NB VSS sg13_hv_nmos w=1u l=0.5u ng=1     $ passes NB at no current, gate a full supply above it
xmnboff nbe ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1       $ holds every NB copy off while AGCEN is low

* pmos line
xmpbfeed pbe nbe VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1    $ about 7 uA, rated length as pbe sits near VDD
xmpbdiode pbe pbe VDD VDD sg13_hv_pmos w=4u l=2u ng=1       $ the PMOS unit, 7 uA, long for matching
xmpboff pbe AGCEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1     $ pulls every PMOS copy fully off while AGCEN is low

* threshold string
* One rppd string fed from a PMOS copy sets the map's two steering thresholds and the two
* clamp levels, so the window follows the map over the corners.
xmstring taph pbe VDD VDD sg13_hv_pmos w=4u l=2u ng=1       $ 7 uA
xrstring3 taph tapkeep VSS rppd w=0.5u l=143u               $ 73 kOhm, high clamp at 2.3 V
xrstring2 tapkeep tapdump VSS rppd w=0.5u l=228u            $ 117 kOhm, keep threshold at 1.8 V
xrstring1 tapdump tapl VSS rppd w=0.5u l=171u               $ 88 kOhm, dump threshold at 1.0 V
xrstring0 tapl VSS VSS rppd w=0.5u l=114u                   $ 58 kOhm, low clamp at 0.4 V

* cascode level buffer
* A two-stage follower copies VCAS to vcasb without drawing current from it. The feedback
* device is a tenth wider than the input device, so vcasb sits a few mV below VCAS and no
* steering gate rises above VCAS through the buffer's own offset.
xmbufin1 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1        $ weak inversion at 3 uA, 40 um2 for a low offset
xmbufin2 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbufin3 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbufin4 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbufin5 bo1 VCAS bt VSS sg13_hv_nmos w=4u l=2u ng=1
xmbuffb1 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1        $ a tenth wider than the input device
xmbuffb2 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuffb3 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuffb4 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuffb5 bd vcasb bt VSS sg13_hv_nmos w=4.4u l=2u ng=1
xmbuftail bt nbe VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1    $ 6.5 uA
xmbufdiode bd bd VDD VDD sg13_hv_pmos w=4u l=2u ng=1        $ mirror diode on the feedback side
xmbufmirror bo1 bd VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xmbufout vcasb bo1 VDD VDD sg13_hv_pmos w=40u l=1u ng=4     $ up to 100 uA with 0.3 V of drop at ss_hot
xmbufoff bo1 AGCEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1    $ holds the output device off while AGCEN is low
xmbufsink vcasb nbe VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=1 $ 20 uA floor, keeps the output pole above the follower's unity gain
xrbufzero bo1 bz VSS rppd w=0.5u l=10u                      $ 5 kOhm, moves the Miller zero into the left half plane
xcbufmiller bz vcasb cap_cmim w=37u l=37u                   $ 2 pF, unity gain near 7 MHz, under the output pole at the floor current
xcbufload vcasb VSS cap_cmim w=26u l=26u                    $ 1 pF, the lines' steps draw charge from here
xmbufbypass vcasb AGCEN VCAS VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ vcasb is VCAS itself while AGCEN is low, at no current

* dump steering
* A PMOS pair, as the dump threshold is too low for an NMOS pair's tail. Below the threshold
* the tail flows into a mirror that sinks five times it from VDUMP.
xmdumptail dumps pbe VDD VDD sg13_hv_pmos w=6u l=2u ng=1    $ 10 uA
xmdumpagc dumpd AGC dumps VDD sg13_hv_pmos w=12u l=2u ng=1  $ transition over about 0.8 V of AGC
xmdumpref VSS tapdump dumps VDD sg13_hv_pmos w=12u l=2u ng=1
xmdumpdiode dumpd dumpd VSS VSS sg13_hv_nmos w=2u l=1u ng=1  $ mirror input
xmdumpsink VDUMP dumpd VSS VSS sg13_hv_nmos w=10u l=1u ng=5  $ 50 uA, five times the tail
xmdumpswitch dtop ENB vcasb VDD sg13_hv_pmos w=4u l=0.5u ng=1    $ opens the path while AGCEN is low
xrdump dtop VDUMP VSS rppd w=0.5u l=39u                    $ 20 kOhm, 1 V below VCAS at 50 uA leaves the dump cascodes off
xmdumpoff VDUMP ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1    $ VDUMP to VSS while AGCEN is low
xcdump VDUMP VSS cap_cmim w=26u l=26u                       $ 1 pF, quiet at RF

* keep steering
* The keep sink is a mirror, because at ff_cold VCAS sits near 1.9 V and VKEEP 0.7 V below
* it, under where an NMOS pair's drain can follow an AGC gate of 2.4 V in saturation.
* Above the keep threshold the pair's tail reaches the mirror and is drawn eight times
* through the keep resistor.
xmkeeptail keeps nbe VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ 6.5 uA
xmkeepagc keepd AGC keeps VSS sg13_hv_nmos w=2.2u l=2u ng=1   $ transition over about 0.8 V of AGC
xmkeepref VDD tapkeep keeps VSS sg13_hv_nmos w=2.2u l=2u ng=1
xmkeeppdiode keepd keepd VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ the PMOS unit, the pair's drain stays above its gate less a threshold
xmkeeppcopy keepn keepd VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xmkeepndiode keepn keepn VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xmkeepsink VKEEP keepn VSS VSS sg13_hv_nmos w=8u l=1u ng=8  $ 52 uA, eight times, saturated down to VKEEP of 0.3 V
xrkeep vcasb VKEEP VSS rppd w=0.5u l=32.6u                 $ 16.7 kOhm, settles in 200 ns with 2.8 pF, 0.87 V at 52 uA puts 0.7 V mid-transition
xckeep VKEEP VSS cap_cmim w=26u l=26u                       $ 1 pF, quiet at RF

* integrator
xcint1 AGC VSS cap_cmim w=70u l=70u                         $ four plates of 7.3 pF, each under the kit's largest plate
xcint2 AGC VSS cap_cmim w=70u l=70u
xcint3 AGC VSS cap_cmim w=70u l=70u
xcint4 AGC VSS cap_cmim w=70u l=70u
xmagcoff AGC ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1      $ AGC to VSS while AGCEN is low, against the detector's 20 uA

* low clamp
* A PMOS pair on the low tap steers its tail toward a mirror below the tap. A small sink
* takes the first two fifths of the tail, so no current reaches AGC inside the window, and
* the mirror then sources fourteen times the excess into AGC.
xmlowtail lows pbe VDD VDD sg13_hv_pmos w=2.4u l=2u ng=1    $ 4 uA
xmlowagc lowd AGC lows VDD sg13_hv_pmos w=20u l=1u ng=2     $ weak inversion, steers within about 0.1 V
xmlowref VSS tapl lows VDD sg13_hv_pmos w=20u l=1u ng=2
xmlowdead lowd nbe VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1     $ about 1.7 uA, two fifths of the tail
xmlowdiode lowd lowd VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmlowcopy lowp lowd VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmlowpdiode lowp lowp VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xmlowout AGC lowp VDD VDD sg13_hv_pmos w=28u l=1u ng=7      $ fourteen times, about 35 uA against the detector's 20 uA

* high clamp
xmhightail highs nbe VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 $ 4 uA
xmhighagc highd AGC highs VSS sg13_hv_nmos w=20u l=1u ng=2   $ weak inversion, steers within about 0.1 V
xmhighref VDD taph highs VSS sg13_hv_nmos w=20u l=1u ng=2
xmhighdead highd pbe VDD VDD sg13_hv_pmos w=1u l=2u ng=1     $ about 1.7 uA, two fifths of the tail
xmhighdiode highd highd VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xmhighcopy highn highd VDD VDD sg13_hv_pmos w=2u l=1u ng=1
xmhighndiode highn highn VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xmhighout AGC highn VSS VSS sg13_hv_nmos w=14u l=1u ng=7    $ fourteen times, about 35 uA against the detector's 20 uA

.ends agc_control

.subckt agc OUTP OUTN AGCEN VKEEP VDUMP VREF VCAS NB VDD VSS

xdetector OUTP OUTN VREF AGC NB VDD VSS agc_detector
xcontrol AGC AGCEN VCAS VKEEP VDUMP NB VDD VSS agc_control

.ends agc
