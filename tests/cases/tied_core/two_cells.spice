* old core beside a subcircuit of its own
.subckt inner a b
R1 a b 1k
.ends inner
.subckt envdet_core vdet vss rfin vb out
X0 out gate vss vss sg13_lv_nmos w=0.3u l=2u
X1 out vss inner
.ends envdet_core
