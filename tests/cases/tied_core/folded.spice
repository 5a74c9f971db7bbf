* old core with its ports folded
.subckt envdet_core vdet vss rfin vb out
+ vdd
X0 out gate vss vss sg13_lv_nmos w=0.3u l=2u
.ends envdet_core
