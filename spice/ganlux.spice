.subckt ganlux INP VPD IMON OUTP OUTN IREF AGCEN VDD VSS

xcore INP VPD IMON HP HN SENSEP SENSEN SERVO NI NB PB VBG VDD VSS core
xgain HP HN GP GN NB VKEEP VDUMP VDD VSS gain
xoutput GP GN OUTP OUTN NB VBO VDD VSS output
xbias IREF SENSEP SENSEN SERVO NB NI PB VCAS VBG VBO VDD VSS bias
xreference VREF VDD VSS reference
xagc OUTP OUTN AGCEN VKEEP VDUMP VREF VCAS NB VDD VSS agc

* estimated wire loads between blocks
xwhp HP VSS cparasitic c=20f
xwhn HN VSS cparasitic c=20f
xwgp GP VSS cparasitic c=20f
xwgn GN VSS cparasitic c=20f
xwop OUTP VSS cparasitic c=30f
xwon OUTN VSS cparasitic c=30f
xwsp SENSEP VSS cparasitic c=15f
xwsn SENSEN VSS cparasitic c=15f
xwsv SERVO VSS cparasitic c=15f
xwnb NB VSS cparasitic c=40f
xwni NI VSS cparasitic c=15f
xwpb PB VSS cparasitic c=15f
xwvg VBG VSS cparasitic c=20f
xwvo VBO VSS cparasitic c=20f
xwvc VCAS VSS cparasitic c=20f
xwvk VKEEP VSS cparasitic c=20f
xwvd VDUMP VSS cparasitic c=20f
xwvr VREF VSS cparasitic c=15f

.ends ganlux
