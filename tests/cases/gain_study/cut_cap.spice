* envdet_core, extracted by Magic
.subckt envdet_core vdd vdet vss rfin vb out pbias vnw
X0 vss__label3xt1 gate__label0xt5 det__label7xt3 vss__label3xt0 sg13_lv_nmos w=0.3u l=2u
Rw36 det det__label7xn3 0.917167
Cw0 det__label7xn0 gate__label0xt1 1.5e-16
Cw1 det out__label9xt1 2.5e-17
Cw2 vss det__label7xt7 3e-1