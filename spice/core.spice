.subckt core INP HP HN SENSEP SENSEN SERVO NI NB PB VBG VDD VSS

xrgc INP XP XN SENSEP SENSEN SERVO NI PB VDD VSS rgc
xisolatorp XP HP VBG NB VDD VSS isolator
xisolatorn XN HN VBG NB VDD VSS isolator

* estimated wire loads until the core is extracted
xwxp XP VSS cparasitic c=10f
xwxn XN VSS cparasitic c=10f

.ends core
