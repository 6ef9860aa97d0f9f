.subckt core INP VPD HP HN SENSEP SENSEN SERVO NI NB PB VBG VDD VSS

xrgc INP XP XN SENSEP SENSEN SERVO NI PB VPD VDD VSS rgc
xisolatorp XP HP VBG NB VDD VSS isolator
xisolatorn XN HN VBG NB VDD VSS isolator

.ends core
