v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet_core.sch : detector inverter, R_B and C_C} -240 -300 0 0 0.3 0.3 {}
T {Sizes are hand-chosen starting values (sizing/hand.json).} -240 -270 0 0 0.2 0.2 {}
T {The detector is four repeated units; gn and gp of every unit are joined by one strap in this cell, and the n-well by another.} -240 -250 0 0 0.2 0.2 {}
T {R_B has its gate on vdet, because with the gate on the vb side the gate current would move the input by tens of millivolts at slow cold corners.} -240 -230 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdet}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=rfin}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=vb}
C {opin.sym} -140 -160 0 0 {name=p5 lab=out}
C {envdet_unit.sym} 0 0 0 0 {name=x1}
N -80 -20 -80 20 {lab=gate}
C {lab_pin.sym} -80 0 0 0 {name=l0a lab=gate}
C {lab_pin.sym} 80 0 0 1 {name=l0b lab=out}
N 0 -70 30 -70 {lab=vdet}
C {lab_pin.sym} 0 -70 3 0 {name=l0c lab=vdet}
C {lab_pin.sym} 0 70 1 0 {name=l0d lab=vss}
C {envdet_unit.sym} 200 0 0 0 {name=x2}
N 120 -20 120 20 {lab=gate}
C {lab_pin.sym} 120 0 0 0 {name=l1a lab=gate}
C {lab_pin.sym} 280 0 0 1 {name=l1b lab=out}
N 200 -70 230 -70 {lab=vdet}
C {lab_pin.sym} 200 -70 3 0 {name=l1c lab=vdet}
C {lab_pin.sym} 200 70 1 0 {name=l1d lab=vss}
C {envdet_unit.sym} 400 0 0 0 {name=x3}
N 320 -20 320 20 {lab=gate}
C {lab_pin.sym} 320 0 0 0 {name=l2a lab=gate}
C {lab_pin.sym} 480 0 0 1 {name=l2b lab=out}
N 400 -70 430 -70 {lab=vdet}
C {lab_pin.sym} 400 -70 3 0 {name=l2c lab=vdet}
C {lab_pin.sym} 400 70 1 0 {name=l2d lab=vss}
C {envdet_unit.sym} 600 0 0 0 {name=x4}
N 520 -20 520 20 {lab=gate}
C {lab_pin.sym} 520 0 0 0 {name=l3a lab=gate}
C {lab_pin.sym} 680 0 0 1 {name=l3b lab=out}
N 600 -70 630 -70 {lab=vdet}
C {lab_pin.sym} 600 -70 3 0 {name=l3c lab=vdet}
C {lab_pin.sym} 600 70 1 0 {name=l3d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vb}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vdet}
C {lab_pin.sym} 20 200 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C1
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 170 3 0 {name=l14 lab=gate}
C {lab_pin.sym} 300 230 1 0 {name=l15 lab=rfin}
