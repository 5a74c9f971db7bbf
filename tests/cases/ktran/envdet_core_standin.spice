* ----------------------------------------------------------------------------
* envdet_core_standin.spice : redrawn core ports, for the ktran tests
* ----------------------------------------------------------------------------

.subckt envdet_core vdd vdet vss rfin vb out pbias vnw

* detector, four units
xn1  det   gate  vss  vss  sg13_lv_nmos w=0.3u  l=2u   ng=1 m=1
xn2  det   gate  vss  vss  sg13_lv_nmos w=0.3u  l=2u   ng=1 m=1
xn3  det   gate  vss  vss  sg13_lv_nmos w=0.3u  l=2u   ng=1 m=1
xn4  det   gate  vss  vss  sg13_lv_nmos w=0.3u  l=2u   ng=1 m=1
xp1  det   pgate vdet vnw  sg13_lv_pmos w=0.3u  l=2u   ng=1 m=1
xp2  det   pgate vdet vnw  sg13_lv_pmos w=0.3u  l=2u   ng=1 m=1
xp3  det   pgate vdet vnw  sg13_lv_pmos w=0.3u  l=2u   ng=1 m=1
xp4  det   pgate vdet vnw  sg13_lv_pmos w=0.3u  l=2u   ng=1 m=1

* split carrier path
xrbn gate  vdet  vb   vss  sg13_lv_nmos w=0.15u l=10u  ng=1 m=1
xrbp pgate vdet  vb   vss  sg13_lv_nmos w=0.15u l=10u  ng=1 m=1
xcc  gate  rfin  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xcd  pgate vss   cap_cmim  w=7e-6    l=7e-6    m=1

* follower in its own well, and its current source
xpf  vss   det   out  out  sg13_lv_pmos w=0.3u  l=0.5u ng=1 m=1
xpc  out   pbias vdd  vdd  sg13_lv_pmos w=0.3u  l=4u   ng=1 m=1

.ends
