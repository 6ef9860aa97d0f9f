.subckt isolator IN OUT VBG NB VDD VSS

* follower
xmf VDD IN src VSS sg13_hv_nmos w=100u l=0.45u ng=10    $ gm near 10 mS at 2 mA into the gain pair gate
xmsc src VBG sd VSS sg13_hv_nmos w=80u l=0.45u ng=8      $ cascode at the replica density, puts the sink drain at the NB unit's
xms sd NB VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20       $ 20 NB units, 2 mA at tt

* coupling, 3 MHz corner
xcc OUT src cap_cmim w=73u l=73u                         $ 8 pF, bottom plate on the low-impedance source
xrb OUT VBG VSS rppd w=0.5u l=12.6u                      $ 6.6 kOhm to the VBG replica

.ends isolator
