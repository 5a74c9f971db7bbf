* core with det
.subckt envdet_core vdd vdet vss rfin vb out pbias vnw det
.ends
