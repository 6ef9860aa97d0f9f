.subckt core in out vdd vss
rload out vdd 1k
.ends core
