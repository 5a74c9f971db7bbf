* two lines
.subckt envdet_core vdd vdet vss rfin vb out pbias vnw
x1 a b c d
.ends
.subckt envdet_core vdd vdet vss rfin vb out pbias vnw
.ends
