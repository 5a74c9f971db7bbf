* redrawn core
.subckt envdet_core vdd vdet vss rfin vb out pbias vnw
.ends envdet_core
