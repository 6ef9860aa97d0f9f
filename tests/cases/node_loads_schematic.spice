* core
.subckt core INP HP HN VDD VSS
X0 xp g1p INP VSS sg13_hv_nmos w=5u l=0.6u
.ends core
