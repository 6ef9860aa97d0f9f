.subckt top inp out vdd vss
xcore inp mid vdd vss core
xgain mid out vdd vss gain w=2u
.ends top
