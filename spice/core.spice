.subckt core INP VPD IMON HP HN SENSEP SENSEN SERVO NI NB PB VBG VDD VSS

xrgc INP XP XN SENSEP SENSEN SERVO NI PB VPD IMON VDD VSS rgc
xisolatorp XP HP VBG NB VDD VSS isolator
xisolatorn XN HN VBG NB VDD VSS isolator

.ends core
