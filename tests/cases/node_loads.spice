* core, extracted
.subckt core INP HP HN VDD VSS
X0 xp xrgc_g1p INP VSS sg13_hv_nmos w=5u l=0.6u
Cw0 INP VSS 40e-15
Cw1 INP xrgc_ind 2e-15
cw2 xrgc_ind VSS 78e-15
Cw3 xrgc_g1p VSS 10e-15
Cw4 xrgc_g1n VSS 30e-15
Cw5 HP VSS 20e-15
Cw6 HN VDD 25e-15
Cw7 xisolatorp_src VSS 100e-15
Cw8 xisolatorn_src VSS 100e-15
Cw9 xp VSS 30e-15
Cw10 xn VSS 60e-15
.ends core
