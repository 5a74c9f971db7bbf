* core
.subckt envdet_core vdd vdet vss rfin vb out pbias vnw
xm det gate vss vss sg13_lv_nmos w=0.3u l=2u
.ends
