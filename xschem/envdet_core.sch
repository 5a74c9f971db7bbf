v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet_core.sch : detector, split gate bias and output follower} -240 -420 0 0 0.3 0.3 {}
T {Sizes are hand-chosen starting values (sizing/hand.json).} -240 -390 0 0 0.2 0.2 {}
T {The carrier reaches the NMOS gates (gate) alone. The PMOS gates (pgate) have their own R_B and are decoupled to vss.} -240 -370 0 0 0.2 0.2 {}
T {Both R_B have their gate on vdet, because with the gate on the vb side the gate current would move the input by tens of millivolts at slow cold corners.} -240 -350 0 0 0.2 0.2 {}
T {The follower sits in its own n-well tied to out. Its current source is biased from pbias by the bias cell.} -240 -330 0 0 0.2 0.2 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -250 0 0 {name=p2 lab=vdet}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -190 0 0 {name=p4 lab=rfin}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=vb}
C {opin.sym} -200 -130 0 0 {name=p6 lab=out}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=pbias}
C {iopin.sym} -200 -70 0 0 {name=p8 lab=vnw}
C {envdet_unit.sym} 100 100 0 0 {name=x1}
C {lab_pin.sym} 20 80 0 0 {name=l0a lab=pgate}
C {lab_pin.sym} 20 120 0 0 {name=l0b lab=gate}
C {lab_pin.sym} 180 100 0 1 {name=l0c lab=det}
C {lab_pin.sym} 100 30 3 0 {name=l0d lab=vdet}
C {lab_pin.sym} 130 30 3 0 {name=l0e lab=vnw}
C {lab_pin.sym} 100 170 1 0 {name=l0f lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vb}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=vdet}
C {lab_pin.sym} 20 300 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M4
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l20 lab=pgate}
C {lab_pin.sym} 220 330 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=vdet}
C {lab_pin.sym} 220 300 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 270 3 0 {name=l30 lab=gate}
C {lab_pin.sym} 400 330 1 0 {name=l31 lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C2
model=cap_cmim
w=7e-6
l=5.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 270 3 0 {name=l40 lab=pgate}
C {lab_pin.sym} 500 330 1 0 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M3
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 270 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l51 lab=out}
C {lab_pin.sym} 680 300 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 720 300 0 1 {name=l53 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 450 0 0 {name=M2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 420 0 1 {name=l60 lab=out}
C {lab_pin.sym} 720 480 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 680 450 0 0 {name=l62 lab=det}
C {lab_pin.sym} 720 450 0 1 {name=l63 lab=out}
