* no core
.subckt envdet_unit gn gp out nw vdd vss
.ends
