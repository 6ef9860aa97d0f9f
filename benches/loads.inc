* loads, each side 0.5 pF and 75 Ohm through a DC block
cpinp outp 0 0.5p
cblockp outp loadp 100n
rloadp loadp 0 75
cpinn outn 0 0.5p
cblockn outn loadn 100n
rloadn loadn 0 75
