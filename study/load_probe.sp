* envdet_core transient k against out load
* ----------------------------------------------------------------------------
* load_probe.sp : schematic transient k against out load
* ----------------------------------------------------------------------------

* Run from build/ after make netlists, with the kit's .spiceinit copied there:
*   cd build && PDK=ihp-sg13g2 ngspice -b ../study/load_probe.sp
* k is the 1 MHz magnitude that fourier prints for out, over vm squared
* (25e-6 V^2).

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include xschem/envdet_core.spice
.temp 27

.param vm=5e-3

xopen vdet 0 rfin vb out_open envdet_core
xload vdet 0 rfin vb out_load envdet_core
cload out_load 0 20f

vdet vdet 0 0.5
vb   vb   0 0.1728
brf  rfin 0 v = vm*(1+sin(2*pi*1e6*time))*sin(2*pi*100e6*time)

.control
set num_threads=1
tran 50p 6u 0 50p
fourier 1e6 v(out_open) v(out_load)
.endc

.end
