.subckt gain in out vdd vss
rload out vdd 2k
.ends gain
