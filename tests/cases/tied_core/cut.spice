* old core cut before its end
.subckt envdet_core vdet vss rfin vb out
X0 out gate vss vss sg13_lv_nmos w=0.3u l=2u
