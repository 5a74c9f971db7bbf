v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet_unit.sch : unit inverter of the detector and replica} -180 -260 0 0 0.3 0.3 {}
T {Sizes are hand-chosen starting values; sizing/hand.json holds the same numbers for the layout.} -180 -230 0 0 0.2 0.2 {}
T {NMOS and PMOS gates are separate ports, and so is the PMOS n-well.} -180 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -50 20 50 {lab=out}
C {lab_pin.sym} 20 -110 0 1 {name=p1 lab=vdet}
C {lab_pin.sym} 20 -80 0 1 {name=p2 lab=vnw}
C {lab_pin.sym} -20 -80 0 0 {name=p3 lab=gp}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=out}
C {lab_pin.sym} -20 80 0 0 {name=p5 lab=gn}
C {lab_pin.sym} 20 80 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=p7 lab=vss}
C {ipin.sym} -160 -40 0 0 {name=p8 lab=gn}
C {ipin.sym} -160 -10 0 0 {name=p9 lab=gp}
C {opin.sym} 140 -40 0 0 {name=p10 lab=out}
C {iopin.sym} 140 -10 0 0 {name=p11 lab=vdet}
C {iopin.sym} 140 20 0 0 {name=p12 lab=vnw}
C {iopin.sym} 140 50 0 0 {name=p13 lab=vss}
